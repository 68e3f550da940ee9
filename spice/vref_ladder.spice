* VREF ladder with a fast-settle path for start-up

.subckt vref_ladder vddq vref settle vdd vss

* Divide vddq in two
XRTOP vddq vref vss rppd w=1u l=58u b=0 ; 15 kohm keeps the draw under 20 uA at fast
XRBOTTOM vref vss vss rppd w=1u l=58u b=0 ; equal to the top leg for vddq/2

* Hold vref against sampler kickback
XCREF vref vss cap_cmim w=40u l=40u ; 2 pF at the low cap corner, 1,600 um2

* Settle vref fast while settle is high
* Supply start and the samplers' first decisions kick vref by about 20 mV, which the 7.5 kohm
* ladder takes 20 ns to remove. Six units in parallel give a 2.5 kohm copy of each leg, which draws
* 80 uA only while settle is high and settles vref with about 1.2 ns. Both switches sit at vref, so
* their gate drive and body bias match; off, the copy carries no current.
XRFTOP vddq fast_top vss rppd w=1u l=58u b=0 m=6 ; the ladder's own unit, so the copy divides as it does
XMFTOP fast_top settle vref vss sg13_lv_nmos w=3u l=0.13u ng=1 ; about 300 ohm, an eighth of the leg
XMFBOT vref settle fast_bottom vss sg13_lv_nmos w=3u l=0.13u ng=1 ; matches the top switch
XRFBOT fast_bottom vss vss rppd w=1u l=58u b=0 m=6 ; matches the top copy leg

* Take back the switches' channel charge at release
* A dummy with both ends on vref turns on as the switches turn off. More than half the switches'
* charge lands on vref's side, and 4u left 0.4 mV or less after release at tt, slow and fast.
XMDUMMY vref settle_bar vref vss sg13_lv_nmos w=4u l=0.13u ng=1 ; 4/3 of one switch, from a 3u, 4u, 4.5u and 5u sweep
XMSBP settle_bar settle vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; small, drives the dummy gate only
XMSBN settle_bar settle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; small, drives the dummy gate only
.ends vref_ladder
