Offsets of the five samplers of one pin

.param period=1.5625n

* Power the samplers and the ladder
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* Share one ladder, as the pin does
Xladder vddq ref 0 vdd 0 vref_ladder ; settle low, as after start-up

* Clock all five from one delay line edge
Vck clock_source 0 pulse(0 {vdd} {0.4n} 80p 80p {period/2-80p} {period})
Rck clock_source ck 100
Xckwire ck 0 cparasitic c=25f

* Hold two levels for each input
* Separate inputs let the five searches run in one transient. Each input follows one level and
* swaps to the other 1 ns after every judged edge, in the reset phase, so the search can set the
* next level on the idle source while the transient is stopped.
Veven0 even0 0 {vddq/2}
Vodd0 odd0 0 {vddq/2}
Veven1 even1 0 {vddq/2}
Vodd1 odd1 0 {vddq/2}
Veven2 even2 0 {vddq/2}
Vodd2 odd2 0 {vddq/2}
Veven3 even3 0 {vddq/2}
Vodd3 odd3 0 {vddq/2}
Veven4 even4 0 {vddq/2}
Vodd4 odd4 0 {vddq/2}
Bswap swap 0 v = pwl(time, 0, 0, 6.0875n, 0, 6.1175n, 1, 7.65n, 1,
+ 7.68n, 0, 9.2125n, 0, 9.2425n, 1, 10.775n, 1,
+ 10.805n, 0, 12.3375n, 0, 12.3675n, 1, 13.9n, 1,
+ 13.93n, 0, 15.4625n, 0, 15.4925n, 1, 1, 1)
Bin0 source0 0 v = v(even0) + (v(odd0) - v(even0)) * v(swap)
Bin1 source1 0 v = v(even1) + (v(odd1) - v(even1)) * v(swap)
Bin2 source2 0 v = v(even2) + (v(odd2) - v(even2)) * v(swap)
Bin3 source3 0 v = v(even3) + (v(odd3) - v(even3)) * v(swap)
Bin4 source4 0 v = v(even4) + (v(odd4) - v(even4)) * v(swap)

* Drive each input through 50 ohm onto its own pad load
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
let middle = vector(5) * 0 + reference
alter veven0 dc = $&reference
alter veven1 dc = $&reference
alter veven2 dc = $&reference
alter veven3 dc = $&reference
alter veven4 dc = $&reference

* Bisect every trip level in one transient
* The first level holds for four edges and is judged on the fourth, as each level was in a run of
* its own, and every later level is judged on the one edge it holds for. Each decision is read
* 950 ps after its edge, once the clock has fallen and before the input swaps. Eight steps over
* 80 mV leave 0.3 mV. With the preamplifier ahead of the StrongARM, two seeded runs at 10 ps kept
* eight of their ten trip levels and moved two by one search step against 5 ps, at about half the
* cost.
let read_at = first_edge + 3 * period + 0.95e-9
let stop = first_edge + 10 * period + 0.95e-9
stop when time > $&read_at
tran 5p $&stop 0 10p
set search_plot = $curplot
while step < 8
  setplot $search_plot
  let points = length(time)
  let read_time = time[points - 1]
  set read_time = "$&read_time"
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
  if $read_time < read_at - 1e-12 or $read_time > read_at + 40e-12
    echo a decision was read away from its reset phase
    quit 1
  end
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

  * Set the next level on the idle source and run on to the next decision
  if step < 8
    let middle = (low + high) / 2
    let middle0 = middle[0]
    let middle1 = middle[1]
    let middle2 = middle[2]
    let middle3 = middle[3]
    let middle4 = middle[4]
    if step % 2 = 1
      alter vodd0 dc = $&middle0
      alter vodd1 dc = $&middle1
      alter vodd2 dc = $&middle2
      alter vodd3 dc = $&middle3
      alter vodd4 dc = $&middle4
    else
      alter veven0 dc = $&middle0
      alter veven1 dc = $&middle1
      alter veven2 dc = $&middle2
      alter veven3 dc = $&middle3
      alter veven4 dc = $&middle4
    end
    let read_at = read_at + period
    delete all
    if step < 7
      stop when time > $&read_at
    end
    resume
  end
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
