* Receive sampler

.subckt sampler in ref ck q qb vdd vss

* Invert the clock
XMCKP clock_bar ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; starts reset only, half the NMOS
XMCKN clock_bar ck vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls the tail gate down within about 35 ps at slow, ck sees about 13 fF

* Integrate the input difference
XMTAIL tail clock_bar vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; stiff supply for the latch, a weaker tail slowed regeneration
XMIN drain_in in tail vdd sg13_lv_pmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; longer than minimum against length mismatch, 8u at 0.13u was faster but offset more
XMREF drain_ref ref tail vdd sg13_lv_pmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; matches the in device

* Regenerate
XMLPIN latch_in latch_ref drain_in vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; minimum length, 0.2u was 200 ps slower at slow
XMLPREF latch_ref latch_in drain_ref vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; matches the in side
XMLNIN latch_in latch_ref vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; weaker than the PMOS so the common mode settles higher
XMLNREF latch_ref latch_in vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; matches the in side

* Reset every internal node low
XMRDIN drain_in clock_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the reset phase is 780 ps long
XMRDREF drain_ref clock_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches the in side
XMRLIN latch_in clock_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, keeps the latch node light
XMRLREF latch_ref clock_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches the in side

* Sense the rising latch node
* Both inverters see the same state after every reset, so the decision carries no memory of q.
XMSETP set_bar latch_ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weak, puts the threshold just above the latch common mode
XMSETN set_bar latch_ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small load on the latch node
XMCLEARP clear_bar latch_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches the set inverter
XMCLEARN clear_bar latch_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the set inverter

* Set and clear the output latch
* Each latch node drives its pull-down directly, which saves two inverter delays on the falling edge.
* Both pull-downs conduct a little at the latch common mode, and the keepers hold the high output through it.
XMQUP q set_bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; rising edge through one inverter, matched to the falling one
XMQDOWN q latch_in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; wider loads the latch node
XMQBUP qb clear_bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirrors the q side
XMQBDOWN qb latch_ref vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; mirrors the q side

* Hold the decision through reset
XMKEEPQP q qb vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak so the drivers overturn it at once
XMKEEPQN q qb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak so the drivers overturn it at once
XMKEEPQBP qb q vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; mirrors the q keeper
XMKEEPQBN qb q vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; mirrors the q keeper

* Estimate the wire loads
Xwire_clock clock_bar vss cparasitic c=2f ; reaches the tail and four reset gates
Xwire_tail tail vss cparasitic c=1f ; joins three wide devices
Xwire_drain_in drain_in vss cparasitic c=0.5f ; short, shared diffusion
Xwire_drain_ref drain_ref vss cparasitic c=0.5f ; matches the in side
Xwire_latch_in latch_in vss cparasitic c=1f ; crosses to the other half
Xwire_latch_ref latch_ref vss cparasitic c=1f ; matches the in side
Xwire_set set_bar vss cparasitic c=1f ; reaches the q pull-up
Xwire_clear clear_bar vss cparasitic c=1f ; matches the set side

.ends sampler
