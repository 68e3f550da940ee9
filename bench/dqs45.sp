* DQS45 replica lock search

* Phase timing
.param ui=390.625p
.param period={4*ui}
.param start=100p
.param edge=40p
.param high={2*ui-edge}
.param code=32
.csparam halfvdd={vdd/2}

* Supply
Vdd vdd 0 {vdd}

* Drive the four phases one UI apart
* The phases start with i falling, so that the switched loads of the lines hold the charge
* of a running clock when i first rises.
Vi phase_i 0 pulse({vdd} 0 {start} {edge} {edge} {high} {period})
Vq phase_q 0 pulse({vdd} 0 {start+ui} {edge} {edge} {high} {period})
Vib phase_ib 0 pulse(0 {vdd} {start} {edge} {edge} {high} {period})
Vqb phase_qb 0 pulse(0 {vdd} {start+ui} {edge} {edge} {high} {period})
Ri phase_i i 100
Rq phase_q q 100
Rib phase_ib ib 100
Rqb phase_qb qb 100

* Drive the code
Vccw0 bit0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vccw1 bit1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vccw2 bit2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vccw3 bit3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vccw4 bit4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vccw5 bit5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rccw0 bit0 ccw0 1k
Rccw1 bit1 ccw1 1k
Rccw2 bit2 ccw2 1k
Rccw3 bit3 ccw3 1k
Rccw4 bit4 ccw4 1k
Rccw5 bit5 ccw5 1k

Xdqs45 i q ib qb ccw0 ccw1 ccw2 ccw3 ccw4 ccw5 dqs0 dqs45 dqs90 dqs180 dqs270 early vdd 0 dqs45

* Load each phase with 16 strobe inputs of 4 fF and 150 fF of wire
Xload0 dqs0 0 cparasitic c={16*4f+150f}
Xload45 dqs45 0 cparasitic c={16*4f+150f}
Xload90 dqs90 0 cparasitic c={16*4f+150f}
Xload180 dqs180 0 cparasitic c={16*4f+150f}
Xload270 dqs270 0 cparasitic c={16*4f+150f}

* Load early with the synchroniser input of the logic
Xload_early early 0 cparasitic c=5f

.control
save v(xdqs45.request_r) v(xdqs45.request_q) v(early) v(dqs0) v(dqs45) v(dqs90)
let limit = 64
let count = 0
let code = 32
let found = -1
let previous_gap = 0
let previous_code = -1
let previous_early = -1

* Step the code toward the side that early points to
while count < limit
  alterparam code = $&code
  reset
  tran 10p 2.5n
  let request_r = -1
  let request_q = -1
  meas tran request_r when v(xdqs45.request_r)=$&halfvdd rise=1 > /dev/null
  meas tran request_q when v(xdqs45.request_q)=$&halfvdd rise=1 > /dev/null
  if request_r < 0 or request_q < 0
    echo search: no arbiter edge at code $&code
    break
  end
  let gap = request_r - request_q
  let level = v(early)[length(v(early))-1]
  let early_now = 0
  if level > halfvdd
    let early_now = 1
  end
  let gap_ps = gap * 1e12
  echo search: code $&code early $&early_now gap $&gap_ps ps
  if previous_early >= 0 and early_now ne previous_early
    let found = 1
    break
  end
  let previous_gap = gap
  let previous_code = code
  let previous_early = early_now
  if early_now = 1
    let code = code + 1
  else
    let code = code - 1
  end
  if code < 0 or code > 63
    echo search: code range ended without a reversal
    break
  end
  let count = count + 1
end

* Take the nearer code of the reversal
* Vectors made before a run stay in the plot of that run, so the search result is
* carried into the checking run as variables.
if found > 0
  let step_found = abs(gap - previous_gap) / 2 * 1e12
  if abs(previous_gap) < abs(gap)
    let code = previous_code
  end
  set code_found = "$&code"
  set step_value = "$&step_found"
  alterparam code = $code_found
  reset
  tran 5p 3.8n
  let edge0 = -1
  let edge45 = -1
  let edge90 = -1
  meas tran edge0 when v(dqs0)=$&halfvdd rise=2 > /dev/null
  meas tran edge45 when v(dqs45)=$&halfvdd rise=2 > /dev/null
  meas tran edge90 when v(dqs90)=$&halfvdd rise=2 > /dev/null
  if edge0 > 0 and edge45 > 0 and edge90 > 0
    let error_ps = abs(edge45 - (edge0 + edge90) / 2) * 1e12
    let ccw = $code_found
    let step_ps = $step_value
    print error_ps
    print ccw
    print step_ps
  else
    echo lock check: a phase edge is missing
  end
end
.endc
.end
