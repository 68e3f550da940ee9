* Quarter-rate 4:1 serialiser
.subckt ser4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 out vdd vss

* Each window turns off through a parallel pair and on through a stack, so neighbouring
* branches hand over near their thresholds with little overlap. Out sees only single
* devices, so no stack node shares charge with it and its timing does not depend on past data.

* decode window 0 low
XMwin0_n1 win0_b ck0 win0_nmid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; enabling edge next to the output
XMwin0_n2 win0_nmid ck270 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two-high stack sets the window start
XMwin0_p1 win0_b ck0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; parallel pair ends the window fast
XMwin0_p2 win0_b ck270 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; parallel pair ends the window fast

* decode window 0 high
XMwin0_q1 win0_pmid ck90 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2x the NMOS for the two-high stack
XMwin0_q2 win0 ck180 win0_pmid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; enabling edge next to the output
XMwin0_m1 win0 ck180 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parallel pair ends the window fast
XMwin0_m2 win0 ck90 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parallel pair ends the window fast

* gate the pull-down with d0
XMlow0_p1 low0_pmid d0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; data at the rail settles two UI early
XMlow0_p2 low0 win0_b low0_pmid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2x the NMOS for the two-high stack
XMlow0_n1 low0 d0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the pull-down off for a one
XMlow0_n2 low0 win0_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parallel pair ends the window fast

* gate the pull-up with d0
XMhigh0_n1 high0_nmid d0 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u ; sets out rise equal to out fall
XMhigh0_n2 high0 win0 high0_nmid vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u ; sets out rise equal to out fall
XMhigh0_p1 high0 d0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; holds the pull-up off for a zero
XMhigh0_p2 high0 win0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; parallel pair ends the window fast

* drive out in window 0
XMout0_n out low0 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; 50 ps edge into the driver input at slow
XMout0_p out high0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 2x the NMOS for equal edges

* decode window 1 low
XMwin1_n1 win1_b ck90 win1_nmid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; enabling edge next to the output
XMwin1_n2 win1_nmid ck0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two-high stack sets the window start
XMwin1_p1 win1_b ck90 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; parallel pair ends the window fast
XMwin1_p2 win1_b ck0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; parallel pair ends the window fast

* decode window 1 high
XMwin1_q1 win1_pmid ck180 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2x the NMOS for the two-high stack
XMwin1_q2 win1 ck270 win1_pmid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; enabling edge next to the output
XMwin1_m1 win1 ck270 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parallel pair ends the window fast
XMwin1_m2 win1 ck180 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parallel pair ends the window fast

* gate the pull-down with d1
XMlow1_p1 low1_pmid d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; data at the rail settles two UI early
XMlow1_p2 low1 win1_b low1_pmid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2x the NMOS for the two-high stack
XMlow1_n1 low1 d1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the pull-down off for a one
XMlow1_n2 low1 win1_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parallel pair ends the window fast

* gate the pull-up with d1
XMhigh1_n1 high1_nmid d1 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u ; sets out rise equal to out fall
XMhigh1_n2 high1 win1 high1_nmid vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u ; sets out rise equal to out fall
XMhigh1_p1 high1 d1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; holds the pull-up off for a zero
XMhigh1_p2 high1 win1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; parallel pair ends the window fast

* drive out in window 1
XMout1_n out low1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; 50 ps edge into the driver input at slow
XMout1_p out high1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 2x the NMOS for equal edges

* decode window 2 low
XMwin2_n1 win2_b ck180 win2_nmid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; enabling edge next to the output
XMwin2_n2 win2_nmid ck90 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two-high stack sets the window start
XMwin2_p1 win2_b ck180 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; parallel pair ends the window fast
XMwin2_p2 win2_b ck90 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; parallel pair ends the window fast

* decode window 2 high
XMwin2_q1 win2_pmid ck270 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2x the NMOS for the two-high stack
XMwin2_q2 win2 ck0 win2_pmid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; enabling edge next to the output
XMwin2_m1 win2 ck0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parallel pair ends the window fast
XMwin2_m2 win2 ck270 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parallel pair ends the window fast

* gate the pull-down with d2
XMlow2_p1 low2_pmid d2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; data at the rail settles two UI early
XMlow2_p2 low2 win2_b low2_pmid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2x the NMOS for the two-high stack
XMlow2_n1 low2 d2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the pull-down off for a one
XMlow2_n2 low2 win2_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parallel pair ends the window fast

* gate the pull-up with d2
XMhigh2_n1 high2_nmid d2 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u ; sets out rise equal to out fall
XMhigh2_n2 high2 win2 high2_nmid vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u ; sets out rise equal to out fall
XMhigh2_p1 high2 d2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; holds the pull-up off for a zero
XMhigh2_p2 high2 win2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; parallel pair ends the window fast

* drive out in window 2
XMout2_n out low2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; 50 ps edge into the driver input at slow
XMout2_p out high2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 2x the NMOS for equal edges

* decode window 3 low
XMwin3_n1 win3_b ck270 win3_nmid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; enabling edge next to the output
XMwin3_n2 win3_nmid ck180 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two-high stack sets the window start
XMwin3_p1 win3_b ck270 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; parallel pair ends the window fast
XMwin3_p2 win3_b ck180 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; parallel pair ends the window fast

* decode window 3 high
XMwin3_q1 win3_pmid ck0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2x the NMOS for the two-high stack
XMwin3_q2 win3 ck90 win3_pmid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; enabling edge next to the output
XMwin3_m1 win3 ck90 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parallel pair ends the window fast
XMwin3_m2 win3 ck0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parallel pair ends the window fast

* gate the pull-down with d3
XMlow3_p1 low3_pmid d3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; data at the rail settles two UI early
XMlow3_p2 low3 win3_b low3_pmid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2x the NMOS for the two-high stack
XMlow3_n1 low3 d3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the pull-down off for a one
XMlow3_n2 low3 win3_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parallel pair ends the window fast

* gate the pull-up with d3
XMhigh3_n1 high3_nmid d3 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u ; sets out rise equal to out fall
XMhigh3_n2 high3 win3 high3_nmid vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u ; sets out rise equal to out fall
XMhigh3_p1 high3 d3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; holds the pull-up off for a zero
XMhigh3_p2 high3 win3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; parallel pair ends the window fast

* drive out in window 3
XMout3_n out low3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; 50 ps edge into the driver input at slow
XMout3_p out high3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 2x the NMOS for equal edges

* add wire loads
XCwire_out out vss cparasitic c=5f
XCwire_ck0 ck0 vss cparasitic c=4f
XCwire_ck90 ck90 vss cparasitic c=4f
XCwire_ck180 ck180 vss cparasitic c=4f
XCwire_ck270 ck270 vss cparasitic c=4f
.ends ser4
