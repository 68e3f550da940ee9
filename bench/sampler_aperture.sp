Sampler aperture delay of both data steps

.param period=1.5625n

* Power the samplers
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* Give each sampler a ladder of its own, so that neither kicks the other's VREF
Xladder_rise vddq ref_rise 0 vdd 0 vref_ladder ; settle low, as after start-up
Xladder_fall vddq ref_fall 0 vdd 0 vref_ladder ; settle low, as after start-up

* Drive ck from a delay line edge
Vck clock_source 0 pulse(0 {vdd} {0.1n} 80p 80p {period/2-80p} {period})
Rck_rise clock_source ck_rise 100
Rck_fall clock_source ck_fall 100
Xckwire_rise ck_rise 0 cparasitic c=5f
Xckwire_fall ck_fall 0 cparasitic c=5f

* Drive each input through 50 ohm onto its pad
* The data sits 20 mV on one side of VREF through the first decision and steps 40 mV across
* it near the second. The control section writes both sources' corners before each run.
Vin_rise source_rise 0 pwl(0 {vddq/2-0.02} 1 {vddq/2-0.02})
Vin_fall source_fall 0 pwl(0 {vddq/2+0.02} 1 {vddq/2+0.02})
Rin_rise source_rise in_rise 50
Rin_fall source_fall in_fall 50
Xpad_rise in_rise 0 cparasitic c=150f
Xpad_fall in_fall 0 cparasitic c=150f

* Samplers under test
Xrise in_rise ref_rise ck_rise q_rise qb_rise vdd 0 sampler
Xfall in_fall ref_fall ck_fall q_fall qb_fall vdd 0 sampler

* Load each output with a flop input and wire
Xqload_rise q_rise 0 cparasitic c=13f
Xqbload_rise qb_rise 0 cparasitic c=13f
Xqload_fall q_fall 0 cparasitic c=13f
Xqbload_fall qb_fall 0 cparasitic c=13f

.control
* Step at 7 ps at most
* Against the former deck at 5 ps, this one moves each aperture by at most 0.05 ps at tt, slow and
* fast, and at 8 ps it moved the rising one by 0.7 ps at fast.
set max_step = 7p
let period = 1.5625e-9
let first_edge = 0.1e-9

* Set both data levels from the ladder before any decision
op
set supply_value = "$&v(vdd)"
set ladder_value = "$&v(ref_rise)"
setplot const
let half = $supply_value / 2
let reference = $ladder_value
let level_rise = reference - 0.02
let level_rise_end = level_rise + 0.04
let level_fall = reference + 0.02
let level_fall_end = level_fall - 0.04

* Bisect both step times at once
* The second decision is final once its clock phase has ended, so each run stops 100 ps after
* the clock falls. The step lies between 150 ps ahead of the edge and 250 ps after it, and a
* search whose early or late end never moved found no flip on that side. Nine halvings close the
* 400 ps span to under 1 ps.
let second_edge = first_edge + period + 40e-12
let stop = second_edge + period / 2 + 100e-12
let early = unitvec(2) * -150e-12
let late = unitvec(2) * 250e-12
let early_cross = unitvec(2) * 0
let late_cross = unitvec(2) * 0
let early_moved = unitvec(2) * 0
let late_moved = unitvec(2) * 0
let offset = unitvec(2) * 0
let run = 0
while run < 9
  let offset = (early + late) / 2
  let step_from = second_edge + offset[0] - 15e-12
  let step_to = step_from + 30e-12
  alter vin_rise pwl = [ 0 $&level_rise $&step_from $&level_rise $&step_to $&level_rise_end ]
  let step_from = second_edge + offset[1] - 15e-12
  let step_to = step_from + 30e-12
  alter vin_fall pwl = [ 0 $&level_fall $&step_from $&level_fall $&step_to $&level_fall_end ]
  tran 2p $&stop 0 $max_step

  * Time each pad's VREF crossing against its clock pin's crossing
  let points = length(time)
  let decision_rise = v(q_rise)[points - 1]
  let decision_fall = v(q_fall)[points - 1]
  set decision_rise = "$&decision_rise"
  set decision_fall = "$&decision_fall"
  let half_now = const.half
  let reference_now = const.reference
  let clock_from = const.second_edge - 0.2e-9
  let rise_from = const.second_edge + const.offset[0] - 40e-12
  let fall_from = const.second_edge + const.offset[1] - 40e-12
  let clock_rise = -1
  let pad_rise = -1
  let clock_fall = -1
  let pad_fall = -1
  meas tran clock_rise when v(ck_rise)=$&half_now rise=1 td=$&clock_from > /dev/null
  meas tran pad_rise when v(in_rise)=$&reference_now rise=1 td=$&rise_from > /dev/null
  meas tran clock_fall when v(ck_fall)=$&half_now rise=1 td=$&clock_from > /dev/null
  meas tran pad_fall when v(in_fall)=$&reference_now fall=1 td=$&fall_from > /dev/null
  set clock_rise = "$&clock_rise"
  set pad_rise = "$&pad_rise"
  set clock_fall = "$&clock_fall"
  set pad_fall = "$&pad_fall"
  setplot const
  if $clock_rise < 0 or $pad_rise < 0 or $clock_fall < 0 or $pad_fall < 0
    echo an aperture run lacks a pad or clock crossing
    quit 1
  end

  * Judge each second decision, high for the new level after a rising step
  let flipped = vector(2)
  let flipped[0] = $decision_rise gt half
  let flipped[1] = $decision_fall lt half
  let delay = vector(2)
  let delay[0] = $pad_rise - $clock_rise
  let delay[1] = $pad_fall - $clock_fall
  let early = flipped * offset + (1 - flipped) * early
  let early_cross = flipped * delay + (1 - flipped) * early_cross
  let early_moved = flipped + (1 - flipped) * early_moved
  let late = flipped * late + (1 - flipped) * offset
  let late_cross = flipped * late_cross + (1 - flipped) * delay
  let late_moved = (1 - flipped) + flipped * late_moved
  let run = run + 1
end
if vecmin(early_moved) < 1
  echo no step inside the span flipped the decision
  quit 1
end
if vecmin(late_moved) < 1
  echo every step inside the span flipped the decision
  quit 1
end
if vecmax(late - early) > 1e-12
  echo the aperture search did not close to 1 ps
  quit 1
end

* Report
let aperture = (early_cross + late_cross) / 2
let aperture_rise_ps = aperture[0] * 1e12
let aperture_fall_ps = aperture[1] * 1e12
let aperture_ps = (aperture_rise_ps + aperture_fall_ps) / 2
print aperture_rise_ps
print aperture_fall_ps
print aperture_ps
.endc

.end
