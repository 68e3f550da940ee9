Strobe path delay from the receive pads to the sampler clock pins

* The strobe transmitter sends 1010 on the true leg and 0101 on the complement over line_long.
* The strobe path and one pin's clock path run at DCW 32 and the CCW below, with DQ held low.
.param ui=390.625p
.param ccw=32

.include spice/tx_slice.spice
.include spice/dqs45.spice
.include spice/strobe_path.spice
.include channel/route_long.spice

* Ramp the supplies
Vvdd vdd 0 pwl(0 0 200p {vdd})
Vvddq vddq 0 pwl(0 0 200p {vddq})

* Drive the transmit clocks one UI apart, with sck0 rising at 1 ns
* Each delay is one clock period before the clock's first edge of that launch, so all four
* clocks run from the start and the strobe at the pads is clean from about 1.4 ns.
Vsck0 sck0_src 0 pulse(0 {vdd} -582.5p 40p 40p {2*ui-40p} {4*ui})
Vsck90 sck90_src 0 pulse(0 {vdd} -191.875p 40p 40p {2*ui-40p} {4*ui})
Vsck180 sck180_src 0 pulse(0 {vdd} 198.75p 40p 40p {2*ui-40p} {4*ui})
Vsck270 sck270_src 0 pulse(0 {vdd} 589.375p 40p 40p {2*ui-40p} {4*ui})
Rsck0 sck0_src sck0 100
Rsck90 sck90_src sck90 100
Rsck180 sck180_src sck180 100
Rsck270 sck270_src sck270 100

* Send 1010 and 0101
Rstd0 std0 vdd 1k
Rstd1 std1 0 1k
Rstd2 std2 vdd 1k
Rstd3 std3 0 1k
Rscd0 scd0 0 1k
Rscd1 scd1 vdd 1k
Rscd2 scd2 0 1k
Rscd3 scd3 vdd 1k
Rstrong strong vdd 1k
Xtxt std0 std1 std2 std3 sck0 sck90 sck180 sck270 strong strobe_t_tx vdd vddq 0 tx_slice
Xtxc scd0 scd1 scd2 scd3 sck0 sck90 sck180 sck270 strong strobe_c_tx vdd vddq 0 tx_slice
Xlinet strobe_t_tx strobe_t_rx line_long
Xlinec strobe_c_tx strobe_c_rx line_long

* Release the reset at 0.9375 ns
* The receiver's ck starts between 0.8 and 1.2 ns over the corners, and the divider starts on
* the first ck edge after the release.
Vrst rst_src 0 pwl(0 0 200p {vdd} 0.9375n {vdd} 0.9875n 0)
Rrst rst_src rst 1k

* Set CCW and DCW 32
Vccw0 ccw0_src 0 pwl(0 0 200p {vdd*(floor(ccw/1)-2*floor(ccw/2))})
Vccw1 ccw1_src 0 pwl(0 0 200p {vdd*(floor(ccw/2)-2*floor(ccw/4))})
Vccw2 ccw2_src 0 pwl(0 0 200p {vdd*(floor(ccw/4)-2*floor(ccw/8))})
Vccw3 ccw3_src 0 pwl(0 0 200p {vdd*(floor(ccw/8)-2*floor(ccw/16))})
Vccw4 ccw4_src 0 pwl(0 0 200p {vdd*(floor(ccw/16)-2*floor(ccw/32))})
Vccw5 ccw5_src 0 pwl(0 0 200p {vdd*(floor(ccw/32)-2*floor(ccw/64))})
Rccw0 ccw0_src ccw0 1k
Rccw1 ccw1_src ccw1 1k
Rccw2 ccw2_src ccw2 1k
Rccw3 ccw3_src ccw3 1k
Rccw4 ccw4_src ccw4 1k
Rccw5 ccw5_src ccw5 1k
Rdcw0 dcw0 0 1k
Rdcw1 dcw1 0 1k
Rdcw2 dcw2 0 1k
Rdcw3 dcw3 0 1k
Rdcw4 dcw4 0 1k
Rdcw5 dcw5 vdd 1k

* Hold DQ low through the driver's resistance
Rdq dq_rx 0 45

* Clock path of one pin
* This is the receive slice without its deserialiser, whose clock inputs on DQS0 and DQS90 are
* the same capacitance that the slice's dummies put on the other three lines.
.subckt strobe_delay_pin pad dqs0 dqs45 dqs90 dqs180 dqs270 dcw0 dcw1 dcw2 dcw3 dcw4 dcw5
+ vdd vddq vss deser_input_cap=3f code_reg_input_cap=3f
Xpad pad vdd vss pad_esd
Xref vddq vref vss vdd vss vref_ladder
Xpadwire pad vss cparasitic c=15f
Xcode dcw0 dcw1 dcw2 dcw3 dcw4 dcw5 sck0 code0 code1 code2 code3 top1 top2 top3 vdd vss code_reg
Xline0 dqs0 code0 code1 code2 code3 top1 top2 top3 sck0 vdd vss dcdl
Xline45 dqs45 code0 code1 code2 code3 top1 top2 top3 sck45 vdd vss dcdl
Xline90 dqs90 code0 code1 code2 code3 top1 top2 top3 sck90 vdd vss dcdl
Xline180 dqs180 code0 code1 code2 code3 top1 top2 top3 sck180 vdd vss dcdl
Xline270 dqs270 code0 code1 code2 code3 top1 top2 top3 sck270 vdd vss dcdl
Xs0 pad vref sck0 d0 d0b vdd vss sampler
Xs45 pad vref sck45 e45 e45b vdd vss sampler
Xs90 pad vref sck90 d90 d90b vdd vss sampler
Xs180 pad vref sck180 d180 d180b vdd vss sampler
Xs270 pad vref sck270 d270 d270b vdd vss sampler
Xdeser0 sck0 vss cparasitic c={deser_input_cap}
Xdeser90 sck90 vss cparasitic c={deser_input_cap}
Xdummy45 sck45 vss cparasitic c={deser_input_cap+code_reg_input_cap}
Xdummy90 sck90 vss cparasitic c={code_reg_input_cap}
Xdummy180 sck180 vss cparasitic c={deser_input_cap+code_reg_input_cap}
Xdummy270 sck270 vss cparasitic c={deser_input_cap+code_reg_input_cap}
.ends

* Place the strobe path and the pin
Xstrobe strobe_t_rx strobe_c_rx rst ccw0 ccw1 ccw2 ccw3 ccw4 ccw5 dqs0 dqs45 dqs90 dqs180 dqs270 early ck160 parity vdd 0 strobe_path
Xrx dq_rx dqs0 dqs45 dqs90 dqs180 dqs270 dcw0 dcw1 dcw2 dcw3 dcw4 dcw5 vdd vddq 0 strobe_delay_pin
Xparity_pin parity 0 cparasitic c=3f ; word input of the pin's own deserialiser

.option klu
.csparam halfvdd={vdd/2}
.csparam ccw_value={ccw}
.control
* Run at an 8 ps step until the latest DQS270 pin edge that a group after 5.6375 ns can need
* Against a 4.5 ps step at tt every figure moved by at most 1.8 ps, and the phases against one
* another by at most 0.6 ps, for 106 CPU s against 158.
tran 1p 8.5n 0 8p uic
set wr_singlescale
set wr_vecnames
option numdgt=12
let vdiff = v(strobe_t_rx) - v(strobe_c_rx)
wrdata strobe_waves.txt vdiff v(xstrobe.ck) v(xstrobe.i) v(xstrobe.q) v(xrx.sck0) v(xrx.sck45) v(xrx.sck90) v(xrx.sck180) v(xrx.sck270)
let half = const.halfvdd
let launch = 1n
let ui = 390.625p

* Trace each clock pin edge back to the strobe crossing that made it
* I and IB follow rising ck edges and Q and QB falling ones, ck follows the true leg, and each
* stage is faster than the period of its input edges, so the last edge of the right sense before
* each later edge is the one that caused it.

* Find the DQS0 pin edge after the path has settled, and the one a cycle earlier
* The code register takes CCW on the first DQS270 edge, so at slow the DQS45 pin edge one period
* before the group is still 52 ps off.
let pin_at_dqs0 = -1
let pin_before = -1
meas tran pin_at_dqs0 when v(xrx.sck0)=$&half rise=1 td=5.6375n > /dev/null
let before_from = pin_at_dqs0 - 5*ui
meas tran pin_before when v(xrx.sck0)=$&half rise=1 td=$&before_from > /dev/null
if pin_at_dqs0 < 0 or pin_before < 0 or pin_before >= pin_at_dqs0
  echo strobe delay bench: no DQS0 edge at the sampler clock pin
  quit 1
end
let settle_change_ps = (pin_at_dqs0 - pin_before - 4*ui)*1e12
let group_start = pin_at_dqs0 - 0.25*ui
let pin_at_dqs45 = -1
meas tran pin_at_dqs45 when v(xrx.sck45)=$&half rise=1 td=$&group_start > /dev/null
let pin_at_dqs90 = -1
meas tran pin_at_dqs90 when v(xrx.sck90)=$&half rise=1 td=$&group_start > /dev/null
let pin_at_dqs180 = -1
meas tran pin_at_dqs180 when v(xrx.sck180)=$&half rise=1 td=$&group_start > /dev/null
let pin_at_dqs270 = -1
meas tran pin_at_dqs270 when v(xrx.sck270)=$&half rise=1 td=$&group_start > /dev/null

* Trace DQS0 through i to a rising strobe crossing
let phase_at = -1
let source_at = -1
let ck_at = -1
let pad_at_dqs0 = -1
if pin_at_dqs0 > 0
  meas tran phase_at when v(dqs0)=$&half rise=last from=1.4375n to=$&pin_at_dqs0 > /dev/null
end
if phase_at > 0
  meas tran source_at when v(xstrobe.i)=$&half rise=last from=1.4375n to=$&phase_at > /dev/null
end
if source_at > 0
  meas tran ck_at when v(xstrobe.ck)=$&half rise=last from=1.4375n to=$&source_at > /dev/null
end
if ck_at > 0
  meas tran pad_at_dqs0 when vdiff=0 rise=last from=1.4375n to=$&ck_at > /dev/null
end
if pad_at_dqs0 < 0
  echo strobe delay bench: DQS0 could not be traced to the pads
  quit 1
end
let delay_dqs0_ps = (pin_at_dqs0 - pad_at_dqs0)*1e12

* Trace DQS45 through i to a rising strobe crossing
let phase_at = -1
let source_at = -1
let ck_at = -1
let pad_at_dqs45 = -1
if pin_at_dqs45 > 0
  meas tran phase_at when v(dqs45)=$&half rise=last from=1.4375n to=$&pin_at_dqs45 > /dev/null
end
if phase_at > 0
  meas tran source_at when v(xstrobe.i)=$&half rise=last from=1.4375n to=$&phase_at > /dev/null
end
if source_at > 0
  meas tran ck_at when v(xstrobe.ck)=$&half rise=last from=1.4375n to=$&source_at > /dev/null
end
if ck_at > 0
  meas tran pad_at_dqs45 when vdiff=0 rise=last from=1.4375n to=$&ck_at > /dev/null
end
if pad_at_dqs45 < 0
  echo strobe delay bench: DQS45 could not be traced to the pads
  quit 1
end
let delay_dqs45_ps = (pin_at_dqs45 - pad_at_dqs45)*1e12

* Trace DQS90 through q to a falling strobe crossing
let phase_at = -1
let source_at = -1
let ck_at = -1
let pad_at_dqs90 = -1
if pin_at_dqs90 > 0
  meas tran phase_at when v(dqs90)=$&half rise=last from=1.4375n to=$&pin_at_dqs90 > /dev/null
end
if phase_at > 0
  meas tran source_at when v(xstrobe.q)=$&half rise=last from=1.4375n to=$&phase_at > /dev/null
end
if source_at > 0
  meas tran ck_at when v(xstrobe.ck)=$&half fall=last from=1.4375n to=$&source_at > /dev/null
end
if ck_at > 0
  meas tran pad_at_dqs90 when vdiff=0 fall=last from=1.4375n to=$&ck_at > /dev/null
end
if pad_at_dqs90 < 0
  echo strobe delay bench: DQS90 could not be traced to the pads
  quit 1
end
let delay_dqs90_ps = (pin_at_dqs90 - pad_at_dqs90)*1e12

* Trace DQS180 through ib to a rising strobe crossing
let phase_at = -1
let source_at = -1
let ck_at = -1
let pad_at_dqs180 = -1
if pin_at_dqs180 > 0
  meas tran phase_at when v(dqs180)=$&half rise=last from=1.4375n to=$&pin_at_dqs180 > /dev/null
end
if phase_at > 0
  meas tran source_at when v(xstrobe.ib)=$&half rise=last from=1.4375n to=$&phase_at > /dev/null
end
if source_at > 0
  meas tran ck_at when v(xstrobe.ck)=$&half rise=last from=1.4375n to=$&source_at > /dev/null
end
if ck_at > 0
  meas tran pad_at_dqs180 when vdiff=0 rise=last from=1.4375n to=$&ck_at > /dev/null
end
if pad_at_dqs180 < 0
  echo strobe delay bench: DQS180 could not be traced to the pads
  quit 1
end
let delay_dqs180_ps = (pin_at_dqs180 - pad_at_dqs180)*1e12

* Trace DQS270 through qb to a falling strobe crossing
let phase_at = -1
let source_at = -1
let ck_at = -1
let pad_at_dqs270 = -1
if pin_at_dqs270 > 0
  meas tran phase_at when v(dqs270)=$&half rise=last from=1.4375n to=$&pin_at_dqs270 > /dev/null
end
if phase_at > 0
  meas tran source_at when v(xstrobe.qb)=$&half rise=last from=1.4375n to=$&phase_at > /dev/null
end
if source_at > 0
  meas tran ck_at when v(xstrobe.ck)=$&half fall=last from=1.4375n to=$&source_at > /dev/null
end
if ck_at > 0
  meas tran pad_at_dqs270 when vdiff=0 fall=last from=1.4375n to=$&ck_at > /dev/null
end
if pad_at_dqs270 < 0
  echo strobe delay bench: DQS270 could not be traced to the pads
  quit 1
end
let delay_dqs270_ps = (pin_at_dqs270 - pad_at_dqs270)*1e12

* Time the pads and pins against the transmit clock
* The true leg rises on even transmit edges, and the flight is shorter than two UI.
let group_index = 2*floor((pad_at_dqs0 - launch)/(2*ui))
let flight_ps = (pad_at_dqs0 - launch - group_index*ui)*1e12
let transmit_dqs0_ps = (pin_at_dqs0 - launch - group_index*ui)*1e12
let transmit_dqs45_ps = (pin_at_dqs45 - launch - group_index*ui)*1e12
let transmit_dqs90_ps = (pin_at_dqs90 - launch - group_index*ui)*1e12
let transmit_dqs180_ps = (pin_at_dqs180 - launch - group_index*ui)*1e12
let transmit_dqs270_ps = (pin_at_dqs270 - launch - group_index*ui)*1e12

* Report
let ccw = const.ccw_value
print ccw
print flight_ps
print settle_change_ps
print delay_dqs0_ps
print delay_dqs45_ps
print delay_dqs90_ps
print delay_dqs180_ps
print delay_dqs270_ps
print transmit_dqs0_ps
print transmit_dqs45_ps
print transmit_dqs90_ps
print transmit_dqs180_ps
print transmit_dqs270_ps
.endc

.end
