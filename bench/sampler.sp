Sampler offset, history, resolution, kickback and aperture delay

.param period=1.5625n first_edge=0.4n

* Power the sampler and the ladder
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* Take ref from the pin's ladder
Xladder vddq ref 0 vdd 0 vref_ladder ; settle low, as after start-up

* Drive ck from a delay line edge
Vck clock_source 0 pulse(0 {vdd} {first_edge} 80p 80p {period/2-80p} {period})
Rck clock_source ck 100
Xckwire ck 0 cparasitic c=5f

* Drive in through 50 ohm onto the pad
* The control section writes both sources' corners before each run. The step source adds one
* 30 ps data step for the aperture search and is zero otherwise. Its idle corners at 2 ns stay,
* because the time steps that they set keep the trip runs as they were, and without them two of
* 30 seeded trip levels at tt moved by a search step.
Vin data_base 0 pwl(0 {vddq/2} 1 {vddq/2})
Vstep data_source data_base pwl(0 0 1.985n 0 2.015n 0)
Rin data_source in 50
Xpad in 0 cparasitic c=150f
Xpadwire in 0 cparasitic c=15f ; route from the bump to the five samplers, as in the slice

* Sampler under test
Xsampler in ref ck q qb vdd 0 sampler

* Load each output with a flop input and 10 fF of wire
Xqload q 0 cparasitic c=13f
Xqbload qb 0 cparasitic c=13f

.control
* Step at 10 ps at most, and at 5 ps in the resolve and kick run
* Against a run at 2 ps at tt, 10 ps kept both trip levels, moved the resolve by 0.6 ps and each
* aperture by one search step, but read the pad's kick 0.2 mV low, which 5 ps halves.
set max_step = 10p
set kick_step = 5p

* Keep the search state in the constants plot, because each analysis opens its own plot
let period = 1.5625e-9
let first_edge = 0.4e-9

* Read the ladder level before any decision
op
set supply_value = "$&v(vdd)"
set ladder_value = "$&v(ref)"
setplot const
let half = $supply_value / 2
let reference = $ladder_value

* Time the input's level changes
* Level k holds from 1 ns after edge k-1 to 1 ns after edge k, so every change falls in a reset phase
* and settles 560 ps ahead of the next edge. Each run alters the source's corners rather than its
* parameters, because alterparam needs a reset, which reloads the netlist for about 0.12 CPU s.
let corners = vector(26) * 0
let k = 0
while k < 6
  let slot = 4 * k + 2
  let corners[slot] = first_edge + k * period + 1e-9
  let slot = slot + 2
  let corners[slot] = first_edge + k * period + 1e-9 + 30e-12
  let k = k + 1
end

* Bisect the trip levels after a high and after a low decision
* Edge 1 is forced high at +100 mV and edge 2 sees the first search level, edge 3 is forced low
* and edge 4 sees the second search level. The first decision is read 50 ps before edge 3 and
* the second 220 ps into its reset phase, so the output latch must hold both through reset. Eight
* steps over 80 mV leave 0.3 mV.
let low_after_high = reference - 0.04
let high_after_high = reference + 0.04
let low_after_low = reference - 0.04
let high_after_low = reference + 0.04
let force_high = reference + 0.1
let force_low = reference - 0.1
let stop = first_edge + 3 * period + 1e-9
let third = first_edge + 2 * period
let step = 0
while step < 8
  let middle_after_high = (low_after_high + high_after_high) / 2
  let middle_after_low = (low_after_low + high_after_low) / 2
  let levels = vector(7) * 0 + middle_after_low
  let levels[0] = force_high
  let levels[1] = middle_after_high
  let levels[2] = force_low
  let corners[1] = levels[0]
  let k = 0
  while k < 6
    let slot = 4 * k + 3
    let corners[slot] = levels[k]
    let slot = slot + 2
    let corners[slot] = levels[k + 1]
    let k = k + 1
  end
  alter vin pwl = [ $&corners ]
  tran 2p $&stop 0 $max_step

  * Read both decisions
  let points = length(time)
  let before_third = (time gt const.third - 100e-12) * (time lt const.third - 50e-12)
  let count_third = mean(before_third) * points
  let decision_after_high = mean(v(q) * before_third) * points / (count_third + (count_third eq 0))
  let decision_after_low = v(q)[points - 1]
  set count_value = "$&count_third"
  set after_high_value = "$&decision_after_high"
  set after_low_value = "$&decision_after_low"
  setplot const
  if $count_value < 1
    echo no time point before the third edge
    quit 1
  end
  if $after_high_value > half
    let high_after_high = middle_after_high
  else
    let low_after_high = middle_after_high
  end
  if $after_low_value > half
    let high_after_low = middle_after_low
  else
    let low_after_low = middle_after_low
  end
  let step = step + 1
end
let trip_after_high = (low_after_high + high_after_high) / 2
let trip_after_low = (low_after_low + high_after_low) / 2
if abs(trip_after_high - reference) > 0.0395 or abs(trip_after_low - reference) > 0.0395
  echo trip level outside the search span
  quit 1
end
let trip = (trip_after_high + trip_after_low) / 2

* Resolve 10 mV with and against the last decision
* Edges 1 to 7 see -100, +10, +10, -10, -10, +100 and -10 mV about the trip level. Edges 2, 4 and 7
* turn q against the last decision, after a forced, a 10 mV and a forced one. Edges 3 and 5 repeat
* the last decision, so q holds; their time is the set or clear inverter's falling crossing plus
* that inverter's delay to q at edge 2 or 4.
let levels = vector(7) * 0 + trip - 0.01
let levels[0] = trip - 0.1
let levels[1] = trip + 0.01
let levels[2] = trip + 0.01
let levels[5] = trip + 0.1
let corners[1] = levels[0]
let k = 0
while k < 6
  let slot = 4 * k + 3
  let corners[slot] = levels[k]
  let slot = slot + 2
  let corners[slot] = levels[k + 1]
  let k = k + 1
end
alter vin pwl = [ $&corners ]
let stop = first_edge + 6 * period + 900e-12
tran 2p $&stop 0 $kick_step

* Interpolate every threshold crossing between neighbouring points
let points = length(time)
let time_now = time[1, points - 1]
let time_before = time[0, points - 2]
let clock_now = v(ck)[1, points - 1]
let clock_before = v(ck)[0, points - 2]
let q_now = v(q)[1, points - 1]
let q_before = v(q)[0, points - 2]
let set_now = v(xsampler.set_bar)[1, points - 1]
let set_before = v(xsampler.set_bar)[0, points - 2]
let clear_now = v(xsampler.clear_bar)[1, points - 1]
let clear_before = v(xsampler.clear_bar)[0, points - 2]
let clock_cross = time_before + (const.half - clock_before) / (clock_now - clock_before + (clock_now eq clock_before)) * (time_now - time_before)
let q_cross = time_before + (const.half - q_before) / (q_now - q_before + (q_now eq q_before)) * (time_now - time_before)
let set_cross = time_before + (const.half - set_before) / (set_now - set_before + (set_now eq set_before)) * (time_now - time_before)
let clear_cross = time_before + (const.half - clear_before) / (clear_now - clear_before + (clear_now eq clear_before)) * (time_now - time_before)
let clock_rising = (clock_now ge const.half) * (clock_before lt const.half)
let q_rising = (q_now ge const.half) * (q_before lt const.half)
let q_falling = (q_now le const.half) * (q_before gt const.half)
let set_falling = (set_now le const.half) * (set_before gt const.half)
let clear_falling = (clear_now le const.half) * (clear_before gt const.half)
let q_moving = q_rising + q_falling

* Count and time the crossings in each edge's window
let edge_count = vector(7) * 0
let q_count = vector(7) * 0
let set_count = vector(7) * 0
let clear_count = vector(7) * 0
let clock_time = vector(7) * 0
let q_time = vector(7) * 0
let set_time = vector(7) * 0
let clear_time = vector(7) * 0
let k = 0
while k < 7
  let edge = const.first_edge + k * const.period
  let window = (time_now gt edge - 0.2e-9) * (time_now lt edge + const.period - 0.2e-9)
  let edge_count[k] = mean(clock_rising * window) * (points - 1)
  let q_count[k] = mean(q_moving * window) * (points - 1)
  let set_count[k] = mean(set_falling * window) * (points - 1)
  let clear_count[k] = mean(clear_falling * window) * (points - 1)
  let clock_time[k] = mean(clock_rising * clock_cross * window) * (points - 1)
  let q_time[k] = mean(q_moving * q_cross * window) * (points - 1)
  let set_time[k] = mean(set_falling * set_cross * window) * (points - 1)
  let clear_time[k] = mean(clear_falling * clear_cross * window) * (points - 1)
  let k = k + 1
end

* Check the pattern: after edge 1, q moves at edges 2, 4, 6 and 7, set fires at 2, 3 and 6, clear at 4, 5 and 7
let expected_q = vector(7) * 0
let expected_q[1] = 1
let expected_q[3] = 1
let expected_q[5] = 1
let expected_q[6] = 1
let expected_set = vector(7) * 0
let expected_set[1] = 1
let expected_set[2] = 1
let expected_set[5] = 1
let expected_clear = 1 - expected_set
let expected_clear[0] = 0
let pattern_error = vecmax(abs(edge_count - 1)) + vecmax(abs(q_count[1, 6] - expected_q[1, 6]))
let pattern_error = pattern_error + vecmax(abs(set_count[1, 6] - expected_set[1, 6])) + vecmax(abs(clear_count[1, 6] - expected_clear[1, 6]))

* Take the kick on VREF and on the pad
* The input holds still over the cycles of edges 2 and 4, and VREF is read against its level 50 ps
* before each of these edges, which leaves out the slow wander that the forced levels cause. The
* pad is read against the source everywhere but the 20 ps before and 150 ps after each level change.
let ref_swing = 0
let k = 1
while k < 4
  let edge = const.first_edge + k * const.period
  let settled = (time gt edge - 80e-12) * (time lt edge - 50e-12)
  let settled_count = mean(settled) * points
  let settled_level = mean(v(ref) * settled) * points / (settled_count + (settled_count eq 0))
  let cycle = (time gt edge - 50e-12) * (time lt edge + const.period - 50e-12)
  let swing = vecmax(abs(v(ref) - settled_level) * cycle)
  if settled_count < 1
    echo no time point to read VREF before an edge
    quit 1
  end
  if swing > ref_swing
    let ref_swing = swing
  end
  let k = k + 2
end
let after_first = time gt first_edge - 50e-12
let quiet = after_first
let k = 0
while k < 6
  let change = const.first_edge + k * const.period + 1e-9
  let quiet = quiet * ((time lt change - 20e-12) + (time gt change + 150e-12))
  let k = k + 1
end
let pad_swing = vecmax(abs(v(in) - v(data_source)) * quiet)

* Average the supply power over the four whole periods after the second edge
let step_current = -(i(vvdd)[1, points - 1] + i(vvdd)[0, points - 2]) / 2
let whole = (time_now gt first_edge + period) * (time_now le first_edge + 5 * period)
let supply_current = mean(step_current * (time_now - time_before) * whole) * (points - 1) / (4 * period)

* Refuse a run whose pattern went wrong
if pattern_error > 0.01
  echo the resolve pattern did not make one clock edge, q transition and set or clear pulse where expected
  print edge_count q_count set_count clear_count
  quit 1
end

* Carry the figures back to the constants plot
let delays = q_time - clock_time
let set_delays = set_time - clock_time
let clear_delays = clear_time - clock_time
let rise_forced = delays[1]
let fall_weak = delays[3]
let fall_forced = delays[6]
let set_repeat = set_delays[2]
let set_switch = set_delays[1]
let clear_repeat = clear_delays[4]
let clear_switch = clear_delays[3]
set rise_forced_value = "$&rise_forced"
set fall_weak_value = "$&fall_weak"
set fall_forced_value = "$&fall_forced"
set set_repeat_value = "$&set_repeat"
set set_switch_value = "$&set_switch"
set clear_repeat_value = "$&clear_repeat"
set clear_switch_value = "$&clear_switch"
set ref_swing_value = "$&ref_swing"
set pad_swing_value = "$&pad_swing"
set current_value = "$&supply_current"
setplot const
let resolve_against = $rise_forced_value
if $fall_weak_value > resolve_against
  let resolve_against = $fall_weak_value
end
if $fall_forced_value > resolve_against
  let resolve_against = $fall_forced_value
end
let held_high = $set_repeat_value + $rise_forced_value - $set_switch_value
let held_low = $clear_repeat_value + $fall_weak_value - $clear_switch_value
let resolve_with = held_high
if held_low > resolve_with
  let resolve_with = held_low
end
if $rise_forced_value < 0 or $fall_weak_value < 0 or $fall_forced_value < 0 or held_high < 0 or held_low < 0
  echo q moved before its clock edge
  quit 1
end
let rise_delay = $rise_forced_value
let fall_delay = $fall_weak_value
if $fall_forced_value > fall_delay
  let fall_delay = $fall_forced_value
end

* Bound the five samplers' kick on VREF
* VREF's ladder and capacitor are linear, so the pin's five samplers move it by the sum of their
* own kicks, at most five times the kick of this one. A scratch run of five samplers on one pad
* and one ladder, clocked on their five phases with 10 mV of toggling data, moved VREF by 0.44 mV
* at fast, where this bound gives 1.9 mV.
let ref_kick = 5 * $ref_swing_value
let pad_kick = $pad_swing_value
let five_power = 5 * $current_value * $supply_value

* Bisect the aperture delay of each data step at the first edge
* The data sits 40 mV on one side of VREF and steps across it near the first edge. The mean of both
* polarities leaves out the sampler's offset, and at 20 mV two of 30 seeded samplers, with offsets of
* -17.7 and -18.9 mV, found no flip. A search that ends at either end of its 128 ps span found none,
* which an offset beyond the 40 mV step gives, so the run then prints no aperture figure.
* Each run has only the one edge, which comes 100 ps after the operating point. The clock
* starts to fall half a period later, and the output latch holds the decision through reset, so
* each run stops 150 ps after that.
let aperture_edge = 0.1e-9
alter vck pulse = [ 0 $supply_value $&aperture_edge 80e-12 80e-12 701.25e-12 $&period ]
let first_cross = aperture_edge + 40e-12
let stop = aperture_edge + period / 2 + 150e-12
let polarity = 0
let aperture_rise = 0
let aperture_fall = 0
let flips = 1
while polarity < 2
  let direction = 1 - 2 * polarity
  let start_level = reference - 0.04 * direction
  alter vin pwl = [ 0 $&start_level 1 $&start_level ]
  let height = 0.08 * direction
  let early = -30e-12
  let late = 98e-12
  let early_cross = 0
  let late_cross = 0
  let run = 0
  while run < 8
    let offset = (early + late) / 2
    let step_at = first_cross + offset
    let step_from = step_at - 15e-12
    let step_to = step_at + 15e-12
    alter vstep pwl = [ 0 0 $&step_from 0 $&step_to $&height ]
    tran 2p $&stop 0 $max_step

    * Find the pad's VREF crossing and the clock pin's crossing
    let points = length(time)
    let time_now = time[1, points - 1]
    let time_before = time[0, points - 2]
    let pad_now = v(in)[1, points - 1] - const.reference
    let pad_before = v(in)[0, points - 2] - const.reference
    let clock_now = v(ck)[1, points - 1]
    let clock_before = v(ck)[0, points - 2]
    let near_step = (time_now gt const.step_at - 40e-12) * (time_now lt const.step_at + 80e-12)
    let pad_crossing = (pad_now * const.direction ge 0) * (pad_before * const.direction lt 0) * near_step
    let pad_cross = time_before - pad_before / (pad_now - pad_before + (pad_now eq pad_before)) * (time_now - time_before)
    let near_edge = (time_now gt const.aperture_edge - 0.2e-9) * (time_now lt const.aperture_edge + 0.3e-9)
    let clock_rising = (clock_now ge const.half) * (clock_before lt const.half) * near_edge
    let clock_cross = time_before + (const.half - clock_before) / (clock_now - clock_before + (clock_now eq clock_before)) * (time_now - time_before)
    let pad_count = mean(pad_crossing) * (points - 1)
    let clock_count = mean(clock_rising) * (points - 1)
    let pad_time = mean(pad_crossing * pad_cross) * (points - 1)
    let clock_time = mean(clock_rising * clock_cross) * (points - 1)
    let decision = v(q)[points - 1]
    set pad_count_value = "$&pad_count"
    set clock_count_value = "$&clock_count"
    set pad_time_value = "$&pad_time"
    set clock_time_value = "$&clock_time"
    set decision_value = "$&decision"
    setplot const
    if abs($pad_count_value - 1) > 0.01 or abs($clock_count_value - 1) > 0.01
      echo the pad or the clock did not cross exactly once in an aperture run
      quit 1
    end

    * Keep the half whose ends decide differently, high for the new level after a rising step
    let flipped = ($decision_value gt half) eq (direction gt 0)
    let delay = $pad_time_value - $clock_time_value
    if flipped eq 1
      let early = offset
      let early_cross = delay
    else
      let late = offset
      let late_cross = delay
    end
    let run = run + 1
  end
  if early_cross eq 0 or late_cross eq 0
    echo the aperture search found no flip inside its span
    let flips = 0
    let polarity = 2
  else
    if late - early > 0.51e-12
      echo the aperture search did not close to 0.5 ps
      quit 1
    end
    if polarity eq 0
      let aperture_rise = (early_cross + late_cross) / 2
    else
      let aperture_fall = (early_cross + late_cross) / 2
    end
    let polarity = polarity + 1
  end
end

* Report
let offset_mv = abs(trip - reference) * 1000
let offset_signed_mv = (trip - reference) * 1000
let trip_after_high_mv = (trip_after_high - reference) * 1000
let trip_after_low_mv = (trip_after_low - reference) * 1000
let history_mv = abs(trip_after_high - trip_after_low) * 1000
let resolve_with_ps = resolve_with * 1e12
let resolve_against_ps = resolve_against * 1e12
let resolve_ps = resolve_against_ps
if resolve_with_ps > resolve_ps
  let resolve_ps = resolve_with_ps
end
let rise_ps = rise_delay * 1e12
let fall_ps = fall_delay * 1e12
let kick_ref_mv = ref_kick * 1000
let kick_pad_mv = pad_kick * 1000
let power_five_mw = five_power * 1000
let aperture_rise_ps = aperture_rise * 1e12
let aperture_fall_ps = aperture_fall * 1e12
let aperture_ps = (aperture_rise_ps + aperture_fall_ps) / 2
print offset_mv
print offset_signed_mv
print trip_after_high_mv
print trip_after_low_mv
print history_mv
print resolve_ps
print resolve_with_ps
print resolve_against_ps
print rise_ps
print fall_ps
print kick_ref_mv
print kick_pad_mv
print power_five_mw
if flips eq 1
  print aperture_rise_ps
  print aperture_fall_ps
  print aperture_ps
else
  echo no aperture figure because the offset exceeds the data step
end
.endc

.end
