DQ edge and crosstalk responses at the receive pad

* One transient drives four transmitters side by side: long and short route, strong and weak code.
* The victims rise at bit 6 and fall at bit 13, then rest low while the aggressors rise at bit 20
* and fall at bit 27, so every response settles for seven UI before the next edge.
.param ui=390.625p
* One sampler input draws about 6 fF of charge on average over a clock cycle (scratch ramp run at tt).
.param sampler_input_cap=6f

.include spice/tx_slice.spice
.include channel/route_long.spice
.include channel/route_short.spice

* Ramp the supplies
Vvdd vdd 0 pwl(0 0 200p {vdd})
Vvddq vddq 0 pwl(0 0 200p {vddq})

* Drive the transmit clocks from 1 ns, one UI apart
Vck0 ck0_src 0 pulse(0 {vdd} 980p 40p 40p {2*ui-40p} {4*ui})
Vck90 ck90_src 0 pulse(0 {vdd} 1.370625n 40p 40p {2*ui-40p} {4*ui})
Vck180 ck180_src 0 pulse(0 {vdd} 1.76125n 40p 40p {2*ui-40p} {4*ui})
Vck270 ck270_src 0 pulse(0 {vdd} 2.151875n 40p 40p {2*ui-40p} {4*ui})

* Change each serialiser input two UI ahead of its window
Vd0 d0_src 0 pwl(0 0 3.34375n 0 3.38375n {vdd} 6.46875n {vdd} 6.50875n 0)
Vd1 d1_src 0 pwl(0 0 3.734375n 0 3.774375n {vdd} 5.296875n {vdd} 5.336875n 0)
Vd2 d2_src 0 pwl(0 0 2.5625n 0 2.6025n {vdd} 5.6875n {vdd} 5.7275n 0)
Vd3 d3_src 0 pwl(0 0 2.953125n 0 2.993125n {vdd} 6.078125n {vdd} 6.118125n 0)

* Drive the aggressors from the receiving end, as the lane does
Vagg agg_src 0 pwl(0 0 8.8125n 0 8.8725n {vddq} 11.546875n {vddq} 11.606875n 0)

* Place one transmitter, its aggressor drive and its receive pad
.subckt pulse_case ck0_src ck90_src ck180_src ck270_src d0_src d1_src d2_src d3_src agg_src strength
+ tx rx agg_tx agg_rx vdd vddq vss
Rck0 ck0_src ck0 100
Rck90 ck90_src ck90 100
Rck180 ck180_src ck180 100
Rck270 ck270_src ck270 100
Rd0 d0_src d0 1k
Rd1 d1_src d1 1k
Rd2 d2_src d2 1k
Rd3 d3_src d3 1k
Rstrong strength strong 1k
Xtx d0 d1 d2 d3 ck0 ck90 ck180 ck270 strong tx vdd vddq vss tx_slice
Ragg agg_src agg_rx 45
Xaggpad agg_tx vss cparasitic c=150f
Xpad rx vdd vss pad_esd
Xsamplers rx vss cparasitic c={5*sampler_input_cap} ; five sampler inputs as gate load
Xpadwire rx vss cparasitic c=15f ; route from the bump to the samplers, as in rx_slice
.ends pulse_case

* Build the four cases
Xlong_strong ck0_src ck90_src ck180_src ck270_src d0_src d1_src d2_src d3_src agg_src vdd
+ tx_long_strong rx_long_strong agg_tx_long_strong agg_rx_long_strong vdd vddq 0 pulse_case
Xroute_long_strong tx_long_strong rx_long_strong agg_tx_long_strong agg_rx_long_strong route_long
Xlong_weak ck0_src ck90_src ck180_src ck270_src d0_src d1_src d2_src d3_src agg_src 0
+ tx_long_weak rx_long_weak agg_tx_long_weak agg_rx_long_weak vdd vddq 0 pulse_case
Xroute_long_weak tx_long_weak rx_long_weak agg_tx_long_weak agg_rx_long_weak route_long
Xshort_strong ck0_src ck90_src ck180_src ck270_src d0_src d1_src d2_src d3_src agg_src vdd
+ tx_short_strong rx_short_strong agg_tx_short_strong agg_rx_short_strong vdd vddq 0 pulse_case
Xroute_short_strong tx_short_strong rx_short_strong agg_tx_short_strong agg_rx_short_strong route_short
Xshort_weak ck0_src ck90_src ck180_src ck270_src d0_src d1_src d2_src d3_src agg_src 0
+ tx_short_weak rx_short_weak agg_tx_short_weak agg_rx_short_weak vdd vddq 0 pulse_case
Xroute_short_weak tx_short_weak rx_short_weak agg_tx_short_weak agg_rx_short_weak route_short

.option klu
.csparam halfq={vddq/2}
.control
* Step at 10 ps at most
* Against 1 ps every sample that the model reads held within 0.4 % of the swing at 5 ps. At
* 10 ps the samples moved by at most 4.2 mV (1.1 % of the swing) and the pad crossings by 0.7 ps
* against 5 ps at tt, for 33 CPU s against 58.
tran 1p 14.28125n 0 10p uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pulse_waves.txt v(rx_long_strong) v(rx_long_weak) v(rx_short_strong) v(rx_short_weak)
let half = const.halfq

* Time the edges at the pad against their transmit clock edges
let rise_edge = 1n + 6*390.625p
let fall_edge = 1n + 13*390.625p

let rise_at = -1
let fall_at = -1
meas tran rise_at when v(rx_long_strong)=$&half rise=1 from=3.3n to=6n > /dev/null
meas tran fall_at when v(rx_long_strong)=$&half fall=1 from=6n to=8.8n > /dev/null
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
meas tran rise_at when v(rx_long_weak)=$&half rise=1 from=3.3n to=6n > /dev/null
meas tran fall_at when v(rx_long_weak)=$&half fall=1 from=6n to=8.8n > /dev/null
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
meas tran rise_at when v(rx_short_strong)=$&half rise=1 from=3.3n to=6n > /dev/null
meas tran fall_at when v(rx_short_strong)=$&half fall=1 from=6n to=8.8n > /dev/null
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
meas tran rise_at when v(rx_short_weak)=$&half rise=1 from=3.3n to=6n > /dev/null
meas tran fall_at when v(rx_short_weak)=$&half fall=1 from=6n to=8.8n > /dev/null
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
