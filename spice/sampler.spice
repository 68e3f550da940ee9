* Receive sampler

.subckt sampler in ref ck q qb vdd vss

* Amplify in against ref
* The pair runs all the time, so its sources and drains hold still while the latch behind it
* switches, and the pad and VREF see only the pair's gate overlap of the latch's kick.
XMPTAIL common vss vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; gate at vss, about 230 uA at tt and 150 uA at slow
XMPIN minus in common vdd sg13_lv_pmos w=8u l=0.15u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two fingers, a wide single finger loses current
XMPREF plus ref common vdd sg13_lv_pmos w=8u l=0.15u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matches the in device
XRMINUS minus vss vss rppd w=1u l=6u b=0 ; about 1.6 kohm, gain 1.3 and 7.7 GHz at tt, output near 0.2 V
XRPLUS plus vss vss rppd w=1u l=6u b=0 ; matches the minus load

* Invert the clock
XMCKP clock_bar ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; starts reset only, half the NMOS
XMCKN clock_bar ck vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls the tail gate down within about 35 ps at slow

* Integrate the amplified difference
XMTAIL tail clock_bar vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; stiff supply for the latch, 8u was 14 ps slower at slow
XMIN drain_in plus tail vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; q rises when plus is above minus, 6u/0.2u was 48 ps slower at slow
XMREF drain_ref minus tail vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches the in device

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

* Equalise both halves through reset
* The tail discharges through the latch while the clock is low, and at slow its current left the
* latch nodes 10 mV apart in the last decision's direction 100 ps before the next edge.
XMEQDRAIN drain_in clock_bar drain_ref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, shorts the drains
XMEQLATCH latch_in clock_bar latch_ref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, shorts the latch nodes

* Sense the rising latch node
* Only these inverters load the latch nodes, and after every reset they start from the same
* state, so the decision carries no memory of q.
XMSETP set_bar latch_ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weak, puts the threshold just above the latch common mode
XMSETN set_bar latch_ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small load on the latch node
XMCLEARP clear_bar latch_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches the set inverter
XMCLEARN clear_bar latch_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the set inverter

* Drive the pull-downs
XMSETDRIVEP set set_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; rises within one fanout delay
XMSETDRIVEN set set_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only resets the driver
XMCLEARDRIVEP clear clear_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; matches the set driver
XMCLEARDRIVEN clear clear_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the set driver

* Set and clear the output latch
XMQUP q set_bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; rising edge through one inverter
XMQDOWN q clear vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; falling edge through two, helped by qb rising
XMQBUP qb clear_bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirrors the q side
XMQBDOWN qb set vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; mirrors the q side

* Hold the decision through reset
XMKEEPQP q qb vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak so the drivers overturn it at once
XMKEEPQN q qb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak so the drivers overturn it at once
XMKEEPQBP qb q vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; mirrors the q keeper
XMKEEPQBN qb q vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; mirrors the q keeper

* Estimate the wire loads
Xwire_common common vss cparasitic c=1f ; joins three wide devices
Xwire_plus plus vss cparasitic c=1f ; from the preamplifier to the latch pair
Xwire_minus minus vss cparasitic c=1f ; matches the plus side
Xwire_clock clock_bar vss cparasitic c=2f ; reaches the tail, four reset and two equaliser gates
Xwire_tail tail vss cparasitic c=1f ; joins three wide devices
Xwire_drain_in drain_in vss cparasitic c=0.5f ; short, shared diffusion
Xwire_drain_ref drain_ref vss cparasitic c=0.5f ; matches the in side
Xwire_latch_in latch_in vss cparasitic c=1f ; crosses to the other half
Xwire_latch_ref latch_ref vss cparasitic c=1f ; matches the in side
Xwire_set set_bar vss cparasitic c=1f ; reaches the q pull-up
Xwire_clear clear_bar vss cparasitic c=1f ; matches the set side
Xwire_set_drive set vss cparasitic c=0.5f ; next to the qb pull-down
Xwire_clear_drive clear vss cparasitic c=0.5f ; matches the set side

.ends sampler
