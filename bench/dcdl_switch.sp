* dcdl code change with clocks running

* Supply
vsupply vdd 0 {vdd}

* Strobe phases at 640 MHz
* Each phase is a smooth source with the mid-rail slope of a 100 ps ramp. The corners of pulse
* sources are breakpoints, twenty a cycle for five phases, and the step restarts small after each,
* so a 12 ns run took 2,294 timepoints at an 8 ps maximum step against 1,517 with these sources.
* Against pulse sources every reported delay moved by 7 to 12 ps, which is the edge shape, and the
* worst displacement by at most 0.008 steps at tt, slow and fast.
bclock0 clock0 0 v = {vdd}/2*(1 + tanh(5*sin(2*pi*(time - 0.35n)/1.5625n))/tanh(5))
bclock45 clock45 0 v = {vdd}/2*(1 + tanh(5*sin(2*pi*(time - 0.5453n)/1.5625n))/tanh(5))
bclock90 clock90 0 v = {vdd}/2*(1 + tanh(5*sin(2*pi*(time - 0.7406n)/1.5625n))/tanh(5))
bclock180 clock180 0 v = {vdd}/2*(1 + tanh(5*sin(2*pi*(time - 1.13125n)/1.5625n))/tanh(5))
bclock270 clock270 0 v = {vdd}/2*(1 + tanh(5*sin(2*pi*(time - 1.5219n)/1.5625n))/tanh(5))
rclock0 clock0 in0 100
rclock45 clock45 in45 100
rclock90 clock90 in90 100
rclock180 clock180 in180 100
rclock270 clock270 in270 100

* Code from the slice logic
* From code 31 the code steps to 32, 31, 47, 48, 47, 15, 16 and 15, one change
* every fourth cycle. Each change comes 1.14 ns after a DQS0 input edge, which
* keeps it at least 290 ps from the register clock edge for these codes at
* every corner, as the timed logic would. The first change comes four cycles
* after power-up, and the run ends once the last new delay is read at slow.
* Against a run starting two cycles later and 4 ns longer, every delay held
* within 0.05 ps and the worst displacement within 0.001 steps at tt.
vcode0 code0 0 pwl(0 {vdd} 6.1525n {vdd} 6.2025n 0 12.4025n 0 12.4525n {vdd} 24.9025n {vdd} 24.9525n 0 31.1525n 0 31.2025n {vdd} 43.6525n {vdd} 43.7025n 0 49.9025n 0 49.9525n {vdd})
vcode1 code1 0 pwl(0 {vdd} 6.1525n {vdd} 6.2025n 0 12.4025n 0 12.4525n {vdd} 24.9025n {vdd} 24.9525n 0 31.1525n 0 31.2025n {vdd} 43.6525n {vdd} 43.7025n 0 49.9025n 0 49.9525n {vdd})
vcode2 code2 0 pwl(0 {vdd} 6.1525n {vdd} 6.2025n 0 12.4025n 0 12.4525n {vdd} 24.9025n {vdd} 24.9525n 0 31.1525n 0 31.2025n {vdd} 43.6525n {vdd} 43.7025n 0 49.9025n 0 49.9525n {vdd})
vcode3 code3 0 pwl(0 {vdd} 6.1525n {vdd} 6.2025n 0 12.4025n 0 12.4525n {vdd} 24.9025n {vdd} 24.9525n 0 31.1525n 0 31.2025n {vdd} 43.6525n {vdd} 43.7025n 0 49.9025n 0 49.9525n {vdd})
vcode4 code4 0 pwl(0 {vdd} 6.1525n {vdd} 6.2025n 0 12.4025n 0 12.4525n {vdd} 18.6525n {vdd} 18.7025n 0 24.9025n 0 24.9525n {vdd} 31.1525n {vdd} 31.2025n 0 43.6525n 0 43.7025n {vdd} 49.9025n {vdd} 49.9525n 0)
vcode5 code5 0 pwl(0 0 6.1525n 0 6.2025n {vdd} 12.4025n {vdd} 12.4525n 0 18.6525n 0 18.7025n {vdd} 37.4025n {vdd} 37.4525n 0)
rcode0 code0 d0 1k
rcode1 code1 d1 1k
rcode2 code2 d2 1k
rcode3 code3 d3 1k
rcode4 code4 d4 1k
rcode5 code5 d5 1k

* Code register on the falling edge of the DQS0 line output
* Skip is tied low, so the register loads on every falling edge and the bench times the code
* change alone, without the deserialiser's word gating.
rskip skip 0 1k
xreg d0 d1 d2 d3 d4 d5 out0 skip q0 q1 q2 q3 top1 top2 top3 vdd 0 code_reg
xwq0 q0 0 cparasitic c=20f
xwq1 q1 0 cparasitic c=20f
xwq2 q2 0 cparasitic c=20f
xwq3 q3 0 cparasitic c=20f
xwtop1 top1 0 cparasitic c=20f
xwtop2 top2 0 cparasitic c=20f
xwtop3 top3 0 cparasitic c=20f

* Five lines of one pin
xline0 in0 q0 q1 q2 q3 top1 top2 top3 out0 vdd 0 dcdl
xline45 in45 q0 q1 q2 q3 top1 top2 top3 out45 vdd 0 dcdl
xline90 in90 q0 q1 q2 q3 top1 top2 top3 out90 vdd 0 dcdl
xline180 in180 q0 q1 q2 q3 top1 top2 top3 out180 vdd 0 dcdl
xline270 in270 q0 q1 q2 q3 top1 top2 top3 out270 vdd 0 dcdl

* Sampler clock inputs, deserialiser buffer or dummies, and wire
* The register clock input on DQS0 is matched by 3 fF on the other lines.
xload0 out0 0 cparasitic c=25f
xload45 out45 0 cparasitic c=28f
xload90 out90 0 cparasitic c=28f
xload180 out180 0 cparasitic c=28f
xload270 out270 0 cparasitic c=28f

.control
* Step at 8 ps at most
* With pulse sources, against 2 ps every delay that the bench reports held within 0.6 ps and the
* displacement within 0.02 ps. Steps of 10, 12 and 16 ps moved the worst displacement at fast by
* 0.03, 0.07 and 0.03 steps, so the step stays.
set maxstep = 8p
setplot const
let edges = 35
let changes = 6
let period = 1.5625n
let finish = 56.4n
let worst = 0
let worst_steps = 0
let tin = vector(35)
let tout = vector(35)
let tchange = vector(6)

tran 1p 56.4n 0 $maxstep
let supply = v(vdd)[0]
let half = supply/2

* Find when the register output moves
* q0 moves at each one-code change of the sequence and at no other. The
* first 6 ns are skipped while the register loads code 31 after power-up.
let k = 1
while k <= changes
  let moment = -1
  meas tran moment when v(q0)=$&half cross=$&k td=6n
  if moment <= 0
    echo dcdl_switch found no code change $&k
    quit 1
  end
  let tchange[k - 1] = moment
  let k = k + 1
end

* Compare every rising edge near a change with the steady delays around it
* The steady delay after a change is taken from the first edge that enters a
* full cycle after it, because a jump to another pair may follow.
foreach line 0 45 90 180 270
  let i = 1
  while i <= edges
    let enter = -1
    let leave = -1
    meas tran enter when v(in$line)=$&half rise=$&i
    meas tran leave when v(out$line)=$&half rise=$&i
    if enter <= 0
      echo dcdl_switch lost input edge $&i of line $line
      quit 1
    end
    if leave <= 0
      echo dcdl_switch lost output edge $&i of line $line
      quit 1
    end
    let tin[i - 1] = enter
    let tout[i - 1] = leave
    let i = i + 1
  end
  let k = 0
  while k < changes
    let moment = tchange[k]
    let next = finish
    if k < changes - 1
      let next = tchange[k + 1]
    end
    * Count edges rather than loop over them
    * The edge times rise with their index, so counts give the last edge out before the
    * change, the first edge in a full cycle after it and the span of edges in flight. A
    * loop over every edge at every change spent about 12 CPU seconds in the interpreter.
    let out_before = floor(mean(tout lt (moment - 100p))*edges + 0.5)
    let in_before = floor(mean(tin le (moment + period))*edges + 0.5)
    let flight_start = floor(mean(tout le (moment - 100p))*edges + 0.5)
    let old = -1
    let new = -1
    if out_before > 0
      let old = tout[out_before - 1] - tin[out_before - 1]
    end
    if in_before < edges
      let new = tout[in_before] - tin[in_before]
      if tout[in_before] > next - 100p
        let new = -1
      end
    end
    if old <= 0
      echo dcdl_switch has no steady edge before change $&k on line $line
      quit 1
    end
    if new <= 0
      echo dcdl_switch has no steady edge after change $&k on line $line
      quit 1
    end
    let low = old
    let high = new
    if new < old
      let low = new
      let high = old
    end
    let step = high - low
    if step <= 0
      echo dcdl_switch sees no step at change $&k on line $line
      quit 1
    end

    * Judge the edges in flight and the first cycle after the change
    let i = flight_start
    let flight_end = floor(mean(tin lt (moment + period))*edges + 0.5)
    while i < flight_end
      if tin[i] < moment + period
        if tout[i] > moment - 100p
          let delay = tout[i] - tin[i]
          let miss = 0
          if delay > high
            let miss = delay - high
          end
          if delay < low
            let miss = low - delay
          end
          let delay_ps = delay*1e12
          let old_ps = old*1e12
          let new_ps = new*1e12
          echo change $&k line $line edge $&i delay $&delay_ps ps from $&old_ps to $&new_ps ps
          if miss > worst
            let worst = miss
          end
          if miss/step > worst_steps
            let worst_steps = miss/step
          end
        end
      end
      let i = i + 1
    end
    let k = k + 1
  end
end

let switch_displacement = worst*1e12
echo switch_displacement_ps = $&switch_displacement
echo switch_displacement_steps = $&worst_steps
.endc

.end
