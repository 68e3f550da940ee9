* DQS45 replica lock search and line table

* Phase timing
.param ui=390.625p
.param period={4*ui}
.param start=100p
.param edge=40p
.param high={2*ui-edge}
.param first_rise={start+2*ui}

* Code timing
* In the table run the code counts up once every two cycles, and each code is measured on
* its second rising edge of i. The first edge after a change still runs on plates of newly
* switched loads that have not seen a full cycle, and comes up to 12 ps early at slow.
* Each change starts 3 UI after a rising edge of i, when that edge has left the replica
* even at code 63 at slow.
.param code=32
.param table=0
.param code_change={3*ui}
.param code_edge=50p

* Loads and time steps
.param pin_input_cap=3.6f
.param search_step=10p
.param check_step={search_step/4}
.param table_step=10p

* Figures for the control section
.csparam halfvdd={vdd/2}
.csparam low_level={0.2*vdd}
.csparam high_level={0.8*vdd}
.csparam first_rise={first_rise}
.csparam ui={ui}
.csparam cycle={period}
.csparam search_step={search_step}
.csparam check_step={check_step}
.csparam table_step={table_step}
.csparam table_stop={first_rise+128*period}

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
* A bit holds its level of the searched code, or in the table run toggles every 2^(k+1) cycles.
.param level0={vdd*(floor(code/1)-2*floor(code/2))}
.param level1={vdd*(floor(code/2)-2*floor(code/4))}
.param level2={vdd*(floor(code/4)-2*floor(code/8))}
.param level3={vdd*(floor(code/8)-2*floor(code/16))}
.param level4={vdd*(floor(code/16)-2*floor(code/32))}
.param level5={vdd*(floor(code/32)-2*floor(code/64))}
.param count_from={first_rise-period+code_change}
Vccw0 bit0 0 pulse({(1-table)*level0} {(1-table)*level0+table*vdd} {count_from+2*period} {code_edge} {code_edge} {2*period-code_edge} {4*period})
Vccw1 bit1 0 pulse({(1-table)*level1} {(1-table)*level1+table*vdd} {count_from+4*period} {code_edge} {code_edge} {4*period-code_edge} {8*period})
Vccw2 bit2 0 pulse({(1-table)*level2} {(1-table)*level2+table*vdd} {count_from+8*period} {code_edge} {code_edge} {8*period-code_edge} {16*period})
Vccw3 bit3 0 pulse({(1-table)*level3} {(1-table)*level3+table*vdd} {count_from+16*period} {code_edge} {code_edge} {16*period-code_edge} {32*period})
Vccw4 bit4 0 pulse({(1-table)*level4} {(1-table)*level4+table*vdd} {count_from+32*period} {code_edge} {code_edge} {32*period-code_edge} {64*period})
Vccw5 bit5 0 pulse({(1-table)*level5} {(1-table)*level5+table*vdd} {count_from+64*period} {code_edge} {code_edge} {64*period-code_edge} {128*period})
Rccw0 bit0 ccw0 1k
Rccw1 bit1 ccw1 1k
Rccw2 bit2 ccw2 1k
Rccw3 bit3 ccw3 1k
Rccw4 bit4 ccw4 1k
Rccw5 bit5 ccw5 1k

Xdqs45 i q ib qb ccw0 ccw1 ccw2 ccw3 ccw4 ccw5 dqs0 dqs45 dqs90 dqs180 dqs270 early vdd 0 dqs45

* Load each phase with the delay-line inputs of 16 pins
* The phase wire is part of the block.
Xload0 dqs0 0 cparasitic c={16*pin_input_cap}
Xload45 dqs45 0 cparasitic c={16*pin_input_cap}
Xload90 dqs90 0 cparasitic c={16*pin_input_cap}
Xload180 dqs180 0 cparasitic c={16*pin_input_cap}
Xload270 dqs270 0 cparasitic c={16*pin_input_cap}

* Load early with the synchroniser input of the logic
Xload_early early 0 cparasitic c=5f

.control
save v(xdqs45.request_r) v(xdqs45.request_q) v(early) v(dqs0) v(dqs45) v(dqs90) v(dqs180) v(dqs270)

* Keep every result in the constant plot, which outlives the runs
setplot const
let tried = vector(64) * 0
let early_at = vector(64) * 0
let gap_at = vector(64) * 0
let lead_at = vector(64) * 0
let span_at = vector(64) * 0
let edge45_at = vector(64) * 0
let table_lead = vector(64) * 0
let low = -1
let high = 64
let found = -1
let runs = 0
let code = -1
let timestep_shift = 0
let edge_worst = 0
compose rise_offset values 0 0 1 2 3
compose fall_offset values 2 2 3 0 1

* Bisect on early, then run the neighbours of the nearer code
* Codes below the reversal read early, codes above it do not. A search run that lacks
* an edge or reads early between the rails stops the bench.
while runs < 10
  let code = -1
  if high - low > 1
    let code = floor((low + high) / 2)
  else
    if found < 0
      let found = high
      if high > 63
        let found = 63
      end
      if low >= 0 and high <= 63
        if abs(gap_at[low]) < abs(gap_at[high])
          let found = low
        end
      end
    end
    if found > 0
      if tried[found - 1] = 0
        let code = found - 1
      end
    end
    if code < 0 and found < 63
      if tried[found + 1] = 0
        let code = found + 1
      end
    end
  end
  if code < 0
    break
  end

  * Run one code
  alterparam table = 0
  alterparam code = $&code
  reset
  tran $&search_step 2.6n
  let edge0 = -1
  let edge45 = -1
  let edge90 = -1
  let request_r = -1
  let request_q = -1
  meas tran edge0 when v(dqs0)=$&halfvdd rise=1 td=$&first_rise > /dev/null
  meas tran edge45 when v(dqs45)=$&halfvdd rise=1 td=$&first_rise > /dev/null
  meas tran edge90 when v(dqs90)=$&halfvdd rise=1 td=$&first_rise > /dev/null
  meas tran request_r when v(xdqs45.request_r)=$&halfvdd rise=1 td=$&first_rise > /dev/null
  meas tran request_q when v(xdqs45.request_q)=$&halfvdd rise=1 td=$&first_rise > /dev/null
  if edge0 < 0 or edge45 < 0 or edge90 < 0 or request_r < 0 or request_q < 0
    echo search: an edge is missing at code $&code
    quit 1
  end
  let level = v(early)[length(v(early)) - 1]
  if level > low_level and level < high_level
    echo search: early is between the rails at code $&code
    quit 1
  end
  let early_now = 0
  if level > halfvdd
    let early_now = 1
  end
  let tried[code] = 1
  let early_at[code] = early_now
  let gap_at[code] = (request_r - request_q) * 1e12
  let lead_at[code] = (edge45 - edge0) * 1e12
  let span_at[code] = (edge90 - edge0) * 1e12
  let edge45_at[code] = edge45 * 1e12
  let gap_ps = gap_at[code]
  echo search: code $&code early $&early_now gap $&gap_ps ps
  if high - low > 1
    if early_now = 1
      let low = code
    else
      let high = code
    end
  end
  let runs = runs + 1
  destroy all
end
if found < 0
  echo search: no code found in $&runs runs
  quit 1
end

* Judge the reversal
* A reversal has early below it and none above it. Without one the search ended on a
* rail, and the rail code is printed so that the lock row fails.
let reversal = 0
if found > 0
  if early_at[found - 1] = 1 and early_at[found] = 0
    let reversal = 1
  end
end
if found < 63
  if early_at[found] = 1 and early_at[found + 1] = 0
    let reversal = 1
  end
end
if reversal = 0
  echo search: no reversal inside the code range, ended at code $&found
end
let below = found - 1
let above = found + 1
if below < 0
  let below = found
end
if above > 63
  let above = found
end
if tried[below] = 1 and tried[above] = 1
  if early_at[below] < early_at[above]
    echo search: early is not monotonic around code $&found
  end
end

* Take the step at the reversal
let step_lock = 0
if early_at[found] = 0 and found > 0
  let step_lock = abs(gap_at[found] - gap_at[found - 1]) / 2
end
if early_at[found] = 1 and found < 63
  let step_lock = abs(gap_at[found + 1] - gap_at[found]) / 2
end

* Check the time step at the found code
alterparam table = 0
alterparam code = $&found
reset
tran $&check_step 3n
let edge45_fine = -1
meas tran edge45_fine when v(dqs45)=$&halfvdd rise=1 td=$&first_rise > /dev/null
if edge45_fine < 0
  echo time-step check: the DQS45 edge is missing
  quit 1
end
let timestep_shift = abs(edge45_fine * 1e12 - edge45_at[found])

* Measure the phase edges at the found code
* Each edge is taken after the input edge that launches it, when the edge before has ended.
let phase_index = 0
foreach phase dqs0 dqs45 dqs90 dqs180 dqs270
  let rise_from = first_rise + rise_offset[phase_index] * ui
  let fall_from = first_rise + fall_offset[phase_index] * ui
  let phase_index = phase_index + 1
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time trig v($phase) val=$&low_level rise=1 td=$&rise_from targ v($phase) val=$&high_level rise=1 td=$&rise_from > /dev/null
  meas tran fall_time trig v($phase) val=$&high_level fall=1 td=$&fall_from targ v($phase) val=$&low_level fall=1 td=$&fall_from > /dev/null
  if rise_time <= 0 or fall_time <= 0
    echo edge check: $phase lacks a full edge
    quit 1
  end
  if rise_time * 1e12 > edge_worst
    let edge_worst = rise_time * 1e12
  end
  if fall_time * 1e12 > edge_worst
    let edge_worst = fall_time * 1e12
  end
end
destroy all

* Step the code every two cycles for the line table
alterparam table = 1
reset
tran $&table_step $&table_stop
shell rm -f dqs45_table.txt
let n = 0
while n < 64
  let from = first_rise + (2 * n + 1) * cycle
  let edge0 = -1
  let edge45 = -1
  let request_r = -1
  let request_q = -1
  meas tran edge0 when v(dqs0)=$&halfvdd rise=1 td=$&from > /dev/null
  meas tran edge45 when v(dqs45)=$&halfvdd rise=1 td=$&from > /dev/null
  meas tran request_r when v(xdqs45.request_r)=$&halfvdd rise=1 td=$&from > /dev/null
  meas tran request_q when v(xdqs45.request_q)=$&halfvdd rise=1 td=$&from > /dev/null
  if edge0 < from or edge45 < from or request_r < from or request_q < from
    echo line table: an edge is missing at code $&n
    quit 1
  end
  let lead_ps = (edge45 - edge0) * 1e12
  let gap_ps = (request_r - request_q) * 1e12
  let table_lead[n] = lead_ps
  echo $&n $&lead_ps $&gap_ps >> dqs45_table.txt
  let n = n + 1
end

destroy all

* Reduce the table
let step_max = table_lead[1] - table_lead[0]
let step_min = step_max
let n = 1
while n < 64
  let table_step_now = table_lead[n] - table_lead[n - 1]
  if table_step_now > step_max
    let step_max = table_step_now
  end
  if table_step_now < step_min
    let step_min = table_step_now
  end
  let n = n + 1
end

* Compare the table with the search runs
let table_check = 0
let n = 0
while n < 64
  if tried[n] = 1
    if abs(table_lead[n] - lead_at[n]) > table_check
      let table_check = abs(table_lead[n] - lead_at[n])
    end
  end
  let n = n + 1
end

* Report
let error_ps = abs(lead_at[found] - span_at[found] / 2)
let ccw = found
let step_ps = step_lock
let span_ps = span_at[found]
let step_max_ps = step_max
let step_min_ps = step_min
let table_check_ps = table_check
let timestep_shift_ps = timestep_shift
let edge_ps = edge_worst
let search_runs = runs
print error_ps
print ccw
print step_ps
print span_ps
print step_max_ps
print step_min_ps
print table_check_ps
print timestep_shift_ps
print edge_ps
print search_runs
.endc
.end
