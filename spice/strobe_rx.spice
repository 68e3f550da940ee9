* Strobe receiver

.subckt strobe_rx dqs_t dqs_c ck ckb vdd vss

* Set the tail reference
XMB pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a third of the tail at equal density
XRB pbias vss vss rppd w=0.5u l=24u b=0 ; about 30 uA of reference at tt

* Steer the tail with a PMOS pair
* The strobe common mode sits near vddq/2, below the NMOS threshold, so the pair is PMOS
* with its bulk on the tail to keep the tail device out of triode at the slow corner.
XMT tail pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 85 uA at tt, long for output resistance
XM1 da dqs_t tail tail sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; switches fully on a 3 dB attenuated swing
XM2 db dqs_c tail tail sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XM1

* Sense both branch currents
XN1 da da vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; diode load of the dqs_t branch
XN2 db db vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; diode load of the dqs_c branch
XN3 ma da vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; unit copy of the dqs_t branch
XN4 mb db vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; unit copy of the dqs_c branch
XP3 ma ma vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; twice the NMOS for equal mirror drive
XP4 mb mb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; matches XP3

* Compare the branch currents on two mirrored outputs
XP5 oa ma vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; sources the dqs_t branch current
XN5 oa db vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; sinks the dqs_c branch current
XP6 ob mb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; sources the dqs_c branch current
XN6 ob da vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; sinks the dqs_t branch current

* Restore CMOS levels
XPA1 a1 oa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small to keep the comparator node fast
XNA1 a1 oa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the PMOS
XPB1 b1 ob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XPA1
XNB1 b1 ob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XNA1

* Align the two phases after each stage
* The mirrored outputs rise later than they fall, which skews the two phases by 10 to 25 ps.
* Three cross-coupled pairs pull each rising edge onto its falling partner.
XPX1 b1 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6 of the stage it couples
XNX1 b1 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; half the coupling PMOS
XPX2 a1 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches XPX1
XNX2 a1 b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches XNX1

XPA2 a2 a1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fan-out of two
XNA2 a2 a1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the PMOS
XPB2 b2 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XPA2
XNB2 b2 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XNA2

XPX3 b2 a2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; 0.7 of the stage it couples
XNX3 b2 a2 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; half the coupling PMOS
XPX4 a2 b2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; matches XPX3
XNX4 a2 b2 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; matches XNX3

* Drive the divider clocks
XPA3 ck a2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 15 fF of latch gates plus the route
XNA3 ck a2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the PMOS
XPB3 ckb b2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XPA3
XNB3 ckb b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XNA3

XPX5 ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of the clock driver
XNX5 ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the coupling PMOS
XPX6 ck ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XPX5
XNX6 ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XNX5

* Load the clock routes to the divider
XCW1 ck vss cparasitic c=10f ; estimated route to the divider
XCW2 ckb vss cparasitic c=10f ; matches the ck route

.ends strobe_rx
