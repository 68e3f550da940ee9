* dcdl code change with clocks running

* Supply
vsupply vdd 0 {vdd}

* Strobe phases at 640 MHz
vclock0 clock0 0 pulse(0 {vdd} 0.3n 100p 100p 681p 1.5625n)
vclock45 clock45 0 pulse(0 {vdd} 0.4953n 100p 100p 681p 1.5625n)
vclock90 clock90 0 pulse(0 {vdd} 0.6906n 100p 100p 681p 1.5625n)
vclock180 clock180 0 pulse(0 {vdd} 1.08125n 100p 100p 681p 1.5625n)
vclock270 clock270 0 pulse(0 {vdd} 1.4719n 100p 100p 681p 1.5625n)
rclock0 clock0 in0 100
rclock45 clock45 in45 100
rclock90 clock90 in90 100
rclock180 clock180 in180 100
rclock270 clock270 in270 100

* Code from the slice logic
* The code toggles 31, 32, 31, 47, 48, 47 every third cycle. Each change
* comes 1.2 ns after a DQS0 input edge, which keeps it at least 280 ps from
* the register clock edge at every corner, as the timed logic would.
vcode0 code0 0 pwl(0 {vdd} 6.1375n {vdd} 6.1875n 0 10.825n 0 10.875n {vdd} 20.2n {vdd} 20.25n 0 24.8875n 0 24.9375n {vdd})
vcode1 code1 0 pwl(0 {vdd} 6.1375n {vdd} 6.1875n 0 10.825n 0 10.875n {vdd} 20.2n {vdd} 20.25n 0 24.8875n 0 24.9375n {vdd})
vcode2 code2 0 pwl(0 {vdd} 6.1375n {vdd} 6.1875n 0 10.825n 0 10.875n {vdd} 20.2n {vdd} 20.25n 0 24.8875n 0 24.9375n {vdd})
vcode3 code3 0 pwl(0 {vdd} 6.1375n {vdd} 6.1875n 0 10.825n 0 10.875n {vdd} 20.2n {vdd} 20.25n 0 24.8875n 0 24.9375n {vdd})
vcode4 code4 0 pwl(0 {vdd} 6.1375n {vdd} 6.1875n 0 10.825n 0 10.875n {vdd} 15.5125n {vdd} 15.5625n 0 20.2n 0 20.25n {vdd} 24.8875n {vdd} 24.9375n 0)
vcode5 code5 0 pwl(0 0 6.1375n 0 6.1875n {vdd} 10.825n {vdd} 10.875n 0 15.5125n 0 15.5625n {vdd})
rcode0 code0 d0 1k
rcode1 code1 d1 1k
rcode2 code2 d2 1k
rcode3 code3 d3 1k
rcode4 code4 d4 1k
rcode5 code5 d5 1k

* Code register on the falling edge of the DQS0 line output
xreg d0 d1 d2 d3 d4 d5 out0 q0 q1 q2 q3 q4 q5 vdd 0 code_reg
xwq0 q0 0 cparasitic c=20f
xwq1 q1 0 cparasitic c=20f
xwq2 q2 0 cparasitic c=20f
xwq3 q3 0 cparasitic c=20f
xwq4 q4 0 cparasitic c=20f
xwq5 q5 0 cparasitic c=20f

* Five lines of one pin
xline0 in0 q0 q1 q2 q3 q4 q5 out0 vdd 0 dcdl
xline45 in45 q0 q1 q2 q3 q4 q5 out45 vdd 0 dcdl
xline90 in90 q0 q1 q2 q3 q4 q5 out90 vdd 0 dcdl
xline180 in180 q0 q1 q2 q3 q4 q5 out180 vdd 0 dcdl
xline270 in270 q0 q1 q2 q3 q4 q5 out270 vdd 0 dcdl

* Sampler clock inputs, deserialiser buffer or dummies, and wire
* The register clock input on DQS0 is matched by 3 fF on the other lines.
xload0 out0 0 cparasitic c=25f
xload45 out45 0 cparasitic c=28f
xload90 out90 0 cparasitic c=28f
xload180 out180 0 cparasitic c=28f
xload270 out270 0 cparasitic c=28f

.control
op
setplot const
let supply = op1.vdd
let half = supply/2
let edges = 20
let changes = 5
let period = 1.5625n
let worst = 0
let step = 1
let tin = vector(20)
let tout = vector(20)
let tchange = vector(5)

tran 10p 33.5n

* Find when the register output moves
* q4 moves at every change of this sequence. The first 4 ns are skipped
* because the register also moves when it loads code 31 after power-up.
let k = 1
while k <= changes
  let moment = -1
  meas tran moment when v(q4)=$&half cross=$&k td=4n
  if moment <= 0
    echo dcdl_switch found no code change $&k
    quit 1
  end
  let tchange[k - 1] = moment
  let k = k + 1
end

* Compare every rising edge near a change with the steady delays around it
* The steady delay after a change is taken from the last edge before the
* next change, because the first cycle after it is still settling.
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
    let next = 33.5n
    if k < changes - 1
      let next = tchange[k + 1]
    end
    let old = -1
    let new = -1
    let i = 0
    while i < edges
      if tout[i] < moment - 100p
        let old = tout[i] - tin[i]
      end
      if tin[i] > moment + period
        if tout[i] < next - 100p
          let new = tout[i] - tin[i]
        end
      end
      let i = i + 1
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
    if k = 0
      if abs(new - old) < step
        let step = abs(new - old)
      end
    end
    if k = 3
      if abs(new - old) < step
        let step = abs(new - old)
      end
    end

    * Judge the edges in flight and the first cycle after the change
    let i = 0
    while i < edges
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
        end
      end
      let i = i + 1
    end
    let k = k + 1
  end
end

let switch_displacement = worst*1e12
let step_one = step*1e12
echo switch_displacement_ps = $&switch_displacement
echo step_ps = $&step_one
.endc

.end
