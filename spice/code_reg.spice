* code_reg delay code register

* Master-slave flop, master open while the clock is high.
* It captures on the falling clock edge and its output moves just after it.
.subckt code_reg_flop d q clkp clkn vdd vss wdrive=1.5u

* Pass data into the master
xn1 d clkp m1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gate, minimal clock load
xp1 d clkn m1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gate, minimal clock load
xn2 m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives the slave gate only
xp2 m2 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS

* Hold the master
xn3 m3 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xp3 m3 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xn4 m3 clkn m1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper gate
xp4 m3 clkp m1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper gate

* Pass the master into the slave
xn5 m2 clkn s1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gate, minimal clock load
xp5 m2 clkp s1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gate, minimal clock load
xn6 s2 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; feedback and the predriver
xp6 s2 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS

* Hold the slave
xn7 s3 s2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xp7 s3 s2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xn8 s3 clkp s1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper gate
xp8 s3 clkn s1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper gate

* Drive the five lines of the pin
xn9 qb s2 vss vss sg13_lv_nmos w={wdrive/3} l=0.13u as={wdrive/3*0.34e-6} ad={wdrive/3*0.34e-6} ps={2*(wdrive/3+0.34e-6)} pd={2*(wdrive/3+0.34e-6)} ; predriver, fanout 3
xp9 qb s2 vdd vdd sg13_lv_pmos w={2*wdrive/3} l=0.13u as={2*wdrive/3*0.34e-6} ad={2*wdrive/3*0.34e-6} ps={2*(2*wdrive/3+0.34e-6)} pd={2*(2*wdrive/3+0.34e-6)} ; 2x the NMOS
xn10 q qb vss vss sg13_lv_nmos w={wdrive} l=0.13u as={wdrive*0.34e-6} ad={wdrive*0.34e-6} ps={2*(wdrive+0.34e-6)} pd={2*(wdrive+0.34e-6)} ; scaled with the bank drivers of five lines
xp10 q qb vdd vdd sg13_lv_pmos w={2*wdrive} l=0.13u as={2*wdrive*0.34e-6} ad={2*wdrive*0.34e-6} ps={2*(2*wdrive+0.34e-6)} pd={2*(2*wdrive+0.34e-6)} ; 2x the NMOS
.ends

.subckt code_reg d0 d1 d2 d3 d4 d5 ck skip q0 q1 q2 q3 top1 top2 top3 vdd vss

* Buffer and gate the clock once for all seven flops
* A shared pair keeps the seven outputs within a few ps of each other. The first stage is a NOR
* of the clock and skip, so the register captures only on the falling edges that come while skip
* is low: one a word, a fixed time after the word change and the logic's ck160 edge, and not
* every DQS0 cycle. Skip moves only while the clock is high, so clkn holds low through it. The
* clock's own devices and the stage count are those of an inverter pair, so the code reaches the
* lines at the same point of the edges in flight as without the gate.
xnc1 clkn ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 3 fF on the strobe phase
xns1 clkn skip vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds clkn low while skip is high
xps1 clkn_up skip vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 3x the clock device, so the pair pulls up as 0.75 um
xpc1 clkn ck clkn_up vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x the NMOS, the strobe phase's 3 fF
xnc2 clkp clkn vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 28 pass gates and the wire
xpc2 clkp clkn vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 2x the NMOS
xwclkn clkn vss cparasitic c=4f
xwclkp clkp vss cparasitic c=4f

* Decode the top two bits into three thermometer segments
* The decoder sits before the flops, so every line leaves a flop at the same
* moment and no decoder glitch reaches the lines.
xno1 any d4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static within the cycle, minimum size
xno2 any d5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static within the cycle, minimum size
xpo1 anymid d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair
xpo2 any d5 anymid vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair
xni1 segment1 any vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one flop input
xpi1 segment1 any vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS
xna1 both d4 bothmid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair
xna2 bothmid d5 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair
xpa1 both d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static within the cycle, minimum size
xpa2 both d5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static within the cycle, minimum size
xni3 segment3 both vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one flop input
xpi3 segment3 both vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS

* Store the code
* Each output drive scales with the bank drivers it feeds in the five lines,
* so all seven outputs have the same edge.
xf0 d0 q0 clkp clkn vdd vss code_reg_flop wdrive=1u
xf1 d1 q1 clkp clkn vdd vss code_reg_flop wdrive=1.5u
xf2 d2 q2 clkp clkn vdd vss code_reg_flop wdrive=2u
xf3 d3 q3 clkp clkn vdd vss code_reg_flop wdrive=2.4u
xf4 segment1 top1 clkp clkn vdd vss code_reg_flop wdrive=4u
xf5 d5 top2 clkp clkn vdd vss code_reg_flop wdrive=4u
xf6 segment3 top3 clkp clkn vdd vss code_reg_flop wdrive=4u
.ends
