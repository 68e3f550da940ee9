* Receive sampler

.subckt sampler in ref ck q qb vdd vss

* Invert the clock for the input stage
XMCKP clock_bar ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only resets, so kept small for a light ck load
XMCKN clock_bar ck vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls the tail gate down fast, the start of evaluation

* Invert the clock for the kick dummies
XMKCKP kick_clock ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; off the critical path
XMKCKN kick_clock ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off the critical path

* Integrate the input difference on the drains
XMTAIL tail clock_bar vdd vdd sg13_lv_pmos w=14u l=0.13u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; lifts the tail within about 30 ps of the clock
XMIN in_drain in tail vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 1.6 um2 of gate, half the offset budget
XMREF ref_drain ref tail vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; matches the in device
XMRDIN in_drain clock_bar vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; empties the drain well inside the reset phase
XMRDREF ref_drain clock_bar vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; matches the in side

* Cancel the input stage kick
* The tail and both drains rise as evaluation starts and push charge into in and ref through the pair.
* A dummy channel on the inverted clock returns the opposite charge, so ref, held only by the ladder, barely steps.
XMDUMIN kick_clock in kick_clock vdd sg13_lv_pmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; balances the kick on in against the step on ref
XMDUMREF kick_clock ref kick_clock vdd sg13_lv_pmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; matches the in dummy

* Regenerate in the output latch
* The drains start the latch themselves, so it cannot decide before the input stage has integrated.
XMFOOTIN in_foot in_drain vss vss sg13_lv_nmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u ; wide, its threshold mismatch is divided only by the input stage gain
XMFOOTREF ref_foot ref_drain vss vss sg13_lv_nmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u ; matches the in side
XMLNIN clear_bar set_bar in_foot vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; wide for matching, regenerates from a high common mode
XMLNREF set_bar clear_bar ref_foot vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches the in side
XMLPIN clear_bar set_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weak restore so the falling side is not held back
XMLPREF set_bar clear_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches the in side
XMHOLDIN clear_bar in_drain vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; resets the latch high while its drain is low, wide for matching
XMHOLDREF set_bar ref_drain vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; matches the in side

* Invert for the pull-down drivers
XMSETP set set_bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; high switching point fires early on the falling side
XMSETN set set_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of the PMOS for a high switching point
XMCLEARP clear clear_bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches the set inverter
XMCLEARN clear clear_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the set inverter

* Invert again for the pull-up drivers
* The latch nodes see only these matched inverters, because a driver gate straight on them would load each side by the state of q and give the decision a memory.
XMSETLOWP set_low set vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; turns the q pull-up off in reset
XMSETLOWN set_low set vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fast falling edge turns the q pull-up on
XMCLEARLOWP clear_low clear vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the set side
XMCLEARLOWN clear_low clear vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the set side

* Drive both outputs
XMQUP q set_low vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives a flop input and 10 fF of wire
XMQDOWN q clear vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; half the pull-up for equal edges
XMQBUP qb clear_low vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; mirrors the q side
XMQBDOWN qb set vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; mirrors the q side

* Hold the decision through reset
XMKEEPQP q qb vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak so the drivers overturn it at once
XMKEEPQN q qb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak so the drivers overturn it at once
XMKEEPQBP qb q vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; mirrors the q keeper
XMKEEPQBN qb q vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; mirrors the q keeper

.ends sampler
