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
XMCKP clock_bar ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; starts reset only
XMCKN clock_bar ck vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls the tail gate down

* Integrate the amplified difference
* A small tail lets the drains rise slowly with the pair near threshold, where the pair turns
* the most input into a time difference.
XMTAIL tail clock_bar vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; small, so the drains rise slowly
XMIN drain_in plus tail vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; q rises when plus is above minus
XMREF drain_ref minus tail vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches the in device

* Reset the drains low
XMRDIN drain_in clock_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the reset phase is 780 ps long
XMRDREF drain_ref clock_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches the in side
XMEQDRAIN drain_in clock_bar drain_ref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, shorts the drains

* Regenerate from vdd
* The latch nodes reset to vdd through the drain-gated switches, and the side whose drain rises
* first is released first. The NMOS pair regenerates while the nodes are still high, where it is
* well on, rather than from a common mode near both thresholds.
XMSWSET set_bar drain_ref vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u ; holds set_bar up until drain_ref rises
XMSWCLEAR clear_bar drain_in vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u ; matches the set side
XMLNSET set_bar clear_bar latch_tail vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; strong pair, sets the regeneration
XMLNCLEAR clear_bar set_bar latch_tail vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; matches the set side
XMLPSET set_bar clear_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, only restores the winning node
XMLPCLEAR clear_bar set_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches the set side
XMLTAIL latch_tail ck vss vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; on from the clock edge

* Sense the falling latch node
XMSETP set set_bar vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; strong, trips early on the falling node
XMSETN set set_bar vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; only resets set
XMCLEARP clear clear_bar vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; matches the set inverter
XMCLEARN clear clear_bar vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches the set inverter

* Set and clear the output latch
* Each pull-up hangs straight on a latch node, one gate sooner than through an inverter.
XMQUP q set_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; rising edge straight from the latch
XMQDOWN q clear vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; falling edge through one inverter, helped by qb rising
XMQBUP qb clear_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirrors the q side
XMQBDOWN qb set vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; mirrors the q side

* Hold the decision through reset
XMKEEPQP q qb vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak so the drivers overturn it at once
XMKEEPQN q qb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak so the drivers overturn it at once
XMKEEPQBP qb q vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; mirrors the q keeper
XMKEEPQBN qb q vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; mirrors the q keeper

* Estimate the wire loads
Xwire_common common vss cparasitic c=1f ; joins three wide devices
Xwire_plus plus vss cparasitic c=1f ; from the preamplifier to the input pair
Xwire_minus minus vss cparasitic c=1f ; matches the plus side
Xwire_clock clock_bar vss cparasitic c=2f ; reaches the tail and three reset gates
Xwire_tail tail vss cparasitic c=1f ; joins three devices
Xwire_drain_in drain_in vss cparasitic c=0.5f ; short, shared diffusion
Xwire_drain_ref drain_ref vss cparasitic c=0.5f ; matches the in side
Xwire_latch_tail latch_tail vss cparasitic c=0.5f ; short, shared diffusion
Xwire_set_bar set_bar vss cparasitic c=1f ; crosses to the other half and the q pull-up
Xwire_clear_bar clear_bar vss cparasitic c=1f ; matches the set side
Xwire_set set vss cparasitic c=0.5f ; next to the qb pull-down
Xwire_clear clear vss cparasitic c=0.5f ; matches the set side

.ends sampler
