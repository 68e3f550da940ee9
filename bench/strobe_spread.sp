Strobe receiver and divider spread over eight copies

* The lane runs this deck under the kit's mismatch sections with a fixed seed, so each copy of
* the receiver and divider draws its own devices and the copies stand for eight dies. Every
* copy sees the same pad waveform, sent through the long route by an ideal 55 ohm source so that
* no transmitter mismatch is common to them.
.include channel/route_long.spice

.param ui=390.625p
.param launch=0.3n release=1.0n

* Ramp the supply from zero, so that the operating point of eight latched copies is trivial
Vsupply vdd 0 PWL(0 0 200p {vdd})

* Send the strobe at vddq through 55 ohm
Vsend_t send_t 0 PULSE(0 {vddq} {launch} 30p 30p {ui-30p} {2*ui})
Vsend_c send_c 0 PULSE({vddq} 0 {launch} 30p 30p {ui-30p} {2*ui})
Rsend_t send_t tx_t 55
Rsend_c send_c tx_c 55
Xpad_tx_t tx_t vdd 0 pad_esd
Xpad_tx_c tx_c vdd 0 pad_esd

* Carry both legs over the long route onto the receive pads
Xline_t tx_t dqs_t line_long
Xline_c tx_c dqs_c line_long
Xpad_t dqs_t vdd 0 pad_esd
Xpad_c dqs_c vdd 0 pad_esd

* Hold the reset for about one strobe period, then release it
Vreset source_rst 0 PWL(0 {vdd} {release} {vdd} {release+50p} 0)
Rreset source_rst rst 1k

* Copy of the receiver and divider with its DQS45 block loads
.subckt strobe_spread_copy dqs_t dqs_c rst ck i q ib qb vdd vss
Xreceiver dqs_t dqs_c ck ckb vdd vss strobe_rx
Xdivider ck ckb rst i q ib qb vdd vss iq_divider
XCLI i vss cparasitic c=15f
XCLQ q vss cparasitic c=15f
XCLIB ib vss cparasitic c=15f
XCLQB qb vss cparasitic c=15f
.ends

* Place the first copy on the pads and drive the rest from them
* The controlled sources repeat the pad voltages without loading them, so every copy sees the
* waveform of a pad that carries one receiver.
Xcopy1 dqs_t dqs_c rst ck_1 i_1 q_1 ib_1 qb_1 vdd 0 strobe_spread_copy
Ecopy_t copy_t 0 dqs_t 0 1
Ecopy_c copy_c 0 dqs_c 0 1
Xcopy2 copy_t copy_c rst ck_2 i_2 q_2 ib_2 qb_2 vdd 0 strobe_spread_copy
Xcopy3 copy_t copy_c rst ck_3 i_3 q_3 ib_3 qb_3 vdd 0 strobe_spread_copy
Xcopy4 copy_t copy_c rst ck_4 i_4 q_4 ib_4 qb_4 vdd 0 strobe_spread_copy
Xcopy5 copy_t copy_c rst ck_5 i_5 q_5 ib_5 qb_5 vdd 0 strobe_spread_copy
Xcopy6 copy_t copy_c rst ck_6 i_6 q_6 ib_6 qb_6 vdd 0 strobe_spread_copy
Xcopy7 copy_t copy_c rst ck_7 i_7 q_7 ib_7 qb_7 vdd 0 strobe_spread_copy
Xcopy8 copy_t copy_c rst ck_8 i_8 q_8 ib_8 qb_8 vdd 0 strobe_spread_copy

.control
* Run at an 8 ps step
* Against a 2 ps step every copy's duty and spacing errors moved by at most 0.6 ps at tt, over
* two seeds on the receiver of commit 6cd122c.
tran 8p 4.7n 0 8p

* Set the window and thresholds
* Each copy is timed over two ck periods and one divided period from 2.0 ns, a period after
* the reset release.
let period = 781.25e-12
let ui = period / 2
let window = 2.0n
let half = mean(v(vdd)) / 2
let failed = 0
let copies = 0

foreach copy 1 2 3 4 5 6 7 8
  * Time the ck edges over two periods
  let rise_1 = -1
  let fall_1 = -1
  let rise_2 = -1
  let fall_2 = -1
  let rise_3 = -1
  meas tran rise_1 when v(ck_$copy)=$&half rise=1 td=$&window > /dev/null
  meas tran fall_1 when v(ck_$copy)=$&half fall=1 td=$&rise_1 > /dev/null
  meas tran rise_2 when v(ck_$copy)=$&half rise=2 td=$&window > /dev/null
  meas tran fall_2 when v(ck_$copy)=$&half fall=1 td=$&rise_2 > /dev/null
  meas tran rise_3 when v(ck_$copy)=$&half rise=3 td=$&window > /dev/null
  if (rise_1 < 0) | (fall_1 < 0) | (rise_2 < 0) | (fall_2 < 0) | (rise_3 < 0)
    let failed = 1
  end
  let span = rise_3 - rise_1
  if abs(span - 2 * period) > 0.1 * period
    let failed = 1
  end
  let duty = (2 * (fall_1 - rise_1 + fall_2 - rise_2) - span) / 4

  * Time the four phases over one divided period
  let edge_i = -1
  let edge_q = -1
  let edge_ib = -1
  let edge_qb = -1
  meas tran edge_i when v(i_$copy)=$&half rise=1 td=$&window > /dev/null
  meas tran edge_q when v(q_$copy)=$&half rise=1 td=$&edge_i > /dev/null
  meas tran edge_ib when v(ib_$copy)=$&half rise=1 td=$&edge_q > /dev/null
  meas tran edge_qb when v(qb_$copy)=$&half rise=1 td=$&edge_ib > /dev/null
  if (edge_i < 0) | (edge_q < 0) | (edge_ib < 0) | (edge_qb < 0)
    let failed = 1
  end

  * Print the signed errors of this copy
  let duty_ps = duty * 1e12
  let spacing_iq_ps = (edge_q - edge_i - ui) * 1e12
  let spacing_qib_ps = (edge_ib - edge_q - ui) * 1e12
  let spacing_ibqb_ps = (edge_qb - edge_ib - ui) * 1e12
  echo duty_error_{$copy}_ps = $&duty_ps
  echo spacing_iq_{$copy}_ps = $&spacing_iq_ps
  echo spacing_qib_{$copy}_ps = $&spacing_qib_ps
  echo spacing_ibqb_{$copy}_ps = $&spacing_ibqb_ps
  let copies = copies + 1
end

* Stop on a missing edge instead of printing a stale figure
if failed > 0
  echo ERROR: an expected edge is missing
  quit 1
end
echo copies = $&copies
.endc

.end
