* Pad ESD and bump load
.subckt pad_esd pad vdd vss

* clamp to both rails
XDesd_vdd vdd pad vss diodevdd_2kv ; kit 2 kV diode to the core rail
XDesd_vss vdd pad vss diodevss_2kv ; kit 2 kV diode to ground

* bring the pad to 150 fF
* At a 0.2 V pad the ground diode sits at 0.2 V reverse and the rail diode at vdd - 0.2 V,
* which gives 53 fF together at tt.
XCpad pad vss cparasitic c=97f ; 150 fF less the 53 fF of the diodes
.ends pad_esd
