* CCW code register

* Six flops of the code register's kind, outputs sized for one small code buffer each.
* The register captures on the falling edge of DQS270, whose change lands after the
* replica's rising edge has left the switched loads at every corner.
.subckt ccw_reg d0 d1 d2 d3 d4 d5 ck q0 q1 q2 q3 q4 q5 vdd vss

* Buffer the clock once for all six flops
xnc1 clkn ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 3 fF on the phase wire
xpc1 clkn ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x the NMOS
xnc2 clkp clkn vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 24 pass gates and the wire
xpc2 clkp clkn vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 2x the NMOS
xwclkn clkn vss cparasitic c=4f
xwclkp clkp vss cparasitic c=4f

* Store the code
xf0 d0 q0 clkp clkn vdd vss code_reg_flop wdrive=0.6u
xf1 d1 q1 clkp clkn vdd vss code_reg_flop wdrive=0.6u
xf2 d2 q2 clkp clkn vdd vss code_reg_flop wdrive=0.6u
xf3 d3 q3 clkp clkn vdd vss code_reg_flop wdrive=0.6u
xf4 d4 q4 clkp clkn vdd vss code_reg_flop wdrive=0.6u
xf5 d5 q5 clkp clkn vdd vss code_reg_flop wdrive=0.6u

* Route the code to the block
xw0 q0 vss cparasitic c=10f
xw1 q1 vss cparasitic c=10f
xw2 q2 vss cparasitic c=10f
xw3 q3 vss cparasitic c=10f
xw4 q4 vss cparasitic c=10f
xw5 q5 vss cparasitic c=10f
.ends
