DQ edge and crosstalk responses at the receive pad

* One transient drives four transmitters side by side: long and short route, strong and weak code.
* The victims rise at bit 2 and fall at bit 9, then rest low while the aggressors rise at bit 16
* and fall at bit 23, so every response settles for seven UI before the next edge.
.param ui=390.625p

.include channel/route_long.spice
.include channel/route_short.spice

* Ramp the supplies
* The deck starts from zero with uic, as every long deck does.
Vvdd vdd 0 pwl(0 0 200p {vdd})
Vvddq vddq 0 pwl(0 0 200p {vddq})

* Run the transmit clocks from the start, ck0 rising at 1 ns and the others one UI apart
Vck0 ck0_src 0 pulse(0 {vdd} -582.5p 40p 40p {2*ui-40p} {4*ui})
Vck90 ck90_src 0 pulse(0 {vdd} -191.875p 40p 40p {2*ui-40p} {4*ui})
Vck180 ck180_src 0 pulse(0 {vdd} 198.75p 40p 40p {2*ui-40p} {4*ui})
Vck270 ck270_src 0 pulse(0 {vdd} 589.375p 40p 40p {2*ui-40p} {4*ui})

* Change each serialiser input two UI ahead of its window
Vd0 d0_src 0 pwl(0 0 1.78125n 0 1.82125n {vdd} 4.90625n {vdd} 4.94625n 0)
Vd1 d1_src 0 pwl(0 0 2.171875n 0 2.211875n {vdd} 3.734375n {vdd} 3.774375n 0)
Vd2 d2_src 0 pwl(0 0 1n 0 1.04n {vdd} 4.125n {vdd} 4.165n 0)
Vd3 d3_src 0 pwl(0 0 1.390625n 0 1.430625n {vdd} 4.515625n {vdd} 4.555625n 0)

* Drive the aggressors from the receiving end, as the lane does
Vagg agg_src 0 pwl(0 0 7.25n 0 7.31n {vddq} 9.984375n {vddq} 10.044375n 0)

* Serialise the data once for each code
* The serialiser's output sees only the driver's input inverter, so a long-route and a
* short-route transmitter of one code carry the same serial signal (0.06 mV apart at tt with a
* serialiser each). Each short-route driver takes a copy of its code's long-route signal, which
* saves two serialisers. The serialiser, driver and pad are the three parts of tx_slice.
.subckt pulse_serialiser ck0_src ck90_src ck180_src ck270_src d0_src d1_src d2_src d3_src serial vdd vss
Rck0 ck0_src ck0 100
Rck90 ck90_src ck90 100
Rck180 ck180_src ck180 100
Rck270 ck270_src ck270 100
Rd0 d0_src d0 1k
Rd1 d1_src d1 1k
Rd2 d2_src d2 1k
Rd3 d3_src d3 1k
Xser d0 d1 d2 d3 ck0 ck90 ck180 ck270 serial vdd vss ser4
.ends pulse_serialiser
Xserial_strong ck0_src ck90_src ck180_src ck270_src d0_src d1_src d2_src d3_src serial_strong vdd 0
+ pulse_serialiser
Xserial_weak ck0_src ck90_src ck180_src ck270_src d0_src d1_src d2_src d3_src serial_weak vdd 0
+ pulse_serialiser
Ecopy_strong serial_strong_copy 0 serial_strong 0 1
Ecopy_weak serial_weak_copy 0 serial_weak 0 1

* Place one driver, its aggressor drive and its receive pad
.subckt pulse_case serial agg_src strength tx rx agg_tx agg_rx vdd vddq vss
Rstrong strength strong 1k
Xdrv serial strong tx vdd vddq vss dq_driver
Xtxpad tx vdd vss pad_esd
Ragg agg_src agg_rx 45
Xaggpad agg_tx vss cparasitic c=150f
Xpad rx vdd vss pad_esd
Xsamplers rx vref vss sampler_q sampler_qb vdd vss sampler m=5 ; the five samplers' inputs, clocks held in reset
Xref vddq vref vss vdd vss vref_ladder
Xpadwire rx vss cparasitic c=15f ; route from the bump to the samplers, as in rx_slice
.ends pulse_case

* Build the four cases
Xlong_strong serial_strong agg_src vdd
+ tx_long_strong rx_long_strong agg_tx_long_strong agg_rx_long_strong vdd vddq 0 pulse_case
Xroute_long_strong tx_long_strong rx_long_strong agg_tx_long_strong agg_rx_long_strong route_long
Xlong_weak serial_weak agg_src 0
+ tx_long_weak rx_long_weak agg_tx_long_weak agg_rx_long_weak vdd vddq 0 pulse_case
Xroute_long_weak tx_long_weak rx_long_weak agg_tx_long_weak agg_rx_long_weak route_long
Xshort_strong serial_strong_copy agg_src vdd
+ tx_short_strong rx_short_strong agg_tx_short_strong agg_rx_short_strong vdd vddq 0 pulse_case
Xroute_short_strong tx_short_strong rx_short_strong agg_tx_short_strong agg_rx_short_strong route_short
Xshort_weak serial_weak_copy agg_src 0
+ tx_short_weak rx_short_weak agg_tx_short_weak agg_rx_short_weak vdd vddq 0 pulse_case
Xroute_short_weak tx_short_weak rx_short_weak agg_tx_short_weak agg_rx_short_weak route_short

* Start each VREF at its settled level, as the lane does
.ic v(xlong_strong.vref)={vddq/2} v(xlong_strong.xref.xcref.1)={vddq/2}
+ v(xlong_weak.vref)={vddq/2} v(xlong_weak.xref.xcref.1)={vddq/2}
+ v(xshort_strong.vref)={vddq/2} v(xshort_strong.xref.xcref.1)={vddq/2}
+ v(xshort_weak.vref)={vddq/2} v(xshort_weak.xref.xcref.1)={vddq/2}

.option klu
.csparam halfq={vddq/2}
.control
* Step at 10 ps at most
* Against 1 ps every sample that the model reads held within 0.4 % of the swing at 5 ps. At
* 10 ps the samples moved by at most 4.2 mV (1.1 % of the swing) and the pad crossings by 0.7 ps
* against 5 ps at tt, for 33 CPU s against 58.
tran 1p 12.71875n 0 10p uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pulse_waves.txt v(rx_long_strong) v(rx_long_weak) v(rx_short_strong) v(rx_short_weak)
let half = const.halfq

* Time the edges at the pad against their transmit clock edges
let rise_edge = 1n + 2*390.625p
let fall_edge = 1n + 9*390.625p

let rise_at = -1
let fall_at = -1
meas tran rise_at when v(rx_long_strong)=$&half rise=1 from=1.7n to=4.4n > /dev/null
meas tran fall_at when v(rx_long_strong)=$&half fall=1 from=4.4n to=7.2n > /dev/null
if rise_at < 0 or fall_at < 0
  echo pulse bench: no pad crossing on the long strong case
  quit 1
end
let delay_rise_long_strong_ps = (rise_at - rise_edge)*1e12
let delay_fall_long_strong_ps = (fall_at - fall_edge)*1e12
print delay_rise_long_strong_ps
print delay_fall_long_strong_ps

let rise_at = -1
let fall_at = -1
meas tran rise_at when v(rx_long_weak)=$&half rise=1 from=1.7n to=4.4n > /dev/null
meas tran fall_at when v(rx_long_weak)=$&half fall=1 from=4.4n to=7.2n > /dev/null
if rise_at < 0 or fall_at < 0
  echo pulse bench: no pad crossing on the long weak case
  quit 1
end
let delay_rise_long_weak_ps = (rise_at - rise_edge)*1e12
let delay_fall_long_weak_ps = (fall_at - fall_edge)*1e12
print delay_rise_long_weak_ps
print delay_fall_long_weak_ps

let rise_at = -1
let fall_at = -1
meas tran rise_at when v(rx_short_strong)=$&half rise=1 from=1.7n to=4.4n > /dev/null
meas tran fall_at when v(rx_short_strong)=$&half fall=1 from=4.4n to=7.2n > /dev/null
if rise_at < 0 or fall_at < 0
  echo pulse bench: no pad crossing on the short strong case
  quit 1
end
let delay_rise_short_strong_ps = (rise_at - rise_edge)*1e12
let delay_fall_short_strong_ps = (fall_at - fall_edge)*1e12
print delay_rise_short_strong_ps
print delay_fall_short_strong_ps

let rise_at = -1
let fall_at = -1
meas tran rise_at when v(rx_short_weak)=$&half rise=1 from=1.7n to=4.4n > /dev/null
meas tran fall_at when v(rx_short_weak)=$&half fall=1 from=4.4n to=7.2n > /dev/null
if rise_at < 0 or fall_at < 0
  echo pulse bench: no pad crossing on the short weak case
  quit 1
end
let delay_rise_short_weak_ps = (rise_at - rise_edge)*1e12
let delay_fall_short_weak_ps = (fall_at - fall_edge)*1e12
print delay_rise_short_weak_ps
print delay_fall_short_weak_ps
.endc

.end
