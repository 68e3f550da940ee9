* Word clock divider

.subckt clkdiv_inverter in out vdd vss wn=0.3u wp=0.6u
XMP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; width set by each instance
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; width set by each instance
.ends clkdiv_inverter

* Clocked-inverter flop with an inverted output, held low while reset_bar is low
* The strobe runs whenever the words matter, so each stage holds its charge for half a 640 MHz
* cycle at most and needs no keeper. Reset sets the slave node high itself, so the output
* holds low after release until the next clock edge.
.subckt clkdiv_flop d reset_bar q ck ckb vdd vss

* Sample into the master while the clock is low
XMMP1 master_up d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS for equal edges
XMMP2 master ck master_up vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; clock device at the output
XMMN2 master ckb master_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clock device at the output
XMMN1 master_down d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one gate behind it

* Pass the master to the slave while the clock is high, or hold it high in reset
XMSP1 slave_up master vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x the NMOS for equal edges
XMSP2 slave ckb slave_up vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; clock device at the output
XMSN2 slave ck slave_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clock device at the output
XMSN1 slave_down master slave_reset vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one gate behind it
XMSN3 slave_reset reset_bar vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x wide, so the third device in the stack costs little
XMRP slave reset_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; reset has no timing, minimum

* Drive the next-state gates and an output buffer
XMOUTP q slave vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 2x the NMOS for equal edges
XMOUTN q slave vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; next-state gates and an output buffer
.ends clkdiv_flop

.subckt clkdiv ck rst ck160 parity vdd vss

* Buffer the DQS90 input
* The strobe path hangs the divider on DQS90, the phase on which each pin retimes the parity.
* The complement is taken from the true clock, so the flops see an overlap of one inverter
* delay with the true clock leading.
Xckin ck clock_in vdd vss clkdiv_inverter wn=0.5u wp=1u ; keeps the shared DQS90 load near 3 fF
Xckdrive clock_in clock vdd vss clkdiv_inverter wn=1u wp=2u ; two flops and the complement
Xckbar clock clock_bar vdd vss clkdiv_inverter wn=0.5u wp=1u ; two flops

* Buffer the reset
Xrstin rst reset_bar vdd vss clkdiv_inverter wn=0.3u wp=0.6u ; two reset stacks

* Divide by two
* The flop inverts, so its own output is its next state.
Xhalf half reset_bar half clock clock_bar vdd vss clkdiv_flop
Xhalfinv half half_bar vdd vss clkdiv_inverter wn=0.3u wp=0.6u ; two pass gates

* Divide by four
* The flop inverts, so its input is quarter XNOR half, formed by two pass gates steered by
* half, and it steps to quarter XOR half.
Xquarter quarter_next reset_bar quarter clock clock_bar vdd vss clkdiv_flop
Xquarterinv quarter quarter_bar vdd vss clkdiv_inverter wn=0.3u wp=0.6u ; one pass gate
XMSAMEN quarter half quarter_next vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, a full cycle to settle
XMSAMEP quarter half_bar quarter_next vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x the NMOS for a balanced gate
XMFLIPN quarter_bar half_bar quarter_next vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, a full cycle to settle
XMFLIPP quarter_bar half quarter_next vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x the NMOS for a balanced gate

* Drive the parity wire to sixteen pins
Xparitypre half parity_bar vdd vss clkdiv_inverter wn=1u wp=2u ; fanout 4 into the wire driver
Xparitydrive parity_bar parity vdd vss clkdiv_inverter wn=4u wp=8u ; about 60 ps edges into 250 fF
Xparitywire parity vss cparasitic c=200f ; wire to the sixteen pins

* Drive the logic clock
Xck160pre quarter ck160_bar vdd vss clkdiv_inverter wn=0.5u wp=1u ; fanout 4 into the clock driver
Xck160drive ck160_bar ck160 vdd vss clkdiv_inverter wn=2u wp=4u ; about 60 ps edges into the 50 fF tree
.ends clkdiv
