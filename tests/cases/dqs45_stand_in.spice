* Stand-in DQS45 block for the bench's control code

* Wire load
.subckt cparasitic plus minus c=0
C1 plus minus {c}
.ends

* Phases of a known line
* Every output is a clock of one period, high for two UI, with linear edges, whose rising
* mid-rail crossing sits a set delay after the rising edge of i. The line's lead on DQS0
* is lead0 plus lead_step a code, with lead_odd more on odd codes.
.param out_edge=40p
.param edge0=40p
.param edge270=40p
.param fixed_delay=150p
.param lead0=100p
.param lead_step=3p
.param lead_odd=0
.param span=400p
.param stuck45=0
.param early_mid=0
.param line_delay=120p
.param stuck_line=-1

.func level(d, e) {vdd*max(0, min(1, 0.5 + (0.25 - abs((time - first_rise - d)/period - 0.25 - floor((time - first_rise - d)/period + 0.25)))*period/e))}

.subckt dqs45 i q ib qb ccw0 ccw1 ccw2 ccw3 ccw4 ccw5 dqs0 dqs45 dqs90 dqs180 dqs270 early vdd vss
Bcode code vss v={u(v(ccw0)-vdd/2) + 2*u(v(ccw1)-vdd/2) + 4*u(v(ccw2)-vdd/2) + 8*u(v(ccw3)-vdd/2) + 16*u(v(ccw4)-vdd/2) + 32*u(v(ccw5)-vdd/2)}
Blead lead vss v={1e12*(lead0 + lead_step*v(code) + lead_odd*(v(code) - 2*floor(v(code)/2)))}
B0 dqs0 vss v={level(fixed_delay, edge0)}
B45 dqs45 vss v={(1 - stuck45)*level(fixed_delay + 1e-12*v(lead), out_edge)}
B90 dqs90 vss v={level(fixed_delay + span, out_edge)}
B180 dqs180 vss v={level(fixed_delay + 2*ui, out_edge)}
B270 dqs270 vss v={level(fixed_delay + 2*ui + span, edge270)}
Brequest_r request_r vss v={level(2*fixed_delay + 2*1e-12*v(lead), out_edge)}
Brequest_q request_q vss v={level(2*fixed_delay + span, out_edge)}
Bearly early vss v={early_mid*vdd/2 + (1 - early_mid)*vdd*u(span - 2*1e-12*v(lead))}
Bline45 line45 vss v={level(line_delay + 1e-12*v(lead), out_edge)}
Breplica2 replica2 vss v={level(2*line_delay + 2*1e-12*v(lead), out_edge)}
Cload_i i vss 6f ; the weights bench's copies put 6 fF on their i
.ends

* Lines of a known code, for the weights bench
* The lines see the same lead as the block. A copy whose code is stuck_line has no line45 edge.
.subckt dqs45_lines i c0 c1 c2 c3 c4 c5 line45 replica1 replica2 vdd vss
Bcode code vss v={u(v(c0)-vdd/2) + 2*u(v(c1)-vdd/2) + 4*u(v(c2)-vdd/2) + 8*u(v(c3)-vdd/2) + 16*u(v(c4)-vdd/2) + 32*u(v(c5)-vdd/2)}
Blead lead vss v={1e12*(lead0 + lead_step*v(code) + lead_odd*(v(code) - 2*floor(v(code)/2)))}
Bline45 line45 vss v={(abs(v(code) - stuck_line) < 0.5 ? 0 : 1)*level(line_delay + 1e-12*v(lead), out_edge)}
Breplica1 replica1 vss v={level(line_delay + 1e-12*v(lead), out_edge)}
Breplica2 replica2 vss v={level(2*line_delay + 2*1e-12*v(lead), out_edge)}
.ends

* Code buffers and loads of the block's schematic leaf
.subckt dqs45_invs a y vdd vss
B1 y vss v={vdd*u(vdd/2 - v(a))}
.ends
.subckt dqs45_inv1 a y vdd vss
B1 y vss v={vdd*u(vdd/2 - v(a))}
.ends
.subckt dqs45_dummy_stage in vdd vss
C1 in vss 1f
.ends
.subckt dqs45_dummy_buffer in vdd vss
C1 in vss 2f
.ends
