* DQS45 replica lock search
.include spice/dqs45_phases.spice
.include spice/dqs45.spice
.include bench/dqs45_fixture.spice

* KLU took a fifth off the bench's CPU with equal figures
.option klu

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
let edge_at = vector(64) * 0
let low = -1
let high = 64
let runs = 0
let code = -1
let last = -1
let previous = -1
let timestep_shift = 0
compose bit_weight values 1 2 4 8 16 32
compose rise_offset values 0 0 1 2 3
compose fall_offset values 2 2 3 0 1

* Aim at the zero of the replica gap
* Codes below the reversal read early and codes above it do not. Each run moves one end of the
* bracket (low, high), so the search closes on the same reversal whichever codes it tries, and
* it ends when the bracket holds two neighbouring codes. The gap is close to linear in the code,
* and a secant through the last two runs lands next to the reversal. A nominal gap of 5 ps a code
* aims the second run, and runs from the seventh on bisect. A search run that lacks an edge or
* reads early between the rails stops the bench.
let gap_per_code = 5
while runs < 12
  if high - low < 2
    break
  end
  let code = floor((low + high) / 2)
  if runs = 0
    let code = 32
  end
  if runs > 0 and runs < 6
    let slope = gap_per_code
    if runs > 1
      let slope = (gap_at[last] - gap_at[previous]) / (last - previous)
      if slope < 1
        let slope = gap_per_code
      end
    end
    let code = floor(last - gap_at[last] / slope + 0.5)
  end
  if code <= low
    let code = low + 1
  end
  if code >= high
    let code = high - 1
  end

  * Run one code
  * The bit sources take the code by alter, so the circuit is not loaded again for each run.
  * Their pulses start after the run, so that they add no breakpoints.
  let bit = 0
  foreach source vccw0 vccw1 vccw2 vccw3 vccw4 vccw5
    let weight = bit_weight[bit]
    let bit_level = 2 * halfvdd * (floor(code / weight) - 2 * floor(code / (2 * weight)))
    alter $source pulse = [ $&bit_level $&bit_level 1u $&code_edge $&code_edge 1u 2u ]
    let bit = bit + 1
  end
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

  * Measure the phase edges of this run
  * Each edge is taken after the input edge that launches it, when the edge before has ended.
  let edge_worst = 0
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
      echo edge check: $phase lacks a full edge at code $&code
      quit 1
    end
    if rise_time * 1e12 > edge_worst
      let edge_worst = rise_time * 1e12
    end
    if fall_time * 1e12 > edge_worst
      let edge_worst = fall_time * 1e12
    end
  end
  let edge_at[code] = edge_worst
  let gap_ps = gap_at[code]
  echo search: code $&code early $&early_now gap $&gap_ps ps
  if high - low > 1
    if early_now = 1
      let low = code
    else
      let high = code
    end
  end
  let previous = last
  let last = code
  let runs = runs + 1
  destroy all
end
if high - low > 1
  echo search: no code found in $&runs runs
  quit 1
end

* Take the code of the pair nearer zero gap
let found = high
if high > 63
  let found = 63
end
if low >= 0 and high <= 63
  if abs(gap_at[low]) < abs(gap_at[high])
    let found = low
  end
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
let bit = 0
foreach source vccw0 vccw1 vccw2 vccw3 vccw4 vccw5
  let weight = bit_weight[bit]
  let bit_level = 2 * halfvdd * (floor(found / weight) - 2 * floor(found / (2 * weight)))
  alter $source pulse = [ $&bit_level $&bit_level 1u $&code_edge $&code_edge 1u 2u ]
  let bit = bit + 1
end
* The run stops 30 ps after the DQS45 edge of the search run, which the check only needs.
let check_stop = edge45_at[found] * 1e-12 + 30e-12
tran $&check_step $&check_stop
let edge45_fine = -1
meas tran edge45_fine when v(dqs45)=$&halfvdd rise=1 td=$&first_rise > /dev/null
if edge45_fine < 0
  echo time-step check: the DQS45 edge is missing
  quit 1
end
let timestep_shift = abs(edge45_fine * 1e12 - edge45_at[found])

* Report
let error_ps = abs(lead_at[found] - span_at[found] / 2)
let ccw = found
let step_ps = step_lock
let span_ps = span_at[found]
let timestep_shift_ps = timestep_shift
let edge_ps = edge_at[found]
let search_runs = runs
print error_ps
print ccw
print step_ps
print span_ps
print timestep_shift_ps
print edge_ps
print search_runs
.endc
.end
