* DQ driver return loss and transmit timing

* set the supplies
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* hold the strength codes
Vstrong_on strong_on_src 0 {vdd}
Rstrong_on strong_on_src strong_on 1k
Vstrong_off strong_off_src 0 0
Rstrong_off strong_off_src strong_off 1k

* hold the data levels
Vin_high in_high_src 0 {vdd}
Rin_high in_high_src in_high 100
Vin_low in_low_src 0 0
Rin_low in_low_src in_low 100

* bias the strong code high
* The port also sets the operating point, 50 ohm to vddq/2.
Xdrv_sh in_high strong_on pad_sh vdd vddq 0 dq_driver
Xesd_sh pad_sh vdd 0 pad_esd
Rport_sh pad_sh port_sh 50
Vport_sh port_sh 0 dc {vddq/2} ac 1

* bias the strong code low
Xdrv_sl in_low strong_on pad_sl vdd vddq 0 dq_driver
Xesd_sl pad_sl vdd 0 pad_esd
Rport_sl pad_sl port_sl 50
Vport_sl port_sl 0 dc {vddq/2} ac 1

* bias the weak code high
Xdrv_wh in_high strong_off pad_wh vdd vddq 0 dq_driver
Xesd_wh pad_wh vdd 0 pad_esd
Rport_wh pad_wh port_wh 50
Vport_wh port_wh 0 dc {vddq/2} ac 1

* bias the weak code low
Xdrv_wl in_low strong_off pad_wl vdd vddq 0 dq_driver
Xesd_wl pad_wl vdd 0 pad_esd
Rport_wl pad_wl port_wl 50
Vport_wl port_wl 0 dc {vddq/2} ac 1

* start the quarter-rate clocks, ck180 first so every phase starts in order
Vck0 ck0_src 0 PULSE(0 {vdd} 981.250p 30p 30p 751.250p 1562.5p)
Rck0 ck0_src ck0 25
Vck90 ck90_src 0 PULSE(0 {vdd} 1371.875p 30p 30p 751.250p 1562.5p)
Rck90 ck90_src ck90 25
Vck180 ck180_src 0 PULSE(0 {vdd} 200.000p 30p 30p 751.250p 1562.5p)
Rck180 ck180_src ck180 25
Vck270 ck270_src 0 PULSE(0 {vdd} 590.625p 30p 30p 751.250p 1562.5p)
Rck270 ck270_src ck270 25

* feed the serialiser, each bit changing 50 ps after the opposite phase rises
* The line carries 0000 1111 0110 1001 0010 1101 0101 0000, the first window opening at 981.25 ps.
Vd0 d0_src 0 PWL(0.000p 0 1812.500p 0 1842.500p {vdd} 3375.000p {vdd} 3405.000p 0 4937.500p 0 4967.500p {vdd} 6500.000p {vdd} 6530.000p 0 8062.500p 0 8092.500p {vdd} 9625.000p {vdd} 9655.000p 0)
Rd0 d0_src d0 100
Vd1 d1_src 0 PWL(0.000p 0 2203.125p 0 2233.125p {vdd} 5328.125p {vdd} 5358.125p 0 8453.125p 0 8483.125p {vdd} 11578.125p {vdd} 11608.125p 0)
Rd1 d1_src d1 100
Vd2 d2_src 0 PWL(0.000p 0 2593.750p 0 2623.750p {vdd} 5718.750p {vdd} 5748.750p 0 7281.250p 0 7311.250p {vdd} 8843.750p {vdd} 8873.750p 0)
Rd2 d2_src d2 100
Vd3 d3_src 0 PWL(0.000p 0 2984.375p 0 3014.375p {vdd} 4546.875p {vdd} 4576.875p 0 6109.375p 0 6139.375p {vdd} 7671.875p {vdd} 7701.875p 0 9234.375p 0 9264.375p {vdd} 12359.375p {vdd} 12389.375p 0)
Rd3 d3_src d3 100

* serialise into the driver
Xser d0 d1 d2 d3 ck0 ck90 ck180 ck270 out vdd 0 ser4
Xdrv out strong_on pad vdd vddq 0 dq_driver
Xesd pad vdd 0 pad_esd

* A matched line looks like 50 ohm from the pad until its far end reflects.
Rline pad line_end 50
Vline line_end 0 {vddq/2}

.control
* set the pattern timing
set ui = 390.625e-12
set t0 = 981.25e-12

* sweep the four driver states
* Each port is 1 V ac behind 50 ohm, so the reflection coefficient is 2 v(pad) - 1.
ac dec 40 10meg 1.28g
let rl_sh = -db(2*v(pad_sh) - 1)
let rl_sl = -db(2*v(pad_sl) - 1)
let rl_wh = -db(2*v(pad_wh) - 1)
let rl_wl = -db(2*v(pad_wl) - 1)

* take the worst return loss of each code
let rl_strong_db = vecmin(rl_sh)
if vecmin(rl_sl) < rl_strong_db
  let rl_strong_db = vecmin(rl_sl)
end
let rl_weak_db = vecmin(rl_wh)
if vecmin(rl_wl) < rl_weak_db
  let rl_weak_db = vecmin(rl_wl)
end

* read the output resistance at 10 MHz
let r_strong_high_ohm = real(50*v(pad_sh)/(1 - v(pad_sh)))[0]
let r_strong_low_ohm = real(50*v(pad_sl)/(1 - v(pad_sl)))[0]
let r_weak_high_ohm = real(50*v(pad_wh)/(1 - v(pad_wh)))[0]
let r_weak_low_ohm = real(50*v(pad_wl)/(1 - v(pad_wl)))[0]
print rl_strong_db rl_weak_db
print r_strong_high_ohm r_strong_low_ohm r_weak_high_ohm r_weak_low_ohm

* run the serialised pattern
* The run stops two UI after the last falling bit starts. Against a 1 ps step, an 8 ps step held
* the edge times within 0.7 ps and the transmit delay within 0.3 ps.
tran 1p 12.7n 0 8p
let vsupply = v(vdd)[0]
let v20 = 0.2*vsupply
let v80 = 0.8*vsupply
let vck = 0.5*vsupply
let vpad_mid = 0.5*v(vddq)[0]

* read the pad levels at the end of the first runs of four
let t_low = $t0 + 3.9*$ui
let t_high = $t0 + 7.9*$ui
let vpad_low = -1
let vpad_high = -1
meas tran vpad_low find v(pad) at=$&t_low > /dev/null
meas tran vpad_high find v(pad) at=$&t_high > /dev/null
if vpad_high - vpad_low < 0.1
  echo "error: pad swing below 100 mV"
  quit 1
end
let p20 = vpad_low + 0.2*(vpad_high - vpad_low)
let p80 = vpad_low + 0.8*(vpad_high - vpad_low)

* clear the worst cases
let ser4_edge_ps = 0
let pad_edge_ps = 0
let tx_delay_ps = 0
let failed = 0

* time every rising bit
foreach m 4 9 12 15 18 20 23 25 27
  let start = $t0 + $m*$ui
  let phase = $m - 4*floor($m/4)
  set ck = ck0
  if phase = 1
    set ck = ck90
  end
  if phase = 2
    set ck = ck180
  end
  if phase = 3
    set ck = ck270
  end
  let tck = -1
  let out_edge = -1
  let pad_edge = -1
  let tpad = -1
  meas tran tck when v($ck)=$&vck rise=1 td=$&start > /dev/null
  meas tran out_edge trig v(out) val=$&v20 rise=1 td=$&start targ v(out) val=$&v80 rise=1 td=$&start > /dev/null
  meas tran pad_edge trig v(pad) val=$&p20 rise=1 td=$&start targ v(pad) val=$&p80 rise=1 td=$&start > /dev/null
  meas tran tpad when v(pad)=$&vpad_mid rise=1 td=$&start > /dev/null
  if tck < 0 | out_edge < 0 | pad_edge < 0 | tpad < 0
    let failed = failed + 1
  end
  let ser4_edge_ps = max(ser4_edge_ps, 1e12*out_edge)
  let pad_edge_ps = max(pad_edge_ps, 1e12*pad_edge)
  let tx_delay_ps = max(tx_delay_ps, 1e12*(tpad - tck))
end

* time every falling bit
foreach m 8 11 13 16 19 22 24 26 28
  let start = $t0 + $m*$ui
  let phase = $m - 4*floor($m/4)
  set ck = ck0
  if phase = 1
    set ck = ck90
  end
  if phase = 2
    set ck = ck180
  end
  if phase = 3
    set ck = ck270
  end
  let tck = -1
  let out_edge = -1
  let pad_edge = -1
  let tpad = -1
  meas tran tck when v($ck)=$&vck rise=1 td=$&start > /dev/null
  meas tran out_edge trig v(out) val=$&v80 fall=1 td=$&start targ v(out) val=$&v20 fall=1 td=$&start > /dev/null
  meas tran pad_edge trig v(pad) val=$&p80 fall=1 td=$&start targ v(pad) val=$&p20 fall=1 td=$&start > /dev/null
  meas tran tpad when v(pad)=$&vpad_mid fall=1 td=$&start > /dev/null
  if tck < 0 | out_edge < 0 | pad_edge < 0 | tpad < 0
    let failed = failed + 1
  end
  let ser4_edge_ps = max(ser4_edge_ps, 1e12*out_edge)
  let pad_edge_ps = max(pad_edge_ps, 1e12*pad_edge)
  let tx_delay_ps = max(tx_delay_ps, 1e12*(tpad - tck))
end

* stop on any edge that was not found
if failed > 0
  echo "error: $&failed bits without a full edge"
  quit 1
end
print ser4_edge_ps pad_edge_ps tx_delay_ps
.endc
.end
