* Interposer channel loss, coupling and pulse

.include channel/route_long.spice
.include channel/route_short.spice

* Drive the long victim
* One UI of 390.625 ps at the 50 % points, with 30 ps edges.
Vlong long_source 0 dc 0 ac 1 pulse(0 1 100p 30p 30p 360.625p 100n)
Rlong_source long_source long_tx 50
Xlong long_tx long_rx long_agg_tx long_agg_rx route_long
Rlong_rx long_rx 0 50
Rlong_agg_tx long_agg_tx 0 50
Rlong_agg_rx long_agg_rx 0 50

* Drive the long aggressor from the receive end
Vlong_next long_next_source 0 dc 0 ac 1
Rlong_next_source long_next_source long_next_agg_rx 50
Xlong_next long_next_tx long_next_rx long_next_agg_tx long_next_agg_rx route_long
Rlong_next_tx long_next_tx 0 50
Rlong_next_rx long_next_rx 0 50
Rlong_next_agg_tx long_next_agg_tx 0 50

* Drive the short victim
Vshort short_source 0 dc 0 ac 1
Rshort_source short_source short_tx 50
Xshort short_tx short_rx short_agg_tx short_agg_rx route_short
Rshort_rx short_rx 0 50
Rshort_agg_tx short_agg_tx 0 50
Rshort_agg_rx short_agg_rx 0 50

* Drive the short aggressor from the receive end
Vshort_next short_next_source 0 dc 0 ac 1
Rshort_next_source short_next_source short_next_agg_rx 50
Xshort_next short_next_tx short_next_rx short_next_agg_tx short_next_agg_rx route_short
Rshort_next_tx short_next_tx 0 50
Rshort_next_rx short_next_rx 0 50
Rshort_next_agg_tx short_next_agg_tx 0 50

.control
set wr_singlescale
set wr_vecnames

* Sweep to 40 GHz for the plot and the FFT
* The 10 MHz step puts every point on a multiple of the first, as the FFT needs.
ac lin 4000 10meg 40g
let s21_long = 2*v(long_rx)
let s21_short = 2*v(short_rx)
let next_long = 2*v(long_next_rx)
let next_short = 2*v(short_next_rx)
wrdata channel_ac.txt s21_long s21_short next_long next_short

* Send one bit through the long route
tran 1p 4n 0 1p
wrdata channel_pulse.txt v(long_source) v(long_rx)

* Evaluate at the strobe frequency
ac lin 1 1.28g 1.28g
let loss_long_db = -db(2*v(long_rx))
let loss_short_db = -db(2*v(short_rx))
let next_long_db = db(2*v(long_next_rx))
let next_short_db = db(2*v(short_next_rx))
echo "loss_long_db = $&loss_long_db"
echo "loss_short_db = $&loss_short_db"
echo "next_long_db = $&next_long_db"
echo "next_short_db = $&next_short_db"
.endc

.end
