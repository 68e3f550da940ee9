* Deserialiser 4:8

.subckt deser_inverter in out vdd vss wn=0.3u wp=0.6u
XMP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; width set by each instance
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; width set by each instance
.ends deser_inverter

.subckt deser_flop d ck q vdd vss

* Split the clock locally
XMCLKP clock_bar ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS for equal edges
XMCLKN clock_bar ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, keeps the clock pin near 2 fF
XMBUFP clock_true clock_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS for equal edges
XMBUFN clock_true clock_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives four gates only

* Pass the input while the clock is low
XMINN d clock_bar master vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one gate behind it
XMINP d clock_true master vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x the NMOS for a balanced gate
XMFWDP master_bar master vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS for equal edges
XMFWDN master_bar master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, drives the slave gate
XMKEEPP master_keep master_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum keeper
XMKEEPN master_keep master_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum keeper
XMHOLDN master_keep clock_true master vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, only holds the node
XMHOLDP master_keep clock_bar master vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, only holds the node

* Pass the master while the clock is high
XMPASSN master_bar clock_true slave vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one gate behind it
XMPASSP master_bar clock_bar slave vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x the NMOS for a balanced gate
XMOUTP q slave vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS for equal edges
XMOUTN q slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives one flop input and a short wire
XMSKEEPP slave_keep q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum keeper
XMSKEEPN slave_keep q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum keeper
XMSHOLDN slave_keep clock_bar slave vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, only holds the node
XMSHOLDP slave_keep clock_true slave vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, only holds the node
.ends deser_flop

* Flop whose output is held low while rst is high
.subckt deser_clear_flop d rst ck q vdd vss

* Split the clock locally
XMCLKP clock_bar ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS for equal edges
XMCLKN clock_bar ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, keeps the clock pin near 2 fF
XMBUFP clock_true clock_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS for equal edges
XMBUFN clock_true clock_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives four gates only

* Pass the input while the clock is low
XMINN d clock_bar master vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one gate behind it
XMINP d clock_true master vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x the NMOS for a balanced gate
XMFWDP master_bar master vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS for equal edges
XMFWDN master_bar master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, drives the slave gate
XMKEEPP master_keep master_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum keeper
XMKEEPN master_keep master_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum keeper
XMHOLDN master_keep clock_true master vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, only holds the node
XMHOLDP master_keep clock_bar master vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, only holds the node

* Pass the master while the clock is high, clear at the output
XMPASSN master_bar clock_true slave vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one NOR gate behind it
XMPASSP master_bar clock_bar slave vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x the NMOS for a balanced gate
XMCLRP out_stack rst vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; stacked, 2x the single PMOS of a 0.8u inverter
XMOUTP q slave out_stack vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; stacked, drives 25 fF of output wire
XMOUTN q slave vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; drives 25 fF of output wire
XMCLRN q rst vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clear has no timing, half width
XMSKEEPP slave_keep q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum keeper
XMSKEEPN slave_keep q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum keeper
XMSHOLDN slave_keep clock_bar slave vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, only holds the node
XMSHOLDP slave_keep clock_true slave vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, only holds the node
.ends deser_clear_flop

* Word flop that loads only while load is high
.subckt deser_word_flop d load load_bar rst ck q vdd vss

* Choose new data or the held word
XMLOADN d load next vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, a full cycle to settle
XMLOADP d load_bar next vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x the NMOS for a balanced gate
XMHOLDN q load_bar next vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, a full cycle to settle
XMHOLDP q load next vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x the NMOS for a balanced gate

* Store it
Xflop next rst ck q vdd vss deser_clear_flop
.ends deser_word_flop

.subckt deser d0 d90 d180 d270 e45 ck0 ck90 parity rst q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 ck320 vdd vss

* Buffer the sampler clocks
* Both inputs are the same small inverter, so the DQS0 and DQS90 lines carry equal loads.
Xck0in ck0 clock0_bar vdd vss deser_inverter wn=0.5u wp=1u ; keeps the DQS0 line load near 3 fF
Xck0drive clock0_bar clock0 vdd vss deser_inverter wn=2u wp=4u ; fanout 4 into twenty flops and the tree
Xck90in ck90 clock90_bar vdd vss deser_inverter wn=0.5u wp=1u ; same as the DQS0 input
Xck90drive clock90_bar clock90 vdd vss deser_inverter wn=2u wp=4u ; same as the DQS0 driver
Xck0tree clock0 vss cparasitic c=15f ; wire to twenty flops
Xck90tree clock90 vss cparasitic c=5f ; wire to three flops

* Buffer the decisions
Xd0in d0 d0_bar vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum load on the sampler latch
Xd0buf d0_bar in0 vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum, also delays d0 for hold
Xe45in e45 e45_bar vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum load on the sampler latch
Xe45buf e45_bar in45 vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum, one flop input
Xd90in d90 d90_bar vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum load on the sampler latch
Xd90buf d90_bar in90 vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum, one flop input
Xd180in d180 d180_bar vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum load on the sampler latch
Xd180buf d180_bar in180 vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum, one flop input
Xd270in d270 d270_bar vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum load on the sampler latch
Xd270buf d270_bar in270 vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum, one flop input

* Retime DQS180 and DQS270 on the next DQS90
Xretime180 in180 clock90 retimed180 vdd vss deser_flop
Xretime270 in270 clock90 retimed270 vdd vss deser_flop

* Bring all five onto DQS0
Xalign0 in0 clock0 second0 vdd vss deser_flop
Xalign45 in45 clock0 second45 vdd vss deser_flop
Xalign90 in90 clock0 second90 vdd vss deser_flop
Xalign180 retimed180 clock0 first180 vdd vss deser_flop
Xalign270 retimed270 clock0 first270 vdd vss deser_flop

* Delay the early decisions one more cycle
Xdelay0 second0 clock0 first0 vdd vss deser_flop
Xdelay45 second45 clock0 first45 vdd vss deser_flop
Xdelay90 second90 clock0 first90 vdd vss deser_flop

* Retime the word parity
* Sample parity on DQS90, because the pin clocks lag the shared DQS0 by the delay line.
* Parity is taken cleanly for lags from about 0.41 to 1.9 ns at slow and 0.03 to 1.5 ns at fast.
Xparityin parity parity_bar vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum load on the shared parity wire
Xparitybuf parity_bar parity_in vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum, one flop input
Xparity parity_in clock90 parity_sampled vdd vss deser_flop
Xload parity_sampled reset clock0 load_state vdd vss deser_clear_flop
Xloadinv load_state load_bar vdd vss deser_inverter wn=0.8u wp=1.6u ; drives twenty gates of the word muxes
Xloadbuf load_bar load vdd vss deser_inverter wn=0.8u wp=1.6u ; drives twenty gates of the word muxes

* Buffer the reset
Xrstin rst reset_bar vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum load on the reset wire
Xrstbuf reset_bar reset vdd vss deser_inverter wn=1u wp=2u ; drives twelve clear gates

* Load the word every other cycle
* | output | sample                 | cycle of the word |
* |--------|------------------------|-------------------|
* | q0     | DQS0 decision (d0)     | first             |
* | e0     | DQS45 decision (e45)   | first             |
* | q1     | DQS90 decision (d90)   | first             |
* | q2     | DQS180 decision (d180) | first             |
* | q3     | DQS270 decision (d270) | first             |
* | q4     | DQS0 decision (d0)     | second            |
* | e1     | DQS45 decision (e45)   | second            |
* | q5     | DQS90 decision (d90)   | second            |
* | q6     | DQS180 decision (d180) | second            |
* | q7     | DQS270 decision (d270) | second            |
* Number the DQS0 edges k. A word holds cycles k and k+1 when parity is high at the DQS90 edge
* of cycle k+1. The word register loads on DQS0 edge k+3, so every output and ck320 change
* together one flop delay after that edge, and they hold until edge k+5. The falling edge of
* ck320 lies in the middle of the word.
Xword0 first0 load load_bar reset clock0 q0 vdd vss deser_word_flop
Xword1 first90 load load_bar reset clock0 q1 vdd vss deser_word_flop
Xword2 first180 load load_bar reset clock0 q2 vdd vss deser_word_flop
Xword3 first270 load load_bar reset clock0 q3 vdd vss deser_word_flop
Xword4 second0 load load_bar reset clock0 q4 vdd vss deser_word_flop
Xword5 second90 load load_bar reset clock0 q5 vdd vss deser_word_flop
Xword6 retimed180 load load_bar reset clock0 q6 vdd vss deser_word_flop
Xword7 retimed270 load load_bar reset clock0 q7 vdd vss deser_word_flop
Xedge0 first45 load load_bar reset clock0 e0 vdd vss deser_word_flop
Xedge1 second45 load load_bar reset clock0 e1 vdd vss deser_word_flop

* Make the word clock
Xwordclock load reset clock0 ck320 vdd vss deser_clear_flop

* Add the wires to the logic
Xq0wire q0 vss cparasitic c=20f ; route to the logic
Xq1wire q1 vss cparasitic c=20f ; route to the logic
Xq2wire q2 vss cparasitic c=20f ; route to the logic
Xq3wire q3 vss cparasitic c=20f ; route to the logic
Xq4wire q4 vss cparasitic c=20f ; route to the logic
Xq5wire q5 vss cparasitic c=20f ; route to the logic
Xq6wire q6 vss cparasitic c=20f ; route to the logic
Xq7wire q7 vss cparasitic c=20f ; route to the logic
Xe0wire e0 vss cparasitic c=20f ; route to the logic
Xe1wire e1 vss cparasitic c=20f ; route to the logic
Xck320wire ck320 vss cparasitic c=20f ; route to the logic
.ends deser
