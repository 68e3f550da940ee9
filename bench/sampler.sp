Sampler offset, resolution and kickback

.param period=1.5625n
.param level={vddq/2} swing=0

* Power the sampler and the ladder
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* Take ref from the pin's ladder
Xladder vddq ref 0 vref_ladder

* Drive ck from a delay line edge
Vck clock_source 0 pulse(0 {vdd} {0.4n} 80p 80p {period/2-80p} {period})
Rck clock_source ck 100
Xckwire ck 0 cparasitic c=5f

* Drive in through 50 ohm onto the pad
* Toggle in mid-way through the reset phase so each decision sees a settled level.
Vin data_source 0 pulse({level+swing} {level-swing} {0.4n+period/2} 30p 30p {period-30p} {2*period})
Rin data_source in 50
Xpad in 0 cparasitic c=150f

* Sampler under test
Xsampler in ref ck q qb vdd 0 sampler

* Load each output with a flop input and 10 fF of wire
Xqload q 0 cparasitic c=13f
Xqbload qb 0 cparasitic c=13f

.control
* Keep the search state in the constants plot, because each analysis opens its own plot
let step = 0
let kick = 0
let period = 1.5625e-9
let first_edge = 0.4e-9

* Read the ladder level before any decision
op
set supply_value = "$&v(vdd)"
set ladder_value = "$&v(ref)"
setplot const
let half = $supply_value / 2
let reference = $ladder_value
let low = reference - 0.04
let high = reference + 0.04
let stop = first_edge + 4 * period - 50e-12

* Bisect the trip level of in
* Each step judges the fourth decision just before the next edge, so the latch must also hold it through reset.
while step < 10
  let middle = (low + high) / 2
  alterparam level = $&middle
  reset
  tran 2p $&stop
  let points = length(time)
  let disturbance = (v(in) - v(data_source)) * (time gt 0.5e-9)
  let decision = v(q)[points - 1]
  let kick_high = vecmax(disturbance)
  let kick_low = vecmin(disturbance)
  set decision_value = "$&decision"
  set kick_high_value = "$&kick_high"
  set kick_low_value = "$&kick_low"
  setplot const
  if abs($kick_high_value) > kick
    let kick = abs($kick_high_value)
  end
  if abs($kick_low_value) > kick
    let kick = abs($kick_low_value)
  end
  if $decision_value > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip = (low + high) / 2
if abs(trip - reference) > 0.0399
  echo trip level outside the search span
  quit 1
end

* Toggle 10 mV either side of the trip level
* The fourth edge sees trip - 10 mV after trip + 10 mV and the fifth the reverse, so q falls and then rises.
alterparam level = $&trip
alterparam swing = 0.01
reset
let stop = first_edge + 6 * period
tran 2p $&stop

* Interpolate every threshold crossing between neighbouring points
let points = length(time)
let time_now = time[1, points - 1]
let time_before = time[0, points - 2]
let clock_now = v(ck)[1, points - 1]
let clock_before = v(ck)[0, points - 2]
let q_now = v(q)[1, points - 1]
let q_before = v(q)[0, points - 2]
let clock_cross = time_before + (const.half - clock_before) / (clock_now - clock_before + (clock_now eq clock_before)) * (time_now - time_before)
let q_cross = time_before + (const.half - q_before) / (q_now - q_before + (q_now eq q_before)) * (time_now - time_before)
let clock_rising = (clock_now ge const.half) * (clock_before lt const.half)
let q_rising = (q_now ge const.half) * (q_before lt const.half)
let q_falling = (q_now le const.half) * (q_before gt const.half)

* Time q against the fourth and fifth clock edges
let fourth = first_edge + 3 * period
let fifth = first_edge + 4 * period
let window_fourth = (time_now gt fourth - 0.2e-9) * (time_now lt fourth + period - 0.2e-9)
let window_fifth = (time_now gt fifth - 0.2e-9) * (time_now lt fifth + period - 0.2e-9)
let clock_count = mean(clock_rising * window_fourth) * (points - 1) + mean(clock_rising * window_fifth) * (points - 1)
let fall_count = mean(q_falling * window_fourth) * (points - 1)
let rise_count = mean(q_rising * window_fifth) * (points - 1)
let fall_delay = mean((q_falling * q_cross - clock_rising * clock_cross) * window_fourth) * (points - 1)
let rise_delay = mean((q_rising * q_cross - clock_rising * clock_cross) * window_fifth) * (points - 1)
set clock_count_value = "$&clock_count"
set fall_count_value = "$&fall_count"
set rise_count_value = "$&rise_count"
set fall_value = "$&fall_delay"
set rise_value = "$&rise_delay"
setplot const
if $clock_count_value <> 2 or $fall_count_value <> 1 or $rise_count_value <> 1
  echo q did not make exactly one transition for each decision
  quit 1
end
let fall_delay = $fall_value
let rise_delay = $rise_value
if rise_delay < 0 or fall_delay < 0
  echo q moved before its clock edge
  quit 1
end

* Report
let offset_mv = abs(trip - reference) * 1000
let resolve_ps = rise_delay * 1e12
if fall_delay > rise_delay
  let resolve_ps = fall_delay * 1e12
end
let kickback_mv = kick * 1000
print offset_mv
print resolve_ps
print kickback_mv
.endc

.end
