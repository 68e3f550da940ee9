Offsets of the five samplers of one pin

.param period=1.5625n
.param level0={vddq/2} level1={vddq/2} level2={vddq/2} level3={vddq/2} level4={vddq/2}

* Power the samplers and the ladder
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* Share one ladder, as the pin does
Xladder vddq ref 0 vdd 0 vref_ladder ; settle low, as after start-up

* Clock all five from one delay line edge
Vck clock_source 0 pulse(0 {vdd} {0.4n} 80p 80p {period/2-80p} {period})
Rck clock_source ck 100
Xckwire ck 0 cparasitic c=25f

* Drive each input through 50 ohm onto its own pad load
* Separate inputs let the five searches run in one transient.
Vin0 source0 0 {level0}
Vin1 source1 0 {level1}
Vin2 source2 0 {level2}
Vin3 source3 0 {level3}
Vin4 source4 0 {level4}
Rin0 source0 in0 50
Rin1 source1 in1 50
Rin2 source2 in2 50
Rin3 source3 in3 50
Rin4 source4 in4 50
Xpad0 in0 0 cparasitic c=150f
Xpad1 in1 0 cparasitic c=150f
Xpad2 in2 0 cparasitic c=150f
Xpad3 in3 0 cparasitic c=150f
Xpad4 in4 0 cparasitic c=150f

* Samplers of DQS0, DQS45, DQS90, DQS180 and DQS270
Xs0 in0 ref ck q0 qb0 vdd 0 sampler
Xs1 in1 ref ck q1 qb1 vdd 0 sampler
Xs2 in2 ref ck q2 qb2 vdd 0 sampler
Xs3 in3 ref ck q3 qb3 vdd 0 sampler
Xs4 in4 ref ck q4 qb4 vdd 0 sampler

* Load each output with a flop input and wire
Xqload0 q0 0 cparasitic c=13f
Xqload1 q1 0 cparasitic c=13f
Xqload2 q2 0 cparasitic c=13f
Xqload3 q3 0 cparasitic c=13f
Xqload4 q4 0 cparasitic c=13f
Xqbload0 qb0 0 cparasitic c=13f
Xqbload1 qb1 0 cparasitic c=13f
Xqbload2 qb2 0 cparasitic c=13f
Xqbload3 qb3 0 cparasitic c=13f
Xqbload4 qb4 0 cparasitic c=13f

.control
* Keep the search state in the constants plot, because each analysis opens its own plot
let step = 0
let period = 1.5625e-9
let first_edge = 0.4e-9

* Read the ladder level before any decision
op
set supply_value = "$&v(vdd)"
set ladder_value = "$&v(ref)"
setplot const
let half = $supply_value / 2
let reference = $ladder_value
let low = vector(5) * 0 + reference - 0.04
let high = vector(5) * 0 + reference + 0.04
let middle = vector(5)
let stop = first_edge + 4 * period - 50e-12

* Bisect every trip level at once
* Each step judges the fourth decision just before the next edge. Eight steps over 80 mV
* leave 0.3 mV. With the preamplifier ahead of the StrongARM, two seeded runs at 10 ps kept eight
* of their ten trip levels and moved two by one search step against 5 ps, at about half the cost.
while step < 8
  let middle = (low + high) / 2
  let middle0 = middle[0]
  alterparam level0 = $&middle0
  let middle1 = middle[1]
  alterparam level1 = $&middle1
  let middle2 = middle[2]
  alterparam level2 = $&middle2
  let middle3 = middle[3]
  alterparam level3 = $&middle3
  let middle4 = middle[4]
  alterparam level4 = $&middle4
  reset
  tran 5p $&stop 0 10p
  let points = length(time)
  let decision0 = v(q0)[points - 1]
  set decision0 = "$&decision0"
  let decision1 = v(q1)[points - 1]
  set decision1 = "$&decision1"
  let decision2 = v(q2)[points - 1]
  set decision2 = "$&decision2"
  let decision3 = v(q3)[points - 1]
  set decision3 = "$&decision3"
  let decision4 = v(q4)[points - 1]
  set decision4 = "$&decision4"
  setplot const
  let decisions = vector(5)
  let decisions[0] = $decision0
  let decisions[1] = $decision1
  let decisions[2] = $decision2
  let decisions[3] = $decision3
  let decisions[4] = $decision4
  let above = decisions gt half
  let high = above * middle + (1 - above) * high
  let low = above * low + (1 - above) * middle
  let step = step + 1
end

* Report each signed offset
let trip = (low + high) / 2
let offsets = (trip - reference) * 1000
if vecmax(abs(offsets)) > 39.9
  echo a trip level lies outside the search span
  quit 1
end
let offset0_mv = offsets[0]
let offset1_mv = offsets[1]
let offset2_mv = offsets[2]
let offset3_mv = offsets[3]
let offset4_mv = offsets[4]
print offset0_mv
print offset1_mv
print offset2_mv
print offset3_mv
print offset4_mv
.endc

.end
