* Receive sampler

.subckt sampler in ref ck q qb vdd vss

* Invert the clock
XMCKP clock_bar ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; starts reset only, half the NMOS
XMCKN clock_bar ck vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls the tail gate down within about 25 ps, ck sees about 13 fF

* Integrate the input difference
XMTAIL tail clock_bar vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; stiff supply for the latch, a weaker tail slowed regeneration
XMIN drain_in in tail vdd sg13_lv_pmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; longer than minimum against length mismatch, about 15 fF on the pad
XMREF drain_ref ref tail vdd sg13_lv_pmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; matches the in device

* Regenerate
XMLPIN latch_in latch_ref drain_in vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wider added more gate than drive, the input pair degenerates it
XMLPREF latch_ref latch_in drain_ref vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the in side
XMLNIN latch_in latch_ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; equal to the PMOS, regenerates near mid-rail
XMLNREF latch_ref latch_in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the in side

* Reset every internal node low
XMRDIN drain_in clock_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the reset phase is 780 ps long
XMRDREF drain_ref clock_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches the in side
XMRLIN latch_in clock_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, keeps the latch node light
XMRLREF latch_ref clock_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches the in side

* Buffer the latch nodes
* Both inverters see the same state after every reset, so the decision carries no memory of q.
XMSETP set_bar latch_ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; threshold above the latch common mode
XMSETN set_bar latch_ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small load on the latch node
XMCLEARP clear_bar latch_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the set inverter
XMCLEARN clear_bar latch_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the set inverter
XMSETHIGHP set set_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the qb pull-down
XMSETHIGHN set set_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fast rising edge from the falling set_bar
XMCLEARHIGHP clear clear_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the set side
XMCLEARHIGHN clear clear_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the set side

* Set and clear the output latch
XMQUP q set_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives a flop input and 10 fF of wire
XMQDOWN q clear vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; half the pull-up for equal edges
XMQBUP qb clear_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; mirrors the q side
XMQBDOWN qb set vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; mirrors the q side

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
Xwire_set set_bar vss cparasitic c=1f ; reaches the q pull-up and an inverter
Xwire_clear clear_bar vss cparasitic c=1f ; matches the set side

.ends sampler
