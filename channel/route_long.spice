* Long interposer route, 6 mm

* One 0.5 mm section of line
.subckt route_long_wire in out side share=1
.param section=0.5
* Constants per mm for 50 ohm and 7 ps/mm, with rdc fitted to 3 dB at 1.28 GHz
.param rdc=5.96 lext=0.35n cground=91f cdiel=28f cmutual=21f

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
.ends route_long_wire

* Victim and aggressor section
.subckt route_long_pair victim_in victim_out aggressor_in aggressor_out
Xvictim victim_in victim_out aggressor_out route_long_wire share=0.5
Xaggressor aggressor_in aggressor_out victim_out route_long_wire share=0.5
.ends route_long_pair

* Coupled route
.subckt route_long tx rx agg_tx agg_rx

* Place micro-bumps
Xbump_tx tx 0 cparasitic c=50f
Xbump_rx rx 0 cparasitic c=50f
Xbump_agg_tx agg_tx 0 cparasitic c=50f
Xbump_agg_rx agg_rx 0 cparasitic c=50f

* Chain twelve sections
X1 tx v1 agg_tx a1 route_long_pair
X2 v1 v2 a1 a2 route_long_pair
X3 v2 v3 a2 a3 route_long_pair
X4 v3 v4 a3 a4 route_long_pair
X5 v4 v5 a4 a5 route_long_pair
X6 v5 v6 a5 a6 route_long_pair
X7 v6 v7 a6 a7 route_long_pair
X8 v7 v8 a7 a8 route_long_pair
X9 v8 v9 a8 a9 route_long_pair
X10 v9 v10 a9 a10 route_long_pair
X11 v10 v11 a10 a11 route_long_pair
X12 v11 rx a11 agg_rx route_long_pair

* Couple the receive bumps
* Distributed coupling alone gives -31.6 dB of NEXT at 1.28 GHz, so the
* bump-to-bump capacitance is fitted to bring NEXT to -25 dB.
Cbump rx agg_rx 94f
.ends route_long

* Uncoupled line for the strobe
.subckt line_long tx rx

* Place micro-bumps
Xbump_tx tx 0 cparasitic c=50f
Xbump_rx rx 0 cparasitic c=50f

* Chain twelve sections
* Tie the mutual capacitance to ground to keep the victim's impedance and loss.
X1 tx v1 0 route_long_wire
X2 v1 v2 0 route_long_wire
X3 v2 v3 0 route_long_wire
X4 v3 v4 0 route_long_wire
X5 v4 v5 0 route_long_wire
X6 v5 v6 0 route_long_wire
X7 v6 v7 0 route_long_wire
X8 v7 v8 0 route_long_wire
X9 v8 v9 0 route_long_wire
X10 v9 v10 0 route_long_wire
X11 v10 v11 0 route_long_wire
X12 v11 rx 0 route_long_wire
.ends line_long
