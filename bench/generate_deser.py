"""Deserialiser bench generator"""

from pathlib import Path

# Control section
flop_setup = 160
word_setup = 200
groups = [
    ("stage1", "clock90", flop_setup, ["in180", "in270"]),
    ("stage2", "clock0", flop_setup, ["in0", "in45", "in90", "retimed180", "retimed270", "second0", "second45", "second90"]),
    ("word", "clock0", word_setup, ["first0", "first45", "first90", "first180", "first270", "second0", "second45", "second90", "retimed180", "retimed270", "load"]),
    ("word", "clock0", flop_setup, ["parity_sampled", "load"]),
    ("parity", "clock90", flop_setup, ["parity_in"]),
]
c = []
w = c.append
w(".control")
w("* Simulate")
w("tran 5p @STOP@ 0 10p")
w("let half = v(vdd)[0]/2")
w("let t0 = @T0@")
w("let period = @PERIOD@")
w("let ui = @UI@")
w("let cycles = @CYCLES@")
w("let settled = t0 + 2*period")
w("")
w("* Read the sent pattern at each sampling instant")
w("let sent = vector(4*cycles)*0")
w("let sent_edge = vector(cycles)*0")
w("let n = 0")
w("while n lt cycles")
w("  let i = 0")
w("  while i lt 4")
w("    let at = t0 + n*period + i*ui")
w("    meas tran level find v(data_source) at=$&at > /dev/null")
w("    let sent[4*n+i] = level gt 0.2")
w("    let i = i + 1")
w("  end")
w("  let at = t0 + n*period + ui/2")
w("  meas tran level find v(edge_source) at=$&at > /dev/null")
w("  let sent_edge[n] = level gt 0.2")
w("  let n = n + 1")
w("end")
w("")
w("* Read every word at the falling edge of ck320")
w("meas tran last_fall when v(ck320)=half fall=LAST > /dev/null")
w("let received = vector(10*cycles)*0")
w("let base = vector(cycles)*0")
w("let count = 0")
w("let more = 1")
w("while more")
w("  let k = count + 1")
w("  meas tran read_time when v(ck320)=half fall=$&k > /dev/null")
w("  let base[count] = floor((read_time - t0)/period)")
for i, name in enumerate(["q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "e0", "e1"]):
    w(f"  meas tran level find v({name}) at=$&read_time > /dev/null")
    w(f"  let received[10*count+{i}] = level gt half")
w("  let count = count + 1")
w("  if read_time ge last_fall")
w("    let more = 0")
w("  end")
w("end")
w("")
w("* Find the latency with the fewest errors")
w("let best_errors = 1e9")
w("let best_words = 0")
w("let best_latency = 0")
w("let latency = 2")
w("while latency lt 8")
w("  let errors = 0")
w("  let words = 0")
w("  let k = 0")
w("  while k lt count")
w("    let m = base[k] - latency")
w("    if m ge 2 and m le cycles - 2")
w("      let bad = 0")
for i in range(8):
    w(f"      let bad = bad + (received[10*k+{i}] ne sent[4*m+{i}])")
w("      let bad = bad + (received[10*k+8] ne sent_edge[m])")
w("      let bad = bad + (received[10*k+9] ne sent_edge[m+1])")
w("      let words = words + 1")
w("      if bad gt 0")
w("        let errors = errors + 1")
w("      end")
w("    end")
w("    let k = k + 1")
w("  end")
w("  if errors lt best_errors and words gt 0")
w("    let best_errors = errors")
w("    let best_words = words")
w("    let best_latency = latency")
w("  end")
w("  let latency = latency + 1")
w("end")
w("")
w("* Measure setup slack against the next edge and hold margin after the last one")
w("* Setup times are slow-corner figures of the two flop kinds at 10% clock-to-q push-out, rounded up.")
w(f"let flop_setup = {flop_setup}e-12")
w(f"let word_setup = {word_setup}e-12")
w("let hold_min = 1")
for stage in ("stage1", "stage2", "word", "parity"):
    w(f"let slack_{stage} = 1")
w("meas tran first0 when v(xdut.clock0)=half rise=1 > /dev/null")
w("meas tran last0 when v(xdut.clock0)=half rise=LAST > /dev/null")
w("meas tran first90 when v(xdut.clock90)=half rise=1 > /dev/null")
w("meas tran last90 when v(xdut.clock90)=half rise=LAST > /dev/null")
for stage, clock, setup, nets in groups:
    suffix = clock[5:]
    setup_name = "word_setup" if setup == word_setup else "flop_setup"
    for net in nets:
        w(f"let above = v(xdut.{net}) gt half")
        w("let points = length(above)")
        w("let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)")
        w("let j = 1")
        w("while j le changes")
        w(f"  meas tran data_time when v(xdut.{net})=half cross=$&j > /dev/null")
        w(f"  if data_time gt settled and data_time gt first{suffix} and data_time lt last{suffix}")
        w(f"    meas tran next_edge when v(xdut.{clock})=half rise=1 from=$&data_time > /dev/null")
        w(f"    meas tran last_edge when v(xdut.{clock})=half rise=LAST to=$&data_time > /dev/null")
        w(f"    let slack = next_edge - data_time - {setup_name}")
        w(f"    if slack lt slack_{stage}")
        w(f"      let slack_{stage} = slack")
        w("    end")
        w("    if data_time - last_edge lt hold_min")
        w("      let hold_min = data_time - last_edge")
        w("    end")
        w("  end")
        w("  let j = j + 1")
        w("end")
w("")
w("* Time the outputs against the nearest rising edge of ck320")
w("meas tran last_rise when v(ck320)=half rise=LAST > /dev/null")
w("let after_min = 1")
w("let after_max = -1")
for name in ["q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "e0", "e1"]:
    w(f"let above = v({name}) gt half")
    w("let points = length(above)")
    w("let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)")
    w("let j = 1")
    w("while j le changes")
    w(f"  meas tran data_time when v({name})=half cross=$&j > /dev/null")
    w("  let window = data_time - 1e-9")
    w("  if window gt 0 and window lt last_rise")
    w("    meas tran word_edge when v(ck320)=half rise=1 from=$&window > /dev/null")
    w("    let after = data_time - word_edge")
    w("    if after lt after_min")
    w("      let after_min = after")
    w("    end")
    w("    if after gt after_max")
    w("      let after_max = after")
    w("    end")
    w("  end")
    w("  let j = j + 1")
    w("end")
w("")
w("* Time ck320 against the DQS0 clock pin")
w("meas tran word_rise when v(ck320)=half rise=3 > /dev/null")
w("meas tran clock_rise when v(dqs0)=half rise=LAST to=$&word_rise > /dev/null")
w("")
w("* Measure the power of each block over the compared words")
w("let from_time = t0 + 4*period")
w("let to_time = t0 + (cycles + 2)*period")
w("meas tran deser_current avg i(vdeser) from=$&from_time to=$&to_time > /dev/null")
w("meas tran divider_current avg i(vdiv) from=$&from_time to=$&to_time > /dev/null")
w("")
w("* Refuse a run that compared too few words")
w("if best_words lt 10")
w("  echo deser bench compared too few words")
w("  quit 1")
w("end")
w("")
w("* Report")
w("let slack_min = slack_stage1")
for stage in ("stage2", "word", "parity"):
    w(f"if slack_{stage} lt slack_min")
    w(f"  let slack_min = slack_{stage}")
    w("end")
w("let figure = slack_min*1e12")
w("echo slack_min_ps = $&figure")
for stage in ("stage1", "stage2", "word", "parity"):
    w(f"let figure = slack_{stage}*1e12")
    w(f"echo slack_{stage}_ps = $&figure")
w("let figure = hold_min*1e12")
w("echo hold_min_ps = $&figure")
w("echo errors = $&best_errors")
w("echo words = $&best_words")
w("let figure = best_latency - 1")
w("echo latency_cycles = $&figure")
w("let figure = after_min*1e12")
w("echo q_after_ck320_min_ps = $&figure")
w("let figure = after_max*1e12")
w("echo q_after_ck320_max_ps = $&figure")
w("let figure = (word_rise - clock_rise)*1e12")
w("echo ck0_to_ck320_ps = $&figure")
w("let figure = -deser_current*v(vdd)[0]*1e6")
w("echo power_uw = $&figure")
w("let figure = -divider_current*v(vdd)[0]*1e6")
w("echo clkdiv_power_uw = $&figure")
w(".endc")
control_text = "\n".join(c) + "\n"

# Netlist
period = 1562.5
ui = period / 4
t0 = 2000.0
cycles = 24
shared_lead = 1000.0
phases = {"0": 0.0, "45": ui / 2, "90": ui, "180": 2 * ui, "270": 3 * ui}

def prbs7(n, state=0x7F):
    out = []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out

data = prbs7(4 * cycles + 8)
edge = prbs7(4 * cycles + 8, state=0x35)

def ramps(name, node, bits, first_boundary):
    level = lambda b: 0.21 if b else 0.19
    terms = []
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            t = first_boundary + i * ui
            sign = "+" if bits[i] else "-"
            terms.append(f"{sign} 0.02*min(1, max(0, (time - {t - 20:.3f}p)/40p))")
    lines = [f"B{name} {node} 0 v = {level(bits[0]):.2f}"]
    for i in range(0, len(terms), 4):
        lines.append("+ " + " ".join(terms[i:i + 4]))
    return "\n".join(lines)

stop = t0 + (cycles + 3) * period
out = []
w = out.append
w("* Deserialiser retiming with real samplers")
w("* Generated by bench/generate_deser.py, so edit that script and run it again.")
w("")
w("* Find the operating point by source stepping")
w("* Gmin stepping fails on this deck at tt after about 2,300 Newton iterations, and source stepping")
w("* then finds the point, so the deck goes straight to source stepping.")
w(".option gminsteps=0")
w("")
w("* Supply the blocks separately for their power")
w("Vdd vdd 0 {vdd}")
w("Vdeser vdd_deser 0 {vdd}")
w("Vdiv vdd_divider 0 {vdd}")
w("")
def clock(name, node, delay):
    phase = f"(time - {delay:.3f}p - {period}p*floor((time - {delay:.3f}p)/{period}p))"
    rise = f"{phase}/40p"
    fall = f"({period / 2 + 40:.2f}p - {phase})/40p"
    return f"B{name} {node} 0 v = (time < {delay:.3f}p) ? 0 : {{vdd}}*max(0, min(min(1, {rise}), {fall}))"

w("* Drive the five sampler clocks")
w("* Each clock is the trapezoid of a pulse source with 40 ps edges, written as a B source, because")
w("* every corner of a pulse or PWL source is a breakpoint that restarts the step small. With these")
w("* clocks and the data below as B sources, the run took 4,434 timepoints at tt against 5,958.")
for name, phase in phases.items():
    delay = t0 + phase - 20
    w(clock(f"ck{name}", f"source{name}", delay))
    w(f"Rck{name} source{name} dqs{name} 100")
    w(f"Xwire{name} dqs{name} 0 cparasitic c=10f")
w("")
w("* Load the unused phases as the deserialiser loads DQS0 and DQS90")
for name in ("45", "180", "270"):
    w(f"Xdummy{name} dqs{name} 0 cparasitic c=3f")
w("")
w("* Drive the shared DQS90 ahead of the pin's DQS90 by the delay-line insertion")
w("* The 1000 ps lead stands for a delay line near mid code at tt (1.06 ns at code 32). The divider")
w("* hangs on DQS90, as in the strobe path. The word_timing bench times the parity on the real lines")
w("* at DCW 0 and 63 at every corner.")
w(clock("shared", "shared_source", t0 + phases["90"] - shared_lead - 20))
w("Rshared shared_source shared90 100")
w("")
w("* Drive the data and edge inputs from a PRBS7 pattern")
w("* The edge input changes half a UI after the data input, so DQS45 samples mid-bit.")
w("* Both are sums of 40 ps ramps, as the clocks are B sources.")
w(ramps("data", "data_source", data, t0 - ui / 2))
w("Rdata data_source dq 50")
w("Xdq_pad dq 0 cparasitic c=150f ; the pad, as in the sampler bench")
w(ramps("edge", "edge_source", edge, t0 - ui / 2 + ui / 2))
w("Redge edge_source edge 50")
w("* VREF holds the samplers' kickback on the ladder's capacitor, as in the slice")
w("Vref ref_source 0 0.2")
w("Rref ref_source ref 100")
w("Xref_hold ref 0 cap_cmim w=40u l=40u ; the ladder's capacitor")
w("")
w("* Hold reset over the first cycle")
w(f"Vrst rst_source 0 pwl(0 {{vdd}} {t0 + 1000:.1f}p {{vdd}} {t0 + 1040:.1f}p 0)")
w("Rrst rst_source rst 1k")
w("")
w("* Sample")
w("Xs0 dq ref dqs0 d0 d0b vdd 0 sampler")
w("Xs45 edge ref dqs45 e45 e45b vdd 0 sampler")
w("Xs90 dq ref dqs90 d90 d90b vdd 0 sampler")
w("Xs180 dq ref dqs180 d180 d180b vdd 0 sampler")
w("Xs270 dq ref dqs270 d270 d270b vdd 0 sampler")
w("")
w("* Deserialise")
w("Xdiv shared90 rst ck160 parity vdd_divider 0 clkdiv")
w("Xdut d0 d90 d180 d270 e45 dqs0 dqs90 parity rst q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 ck320 skip vdd_deser 0 deser")
w("")
w("* Load the outputs with the logic and the other fifteen pins")
for name in ("q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "e0", "e1", "ck320"):
    w(f"Xload_{name} {name} 0 cparasitic c=3f")
w("Xload_parity parity 0 cparasitic c=45f")
w("Xload_ck160 ck160 0 cparasitic c=50f")
w("")
w("* Load skip with the code register's clock gate")
w("* The gate is 0.5 um NMOS and 3 um PMOS at L = 0.13 um, about 1 fF and 6.8 fF of oxide")
w("* capacitance at the kit's tt oxide thickness.")
w("Xload_skip skip 0 cparasitic c=7.8f")
w("")
control = control_text
control = control.replace("@T0@", f"{t0 * 1e-12:.6e}").replace("@PERIOD@", f"{period * 1e-12:.6e}")
control = control.replace("@UI@", f"{ui * 1e-12:.6e}").replace("@CYCLES@", str(cycles))
control = control.replace("@STOP@", f"{stop:.1f}p")
w(control)
w(".end")
Path(__file__).with_name("deser.sp").write_text("\n".join(out) + "\n")
