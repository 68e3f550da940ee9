* Quadrature divider

.subckt iq_divider ck ckb rst i q ib qb vdd vss

* Invert the reset
XPR rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives four gate inputs only
XNR rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the PMOS

* Close the loop through two matched latches
Xslave ck ckb slave_da slave_db slave_p slave_n i ib vdd vss iq_divider_latch
Xmaster ckb ck master_da master_db master_p master_n q qb vdd vss iq_divider_latch

* Gate the data of both latches with the reset
* Keep every data path the same pair of NAND gates, with the reset on the first gate where the
* latch input is forced low and on the second where it is forced high. Unequal gates on the
* latch nodes load them unequally and cost 1 to 2 ps of I-to-Q error.
Xgate1 pass_sa master_p rstb vdd vss iq_divider_nand
Xgate2 slave_da pass_sa vdd vdd vss iq_divider_nand
Xgate3 pass_sb master_n vdd vdd vss iq_divider_nand
Xgate4 slave_db pass_sb rstb vdd vss iq_divider_nand
Xgate5 pass_ma slave_n rstb vdd vss iq_divider_nand
Xgate6 master_da pass_ma vdd vdd vss iq_divider_nand
Xgate7 pass_mb slave_p vdd vdd vss iq_divider_nand
Xgate8 master_db pass_mb rstb vdd vss iq_divider_nand

* Load the routes to the DQS45 block
XCWI i vss cparasitic c=20f ; estimated route to the DQS45 block
XCWQ q vss cparasitic c=20f ; matches the i route
XCWIB ib vss cparasitic c=20f ; matches the i route
XCWQB qb vss cparasitic c=20f ; matches the i route

.ends iq_divider

.subckt iq_divider_latch clk clkb a b p n out outb vdd vss

* Drive both nodes while clk is high
XPA1 xa a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS for equal edges
XPA2 p clkb xa vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; clock device next to the node
XNA2 p clk ya vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clock device next to the node
XNA1 ya a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stack of two at 1 um
XPB1 xb b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XPA1
XPB2 n clkb xb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XPA2
XNB2 n clk yb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XNA2
XNB1 yb b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XNA1

* Hold both nodes while clk is low
XPK1 xk n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the input stage, holds only
XPK2 p clk xk vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the input stage
XNK2 p clkb yk vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the input stage
XNK1 yk n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the input stage
XPL1 xl p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XPK1
XPL2 n clk xl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XPK2
XNL2 n clkb yl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XNK2
XNL1 yl p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XNK1

* Buffer p to the true output
* The output rises when p falls, which only the NMOS clock device does, so every phase
* rises on the rising edge of its own clock.
XPP1 p1 p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on the latch node
XNP1 p1 p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the PMOS
XPP2 p2 p1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; taper of 2.4
XNP2 p2 p1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; half the PMOS
XPP3 out p2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 35 fF of route and DQS45 input
XNP3 out p2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; half the PMOS

* Buffer n to the complement output
XPN1 n1 n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XPP1
XNN1 n1 n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XNP1
XPN2 n2 n1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; matches XPP2
XNN2 n2 n1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; matches XNP2
XPN3 outb n2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; matches XPP3
XNN3 outb n2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; matches XNP3

.ends iq_divider_latch

.subckt iq_divider_nand out a b vdd vss

* Gate two inputs
XP1 out a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to the NMOS, only data timing
XP2 out b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to the NMOS, only data timing
XN1 out a y vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stack of two at 1 um
XN2 y b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stack of two at 1 um

.ends iq_divider_nand
