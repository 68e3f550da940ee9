* Word clock divider

.subckt clkdiv_inverter in out vdd vss wn=0.3u wp=0.6u
XMP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; width set by each instance
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; width set by each instance
.ends clkdiv_inverter

* Flop whose output is held low while rst is high
.subckt clkdiv_flop d rst ck q vdd vss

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
XMOUTP q slave out_stack vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; stacked, drives the next-state gates and an output buffer
XMOUTN q slave vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; drives the next-state gates and an output buffer
XMCLRN q rst vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clear has no timing, half width
XMSKEEPP slave_keep q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum keeper
XMSKEEPN slave_keep q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum keeper
XMSHOLDN slave_keep clock_bar slave vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, only holds the node
XMSHOLDP slave_keep clock_true slave vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, only holds the node
.ends clkdiv_flop

.subckt clkdiv ck rst ck160 parity vdd vss

* Buffer the DQS0 input
Xckin ck clock_bar vdd vss clkdiv_inverter wn=0.5u wp=1u ; keeps the shared DQS0 load near 3 fF
Xckdrive clock_bar clock vdd vss clkdiv_inverter wn=1u wp=2u ; drives two flops

* Buffer the reset
Xrstin rst reset_bar vdd vss clkdiv_inverter wn=0.3u wp=0.6u ; minimum load on the reset wire
Xrstbuf reset_bar reset vdd vss clkdiv_inverter wn=0.3u wp=0.6u ; two clear gates

* Divide by two
Xhalf half_next reset clock half vdd vss clkdiv_flop
Xhalfinv half half_next vdd vss clkdiv_inverter wn=0.3u wp=0.6u ; one flop input and two pass gates

* Divide by four
* The next state is quarter XOR half, formed by two pass gates steered by half.
Xquarter quarter_next reset clock quarter vdd vss clkdiv_flop
Xquarterinv quarter quarter_bar vdd vss clkdiv_inverter wn=0.3u wp=0.6u ; one pass gate
XMTOGGLEN quarter_bar half quarter_next vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, a full cycle to settle
XMTOGGLEP quarter_bar half_next quarter_next vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x the NMOS for a balanced gate
XMKEEPN quarter half_next quarter_next vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, a full cycle to settle
XMKEEPP quarter half quarter_next vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x the NMOS for a balanced gate

* Drive the parity wire to sixteen pins
Xparitypre half parity_bar vdd vss clkdiv_inverter wn=1u wp=2u ; fanout 4 into the wire driver
Xparitydrive parity_bar parity vdd vss clkdiv_inverter wn=4u wp=8u ; about 60 ps edges into 250 fF
Xparitywire parity vss cparasitic c=200f ; wire to the sixteen pins

* Drive the logic clock
Xck160pre quarter ck160_bar vdd vss clkdiv_inverter wn=0.5u wp=1u ; fanout 4 into the clock driver
Xck160drive ck160_bar ck160 vdd vss clkdiv_inverter wn=2u wp=4u ; about 60 ps edges into the 50 fF tree
.ends clkdiv
