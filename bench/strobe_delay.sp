Strobe path delay from the receive pads to the sampler clock pins

* The strobe transmitter sends 1010 on the true leg and 0101 on the complement over line_long.
* The strobe path and one pin's clock path run at DCW 32 and the CCW below. Every code is held
* at its source from the start, so the lines run at their codes before the first strobe edge.
.param ui=390.625p
.param ccw=32

.include spice/tx_slice.spice
.include spice/dqs45.spice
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
* the first ck edge after the release, or at once if ck is high.
Vrst rst_src 0 pwl(0 0 200p {vdd} 0.9375n {vdd} 0.9875n 0)
Rrst rst_src rst 1k

* Set CCW and DCW 32
* DCW goes to the delay lines in the code register's decoded form, with the low bits low and the
* two lower segments of the top bits on.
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
Rdcw0 code0 0 1k
Rdcw1 code1 0 1k
Rdcw2 code2 0 1k
Rdcw3 code3 0 1k
Rtop1 top1 vdd 1k
Rtop2 top2 vdd 1k
Rtop3 top3 0 1k

* Clock input of a register, the word-clock divider or a sampler
* The inverter on the phase stays, and a capacitor stands for the gates behind it, sized from
* their charge over a 40 ps edge at tt.
.subckt strobe_delay_clock_input ck vdd vss wn=0.5u wp=1u load=15f
XMN clock_bar ck vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; width of the input it stands for
XMP clock_bar ck vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; width of the input it stands for
Cload clock_bar vss {load} ; charge of the gates behind the inverter
.ends

* Strobe path
* This is the strobe path with CCW applied to the DQS45 block and, in place of the CCW register
* and the word-clock divider, their clock inputs on DQS270 and DQS90.
.subckt strobe_delay_path pad_t pad_c rst ccw0 ccw1 ccw2 ccw3 ccw4 ccw5
+ dqs0 dqs45 dqs90 dqs180 dqs270 early vdd vss dcdl_input_cap=3.6f clkdiv_input_cap=3f ccw_reg_input_cap=3f
Xpadt pad_t vdd vss pad_esd
Xpadc pad_c vdd vss pad_esd
Xrx pad_t pad_c ck ckb vdd vss strobe_rx
Xdiv ck ckb rst i q ib qb vdd vss iq_divider
Xccw dqs270 vdd vss strobe_delay_clock_input wn=0.5u wp=1u load=15f
Xphase i q ib qb ccw0 ccw1 ccw2 ccw3 ccw4 ccw5 dqs0 dqs45 dqs90 dqs180 dqs270 early vdd vss dqs45
Xdiv4 dqs90 vdd vss strobe_delay_clock_input wn=0.5u wp=1u load=6f
Xtap0 dqs0 vss cparasitic c={clkdiv_input_cap+ccw_reg_input_cap}
Xtap45 dqs45 vss cparasitic c={clkdiv_input_cap+ccw_reg_input_cap}
Xtap90 dqs90 vss cparasitic c={ccw_reg_input_cap}
Xtap180 dqs180 vss cparasitic c={clkdiv_input_cap+ccw_reg_input_cap}
Xtap270 dqs270 vss cparasitic c={clkdiv_input_cap}
Xload0 dqs0 vss cparasitic c={15*dcdl_input_cap}
Xload45 dqs45 vss cparasitic c={15*dcdl_input_cap}
Xload90 dqs90 vss cparasitic c={15*dcdl_input_cap}
Xload180 dqs180 vss cparasitic c={15*dcdl_input_cap}
Xload270 dqs270 vss cparasitic c={15*dcdl_input_cap}
.ends

* Clock path of one pin
* This is the receive slice with DCW 32 on its delay lines and, in place of the code register,
* the samplers and the deserialiser, their clock inputs on the five lines. The deserialiser's
* inputs on DQS0 and DQS90 are the same capacitance that the slice's dummies put on the other
* three lines.
.subckt strobe_delay_pin dqs0 dqs45 dqs90 dqs180 dqs270 code0 code1 code2 code3 top1 top2 top3
+ vdd vss deser_input_cap=3f code_reg_input_cap=3f
Xcode sck0 vdd vss strobe_delay_clock_input wn=0.5u wp=1u load=19f
Xline0 dqs0 code0 code1 code2 code3 top1 top2 top3 sck0 vdd vss dcdl
Xline45 dqs45 code0 code1 code2 code3 top1 top2 top3 sck45 vdd vss dcdl
Xline90 dqs90 code0 code1 code2 code3 top1 top2 top3 sck90 vdd vss dcdl
Xline180 dqs180 code0 code1 code2 code3 top1 top2 top3 sck180 vdd vss dcdl
Xline270 dqs270 code0 code1 code2 code3 top1 top2 top3 sck270 vdd vss dcdl
Xs0 sck0 vdd vss strobe_delay_clock_input wn=4u wp=2u load=20f
Xs45 sck45 vdd vss strobe_delay_clock_input wn=4u wp=2u load=20f
Xs90 sck90 vdd vss strobe_delay_clock_input wn=4u wp=2u load=20f
Xs180 sck180 vdd vss strobe_delay_clock_input wn=4u wp=2u load=20f
Xs270 sck270 vdd vss strobe_delay_clock_input wn=4u wp=2u load=20f
Xdeser0 sck0 vss cparasitic c={deser_input_cap}
Xdeser90 sck90 vss cparasitic c={deser_input_cap}
Xdummy45 sck45 vss cparasitic c={deser_input_cap+code_reg_input_cap}
Xdummy90 sck90 vss cparasitic c={code_reg_input_cap}
Xdummy180 sck180 vss cparasitic c={deser_input_cap+code_reg_input_cap}
Xdummy270 sck270 vss cparasitic c={deser_input_cap+code_reg_input_cap}
.ends

* Place the strobe path and the pin
Xstrobe strobe_t_rx strobe_c_rx rst ccw0 ccw1 ccw2 ccw3 ccw4 ccw5 dqs0 dqs45 dqs90 dqs180 dqs270 early vdd 0 strobe_delay_path
Xrx dqs0 dqs45 dqs90 dqs180 dqs270 code0 code1 code2 code3 top1 top2 top3 vdd 0 strobe_delay_pin

.option klu
.csparam halfvdd={vdd/2}
.csparam ccw_value={ccw}
.control
let half = const.halfvdd
let launch = 1n
let ui = 390.625p
let release_end = 0.9875n

* Run to the DQS0 pin edge of the third strobe cycle after the release
* Each stage is faster than the period of its input edges, so the first rise of a stage after
* a rise of its input, once the stage has been low, is the one that the input caused. Against a
* 4.5 ps step at tt the 8 ps step moves every figure by at most 1.3 ps, and the phases against one
* another by at most 0.2 ps.
stop when time > $&release_end when v(dqs0) > $&half
tran 1p 8n 0 8p uic
delete all
stop when v(dqs0) < $&half
resume
delete all
stop when v(dqs0) > $&half
resume
delete all
stop when v(dqs0) < $&half
resume
delete all
stop when v(dqs0) > $&half
resume
delete all
stop when v(xrx.sck0) < $&half
resume
delete all
stop when v(xrx.sck0) > $&half
resume
delete all
set wr_singlescale
set wr_vecnames
option numdgt=12
let vdiff = v(strobe_t_rx) - v(strobe_c_rx)
wrdata strobe_waves.txt vdiff v(xstrobe.ck) v(xstrobe.i) v(xstrobe.q) v(xrx.sck0) v(xrx.sck45) v(xrx.sck90) v(xrx.sck180) v(xrx.sck270)

* Trace each clock pin edge back to the strobe crossing that made it
* I and IB follow rising ck edges and Q and QB falling ones, ck follows the true leg, and each
* stage is faster than the period of its input edges, so the last edge of the right sense before
* each later edge is the one that caused it.

* Find the DQS0 pin edge of the second strobe cycle, and the one a cycle later
* The first cycle leaves every line with the edges in flight that it carries in steady state,
* and the second is the group. The first is no group, because it starts from the first strobe
* crossing, which is about 8 ps off, and a delay line's first edge after the reset leaves it
* 1.3 ps late at slow.
let group_source = -1
let group_phase = -1
let pin_at_dqs0 = -1
let pin_next = -1
meas tran group_source when v(xstrobe.i)=$&half rise=2 td=$&release_end > /dev/null
if group_source > 0
  meas tran group_phase when v(dqs0)=$&half rise=1 td=$&group_source > /dev/null
end
if group_phase > 0
  meas tran pin_at_dqs0 when v(xrx.sck0)=$&half rise=1 td=$&group_phase > /dev/null
end
if pin_at_dqs0 > 0
  let next_from = pin_at_dqs0 + 2*ui
  meas tran pin_next when v(xrx.sck0)=$&half rise=1 td=$&next_from > /dev/null
end
if pin_at_dqs0 < 0 or pin_next < 0
  echo strobe delay bench: no DQS0 edge at the sampler clock pin
  quit 1
end
let settle_change_ps = (pin_next - pin_at_dqs0 - 4*ui)*1e12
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
