* Deserialiser 4:8

.subckt deser_inverter in out vdd vss wn=0.3u wp=0.6u
XMP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; width set by each instance
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; width set by each instance
.ends deser_inverter

* Clocked-inverter flop, rising edge, output at the slave node
* The block's clocks run whenever a word matters, so each stage holds its charge for half
* a 640 MHz cycle at most and needs no keeper. The clocked devices sit at the outputs, so a
* late data edge during the clock overlap only moves the output the way the new data goes.
.subckt deser_stage d q ck ckb vdd vss

* Sample into the master while the clock is low
XMMP1 master_up d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS for equal edges
XMMP2 master ck master_up vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; clock device at the output
XMMN2 master ckb master_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clock device at the output
XMMN1 master_down d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one gate behind it

* Pass the master to the slave while the clock is high
XMSP1 slave_up master vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS for equal edges
XMSP2 q ckb slave_up vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; clock device at the output
XMSN2 q ck slave_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clock device at the output
XMSN1 slave_down master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one gate behind it
.ends deser_stage

* Flop with an inverted static output
.subckt deser_flop d q ck ckb vdd vss wn=0.3u wp=0.6u
Xstage d slave ck ckb vdd vss deser_stage
Xout slave q vdd vss deser_inverter wn={wn} wp={wp} ; width set by each instance
.ends deser_flop

* Flop with an inverted static output, held high while rst is high
* Reset pulls the slave node low itself, so the output holds high after release until the
* next clock edge.
.subckt deser_set_flop d rst q ck ckb vdd vss

* Sample into the master while the clock is low
XMMP1 master_up d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS for equal edges
XMMP2 master ck master_up vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; clock device at the output
XMMN2 master ckb master_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clock device at the output
XMMN1 master_down d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one gate behind it

* Pass the master to the slave while the clock is high, or hold it low in reset
XMSP3 slave_reset rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 2x wide, so the third device in the stack costs little
XMSP1 slave_up master slave_reset vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS for equal edges
XMSP2 slave ckb slave_up vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; clock device at the output
XMSN2 slave ck slave_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clock device at the output
XMSN1 slave_down master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one gate behind it
XMRN slave rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; reset has no timing, minimum
Xout slave q vdd vss deser_inverter wn=0.8u wp=1.6u ; drives the two load buffers
.ends deser_set_flop

* Word flop that loads only while load is high
.subckt deser_word_flop d load load_bar q ck ckb vdd vss

* Choose new data or the held word
XMLOADN d load next vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, a full cycle to settle
XMLOADP d load_bar next vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x the NMOS for a balanced gate
XMHOLDN q load_bar next vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, a full cycle to settle
XMHOLDP q load next vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x the NMOS for a balanced gate

* Store it and drive the output wire
Xstage next slave ck ckb vdd vss deser_stage
Xinv slave slave_bar vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum, one gate behind it
Xout slave_bar q vdd vss deser_inverter wn=0.8u wp=1.6u ; drives 25 fF of output wire
.ends deser_word_flop

.subckt deser d0 d90 d180 d270 e45 ck0 ck90 parity rst q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 ck320 skip vdd vss

* Buffer the sampler clocks
* Both inputs are the same small inverter, so the DQS0 and DQS90 lines carry equal loads.
* Each complement is taken from the true clock, so the flops see an overlap of one
* inverter delay with the true clock leading.
Xck0in ck0 clock0_in vdd vss deser_inverter wn=0.5u wp=1u ; keeps the DQS0 line load near 3 fF
Xck0drive clock0_in clock0 vdd vss deser_inverter wn=2u wp=4u ; fanout 4 into twenty flops and the tree
Xck0bar clock0 clock0_bar vdd vss deser_inverter wn=2u wp=4u ; same load as the true clock
Xck90in ck90 clock90_in vdd vss deser_inverter wn=0.5u wp=1u ; same as the DQS0 input
Xck90drive clock90_in clock90 vdd vss deser_inverter wn=1u wp=2u ; three flops and the tree
Xck90bar clock90 clock90_bar vdd vss deser_inverter wn=1u wp=2u ; same load as the true clock
Xck0tree clock0 vss cparasitic c=15f ; wire to twenty flops
Xck0bartree clock0_bar vss cparasitic c=15f ; wire to twenty flops
Xck90tree clock90 vss cparasitic c=5f ; wire to three flops
Xck90bartree clock90_bar vss cparasitic c=5f ; wire to three flops

* Invert the decisions
* Each sampler sees one minimum inverter, and the first flop of every path inverts back.
Xd0in d0 in0 vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum load on the sampler latch
Xe45in e45 in45 vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum load on the sampler latch
Xd90in d90 in90 vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum load on the sampler latch
Xd180in d180 in180 vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum load on the sampler latch
Xd270in d270 in270 vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum load on the sampler latch

* Retime DQS180 and DQS270 on the next DQS90
Xretime180 in180 retimed180 clock90 clock90_bar vdd vss deser_flop
Xretime270 in270 retimed270 clock90 clock90_bar vdd vss deser_flop

* Bring all five onto DQS0
Xalign0 in0 second0 clock0 clock0_bar vdd vss deser_flop
Xalign45 in45 second45 clock0 clock0_bar vdd vss deser_flop
Xalign90 in90 second90 clock0 clock0_bar vdd vss deser_flop
Xalign180 retimed180 first180 clock0 clock0_bar vdd vss deser_stage
Xalign270 retimed270 first270 clock0 clock0_bar vdd vss deser_stage

* Delay the early decisions one more cycle
Xdelay0 second0 first0 clock0 clock0_bar vdd vss deser_stage
Xdelay45 second45 first45 clock0 clock0_bar vdd vss deser_stage
Xdelay90 second90 first90 clock0 clock0_bar vdd vss deser_stage

* Retime the word parity
* The divider runs on the shared DQS90, and the pin's DQS90 samples its parity, so the delay
* line's insertion alone sets where the sampling edge falls in the two-cycle parity bit. The
* word_timing bench's parity_margin row holds that edge clear of a parity change at DCW 0 and 63.
Xparityin parity parity_in vdd vss deser_inverter wn=0.3u wp=0.6u ; minimum load on the shared parity wire
Xparity parity_in parity_sampled clock90 clock90_bar vdd vss deser_flop
Xload parity_sampled rst load_state clock0 clock0_bar vdd vss deser_set_flop
Xloadinv load_state load vdd vss deser_inverter wn=0.8u wp=1.6u ; drives twenty gates of the word muxes
Xloadbuf load load_bar vdd vss deser_inverter wn=0.8u wp=1.6u ; drives twenty gates of the word muxes
Xskipbuf load_bar skip vdd vss deser_inverter wn=0.5u wp=1u ; the code register's clock gate, 8 fF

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
* ck320 lies in the middle of the word. Reset holds load low, so the word register and ck320
* hold still until the first word. The output skip is a copy of load, high in every other DQS0
* cycle and low through reset, so the code register takes DCW on one falling edge a word.
Xword0 first0 load load_bar q0 clock0 clock0_bar vdd vss deser_word_flop
Xword1 first90 load load_bar q1 clock0 clock0_bar vdd vss deser_word_flop
Xword2 first180 load load_bar q2 clock0 clock0_bar vdd vss deser_word_flop
Xword3 first270 load load_bar q3 clock0 clock0_bar vdd vss deser_word_flop
Xword4 second0 load load_bar q4 clock0 clock0_bar vdd vss deser_word_flop
Xword5 second90 load load_bar q5 clock0 clock0_bar vdd vss deser_word_flop
Xword6 retimed180 load load_bar q6 clock0 clock0_bar vdd vss deser_word_flop
Xword7 retimed270 load load_bar q7 clock0 clock0_bar vdd vss deser_word_flop
Xedge0 first45 load load_bar e0 clock0 clock0_bar vdd vss deser_word_flop
Xedge1 second45 load load_bar e1 clock0 clock0_bar vdd vss deser_word_flop

* Make the word clock
Xwordclock load_bar ck320 clock0 clock0_bar vdd vss deser_flop wn=0.8u wp=1.6u ; drives 25 fF of output wire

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
