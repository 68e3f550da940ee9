* Transmit slice
.subckt tx_slice d0 d1 d2 d3 ck0 ck90 ck180 ck270 strong pad vdd vddq vss
Xser d0 d1 d2 d3 ck0 ck90 ck180 ck270 serial vdd vss ser4
Xdrv serial strong pad vdd vddq vss dq_driver
Xpad pad vdd vss pad_esd
.ends tx_slice
