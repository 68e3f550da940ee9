* Strobe path
.subckt strobe_path pad_t pad_c rst ccw0 ccw1 ccw2 ccw3 ccw4 ccw5
+ dqs0 dqs45 dqs90 dqs180 dqs270 early ck160 parity vdd vss dcdl_input_cap=3.6f deser_input_cap=1.8f
+ clkdiv_input_cap=3f ccw_reg_input_cap=3f

* pads
Xpadt pad_t vdd vss pad_esd
Xpadc pad_c vdd vss pad_esd

* receiver and divider
Xrx pad_t pad_c ck ckb vdd vss strobe_rx
Xdiv ck ckb rst i q ib qb vdd vss iq_divider

* code register
Xccw ccw0 ccw1 ccw2 ccw3 ccw4 ccw5 dqs270 code0 code1 code2 code3 code4 code5 vdd vss ccw_reg

* phases
Xphase i q ib qb code0 code1 code2 code3 code4 code5 dqs0 dqs45 dqs90 dqs180 dqs270 early vdd vss dqs45

* word clocks
* On DQS90 the ck160 edge comes a quarter strobe cycle after DQS0, which keeps every pin's word
* change inside the word_change rows and its parity sample inside parity_margin over DCW 0 to 63.
Xdiv4 dqs90 rst ck160 parity vdd vss clkdiv

* divider and register taps
* The divider hangs on DQS90 and the code register on DQS270, so every phase carries
* one tap of each.
Xtap0 dqs0 vss cparasitic c={clkdiv_input_cap+ccw_reg_input_cap}
Xtap45 dqs45 vss cparasitic c={clkdiv_input_cap+ccw_reg_input_cap}
Xtap90 dqs90 vss cparasitic c={ccw_reg_input_cap}
Xtap180 dqs180 vss cparasitic c={clkdiv_input_cap+ccw_reg_input_cap}
Xtap270 dqs270 vss cparasitic c={clkdiv_input_cap}

* word parity of the other pins, and the logic clock tree
Xparity parity vss cparasitic c={15*deser_input_cap}
Xtree ck160 vss cparasitic c=50f

* other pins on the phase wires
* The lane simulates one pin, so the other fifteen delay-line inputs hang on each phase as capacitance.
Xload0 dqs0 vss cparasitic c={15*dcdl_input_cap}
Xload45 dqs45 vss cparasitic c={15*dcdl_input_cap}
Xload90 dqs90 vss cparasitic c={15*dcdl_input_cap}
Xload180 dqs180 vss cparasitic c={15*dcdl_input_cap}
Xload270 dqs270 vss cparasitic c={15*dcdl_input_cap}
.ends strobe_path
