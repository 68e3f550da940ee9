* dcdl delay at its weight codes

* Supply
vsupply vdd 0 {vdd}

* Strobe phase from the shared clock buffer
* The clock starts high so that the first rising edge follows a full low
* phase, as it does in steady state at 640 MHz.
vclock clock 0 pulse({vdd} 0 0.1n 100p 100p 681p 1.5625n)
rclock clock in 100

* Code from the slice logic, one code every other cycle
* The codes run 0, 1, 2, 4, 5, 8, 15, 16, 26, 31, 32, 37, 47, 48, 58 and 63. The n-th code serves the
* rising input edge 2n+2 and settles 350 ps before it, so the edge before it may see the
* change and is not measured.
vcode0 code0 0 pwl(0 0 5.2435n 0 5.2935n {vdd} 8.3685n {vdd} 8.4185n 0 14.6185n 0 14.6685n {vdd} 17.7435n {vdd} 17.7935n 0 20.8685n 0 20.9185n {vdd} 23.9935n {vdd} 24.0435n 0 30.2435n 0 30.2935n {vdd} 33.3685n {vdd} 33.4185n 0 36.4935n 0 36.5435n {vdd} 42.7435n {vdd} 42.7935n 0 48.9935n 0 49.0435n {vdd})
vcode1 code1 0 pwl(0 0 8.3685n 0 8.4185n {vdd} 11.4935n {vdd} 11.5435n 0 20.8685n 0 20.9185n {vdd} 23.9935n {vdd} 24.0435n 0 27.1185n 0 27.1685n {vdd} 33.3685n {vdd} 33.4185n 0 39.6185n 0 39.6685n {vdd} 42.7435n {vdd} 42.7935n 0 45.8685n 0 45.9185n {vdd})
vcode2 code2 0 pwl(0 0 11.4935n 0 11.5435n {vdd} 17.7435n {vdd} 17.7935n 0 20.8685n 0 20.9185n {vdd} 23.9935n {vdd} 24.0435n 0 30.2435n 0 30.2935n {vdd} 33.3685n {vdd} 33.4185n 0 36.4935n 0 36.5435n {vdd} 42.7435n {vdd} 42.7935n 0 48.9935n 0 49.0435n {vdd})
vcode3 code3 0 pwl(0 0 17.7435n 0 17.7935n {vdd} 23.9935n {vdd} 24.0435n 0 27.1185n 0 27.1685n {vdd} 33.3685n {vdd} 33.4185n 0 39.6185n 0 39.6685n {vdd} 42.7435n {vdd} 42.7935n 0 45.8685n 0 45.9185n {vdd})
vtop1 segment1 0 pwl(0 0 23.9935n 0 24.0435n {vdd})
vtop2 segment2 0 pwl(0 0 33.3685n 0 33.4185n {vdd})
vtop3 segment3 0 pwl(0 0 42.7435n 0 42.7935n {vdd})
rcode0 code0 dcw0 1k
rcode1 code1 dcw1 1k
rcode2 code2 dcw2 1k
rcode3 code3 dcw3 1k
rtop1 segment1 top1 1k
rtop2 segment2 top2 1k
rtop3 segment3 top3 1k

* Bank driver inputs of the other four lines of the pin, and wire
xwcode0 dcw0 0 cparasitic c=20f
xwcode1 dcw1 0 cparasitic c=20f
xwcode2 dcw2 0 cparasitic c=20f
xwcode3 dcw3 0 cparasitic c=20f
xwtop1 top1 0 cparasitic c=20f
xwtop2 top2 0 cparasitic c=20f
xwtop3 top3 0 cparasitic c=20f

xdut in dcw0 dcw1 dcw2 dcw3 top1 top2 top3 out vdd 0 dcdl

* Sampler clock input, deserialiser buffer or its dummy, and wire
xsampler out 0 cparasitic c=15f
xwire out 0 cparasitic c=10f

.control
* Step at 10 ps at most, as the dcdl bench does
set maxstep = 10p
op
setplot const
let supply = op1.vdd
let half = supply/2
compose codes values 0 1 2 4 5 8 15 16 26 31 32 37 47 48 58 63
tran 1p 51.8n 0 $maxstep
shell rm -f dcdl_weights.txt

* Measure each code on its own rising edge
let slot = 0
while slot < 16
  let edge = 2*slot + 2
  let delay = -1
  meas tran delay trig v(in) val=$&half rise=$&edge targ v(out) val=$&half rise=$&edge
  if delay <= 0
    echo dcdl weights bench failed to measure slot $&slot
    quit 1
  end
  let code = codes[slot]
  let delay_ps = delay*1e12
  echo $&code $&delay_ps >> dcdl_weights.txt
  let slot = slot + 1
end
.endc

.end
