* Short interposer route, 1 mm

* One third of a millimetre of line
.subckt route_short_wire in out side share=1
.param section={1/3}
* Constants per mm for 50 ohm and 7 ps/mm, with rdc fitted to 1 dB at 1.28 GHz
.param rdc=10.68 lext=0.35n cground=91f cdiel=28f cmutual=21f

* Set branch corners of 4, 20 and 4 GHz
.param tskin1=39.8p tskin2=7.96p tdiel=39.8p

* Add DC and skin resistance
* The two R-L branches follow rdc*(1+(f/2GHz)^2)^0.25 within 1 % up to 20 GHz.
Rdc in skin1 {rdc*section}
Rskin1 skin1 skin2 {0.79*rdc*section}
Lskin1 skin1 skin2 {0.79*rdc*section*tskin1}
Rskin2 skin2 skin3 {2.82*rdc*section}
Lskin2 skin2 skin3 {2.82*rdc*section*tskin2}
Lext skin3 out {lext*section}

* Add ground and substrate capacitance
Cground out 0 {cground*section}
Rdiel out diel {tdiel/(cdiel*section)}
Cdiel diel 0 {cdiel*section}

* Couple to the neighbour
Cmutual out side {share*cmutual*section}
.ends route_short_wire

* Victim and aggressor section
.subckt route_short_pair victim_in victim_out aggressor_in aggressor_out
Xvictim victim_in victim_out aggressor_out route_short_wire share=0.5
Xaggressor aggressor_in aggressor_out victim_out route_short_wire share=0.5
.ends route_short_pair

* Coupled route
.subckt route_short tx rx agg_tx agg_rx

* Place micro-bumps
Xbump_tx tx 0 cparasitic c=50f
Xbump_rx rx 0 cparasitic c=50f
Xbump_agg_tx agg_tx 0 cparasitic c=50f
Xbump_agg_rx agg_rx 0 cparasitic c=50f

* Chain three sections
X1 tx v1 agg_tx a1 route_short_pair
X2 v1 v2 a1 a2 route_short_pair
X3 v2 rx a2 agg_rx route_short_pair

* Couple the receive bumps
* Distributed coupling alone gives -46.9 dB of NEXT at 1.28 GHz, so the
* bump-to-bump capacitance is fitted to bring NEXT to -25 dB.
Cbump rx agg_rx 212f
.ends route_short

* Uncoupled line for the strobe
.subckt line_short tx rx

* Place micro-bumps
Xbump_tx tx 0 cparasitic c=50f
Xbump_rx rx 0 cparasitic c=50f

* Chain three sections
* Tie the mutual capacitance to ground to keep the victim's impedance and loss.
X1 tx v1 0 route_short_wire
X2 v1 v2 0 route_short_wire
X3 v2 rx 0 route_short_wire
.ends line_short
