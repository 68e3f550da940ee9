Word hand-over between a pin and the logic clock

* One receive slice, the word-clock divider and the CCW register hang on strobe phases from the
* bench. DCW is 0 at first and moves to 63 after a ck160 edge, as the logic's register moves it.
* DQ toggles every eight UI, so every word is the complement of the one before and every q line
* moves at every word. DQ passes a copy of the pin's delay line on the pin's own code, so its
* edges stay clear of the data samplers at either code, as in a trained pin.

.include spice/rx_slice.spice

* Ramp the supplies
Vvdd vdd 0 pwl(0 0 200p {vdd})
Vvddq vddq 0 pwl(0 0 200p {vddq})
.ic v(xrx.vref)={vddq/2} v(xrx.xref.xcref.1)={vddq/2}

* Drive the five strobe phases
* Each is a smooth square wave with the 20-80% edge of a 60 ps ramp, behind the phase buffer's
* resistance, with DQS0 rising at 1 ns. A smooth source sets no breakpoints.
Bdqs0 dqs0_src 0 v = time > 0.609375n ? {vdd}/2*(1+tanh(9.576*sin(2*pi*(time-1n)/1.5625n))) : 0
Bdqs45 dqs45_src 0 v = time > 0.8046875n ? {vdd}/2*(1+tanh(9.576*sin(2*pi*(time-1.1953125n)/1.5625n))) : 0
Bdqs90 dqs90_src 0 v = time > 1n ? {vdd}/2*(1+tanh(9.576*sin(2*pi*(time-1.390625n)/1.5625n))) : 0
Bdqs180 dqs180_src 0 v = time > 1.390625n ? {vdd}/2*(1+tanh(9.576*sin(2*pi*(time-1.78125n)/1.5625n))) : 0
Bdqs270 dqs270_src 0 v = time > 1.78125n ? {vdd}/2*(1+tanh(9.576*sin(2*pi*(time-2.171875n)/1.5625n))) : 0
Rdqs0 dqs0_src dqs0 100
Rdqs45 dqs45_src dqs45 100
Rdqs90 dqs90_src dqs90 100
Rdqs180 dqs180_src dqs180 100
Rdqs270 dqs270_src dqs270 100

* Load the phases as the strobe path does
* Fifteen other pins' delay lines, and the taps of the divider and the CCW register
Xload0 dqs0 0 cparasitic c=60f
Xload45 dqs45 0 cparasitic c=60f
Xload90 dqs90 0 cparasitic c=57f
Xload180 dqs180 0 cparasitic c=60f
Xload270 dqs270 0 cparasitic c=57f

* Hold CCW at 32 in its register on DQS270
Rccw0 ccw0 0 1k
Rccw1 ccw1 0 1k
Rccw2 ccw2 0 1k
Rccw3 ccw3 0 1k
Rccw4 ccw4 0 1k
Rccw5 ccw5 vdd 1k
Xccw ccw0 ccw1 ccw2 ccw3 ccw4 ccw5 dqs270 line0 line1 line2 line3 line4 line5 vdd 0 ccw_reg
Xline0 line0 0 cparasitic c=10f ; code buffer and wire in the DQS45 block
Xline1 line1 0 cparasitic c=10f ; code buffer and wire in the DQS45 block
Xline2 line2 0 cparasitic c=10f ; code buffer and wire in the DQS45 block
Xline3 line3 0 cparasitic c=10f ; code buffer and wire in the DQS45 block
Xline4 line4 0 cparasitic c=10f ; code buffer and wire in the DQS45 block
Xline5 line5 0 cparasitic c=10f ; code buffer and wire in the DQS45 block

* Divide DQS90 for the logic and the pins
Xdiv dqs90 rst ck160 parity vdd 0 clkdiv
Xparity parity 0 cparasitic c=27f ; fifteen other pins
Xtree ck160 0 cparasitic c=50f ; the logic's clock tree

* Reset, and the logic's VREF settle on its first 160 MHz edge
Vrst rst_src 0 pwl(0 0 200p {vdd} 0.9n {vdd} 0.95n 0)
Rrst rst_src rst 1k
Vsettle settle_src 0 pwl(0 0 200p {vdd} 7.15n {vdd} 7.2n 0)
Rsettle settle_src settle 1k

* Step DCW from 0 to 63
* The step comes at 13.55 ns, 0.71 to 0.95 ns after a ck160 edge at the three corners, about
* where the routed logic moves DCW.
Bdcw dcw_src 0 v = {vdd}*min(1, max(0, (time-13.53n)/40p))
Rdcw0 dcw_src dcw0 1k
Rdcw1 dcw_src dcw1 1k
Rdcw2 dcw_src dcw2 1k
Rdcw3 dcw_src dcw3 1k
Rdcw4 dcw_src dcw4 1k
Rdcw5 dcw_src dcw5 1k
Xdcw0 dcw0 0 cparasitic c=20f ; route from the logic
Xdcw1 dcw1 0 cparasitic c=20f ; route from the logic
Xdcw2 dcw2 0 cparasitic c=20f ; route from the logic
Xdcw3 dcw3 0 cparasitic c=20f ; route from the logic
Xdcw4 dcw4 0 cparasitic c=20f ; route from the logic
Xdcw5 dcw5 0 cparasitic c=20f ; route from the logic

* Send DQ a fifth of a UI after DQS0 at the transmitter, through the pin's delay line
* The copy of the line takes the pin's code from its code register.
Bdq dq_src 0 v = {vdd}/2*(1+tanh(38.3*sin(2*pi*(time-1.078125n)/6.25n)))
Rdq dq_src dq_line 100
Xdqline dq_line xrx.code0 xrx.code1 xrx.code2 xrx.code3 xrx.top1 xrx.top2 xrx.top3 dq_in vdd 0 dcdl
Rstrong strong vdd 1k
Xdq dq_in strong pad vdd vddq 0 dq_driver

* Receive
Xrx pad dqs0 dqs45 dqs90 dqs180 dqs270 dcw0 dcw1 dcw2 dcw3 dcw4 dcw5 parity rst settle
+ q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 ck320 vdd vddq 0 rx_slice

* Load the outputs with the logic's inputs
Xlq0 q0 0 cparasitic c=3f
Xlq1 q1 0 cparasitic c=3f
Xlq2 q2 0 cparasitic c=3f
Xlq3 q3 0 cparasitic c=3f
Xlq4 q4 0 cparasitic c=3f
Xlq5 q5 0 cparasitic c=3f
Xlq6 q6 0 cparasitic c=3f
Xlq7 q7 0 cparasitic c=3f
Xle0 e0 0 cparasitic c=3f
Xle1 e1 0 cparasitic c=3f
Xlck320 ck320 0 cparasitic c=3f

.option klu
* Step at 30 ps at most
* Against a 10 ps step at tt every figure moved by at most 5.7 ps, and the run took 1,418
* timepoints against 2,573.
.control
tran 1p 25.4n 0 30p uic
rusage tranpoints
set wr_singlescale
set wr_vecnames
option numdgt=12
let capture = v(xrx.xcode.clkp)
let ccw_capture = v(xccw.clkp)
let parity_clock = v(xrx.xdeser.clock90)
let sck0 = v(xrx.sck0)
let sck90 = v(xrx.sck90)
let sck180 = v(xrx.sck180)
let sck270 = v(xrx.sck270)
let code0 = v(xrx.code0)
let code1 = v(xrx.code1)
let code2 = v(xrx.code2)
let code3 = v(xrx.code3)
let top1 = v(xrx.top1)
let top2 = v(xrx.top2)
let top3 = v(xrx.top3)
wrdata waves.txt ck160 parity parity_clock capture ccw_capture dcw0 code0 code1 code2 code3 top1 top2 top3 q0 q1 q2 q3 q4 q5 q6 q7 pad sck0 sck90 sck180 sck270
quit
.endc
.end
