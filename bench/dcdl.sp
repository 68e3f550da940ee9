* dcdl delay against code

* Supply
vsupply vdd 0 {vdd}

* Strobe phase from the shared clock buffer
* The clock starts high so that the measured rising edge follows a full low
* phase, as it does in steady state at 640 MHz.
vclock clock 0 pulse({vdd} 0 0.1n 100p 100p 681p 1.5625n)
rclock clock in 100

* Code bits from the code register
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
rcode0 code0 dcw0 1k
rcode1 code1 dcw1 1k
rcode2 code2 dcw2 1k
rcode3 code3 dcw3 1k
rcode4 code4 dcw4 1k
rcode5 code5 dcw5 1k

xdut in dcw0 dcw1 dcw2 dcw3 dcw4 dcw5 out vdd 0 dcdl

* Sampler clock input, deserialiser buffer or its dummy, and wire
xsampler out 0 cparasitic c=15f
xwire out 0 cparasitic c=10f

.control
set wr_singlescale
op
setplot const
let supply = op1.vdd
let half = supply/2
let delays = vector(64)
let finish = 4n
let code = 0
shell rm -f dcdl_table.txt

* Step the code over all values
* Each run stops a little after the slowest edge the previous code suggests.
while code < 64
  let rest = code
  let level0 = (rest - 2*floor(rest/2))*supply
  let rest = floor(rest/2)
  let level1 = (rest - 2*floor(rest/2))*supply
  let rest = floor(rest/2)
  let level2 = (rest - 2*floor(rest/2))*supply
  let rest = floor(rest/2)
  let level3 = (rest - 2*floor(rest/2))*supply
  let rest = floor(rest/2)
  let level4 = (rest - 2*floor(rest/2))*supply
  let rest = floor(rest/2)
  let level5 = (rest - 2*floor(rest/2))*supply
  alter vcode0 dc = level0
  alter vcode1 dc = level1
  alter vcode2 dc = level2
  alter vcode3 dc = level3
  alter vcode4 dc = level4
  alter vcode5 dc = level5
  tran 10p $&finish
  let delay = -1
  meas tran delay trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
  if delay <= 0
    echo dcdl bench failed to measure code $&code
    quit 1
  end
  let delays[code] = delay*1e12
  let delay_ps = delays[code]
  echo $&code $&delay_ps >> dcdl_table.txt
  let finish = 1.3n + delay*1.15
  destroy all
  let code = code + 1
end

* Reduce the table
let step_max = delays[1] - delays[0]
let step_min = step_max
let step_sum = 0
let code = 1
while code < 64
  let step = delays[code] - delays[code - 1]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step_sum = step_sum + step
  let code = code + 1
end
let range = delays[63] - delays[0]
let step_mean = step_sum/63
let delay0 = delays[0]
echo delay0_ps = $&delay0
echo step_max_ps = $&step_max
echo step_min_ps = $&step_min
echo step_mean_ps = $&step_mean
echo range_ps = $&range
.endc

.end
