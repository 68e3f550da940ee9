* Deserialiser retiming with real samplers

* Supply the blocks separately for their power
Vdd vdd 0 {vdd}
Vdeser vdd_deser 0 {vdd}
Vdiv vdd_divider 0 {vdd}

* Drive the five sampler clocks
Vck0 source0 0 pulse(0 {vdd} 1980.000p 40p 40p 741.25p 1562.5p)
Rck0 source0 dqs0 100
Xwire0 dqs0 0 cparasitic c=10f
Vck45 source45 0 pulse(0 {vdd} 2175.312p 40p 40p 741.25p 1562.5p)
Rck45 source45 dqs45 100
Xwire45 dqs45 0 cparasitic c=10f
Vck90 source90 0 pulse(0 {vdd} 2370.625p 40p 40p 741.25p 1562.5p)
Rck90 source90 dqs90 100
Xwire90 dqs90 0 cparasitic c=10f
Vck180 source180 0 pulse(0 {vdd} 2761.250p 40p 40p 741.25p 1562.5p)
Rck180 source180 dqs180 100
Xwire180 dqs180 0 cparasitic c=10f
Vck270 source270 0 pulse(0 {vdd} 3151.875p 40p 40p 741.25p 1562.5p)
Rck270 source270 dqs270 100
Xwire270 dqs270 0 cparasitic c=10f

* Load the unused phases as the deserialiser loads DQS0 and DQS90
Xdummy45 dqs45 0 cparasitic c=3f
Xdummy180 dqs180 0 cparasitic c=3f
Xdummy270 dqs270 0 cparasitic c=3f

* Drive the shared DQS0 ahead of the pin clocks by the delay-line insertion
* The 600 ps offset stands for a mid-code delay line and the phase buffers.
Vshared shared_source 0 pulse(0 {vdd} 1380.000p 40p 40p 741.25p 1562.5p)
Rshared shared_source shared0 100

* Drive the data and edge inputs from a PRBS7 pattern
* The edge input changes half a UI after the data input, so DQS45 samples mid-bit.
Vdata data_source 0 pwl(
+ 0 0.19 4128.438p 0.19 4168.438p 0.21 4519.062p 0.21 4559.062p 0.19 6472.188p 0.19 6512.188p 0.21
+ 7253.438p 0.21 7293.438p 0.19 8815.938p 0.19 8855.938p 0.21 9206.562p 0.21 9246.562p 0.19 9597.188p 0.19 9637.188p 0.21
+ 9987.812p 0.21 10027.812p 0.19 11159.688p 0.19 11199.688p 0.21 12722.188p 0.21 12762.188p 0.19 13503.438p 0.19 13543.438p 0.21
+ 13894.062p 0.21 13934.062p 0.19 15065.938p 0.19 15105.938p 0.21 15456.562p 0.21 15496.562p 0.19 15847.188p 0.19 15887.188p 0.21
+ 16628.438p 0.21 16668.438p 0.19 17409.688p 0.19 17449.688p 0.21 18581.562p 0.21 18621.562p 0.19 18972.188p 0.19 19012.188p 0.21
+ 19362.812p 0.21 19402.812p 0.19 19753.438p 0.19 19793.438p 0.21 20144.062p 0.21 20184.062p 0.19 20925.312p 0.19 20965.312p 0.21
+ 22878.438p 0.21 22918.438p 0.19 23269.062p 0.19 23309.062p 0.21 23659.688p 0.21 23699.688p 0.19 25222.188p 0.19 25262.188p 0.21
+ 26394.062p 0.21 26434.062p 0.19 27565.938p 0.19 27605.938p 0.21 27956.562p 0.21 27996.562p 0.19 28737.812p 0.19 28777.812p 0.21
+ 29128.438p 0.21 29168.438p 0.19 29909.688p 0.19 29949.688p 0.21 30690.938p 0.21 30730.938p 0.19 31081.562p 0.19 31121.562p 0.21
+ 31862.812p 0.21 31902.812p 0.19 32253.438p 0.19 32293.438p 0.21 32644.062p 0.21 32684.062p 0.19 33034.688p 0.19 33074.688p 0.21
+ 33815.938p 0.21 33855.938p 0.19 34206.562p 0.19 34246.562p 0.21 35769.062p 0.21 35809.062p 0.19 36159.688p 0.19 36199.688p 0.21
+ 36940.938p 0.21 36980.938p 0.19 38112.812p 0.19 38152.812p 0.21 38894.062p 0.21 38934.062p 0.19 39284.688p 0.19 39324.688p 0.21
+ 39675.312p 0.21 39715.312p 0.19 40456.562p 0.19 40496.562p 0.21 40847.188p 0.21 40887.188p 0.19 41237.812p 0.19 41277.812p 0.21
+ 42409.688p 0.21 42449.688p 0.19 42800.312p 0.19 42840.312p 0.21 43972.188p 0.21 44012.188p 0.19 44753.438p 0.19 44793.438p 0.21
+ 45534.688p 0.21 45574.688p 0.19 46315.938p 0.19 46355.938p 0.21 46706.562p 0.21 46746.562p 0.19 47097.188p 0.19 47137.188p 0.21
+ 47487.812p 0.21 47527.812p 0.19 47878.438p 0.19 47918.438p 0.21 48269.062p 0.21 48309.062p 0.19 48659.688p 0.19 48699.688p 0.21
+ 51394.062p 0.21 51434.062p 0.19 53737.812p 0.19 53777.812p 0.21 54128.438p 0.21 54168.438p 0.19 56081.562p 0.19 56121.562p 0.21
+ 56862.812p 0.21 56902.812p 0.19 58425.312p 0.19 58465.312p 0.21 58815.938p 0.21 58855.938p 0.19 59206.562p 0.19 59246.562p 0.21
+ 59597.188p 0.21 59637.188p 0.19 60769.062p 0.19 60809.062p 0.21 )
Rdata data_source dq 50
Vedge edge_source 0 pwl(
+ 0 0.21 2370.625p 0.21 2410.625p 0.19 2761.250p 0.19 2801.250p 0.21 4323.750p 0.21 4363.750p 0.19
+ 4714.375p 0.19 4754.375p 0.21 5495.625p 0.21 5535.625p 0.19 6667.500p 0.19 6707.500p 0.21 7448.750p 0.21 7488.750p 0.19
+ 7839.375p 0.19 7879.375p 0.21 8230.000p 0.21 8270.000p 0.19 9011.250p 0.19 9051.250p 0.21 9401.875p 0.21 9441.875p 0.19
+ 9792.500p 0.19 9832.500p 0.21 10964.375p 0.21 11004.375p 0.19 11355.000p 0.19 11395.000p 0.21 12526.875p 0.21 12566.875p 0.19
+ 13308.125p 0.19 13348.125p 0.21 14089.375p 0.21 14129.375p 0.19 14870.625p 0.19 14910.625p 0.21 15261.250p 0.21 15301.250p 0.19
+ 15651.875p 0.19 15691.875p 0.21 16042.500p 0.21 16082.500p 0.19 16433.125p 0.19 16473.125p 0.21 16823.750p 0.21 16863.750p 0.19
+ 17214.375p 0.19 17254.375p 0.21 19948.750p 0.21 19988.750p 0.19 22292.500p 0.19 22332.500p 0.21 22683.125p 0.21 22723.125p 0.19
+ 24636.250p 0.19 24676.250p 0.21 25417.500p 0.21 25457.500p 0.19 26980.000p 0.19 27020.000p 0.21 27370.625p 0.21 27410.625p 0.19
+ 27761.250p 0.19 27801.250p 0.21 28151.875p 0.21 28191.875p 0.19 29323.750p 0.19 29363.750p 0.21 30886.250p 0.21 30926.250p 0.19
+ 31667.500p 0.19 31707.500p 0.21 32058.125p 0.21 32098.125p 0.19 33230.000p 0.19 33270.000p 0.21 33620.625p 0.21 33660.625p 0.19
+ 34011.250p 0.19 34051.250p 0.21 34792.500p 0.21 34832.500p 0.19 35573.750p 0.19 35613.750p 0.21 36745.625p 0.21 36785.625p 0.19
+ 37136.250p 0.19 37176.250p 0.21 37526.875p 0.21 37566.875p 0.19 37917.500p 0.19 37957.500p 0.21 38308.125p 0.21 38348.125p 0.19
+ 39089.375p 0.19 39129.375p 0.21 41042.500p 0.21 41082.500p 0.19 41433.125p 0.19 41473.125p 0.21 41823.750p 0.21 41863.750p 0.19
+ 43386.250p 0.19 43426.250p 0.21 44558.125p 0.21 44598.125p 0.19 45730.000p 0.19 45770.000p 0.21 46120.625p 0.21 46160.625p 0.19
+ 46901.875p 0.19 46941.875p 0.21 47292.500p 0.21 47332.500p 0.19 48073.750p 0.19 48113.750p 0.21 48855.000p 0.21 48895.000p 0.19
+ 49245.625p 0.19 49285.625p 0.21 50026.875p 0.21 50066.875p 0.19 50417.500p 0.19 50457.500p 0.21 50808.125p 0.21 50848.125p 0.19
+ 51198.750p 0.19 51238.750p 0.21 51980.000p 0.21 52020.000p 0.19 52370.625p 0.19 52410.625p 0.21 53933.125p 0.21 53973.125p 0.19
+ 54323.750p 0.19 54363.750p 0.21 55105.000p 0.21 55145.000p 0.19 56276.875p 0.19 56316.875p 0.21 57058.125p 0.21 57098.125p 0.19
+ 57448.750p 0.19 57488.750p 0.21 57839.375p 0.21 57879.375p 0.19 58620.625p 0.19 58660.625p 0.21 59011.250p 0.21 59051.250p 0.19
+ 59401.875p 0.19 59441.875p 0.21 60573.750p 0.21 60613.750p 0.19 60964.375p 0.19 61004.375p 0.21 )
Redge edge_source edge 50
Vref ref_source 0 0.2
Rref ref_source ref 100

* Hold reset over the first cycle
Vrst rst_source 0 pwl(0 {vdd} 3000.0p {vdd} 3040.0p 0)
Rrst rst_source rst 1k

* Sample
Xs0 dq ref dqs0 d0 d0b vdd 0 sampler
Xs45 edge ref dqs45 e45 e45b vdd 0 sampler
Xs90 dq ref dqs90 d90 d90b vdd 0 sampler
Xs180 dq ref dqs180 d180 d180b vdd 0 sampler
Xs270 dq ref dqs270 d270 d270b vdd 0 sampler

* Deserialise
Xdiv shared0 rst ck160 parity vdd_divider 0 clkdiv
Xdut d0 d90 d180 d270 e45 dqs0 dqs90 parity rst q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 ck320 vdd_deser 0 deser

* Load the outputs with the logic and the other fifteen pins
Xload_q0 q0 0 cparasitic c=3f
Xload_q1 q1 0 cparasitic c=3f
Xload_q2 q2 0 cparasitic c=3f
Xload_q3 q3 0 cparasitic c=3f
Xload_q4 q4 0 cparasitic c=3f
Xload_q5 q5 0 cparasitic c=3f
Xload_q6 q6 0 cparasitic c=3f
Xload_q7 q7 0 cparasitic c=3f
Xload_e0 e0 0 cparasitic c=3f
Xload_e1 e1 0 cparasitic c=3f
Xload_ck320 ck320 0 cparasitic c=3f
Xload_parity parity 0 cparasitic c=45f
Xload_ck160 ck160 0 cparasitic c=50f

.control
* Simulate
tran 5p 62937.5p 0 10p
let half = v(vdd)[0]/2
let t0 = 2.000000e-09
let period = 1.562500e-09
let ui = 3.906250e-10
let cycles = 36
let settled = t0 + 2*period

* Read the sent pattern at each sampling instant
let sent = vector(4*cycles)*0
let sent_edge = vector(cycles)*0
let n = 0
while n lt cycles
  let i = 0
  while i lt 4
    let at = t0 + n*period + i*ui
    meas tran level find v(data_source) at=$&at > /dev/null
    let sent[4*n+i] = level gt 0.2
    let i = i + 1
  end
  let at = t0 + n*period + ui/2
  meas tran level find v(edge_source) at=$&at > /dev/null
  let sent_edge[n] = level gt 0.2
  let n = n + 1
end

* Read every word at the falling edge of ck320
meas tran last_fall when v(ck320)=half fall=LAST > /dev/null
let received = vector(10*cycles)*0
let base = vector(cycles)*0
let count = 0
let more = 1
while more
  let k = count + 1
  meas tran read_time when v(ck320)=half fall=$&k > /dev/null
  let base[count] = floor((read_time - t0)/period)
  meas tran level find v(q0) at=$&read_time > /dev/null
  let received[10*count+0] = level gt half
  meas tran level find v(q1) at=$&read_time > /dev/null
  let received[10*count+1] = level gt half
  meas tran level find v(q2) at=$&read_time > /dev/null
  let received[10*count+2] = level gt half
  meas tran level find v(q3) at=$&read_time > /dev/null
  let received[10*count+3] = level gt half
  meas tran level find v(q4) at=$&read_time > /dev/null
  let received[10*count+4] = level gt half
  meas tran level find v(q5) at=$&read_time > /dev/null
  let received[10*count+5] = level gt half
  meas tran level find v(q6) at=$&read_time > /dev/null
  let received[10*count+6] = level gt half
  meas tran level find v(q7) at=$&read_time > /dev/null
  let received[10*count+7] = level gt half
  meas tran level find v(e0) at=$&read_time > /dev/null
  let received[10*count+8] = level gt half
  meas tran level find v(e1) at=$&read_time > /dev/null
  let received[10*count+9] = level gt half
  let count = count + 1
  if read_time ge last_fall
    let more = 0
  end
end

* Find the latency with the fewest errors
let best_errors = 1e9
let best_words = 0
let best_latency = 0
let latency = 2
while latency lt 8
  let errors = 0
  let words = 0
  let k = 0
  while k lt count
    let m = base[k] - latency
    if m ge 2 and m le cycles - 2
      let bad = 0
      let bad = bad + (received[10*k+0] ne sent[4*m+0])
      let bad = bad + (received[10*k+1] ne sent[4*m+1])
      let bad = bad + (received[10*k+2] ne sent[4*m+2])
      let bad = bad + (received[10*k+3] ne sent[4*m+3])
      let bad = bad + (received[10*k+4] ne sent[4*m+4])
      let bad = bad + (received[10*k+5] ne sent[4*m+5])
      let bad = bad + (received[10*k+6] ne sent[4*m+6])
      let bad = bad + (received[10*k+7] ne sent[4*m+7])
      let bad = bad + (received[10*k+8] ne sent_edge[m])
      let bad = bad + (received[10*k+9] ne sent_edge[m+1])
      let words = words + 1
      if bad gt 0
        let errors = errors + 1
      end
    end
    let k = k + 1
  end
  if errors lt best_errors and words gt 0
    let best_errors = errors
    let best_words = words
    let best_latency = latency
  end
  let latency = latency + 1
end

* Measure setup slack against the next edge and hold margin after the last one
* Setup times are slow-corner figures of the two flop kinds at 10% clock-to-q push-out, rounded up.
let flop_setup = 70e-12
let word_setup = 150e-12
let hold_min = 1
let slack_stage1 = 1
let slack_stage2 = 1
let slack_word = 1
let slack_parity = 1
meas tran first0 when v(xdut.clock0)=half rise=1 > /dev/null
meas tran last0 when v(xdut.clock0)=half rise=LAST > /dev/null
meas tran first90 when v(xdut.clock90)=half rise=1 > /dev/null
meas tran last90 when v(xdut.clock90)=half rise=LAST > /dev/null
let above = v(xdut.in180) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.in180)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first90 and data_time lt last90
    meas tran next_edge when v(xdut.clock90)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock90)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - flop_setup
    if slack lt slack_stage1
      let slack_stage1 = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.in270) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.in270)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first90 and data_time lt last90
    meas tran next_edge when v(xdut.clock90)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock90)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - flop_setup
    if slack lt slack_stage1
      let slack_stage1 = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.in0) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.in0)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - flop_setup
    if slack lt slack_stage2
      let slack_stage2 = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.in45) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.in45)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - flop_setup
    if slack lt slack_stage2
      let slack_stage2 = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.in90) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.in90)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - flop_setup
    if slack lt slack_stage2
      let slack_stage2 = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.retimed180) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.retimed180)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - flop_setup
    if slack lt slack_stage2
      let slack_stage2 = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.retimed270) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.retimed270)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - flop_setup
    if slack lt slack_stage2
      let slack_stage2 = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.second0) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.second0)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - flop_setup
    if slack lt slack_stage2
      let slack_stage2 = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.second45) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.second45)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - flop_setup
    if slack lt slack_stage2
      let slack_stage2 = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.second90) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.second90)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - flop_setup
    if slack lt slack_stage2
      let slack_stage2 = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.first0) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.first0)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - word_setup
    if slack lt slack_word
      let slack_word = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.first45) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.first45)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - word_setup
    if slack lt slack_word
      let slack_word = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.first90) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.first90)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - word_setup
    if slack lt slack_word
      let slack_word = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.first180) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.first180)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - word_setup
    if slack lt slack_word
      let slack_word = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.first270) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.first270)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - word_setup
    if slack lt slack_word
      let slack_word = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.second0) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.second0)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - word_setup
    if slack lt slack_word
      let slack_word = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.second45) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.second45)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - word_setup
    if slack lt slack_word
      let slack_word = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.second90) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.second90)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - word_setup
    if slack lt slack_word
      let slack_word = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.retimed180) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.retimed180)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - word_setup
    if slack lt slack_word
      let slack_word = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.retimed270) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.retimed270)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - word_setup
    if slack lt slack_word
      let slack_word = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.load) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.load)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - word_setup
    if slack lt slack_word
      let slack_word = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.parity_sampled) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.parity_sampled)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - flop_setup
    if slack lt slack_word
      let slack_word = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.load) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.load)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first0 and data_time lt last0
    meas tran next_edge when v(xdut.clock0)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock0)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - flop_setup
    if slack lt slack_word
      let slack_word = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end
let above = v(xdut.parity_in) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(xdut.parity_in)=half cross=$&j > /dev/null
  if data_time gt settled and data_time gt first90 and data_time lt last90
    meas tran next_edge when v(xdut.clock90)=half rise=1 from=$&data_time > /dev/null
    meas tran last_edge when v(xdut.clock90)=half rise=LAST to=$&data_time > /dev/null
    let slack = next_edge - data_time - flop_setup
    if slack lt slack_parity
      let slack_parity = slack
    end
    if data_time - last_edge lt hold_min
      let hold_min = data_time - last_edge
    end
  end
  let j = j + 1
end

* Time the outputs against the nearest rising edge of ck320
meas tran last_rise when v(ck320)=half rise=LAST > /dev/null
let after_min = 1
let after_max = -1
let above = v(q0) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(q0)=half cross=$&j > /dev/null
  let window = data_time - 1e-9
  if window gt 0 and window lt last_rise
    meas tran word_edge when v(ck320)=half rise=1 from=$&window > /dev/null
    let after = data_time - word_edge
    if after lt after_min
      let after_min = after
    end
    if after gt after_max
      let after_max = after
    end
  end
  let j = j + 1
end
let above = v(q1) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(q1)=half cross=$&j > /dev/null
  let window = data_time - 1e-9
  if window gt 0 and window lt last_rise
    meas tran word_edge when v(ck320)=half rise=1 from=$&window > /dev/null
    let after = data_time - word_edge
    if after lt after_min
      let after_min = after
    end
    if after gt after_max
      let after_max = after
    end
  end
  let j = j + 1
end
let above = v(q2) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(q2)=half cross=$&j > /dev/null
  let window = data_time - 1e-9
  if window gt 0 and window lt last_rise
    meas tran word_edge when v(ck320)=half rise=1 from=$&window > /dev/null
    let after = data_time - word_edge
    if after lt after_min
      let after_min = after
    end
    if after gt after_max
      let after_max = after
    end
  end
  let j = j + 1
end
let above = v(q3) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(q3)=half cross=$&j > /dev/null
  let window = data_time - 1e-9
  if window gt 0 and window lt last_rise
    meas tran word_edge when v(ck320)=half rise=1 from=$&window > /dev/null
    let after = data_time - word_edge
    if after lt after_min
      let after_min = after
    end
    if after gt after_max
      let after_max = after
    end
  end
  let j = j + 1
end
let above = v(q4) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(q4)=half cross=$&j > /dev/null
  let window = data_time - 1e-9
  if window gt 0 and window lt last_rise
    meas tran word_edge when v(ck320)=half rise=1 from=$&window > /dev/null
    let after = data_time - word_edge
    if after lt after_min
      let after_min = after
    end
    if after gt after_max
      let after_max = after
    end
  end
  let j = j + 1
end
let above = v(q5) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(q5)=half cross=$&j > /dev/null
  let window = data_time - 1e-9
  if window gt 0 and window lt last_rise
    meas tran word_edge when v(ck320)=half rise=1 from=$&window > /dev/null
    let after = data_time - word_edge
    if after lt after_min
      let after_min = after
    end
    if after gt after_max
      let after_max = after
    end
  end
  let j = j + 1
end
let above = v(q6) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(q6)=half cross=$&j > /dev/null
  let window = data_time - 1e-9
  if window gt 0 and window lt last_rise
    meas tran word_edge when v(ck320)=half rise=1 from=$&window > /dev/null
    let after = data_time - word_edge
    if after lt after_min
      let after_min = after
    end
    if after gt after_max
      let after_max = after
    end
  end
  let j = j + 1
end
let above = v(q7) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(q7)=half cross=$&j > /dev/null
  let window = data_time - 1e-9
  if window gt 0 and window lt last_rise
    meas tran word_edge when v(ck320)=half rise=1 from=$&window > /dev/null
    let after = data_time - word_edge
    if after lt after_min
      let after_min = after
    end
    if after gt after_max
      let after_max = after
    end
  end
  let j = j + 1
end
let above = v(e0) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(e0)=half cross=$&j > /dev/null
  let window = data_time - 1e-9
  if window gt 0 and window lt last_rise
    meas tran word_edge when v(ck320)=half rise=1 from=$&window > /dev/null
    let after = data_time - word_edge
    if after lt after_min
      let after_min = after
    end
    if after gt after_max
      let after_max = after
    end
  end
  let j = j + 1
end
let above = v(e1) gt half
let points = length(above)
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let j = 1
while j le changes
  meas tran data_time when v(e1)=half cross=$&j > /dev/null
  let window = data_time - 1e-9
  if window gt 0 and window lt last_rise
    meas tran word_edge when v(ck320)=half rise=1 from=$&window > /dev/null
    let after = data_time - word_edge
    if after lt after_min
      let after_min = after
    end
    if after gt after_max
      let after_max = after
    end
  end
  let j = j + 1
end

* Time ck320 against the DQS0 clock pin
meas tran word_rise when v(ck320)=half rise=3 > /dev/null
meas tran clock_rise when v(dqs0)=half rise=LAST to=$&word_rise > /dev/null

* Measure the power of each block over the compared words
let from_time = t0 + 4*period
let to_time = t0 + (cycles + 2)*period
meas tran deser_current avg i(vdeser) from=$&from_time to=$&to_time > /dev/null
meas tran divider_current avg i(vdiv) from=$&from_time to=$&to_time > /dev/null

* Refuse a run that compared too few words
if best_words lt 10
  echo deser bench compared too few words
  quit 1
end

* Report
let slack_min = slack_stage1
if slack_stage2 lt slack_min
  let slack_min = slack_stage2
end
if slack_word lt slack_min
  let slack_min = slack_word
end
if slack_parity lt slack_min
  let slack_min = slack_parity
end
let figure = slack_min*1e12
echo slack_min_ps = $&figure
let figure = slack_stage1*1e12
echo slack_stage1_ps = $&figure
let figure = slack_stage2*1e12
echo slack_stage2_ps = $&figure
let figure = slack_word*1e12
echo slack_word_ps = $&figure
let figure = slack_parity*1e12
echo slack_parity_ps = $&figure
let figure = hold_min*1e12
echo hold_min_ps = $&figure
echo errors = $&best_errors
echo words = $&best_words
let figure = best_latency - 1
echo latency_cycles = $&figure
let figure = after_min*1e12
echo q_after_ck320_min_ps = $&figure
let figure = after_max*1e12
echo q_after_ck320_max_ps = $&figure
let figure = (word_rise - clock_rise)*1e12
echo ck0_to_ck320_ps = $&figure
let figure = -deser_current*v(vdd)[0]*1e6
echo power_uw = $&figure
let figure = -divider_current*v(vdd)[0]*1e6
echo clkdiv_power_uw = $&figure
.endc

.end
