* DQS45 bench fixture

* Phase timing
.param ui=390.625p
.param period={4*ui}
.param start=100p
.param edge=40p
.param high={2*ui-edge}
.param first_rise={start+2*ui}

* Code timing
* In the table run the code counts up once every two cycles, and each code is measured on
* its second rising edge of i. The first edge after a change still runs on plates of newly
* switched loads that have not seen a full cycle, and comes up to 12 ps early at slow.
* Each change starts 3 UI after a rising edge of i, when that edge has left the replica
* even at code 63 at slow.
.param code=32
.param table=0
.param code_change={3*ui}
.param code_edge=50p

* Loads and time steps
* Against runs at 10 ps, the search step of 12.5 ps moved the DQS45 error by at most 0.2 ps and
* found the same codes at the three corners, and its quarter-step check stays under 0.8 ps. The
* table keeps 10 ps, because 12.5 ps moved a replica gap by 0.57 ps at fast.
.param pin_input_cap=3.6f
.param search_step=12.5p
.param check_step={search_step/4}
.param table_step=10p

* The weights run keeps 10 ps too. At 20 ps its check code 42 moved 1.26 ps off its
* reconstruction and the table up to 3.2 ps off the 64-code sweep, and at 12.5 ps check code 31
* lay 1.04 ps from its reconstruction at fast. The run ends after its latest edge, 3.25 UI after
* the first rise at most.
.param weights_step=10p
.param weights_stop={first_rise+3.25*ui}

* Operating point
* Plain Newton iteration never reaches the operating point of this block, so each run goes
* straight to gmin stepping.
.option noopiter

* Figures for the control section
.csparam halfvdd={vdd/2}
.csparam low_level={0.2*vdd}
.csparam high_level={0.8*vdd}
.csparam first_rise={first_rise}
.csparam ui={ui}
.csparam cycle={period}
.csparam search_step={search_step}
.csparam check_step={check_step}
.csparam table_step={table_step}
.csparam code_edge={code_edge}
.csparam table_stop={first_rise+128*period}
.csparam weights_stop={weights_stop}
.csparam weights_step={weights_step}

* Supply
Vdd vdd 0 {vdd}

* Drive the four phases one UI apart
* The phases start with i falling, so that the switched loads of the lines hold the charge
* of a running clock when i first rises.
Vi phase_i 0 pulse({vdd} 0 {start} {edge} {edge} {high} {period})
Vq phase_q 0 pulse({vdd} 0 {start+ui} {edge} {edge} {high} {period})
Vib phase_ib 0 pulse(0 {vdd} {start} {edge} {edge} {high} {period})
Vqb phase_qb 0 pulse(0 {vdd} {start+ui} {edge} {edge} {high} {period})
Ri phase_i i 100
Rq phase_q q 100
Rib phase_ib ib 100
Rqb phase_qb qb 100

* Drive the code
* A bit holds its level of the searched code, or in the table run toggles every 2^(k+1) cycles.
.param level0={vdd*(floor(code/1)-2*floor(code/2))}
.param level1={vdd*(floor(code/2)-2*floor(code/4))}
.param level2={vdd*(floor(code/4)-2*floor(code/8))}
.param level3={vdd*(floor(code/8)-2*floor(code/16))}
.param level4={vdd*(floor(code/16)-2*floor(code/32))}
.param level5={vdd*(floor(code/32)-2*floor(code/64))}
.param count_from={first_rise-period+code_change}
Vccw0 bit0 0 pulse({(1-table)*level0} {(1-table)*level0+table*vdd} {count_from+2*period} {code_edge} {code_edge} {2*period-code_edge} {4*period})
Vccw1 bit1 0 pulse({(1-table)*level1} {(1-table)*level1+table*vdd} {count_from+4*period} {code_edge} {code_edge} {4*period-code_edge} {8*period})
Vccw2 bit2 0 pulse({(1-table)*level2} {(1-table)*level2+table*vdd} {count_from+8*period} {code_edge} {code_edge} {8*period-code_edge} {16*period})
Vccw3 bit3 0 pulse({(1-table)*level3} {(1-table)*level3+table*vdd} {count_from+16*period} {code_edge} {code_edge} {16*period-code_edge} {32*period})
Vccw4 bit4 0 pulse({(1-table)*level4} {(1-table)*level4+table*vdd} {count_from+32*period} {code_edge} {code_edge} {32*period-code_edge} {64*period})
Vccw5 bit5 0 pulse({(1-table)*level5} {(1-table)*level5+table*vdd} {count_from+64*period} {code_edge} {code_edge} {64*period-code_edge} {128*period})
Rccw0 bit0 ccw0 1k
Rccw1 bit1 ccw1 1k
Rccw2 bit2 ccw2 1k
Rccw3 bit3 ccw3 1k
Rccw4 bit4 ccw4 1k
Rccw5 bit5 ccw5 1k

Xdqs45 i q ib qb ccw0 ccw1 ccw2 ccw3 ccw4 ccw5 dqs0 dqs45 dqs90 dqs180 dqs270 early vdd 0 dqs45

* Load each phase with the delay-line inputs of 16 pins
* The phase wire is part of the block.
Xload0 dqs0 0 cparasitic c={16*pin_input_cap}
Xload45 dqs45 0 cparasitic c={16*pin_input_cap}
Xload90 dqs90 0 cparasitic c={16*pin_input_cap}
Xload180 dqs180 0 cparasitic c={16*pin_input_cap}
Xload270 dqs270 0 cparasitic c={16*pin_input_cap}

* Load early with the synchroniser input of the logic
Xload_early early 0 cparasitic c=5f
