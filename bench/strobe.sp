Strobe receiver and quadrature divider through the long route

.include channel/route_long.spice

.param ui=390.625p
.param launch=0.2n release=1.7n

* Supply the driver apart from the receiver and divider
Vdrive vdd_tx 0 {vdd}
Vdriveq vddq_tx 0 {vddq}
Vsupply vdd 0 {vdd}

* Clock the driver with both polarities of the strobe
Vdata data_src 0 PULSE(0 {vdd} {launch} 40p 40p {ui-40p} {2*ui})
Vdatab datab_src 0 PULSE({vdd} 0 {launch} 40p 40p {ui-40p} {2*ui})
Rdata data_src data 100
Rdatab datab_src datab 100

* Drive both legs with N-over-N stages at vddq
* Keep the driver's devices large, so that its own mismatch moves the duty by under a picosecond
* and the figures belong to the receiver and divider. The lane's transmitter adds up to 5 ps of
* duty error of its own under mismatch, so it is left out.
XPup_t up_t datab vdd_tx vdd_tx sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; about 100 fF of output gate
XNup_t up_t datab 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; half the PMOS
XPdown_t down_t data vdd_tx vdd_tx sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; matches XPup_t
XNdown_t down_t data 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matches XNup_t
XRup_t vddq_tx up_drain_t 0 rppd w=16u l=1.75u b=0 ; 33 ohm of the 55 ohm leg
XMup_t up_drain_t up_t tx_t 0 sg13_lv_nmos w=42u l=0.13u ng=10 as=9.24p ad=7.98p ps=54.8u pd=45.8u ; 55 ohm with its rppd at the high level
XMdown_t down_drain_t down_t 0 0 sg13_lv_nmos w=30u l=0.13u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u ; 55 ohm with its rppd at the low level
XRdown_t tx_t down_drain_t 0 rppd w=16u l=1.75u b=0 ; 33 ohm of the 55 ohm leg
XPup_c up_c data vdd_tx vdd_tx sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; matches XPup_t
XNup_c up_c data 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matches XNup_t
XPdown_c down_c datab vdd_tx vdd_tx sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; matches XPup_t
XNdown_c down_c datab 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matches XNup_t
XRup_c vddq_tx up_drain_c 0 rppd w=16u l=1.75u b=0 ; matches XRup_t
XMup_c up_drain_c up_c tx_c 0 sg13_lv_nmos w=42u l=0.13u ng=10 as=9.24p ad=7.98p ps=54.8u pd=45.8u ; matches XMup_t
XMdown_c down_drain_c down_c 0 0 sg13_lv_nmos w=30u l=0.13u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u ; matches XMdown_t
XRdown_c tx_c down_drain_c 0 rppd w=16u l=1.75u b=0 ; matches XRdown_t
XCup_t up_t 0 cparasitic c=8f
XCdown_t down_t 0 cparasitic c=8f
XCup_c up_c 0 cparasitic c=8f
XCdown_c down_c 0 cparasitic c=8f
Xpad_tx_t tx_t vdd_tx 0 pad_esd
Xpad_tx_c tx_c vdd_tx 0 pad_esd

* Carry both legs over the long route onto the receive pads
Xline_t tx_t dqs_t line_long
Xline_c tx_c dqs_c line_long
Xpad_t dqs_t vdd 0 pad_esd
Xpad_c dqs_c vdd 0 pad_esd

* Hold the reset for about two strobe periods, then release it
Vreset source_rst 0 PWL(0 {vdd} {release} {vdd} {release+50p} 0)
Rreset source_rst rst 1k

* Place the receiver and the divider
Xreceiver dqs_t dqs_c ck ckb vdd 0 strobe_rx
Xdivider ck ckb rst i q ib qb vdd 0 iq_divider

* Load each phase with the DQS45 block input
XCLI i 0 cparasitic c=15f
XCLQ q 0 cparasitic c=15f
XCLIB ib 0 cparasitic c=15f
XCLQB qb 0 cparasitic c=15f

.control
* Run at an 8 ps step
* Against a 1 ps step the duty error moved by at most 0.08 ps and the I/Q error by 0.003 ps at
* tt, slow and fast, and the delay by 0.9 ps. Over the 16 mismatch samples at tt both errors held
* within 0.14 ps of the earlier 4 ps run. The phases repeat within 0.01 ps from 1 ns after the
* reset release, and a window opened 5.5 ns after it gave the same figures within 0.003 ps, so
* the window opens at 2.7 ns and holds four ck periods and two divided periods.
tran 8p 7.7n 0 8p

* Set the window and thresholds
let period = 781.25e-12
let window = 2.7n
let cycles = 4
let divided = 2
let half = mean(v(vdd)) / 2
let vdiff = v(dqs_t) - v(dqs_c)
let failed = 0

* Time the ck edges over whole periods
let rise_first = -1
meas tran rise_first when v(ck)=$&half rise=1 td=$&window > /dev/null
let rise_last = -1
let rise_count = cycles + 1
meas tran rise_last when v(ck)=$&half rise=$&rise_count td=$&window > /dev/null
let high_sum = 0
let k = 1
while k <= cycles
  let rise_k = -1
  let fall_k = -1
  meas tran rise_k when v(ck)=$&half rise=$&k td=$&window > /dev/null
  meas tran fall_k when v(ck)=$&half fall=1 td=$&rise_k > /dev/null
  if (rise_k < 0) | (fall_k < 0)
    let failed = 1
  end
  let high_sum = high_sum + fall_k - rise_k
  let k = k + 1
end
if (rise_first < 0) | (rise_last < 0)
  let failed = 1
end
let span = rise_last - rise_first
let dcd = abs(2 * high_sum - span) / (2 * cycles)

* Time the four phases over whole divided periods
let spacing_iq = 0
let spacing_qib = 0
let spacing_ibqb = 0
let k = 1
while k <= divided
  let edge_i = -1
  let edge_q = -1
  let edge_ib = -1
  let edge_qb = -1
  meas tran edge_i when v(i)=$&half rise=$&k td=$&window > /dev/null
  meas tran edge_q when v(q)=$&half rise=1 td=$&edge_i > /dev/null
  meas tran edge_ib when v(ib)=$&half rise=1 td=$&edge_q > /dev/null
  meas tran edge_qb when v(qb)=$&half rise=1 td=$&edge_ib > /dev/null
  if (edge_i < 0) | (edge_q < 0) | (edge_ib < 0) | (edge_qb < 0)
    let failed = 1
  end
  let spacing_iq = spacing_iq + (edge_q - edge_i) / divided
  let spacing_qib = spacing_qib + (edge_ib - edge_q) / divided
  let spacing_ibqb = spacing_ibqb + (edge_qb - edge_ib) / divided
  let k = k + 1
end
let ui = period / 2
let iq_error = abs(spacing_iq - ui)
if abs(spacing_qib - ui) > iq_error
  let iq_error = abs(spacing_qib - ui)
end
if abs(spacing_ibqb - ui) > iq_error
  let iq_error = abs(spacing_ibqb - ui)
end

* Trace the first i edge back through its ck edge to its strobe crossing
* Each block takes less than a period but the two together may take more, so the search steps
* back one block at a time.
let edge_i = -1
meas tran edge_i when v(i)=$&half rise=1 td=$&window > /dev/null
let search = edge_i - period
let clock_edge = -1
meas tran clock_edge when v(ck)=$&half rise=1 td=$&search > /dev/null
let search = clock_edge - period
let crossing = -1
meas tran crossing when vdiff=0 rise=1 td=$&search > /dev/null
if (edge_i < 0) | (clock_edge < 0) | (crossing < 0)
  let failed = 1
end
let delay = edge_i - crossing

* Check that the reset held every phase
let held_i = 2
let held_q = 2
let held_ib = -1
let held_qb = -1
meas tran held_i max v(i) from=1.2n to=1.6n > /dev/null
meas tran held_q max v(q) from=1.2n to=1.6n > /dev/null
meas tran held_ib min v(ib) from=1.2n to=1.6n > /dev/null
meas tran held_qb min v(qb) from=1.2n to=1.6n > /dev/null
let worst = max(held_i, held_q)
let lowest = min(held_ib, held_qb)

* Average the supply power over whole periods
let supply = 1
meas tran supply avg i(Vsupply) from=$&rise_first to=$&rise_last > /dev/null
let power = -supply * 2 * half

* Stop on a missing edge instead of printing a stale figure
if (failed > 0) | (supply >= 0)
  echo ERROR: an expected edge is missing
  quit 1
end
if (worst > 0.2 * half) | (lowest < 1.8 * half)
  echo ERROR: the reset did not hold the phases
  quit 1
end
if (abs(span - cycles * period) > 0.1 * period) | (delay <= 0)
  echo ERROR: the edges do not follow the strobe period
  quit 1
end

* Print the figures
let dcd_ps = dcd * 1e12
let iq_error_ps = iq_error * 1e12
let delay_ps = delay * 1e12
let power_uw = power * 1e6
echo dcd_ps = $&dcd_ps
echo iq_error_ps = $&iq_error_ps
echo delay_ps = $&delay_ps
echo power_uw = $&power_uw
.endc

.end
