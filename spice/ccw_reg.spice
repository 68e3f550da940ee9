* CCW code register

* Clocked-inverter flop, master open while the clock is high.
* The strobe runs whenever the code matters, so the two stages hold their charge for
* half a 640 MHz cycle at most and need no keeper.
.subckt ccw_reg_flop d q clkp clkn vdd vss

* Sample into the master
xpm1 mp d vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS
xpm2 m clkn mp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; clock device at the output for less charge sharing
xnm2 m clkp mn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clock device at the output
xnm1 mn d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one gate behind it

* Pass into the slave on the falling edge
xps1 sp m vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS
xps2 s clkp sp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; clock device at the output
xns2 s clkn sn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clock device at the output
xns1 sn m vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one gate behind it

* Drive the code line
xno1 sb s vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; light load on the dynamic node
xpo1 sb s vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS
xno2 q sb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; one code buffer and 10 fF of wire
xpo2 q sb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 2x the NMOS
.ends

* The register captures on the falling edge of DQS270, so the code changes after the
* replica's rising edge has left the switched loads at every corner.
.subckt ccw_reg d0 d1 d2 d3 d4 d5 ck q0 q1 q2 q3 q4 q5 vdd vss

* Buffer the clock once for all six flops
xnc1 clkn ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 3 fF on the phase wire
xpc1 clkn ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x the NMOS
xnc2 clkp clkn vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twelve clock gates and the wire
xpc2 clkp clkn vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 2x the NMOS
xwclkn clkn vss cparasitic c=3f
xwclkp clkp vss cparasitic c=3f

* Store the code
xf0 d0 q0 clkp clkn vdd vss ccw_reg_flop
xf1 d1 q1 clkp clkn vdd vss ccw_reg_flop
xf2 d2 q2 clkp clkn vdd vss ccw_reg_flop
xf3 d3 q3 clkp clkn vdd vss ccw_reg_flop
xf4 d4 q4 clkp clkn vdd vss ccw_reg_flop
xf5 d5 q5 clkp clkn vdd vss ccw_reg_flop

* Route the code to the block
xw0 q0 vss cparasitic c=10f
xw1 q1 vss cparasitic c=10f
xw2 q2 vss cparasitic c=10f
xw3 q3 vss cparasitic c=10f
xw4 q4 vss cparasitic c=10f
xw5 q5 vss cparasitic c=10f
.ends
