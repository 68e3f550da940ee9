* Receive slice
.subckt rx_slice pad dqs0 dqs45 dqs90 dqs180 dqs270 dcw0 dcw1 dcw2 dcw3 dcw4 dcw5
+ parity rst settle q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 ck320 vdd vddq vss deser_input_cap=3f code_reg_input_cap=3f

* pad and reference
Xpad pad vdd vss pad_esd
Xref vddq vref settle vdd vss vref_ladder ; settle from the logic, high through reset
Xpadwire pad vss cparasitic c=15f ; route from the bump to the five samplers, about 80 um

* code register
Xcode dcw0 dcw1 dcw2 dcw3 dcw4 dcw5 sck0 word_skip code0 code1 code2 code3 top1 top2 top3 vdd vss code_reg

* delay lines
Xline0 dqs0 code0 code1 code2 code3 top1 top2 top3 sck0 vdd vss dcdl
Xline45 dqs45 code0 code1 code2 code3 top1 top2 top3 sck45 vdd vss dcdl
Xline90 dqs90 code0 code1 code2 code3 top1 top2 top3 sck90 vdd vss dcdl
Xline180 dqs180 code0 code1 code2 code3 top1 top2 top3 sck180 vdd vss dcdl
Xline270 dqs270 code0 code1 code2 code3 top1 top2 top3 sck270 vdd vss dcdl

* samplers
Xs0 pad vref sck0 d0 d0b vdd vss sampler
Xs45 pad vref sck45 e45 e45b vdd vss sampler
Xs90 pad vref sck90 d90 d90b vdd vss sampler
Xs180 pad vref sck180 d180 d180b vdd vss sampler
Xs270 pad vref sck270 d270 d270b vdd vss sampler

* deserialiser
Xdeser d0 d90 d180 d270 e45 sck0 sck90 parity rst q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 ck320 word_skip vdd vss deser

* matching loads
* The deserialiser taps DQS0 and DQS90 and the code register DQS0, so every other line carries equal dummies.
Xdummy45 sck45 vss cparasitic c={deser_input_cap+code_reg_input_cap}
Xdummy90 sck90 vss cparasitic c={code_reg_input_cap}
Xdummy180 sck180 vss cparasitic c={deser_input_cap+code_reg_input_cap}
Xdummy270 sck270 vss cparasitic c={deser_input_cap+code_reg_input_cap}
.ends rx_slice
