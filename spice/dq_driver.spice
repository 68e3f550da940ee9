* DQ driver, N over N at VDDQ
.subckt dq_driver in strong pad vdd vddq vss

* split in into two matched polarities
XMin_b_n in_b in vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 15 fF load on the serialiser
XMin_b_p in_b in vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2x the NMOS for equal edges
XMdown_drive_n down_drive in_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; about 3x fanout into the pull-down gate stages
XMdown_drive_p down_drive in_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 2x the NMOS for equal edges

* A pass gate with both gates on stands in for the missing inversion on the pull-up side.
* Its delay matches the inverter beside it, so the two legs switch together.
XMup_drive_n in_b vdd up_drive vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; matches the delay of the inverter beside it
XMup_drive_p in_b vss up_drive vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; equal to the NMOS for a flat on-resistance

* invert the strength code
XMstrong_b_n strong_b strong vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum size
XMstrong_b_p strong_b strong vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, minimum size

* drive the base pull-up gate
XMgate_up_n gate_up up_drive vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 3x fanout into the 42 um pull-up
XMgate_up_p gate_up up_drive vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 2x the NMOS for equal edges

* drive the base pull-down gate
XMgate_down_n gate_down down_drive vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; about 3x fanout into the 30 um pull-down
XMgate_down_p gate_down down_drive vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u ; 2.5x the NMOS sets pad fall equal to pad rise

* drive the boost pull-up gate in the strong code
XMboost_up_n1 boost_up up_drive vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; sized with the base stage so both legs switch together
XMboost_up_n2 boost_up strong_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; holds the boost leg off in the weak code
XMboost_up_p1 boost_up_stack strong_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 4x the NMOS for the two-high stack
XMboost_up_p2 boost_up up_drive boost_up_stack vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 4x the NMOS for the two-high stack
XMboost_up_hold boost_up_stack strong_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, holds the stack node low in the weak code

* drive the boost pull-down gate in the strong code
XMboost_down_n1 boost_down down_drive vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sized with the base stage so both legs switch together
XMboost_down_n2 boost_down strong_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the boost leg off in the weak code
XMboost_down_p1 boost_down_stack strong_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5x the NMOS for the two-high stack
XMboost_down_p2 boost_down down_drive boost_down_stack vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5x the NMOS for the two-high stack
XMboost_down_hold boost_down_stack strong_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, holds the stack node low in the weak code

* The rppd sits on the vddq side of each pull-up, so the NMOS source stays at the pad
* and keeps its gate drive. About 60 % of each leg is rppd, which spreads less over
* the corners than the NMOS does.

* build the base legs, 55 ohm at tt
XRbase_up vddq base_up_drain vss rppd w=16u l=1.75u b=0 ; 33 ohm of the 55 ohm leg
XMbase_up base_up_drain gate_up pad vss sg13_lv_nmos w=42u l=0.13u ng=10 as=9.24p ad=7.98p ps=54.8u pd=45.8u ; 55 ohm with its rppd at the high level
XMbase_down base_down_drain gate_down vss vss sg13_lv_nmos w=30u l=0.13u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u ; 55 ohm with its rppd at the low level
XRbase_down pad base_down_drain vss rppd w=16u l=1.75u b=0 ; 33 ohm of the 55 ohm leg

* build the boost legs, 178 ohm at tt for 42 ohm in parallel
XRboost_up vddq boost_up_drain vss rppd w=5u l=1.9u b=0 ; 113 ohm of the 178 ohm leg
XMboost_up boost_up_drain boost_up pad vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 178 ohm with its rppd at the high level
XMboost_down boost_down_drain boost_down vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 178 ohm with its rppd at the low level
XRboost_down pad boost_down_drain vss rppd w=5u l=1.9u b=0 ; 113 ohm of the 178 ohm leg

* add wire loads
XCwire_up_drive up_drive vss cparasitic c=4f
XCwire_down_drive down_drive vss cparasitic c=4f
XCwire_gate_up gate_up vss cparasitic c=8f
XCwire_gate_down gate_down vss cparasitic c=8f
XCwire_boost_up boost_up vss cparasitic c=6f
XCwire_boost_down boost_down vss cparasitic c=6f
XCwire_pad pad vss cparasitic c=10f
.ends dq_driver
