* DQS45 line weights
.include spice/dqs45.spice
.include bench/dqs45_fixture.spice

* Start from rest
* The run starts from rest (uic) with i high, and every edge is taken on the first rise of i. An
* operating point charges the plates of the nodes that rest high beyond a running clock's level
* (0.99 against 0.64 V at slow), and that rise then read code 63 3.5 ps early on the line and 8.3 ps
* on the replica at slow. From rest the plates charge as in a running clock, for 400 ps before i
* first falls, in place of the fixture's 100 ps.
.param start=400p

* Check codes
* The dqs45_table bench checks the table at codes 31 and 42, and the model's own run at 31 alone.
.param checks=2

* Copies of the drawn lines at fixed codes
* Each copy has the block's loads on i, on its code nets and on its three line outputs, so its
* delays from i differ from the block's only by the code. One transient runs every copy.
.subckt dqs45_weight_lines phase vdd vss code=0
Rphase phase i 100
Xwire_i i vss cparasitic c=5f ; phase wire as in the block
Xpin_i i vdd vss dqs45_dummy_stage ; fixed-path stage input, the third load on i
Vbit0 bit0 vss {vdd*(floor(code/1)-2*floor(code/2))}
Vbit1 bit1 vss {vdd*(floor(code/2)-2*floor(code/4))}
Vbit2 bit2 vss {vdd*(floor(code/4)-2*floor(code/8))}
Vbit3 bit3 vss {vdd*(floor(code/8)-2*floor(code/16))}
Vbit4 bit4 vss {vdd*(floor(code/16)-2*floor(code/32))}
Vbit5 bit5 vss {vdd*(floor(code/32)-2*floor(code/64))}
Rbit0 bit0 ccw0 1k
Rbit1 bit1 ccw1 1k
Rbit2 bit2 ccw2 1k
Rbit3 bit3 ccw3 1k
Rbit4 bit4 ccw4 1k
Rbit5 bit5 ccw5 1k
Xcode0a ccw0 code0b vdd vss dqs45_invs
Xcode0b code0b c0 vdd vss dqs45_inv1
Xcode1a ccw1 code1b vdd vss dqs45_invs
Xcode1b code1b c1 vdd vss dqs45_inv1
Xcode2a ccw2 code2b vdd vss dqs45_invs
Xcode2b code2b c2 vdd vss dqs45_inv1
Xcode3a ccw3 code3b vdd vss dqs45_invs
Xcode3b code3b c3 vdd vss dqs45_inv1
Xcode4a ccw4 code4b vdd vss dqs45_invs
Xcode4b code4b c4 vdd vss dqs45_inv1
Xcode5a ccw5 code5b vdd vss dqs45_invs
Xcode5b code5b c5 vdd vss dqs45_inv1
Xlines i c0 c1 c2 c3 c4 c5 line45 replica1 replica2 vdd vss dqs45_lines
Xload45 line45 vdd vss dqs45_dummy_stage
Xout45 line45 vdd vss dqs45_dummy_buffer ; first two stages of the phase buffer
Xload_r1 replica1 vdd vss dqs45_dummy_buffer
Xload_r2 replica2 vdd vss dqs45_dummy_stage
Xfront_r replica2 vdd vss dqs45_dummy_buffer ; arbiter front end
.ends

Xw1 phase_i vdd 0 dqs45_weight_lines code=1
Xw2 phase_i vdd 0 dqs45_weight_lines code=2
Xw3 phase_i vdd 0 dqs45_weight_lines code=4
Xw4 phase_i vdd 0 dqs45_weight_lines code=8
Xw5 phase_i vdd 0 dqs45_weight_lines code=16
Xw6 phase_i vdd 0 dqs45_weight_lines code=32
Xw7 phase_i vdd 0 dqs45_weight_lines code=63
Xw8 phase_i vdd 0 dqs45_weight_lines code=31
.if (checks > 1)
Xw9 phase_i vdd 0 dqs45_weight_lines code=42
.endif

* KLU is faster on the copies' large matrix
.option klu
.csparam checks={checks}

.control
set cells = ( xw1 xw2 xw3 xw4 xw5 xw6 xw7 xw8 )
if checks > 1
  set cells = ( $cells xw9 )
end
save v(xdqs45.request_r) v(xdqs45.request_q) v(xdqs45.line45) v(xdqs45.replica2) v(i) v(dqs0) v(dqs45)
foreach cell $cells
  save v({$cell}.i) v({$cell}.line45) v({$cell}.replica2)
end

* Run the block at code 0 beside the copies
* The block serves as the copy of code 0. Its code sources take code 0 by alter, and their
* pulses start after the run.
setplot const
compose codes values 1 2 4 8 16 32 63 31 42
foreach source vccw0 vccw1 vccw2 vccw3 vccw4 vccw5
  alter $source pulse = [ 0 0 1u $&code_edge $&code_edge 1u 2u ]
end

* End the run one edge after its latest edge
* The last edges are the replica of code 63 and the block's reference request, which rise 600 to
* 1,100 ps after the first rise of i, and 450 ps after that rise both have ended the fall that the
* first fall of i sent. The run pauses when both have passed 80 % of vdd and goes on for 50 ps.
let late_from = first_rise + 450p
stop when time gt $&late_from when v(xw7.replica2) gt $&high_level when v(xdqs45.request_q) gt $&high_level
tran $&weights_step $&weights_stop uic
let paused = time[length(time) - 1]
if paused < weights_stop - 1p
  delete all
  let tail = paused + 50p
  stop when time gt $&tail
  resume
end
let run_end = time[length(time) - 1]

* Take the block's lead, replica gap and line delays at code 0
let edge0 = -1
let edge45 = -1
let request_r = -1
let request_q = -1
let edge_i = -1
let edge_line = -1
let edge_replica = -1
meas tran edge0 when v(dqs0)=$&halfvdd rise=1 td=$&first_rise > /dev/null
meas tran edge45 when v(dqs45)=$&halfvdd rise=1 td=$&first_rise > /dev/null
meas tran request_r when v(xdqs45.request_r)=$&halfvdd rise=1 td=$&first_rise > /dev/null
meas tran request_q when v(xdqs45.request_q)=$&halfvdd rise=1 td=$&first_rise > /dev/null
meas tran edge_i when v(i)=$&halfvdd rise=1 td=$&first_rise > /dev/null
meas tran edge_line when v(xdqs45.line45)=$&halfvdd rise=1 td=$&first_rise > /dev/null
meas tran edge_replica when v(xdqs45.replica2)=$&halfvdd rise=1 td=$&first_rise > /dev/null
if edge0 < first_rise or edge45 < first_rise or request_r < first_rise or request_q < first_rise
  echo line weights: an edge of the block is missing
  quit 1
end
if edge_i < first_rise or edge_line < edge_i or edge_replica < edge_line
  echo line weights: a line edge of the block is missing
  quit 1
end
let lead0 = (edge45 - edge0) * 1e12
let gap0 = (request_r - request_q) * 1e12
let line0 = (edge_line - edge_i) * 1e12
let replica0 = (edge_replica - edge_i) * 1e12
let latest = request_q
if request_r > latest
  let latest = request_r
end
shell rm -f dqs45_weights.txt
echo 0 $&lead0 $&gap0 >> dqs45_weights.txt

* Time each copy's lines from its own i
let copy = 0
foreach cell $cells
  let edge_i = -1
  let edge_line = -1
  let edge_replica = -1
  meas tran edge_i when v({$cell}.i)=$&halfvdd rise=1 td=$&first_rise > /dev/null
  meas tran edge_line when v({$cell}.line45)=$&halfvdd rise=1 td=$&first_rise > /dev/null
  meas tran edge_replica when v({$cell}.replica2)=$&halfvdd rise=1 td=$&first_rise > /dev/null
  if edge_i < first_rise or edge_line < edge_i or edge_replica < edge_line
    echo line weights: an edge of copy $cell is missing
    quit 1
  end
  if edge_replica > latest
    let latest = edge_replica
  end
  let code = codes[copy]
  let lead_ps = lead0 + (edge_line - edge_i) * 1e12 - line0
  let gap_ps = gap0 + (edge_replica - edge_i) * 1e12 - replica0
  echo $&code $&lead_ps $&gap_ps >> dqs45_weights.txt
  let copy = copy + 1
end

* Report
* The run must outlast its latest edge by one 20-80 % edge of the line.
let margin_ps = (run_end - latest) * 1e12
if margin_ps < 50
  echo line weights: the run ends $&margin_ps ps after its latest edge
  quit 1
end
let lead0_ps = lead0
let gap0_ps = gap0
let end_margin_ps = margin_ps
print lead0_ps
print gap0_ps
print end_margin_ps
.endc
.end
