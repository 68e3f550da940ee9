* dcdl strobe delay line

.subckt dcdl in dcw0 dcw1 dcw2 dcw3 top1 top2 top3 out vdd vss

* Drive the unit banks
* Each bank line ties the channels of its units. Low turns them on, and high
* holds the channels at vdd, where the units stay off whatever their node does.
* The drivers scale with their units, so every bank line moves at the same rate
* and the charge of units turning on cancels that of units turning off.
xnb1 bank_top1 top1 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 16 units
xpb1 bank_top1 top1 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 2x the NMOS
xnb2 bank_top2 top2 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 16 units
xpb2 bank_top2 top2 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 2x the NMOS
xnb3 bank_top3 top3 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 16 units
xpb3 bank_top3 top3 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 2x the NMOS
xnb4 bank3 dcw3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 8 units
xpb4 bank3 dcw3 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2x the NMOS
xnb5 bank2 dcw2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 4 units
xpb5 bank2 dcw2 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 2x the NMOS
xnb6 bank1 dcw1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 units
xpb6 bank1 dcw1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2x the NMOS
xnb7 bank0 dcw0 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; one unit in two halves
xpb7 bank0 dcw0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 2x the NMOS

* Load the bank lines
xwbank_top1 bank_top1 vss cparasitic c=4f
xwbank_top2 bank_top2 vss cparasitic c=4f
xwbank_top3 bank_top3 vss cparasitic c=4f
xwbank3 bank3 vss cparasitic c=4f
xwbank2 bank2 vss cparasitic c=2f
xwbank1 bank1 vss cparasitic c=1f
xwbank0 bank0 vss cparasitic c=1f

* Buffer the input
xni1 i1 in vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; about 3.5 fF at the line input
xpi1 i1 in vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 2x the NMOS
xni2 a0 i1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fast edge into the first loaded stage
xpi2 a0 i1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2x the NMOS

* Chain the loaded stages
* The kit draws channel length with a spread that width does not average, so
* the stages use 0.2 um channels to cut their share of the delay spread.
xn1 n1 a0 vss vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sets the unit delay with the unit gate area
xp1 n1 a0 vdd vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 2x the NMOS
xn2 n2 n1 vss vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as stage 1
xp2 n2 n1 vdd vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as stage 1
xn3 n3 n2 vss vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as stage 1
xp3 n3 n2 vdd vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as stage 1
xn4 n4 n3 vss vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as stage 1
xp4 n4 n3 vdd vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as stage 1
xn5 n5 n4 vss vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as stage 1
xp5 n5 n4 vdd vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as stage 1
xn6 n6 n5 vss vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as stage 1
xp6 n6 n5 vdd vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as stage 1
xn7 n7 n6 vss vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as stage 1
xp7 n7 n6 vdd vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as stage 1
xn8 n8 n7 vss vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as stage 1
xp8 n8 n7 vdd vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as stage 1

* Load every node with two units of each top segment and one of dcw3
* The other low bits sit along the line as dcw2, dcw1, dcw2, dcw0, dcw0, dcw2,
* dcw1, dcw2, each on as many rising as falling nodes. On every code step the
* units that turn on then sit beside those that turn off, so an edge in flight
* sees each node at the old or the new load and lands between the two delays.
xu11 bank_top1 n1 bank_top1 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; about 8 ps a unit at tt
xu12 bank_top2 n1 bank_top2 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu13 bank_top3 n1 bank_top3 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu14 bank3 n1 bank3 vss sg13_lv_nmos w=2.8u l=0.5u as=0.952p ad=0.952p ps=6.28u pd=6.28u ; dcw3 unit
xu15 bank2 n1 bank2 vss sg13_lv_nmos w=3.1u l=0.5u as=1.054p ad=1.054p ps=6.88u pd=6.88u ; dcw2 unit, 10% wider, trimmed on the tt code table
xu21 bank_top1 n2 bank_top1 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu22 bank_top2 n2 bank_top2 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu23 bank_top3 n2 bank_top3 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu24 bank3 n2 bank3 vss sg13_lv_nmos w=2.8u l=0.5u as=0.952p ad=0.952p ps=6.28u pd=6.28u ; dcw3 unit
xu25 bank1 n2 bank1 vss sg13_lv_nmos w=3.0u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; dcw1 unit, 7% wider, trimmed on the tt code table
xu31 bank_top1 n3 bank_top1 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu32 bank_top2 n3 bank_top2 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu33 bank_top3 n3 bank_top3 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu34 bank3 n3 bank3 vss sg13_lv_nmos w=2.8u l=0.5u as=0.952p ad=0.952p ps=6.28u pd=6.28u ; dcw3 unit
xu35 bank2 n3 bank2 vss sg13_lv_nmos w=3.1u l=0.5u as=1.054p ad=1.054p ps=6.88u pd=6.88u ; dcw2 unit
xu41 bank_top1 n4 bank_top1 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu42 bank_top2 n4 bank_top2 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu43 bank_top3 n4 bank_top3 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu44 bank3 n4 bank3 vss sg13_lv_nmos w=2.8u l=0.5u as=0.952p ad=0.952p ps=6.28u pd=6.28u ; dcw3 unit
xu45 bank0 n4 bank0 vss sg13_lv_nmos w=1.36u l=0.5u as=0.4624p ad=0.4624p ps=3.4u pd=3.4u ; half unit of dcw0, on a falling node
xu51 bank_top1 n5 bank_top1 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu52 bank_top2 n5 bank_top2 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu53 bank_top3 n5 bank_top3 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu54 bank3 n5 bank3 vss sg13_lv_nmos w=2.8u l=0.5u as=0.952p ad=0.952p ps=6.28u pd=6.28u ; dcw3 unit
xu55 bank0 n5 bank0 vss sg13_lv_nmos w=1.36u l=0.5u as=0.4624p ad=0.4624p ps=3.4u pd=3.4u ; half unit of dcw0, on a rising node
xu61 bank_top1 n6 bank_top1 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu62 bank_top2 n6 bank_top2 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu63 bank_top3 n6 bank_top3 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu64 bank3 n6 bank3 vss sg13_lv_nmos w=2.8u l=0.5u as=0.952p ad=0.952p ps=6.28u pd=6.28u ; dcw3 unit
xu65 bank2 n6 bank2 vss sg13_lv_nmos w=3.1u l=0.5u as=1.054p ad=1.054p ps=6.88u pd=6.88u ; dcw2 unit
xu71 bank_top1 n7 bank_top1 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu72 bank_top2 n7 bank_top2 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu73 bank_top3 n7 bank_top3 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu74 bank3 n7 bank3 vss sg13_lv_nmos w=2.8u l=0.5u as=0.952p ad=0.952p ps=6.28u pd=6.28u ; dcw3 unit
xu75 bank1 n7 bank1 vss sg13_lv_nmos w=3.0u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; dcw1 unit
xu81 bank_top1 n8 bank_top1 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu82 bank_top2 n8 bank_top2 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu83 bank_top3 n8 bank_top3 vss sg13_lv_nmos w=2.8u l=0.5u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; two units
xu84 bank3 n8 bank3 vss sg13_lv_nmos w=2.8u l=0.5u as=0.952p ad=0.952p ps=6.28u pd=6.28u ; dcw3 unit
xu85 bank2 n8 bank2 vss sg13_lv_nmos w=3.1u l=0.5u as=1.054p ad=1.054p ps=6.88u pd=6.88u ; dcw2 unit

* Drive the sampler clock
xno1 o1 n8 vss vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as a stage, so n8 carries the load of every node
xpo1 o1 n8 vdd vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 2x the NMOS
xno2 out o1 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; about 25 fF of sampler, wire and buffer
xpo2 out o1 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 2x the NMOS
.ends
