* dcdl strobe delay line

* Unit load, an NMOS gate capacitor whose channel is grounded through the switch.
* The switch sits on the ground side so that its threshold does not set the
* capacitor swing, which keeps the unit matching set by gate area alone.
.subckt dcdl_unit node sw vss wsw=0.3u wcap=0.45u
xsw chan sw vss vss sg13_lv_nmos w={wsw} l=0.13u as={wsw*0.34e-6} ad={wsw*0.34e-6} ps={2*(wsw+0.34e-6)} pd={2*(wsw+0.34e-6)} ; triode switch, its resistance a few ps against the unit
xcap chan node chan vss sg13_lv_nmos w={wcap} l=0.45u as={wcap*0.34e-6} ad={wcap*0.34e-6} ps={2*(wcap+0.34e-6)} pd={2*(wcap+0.34e-6)} ; gate area for about 9 ps per unit at tt
.ends

* One stage of the line, an inverter and its four unit loads.
* Every node carries one unit of each top segment, so a code change moves
* each node by at most one unit and an edge in flight stays between codes.
.subckt dcdl_stage a y t1 t2 t3 low vdd vss wsw=0.3u wcap=0.45u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 3 fF at the line input
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x the NMOS for matched rise and fall
xu1 y t1 vss dcdl_unit
xu2 y t2 vss dcdl_unit
xu3 y t3 vss dcdl_unit
xu4 y low vss dcdl_unit wsw={wsw} wcap={wcap}
.ends

.subckt dcdl in dcw0 dcw1 dcw2 dcw3 dcw4 dcw5 out vdd vss

* Buffer the code inputs
xni0 nb0 dcw0 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; equal small load on every code input
xpi0 nb0 dcw0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 2x the NMOS
xni1 nb1 dcw1 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; equal small load on every code input
xpi1 nb1 dcw1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 2x the NMOS
xni2 nb2 dcw2 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; equal small load on every code input
xpi2 nb2 dcw2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 2x the NMOS
xni3 nb3 dcw3 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; equal small load on every code input
xpi3 nb3 dcw3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 2x the NMOS
xni4 nb4 dcw4 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; equal small load on every code input
xpi4 nb4 dcw4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 2x the NMOS
xni5 nb5 dcw5 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; equal small load on every code input
xpi5 nb5 dcw5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 2x the NMOS

* Drive the binary banks
xnd0 s0 nb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two half switches
xpd0 s0 nb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS
xnd1 s1 nb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two switches
xpd1 s1 nb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS
xnd2 s2 nb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; four switches
xpd2 s2 nb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS
xnd3 s3 nb3 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; eight switches along the line
xpd3 s3 nb3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 2x the NMOS

* Decode the top two bits into three segments of 16 units
* Segment 1 is dcw4 or dcw5, segment 2 is dcw5, segment 3 is dcw4 and dcw5.
xna1 t1 nb4 mid1 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 2x for the series pair
xna2 mid1 nb5 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 2x for the series pair
xpa1 t1 nb4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 16 switches and the wire
xpa2 t1 nb5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 16 switches and the wire
xnb t2 nb5 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 16 switches and the wire
xpb t2 nb5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 2x the NMOS
xnc1 t3 nb4 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 16 switches and the wire
xnc2 t3 nb5 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 16 switches and the wire
xpc1 mid3 nb4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 4x for the series pair
xpc2 t3 nb5 mid3 vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 4x for the series pair

* Load the bank lines that run along the line
xw1 t1 vss cparasitic c=8f
xw2 t2 vss cparasitic c=8f
xw3 t3 vss cparasitic c=8f
xw4 s3 vss cparasitic c=5f

* Chain the stages
* Each binary bit sits on as many even as odd nodes, and bit 0 is two half
* units, so rise and fall share every step. The order keeps an edge that
* meets a code change within half a unit of the old or new delay.
xs1 in n1 t1 t2 t3 s3 vdd vss dcdl_stage
xs2 n1 n2 t1 t2 t3 s0 vdd vss dcdl_stage wsw=0.15u wcap=0.21u
xs3 n2 n3 t1 t2 t3 s2 vdd vss dcdl_stage
xs4 n3 n4 t1 t2 t3 s3 vdd vss dcdl_stage
xs5 n4 n5 t1 t2 t3 s3 vdd vss dcdl_stage
xs6 n5 n6 t1 t2 t3 s2 vdd vss dcdl_stage
xs7 n6 n7 t1 t2 t3 s3 vdd vss dcdl_stage
xs8 n7 n8 t1 t2 t3 s1 vdd vss dcdl_stage
xs9 n8 n9 t1 t2 t3 s1 vdd vss dcdl_stage
xs10 n9 n10 t1 t2 t3 s3 vdd vss dcdl_stage
xs11 n10 n11 t1 t2 t3 s3 vdd vss dcdl_stage
xs12 n11 n12 t1 t2 t3 s2 vdd vss dcdl_stage
xs13 n12 n13 t1 t2 t3 s0 vdd vss dcdl_stage wsw=0.15u wcap=0.21u
xs14 n13 n14 t1 t2 t3 s3 vdd vss dcdl_stage
xs15 n14 n15 t1 t2 t3 s2 vdd vss dcdl_stage
xs16 n15 n16 t1 t2 t3 s3 vdd vss dcdl_stage

* Drive the sampler clock
xno1 n17 n16 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same load on n16 as on every node
xpo1 n17 n16 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x the NMOS
xno2 out n17 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; about 25 fF of sampler, wire and buffer
xpo2 out n17 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 2x the NMOS
.ends
