#!/usr/bin/env tclsh
# Lane bench

package require Tcl 8.6

set mode [lindex $argv 0]
if {$mode ni {long short model}} {
    puts stderr "usage: tclsh scripts/lane.tcl long|short|model"
    exit 2
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDQ SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "lane: $name is not set; run this through signoff"
        exit 2
    }
}

set root [pwd]
set env(PYTHONPATH) [join [concat [list $root] [expr {[info exists env(PYTHONPATH)] ? [list $env(PYTHONPATH)] : {}}]] :]
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set vddq $env(SIGNOFF_VDDQ)
set route [expr {$mode eq "model" ? "long" : $mode}]

# Lane settings
set ui 390.625e-12
set period [expr {4 * $ui}]
set skew_ui 0.3

# Start-up ends 3.2 ns after the VREF fast-settle release. The bits after it and the run's 2 ns
# tail span 50.9 ns, which holds at least 16 word clocks (128 bits) at every corner.
set startup_bits 28
set lane_bits 153
set min_bits 128

set prbs_seed 0x7f
set aggressor_seed 0x35
set supplies {vdd_tx 1 vddq_tx 1 vdd_rx 1 vddq_rx 1 vdd_strobe 0.0625 vddq_strobe 0.0625}

# Aggressor phase from the victim's launch, the worst of the sweep in the aggressor record
set aggressor_phase 0.25

# Largest time step: the time-step study keeps every clock and DQ crossing within 1 % of a UI
# of a 1 ps run
set max_step 10e-12

# Studies outside sign-off (studies/lane.toml)
# LANE_CODES "CCW DCW" skips the model and the training, and such a run stops after the
# transistor deck with no lane figure.
if {[info exists env(LANE_AGGRESSOR_PHASE)]} {
    set aggressor_phase $env(LANE_AGGRESSOR_PHASE)
}
if {[info exists env(LANE_BITS)]} {
    set lane_bits $env(LANE_BITS)
    set min_bits [expr {$lane_bits - $startup_bits - 24}]
}
if {[info exists env(LANE_MAX_STEP)]} {
    set max_step $env(LANE_MAX_STEP)
}
set study_codes [expr {[info exists env(LANE_CODES)] ? $env(LANE_CODES) : {}}]

# LANE_SKEW_UI sets the DQ-to-strobe skew, so a hop study can put the eye centre at its codes
if {[info exists env(LANE_SKEW_UI)]} {
    if {![string is double -strict $env(LANE_SKEW_UI)] || abs($env(LANE_SKEW_UI)) >= 1} {
        puts stderr "lane: LANE_SKEW_UI must be a skew within one UI, not '$env(LANE_SKEW_UI)'"
        exit 2
    }
    set skew_ui $env(LANE_SKEW_UI)
}

# LANE_DCW_STEP moves DCW from the code of LANE_CODES to this code, through the kit's flops on
# ck160, at the first ck160 rising edge after LANE_DCW_STEP_AT (seconds), where their D inputs
# change (make hop-latency)
set step_code [expr {[info exists env(LANE_DCW_STEP)] ? $env(LANE_DCW_STEP) : {}}]
set step_at {}
if {$step_code ne {}} {
    if {![string is digit -strict $step_code] || $step_code > 63} {
        puts stderr "lane: LANE_DCW_STEP must be a code from 0 to 63, not '$step_code'"
        exit 2
    }
    if {$study_codes eq {}} {
        puts stderr "lane: LANE_DCW_STEP needs LANE_CODES for the first code"
        exit 2
    }
    if {![info exists env(LANE_DCW_STEP_AT)] || ![string is double -strict $env(LANE_DCW_STEP_AT)]} {
        puts stderr "lane: LANE_DCW_STEP needs LANE_DCW_STEP_AT, the time in seconds at which D changes"
        exit 2
    }
    set step_at $env(LANE_DCW_STEP_AT)
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "lane: LANE_DCW_STEP needs PDK_ROOT for the kit's standard cells"
        exit 2
    }
    set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $cells]} {
        puts stderr "lane: cannot read the kit's standard cells at $cells"
        exit 2
    }
}

# LANE_MISMATCH_SEED runs the transistor lane with the kit's mismatch at that seed, on codes that
# the logic found on the nominal model
set mismatch_seed [expr {[info exists env(LANE_MISMATCH_SEED)] ? $env(LANE_MISMATCH_SEED) : {}}]
if {$mismatch_seed ne {} && ![string is digit -strict $mismatch_seed]} {
    puts stderr "lane: LANE_MISMATCH_SEED must be a whole number, not '$mismatch_seed'"
    exit 2
}

# LANE_STRENGTH weak runs the transmitters, the model and the training on the weak code
set strength [expr {[info exists env(LANE_STRENGTH)] ? $env(LANE_STRENGTH) : "strong"}]
if {$strength ni {strong weak}} {
    puts stderr "lane: LANE_STRENGTH must be strong or weak, not '$strength'"
    exit 2
}
set strong [expr {$strength eq "strong"}]

# Supply ramp, first launch edge of the strobe clocks, reset release
set ramp 300e-12
set launch 1.0e-9
set reset_release 2.5e-9

# The logic releases the VREF ladder's fast-settle path on its first 160 MHz edge after reset
set settle_release [expr {$reset_release + 6.25e-9}]

source [file join [file dirname [info script]] spice_log.tcl]

proc log {text} {
    puts stderr "lane: $text"
    flush stderr
}

# Run one ngspice deck and fail on any error in its log
# Every run's transient timepoints add up in bench_timepoints, the bench's cost in counts.
set bench_timepoints 0
proc ngspice {deck} {
    set logfile [file rootname $deck].log
    set folder [file dirname $deck]
    set start [clock milliseconds]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] >& $logfile} result]
    cd $here
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set handle [open $logfile]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|unable to open} $line]} {
            error "ngspice failed in [file tail $deck]: [string trim $line] (see $logfile)"
        }
    }
    if {$status} {
        error "ngspice exited with an error on [file tail $deck]: $result (see $logfile)"
    }
    if {[catch {transient_timepoints $text} timepoints]} {
        error "[file tail $deck]: $timepoints (see $logfile)"
    }
    incr ::bench_timepoints $timepoints
    return [list $text $seconds $timepoints]
}

# Collect name = number lines of a log
proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict set found $name $value
            }
        }
    }
    return $found
}

# Write a block bench as a deck of this corner
# Relative includes are made absolute, because the deck runs in its own folder.
proc block_deck {name {overrides {}} {folder {}} {header {}}} {
    global root work env
    if {$folder eq {}} {
        set folder [file join $work $name]
    }
    if {$header eq {}} {
        set header $env(SIGNOFF_HEADER)
    }
    file mkdir $folder
    set handle [open [file join $root bench $name.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set deck [file join $folder $name.sp]
    set out [open $deck w]
    puts $out "[lindex $lines 0] at $env(SIGNOFF_CORNER)"
    puts $out ".include $header"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        if {[regexp -nocase {^\s*\.endc\s*$} $line]} {
            puts $out "rusage tranpoints"
        }
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=} $line -> parameter] && [dict exists $overrides $parameter]} {
            set line ".param $parameter=[dict get $overrides $parameter]"
        }
        puts $out $line
    }
    puts $out ".end"
    close $out
    return $deck
}

# Run a block bench of this corner in this bench's own folder and read its figures
proc block_run {name {overrides {}} {folder {}} {header {}}} {
    set deck [block_deck $name $overrides $folder $header]
    set before [cpu_seconds]
    lassign [ngspice $deck] text seconds
    log [format "%s bench in %s: %.1f s, %.1f CPU s" $name [file tail [file dirname $deck]] $seconds \
        [expr {[cpu_seconds] - $before}]]
    return [figures $text]
}

# Header of this corner with the kit's mismatch sections and a fixed seed
proc mismatch_header {path seed} {
    global env
    set handle [open $env(SIGNOFF_HEADER)]
    set lines [split [read $handle] \n]
    close $handle
    set out [open $path w]
    set switched 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.option\s+seed\s*=} $line]} continue
        if {[regexp -nocase {^(\s*\.lib\s+\S+\s+(mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$} $line -> section kind]} {
            set line "${section}_mismatch"
            if {[string equal -nocase $kind mos]} {
                incr switched
            }
        }
        puts $out $line
    }
    puts $out ".option seed=$seed"
    close $out
    if {$switched == 0} {
        error "the corner header $env(SIGNOFF_HEADER) names no MOS section to switch to mismatch"
    }
    return $path
}

proc require {table name} {
    if {![dict exists $table $name]} {
        error "figure $name is missing"
    }
    return [dict get $table $name]
}

# Run a Python module; figures come from its standard output only
proc python {args} {
    set status [catch {exec python3 -m {*}$args 2>@ stderr} result]
    if {$status} {
        error "python3 -m [lindex $args 0] failed: $result"
    }
    return $result
}

# PRBS7, x^7 + x^6 + 1
proc prbs7 {seed count} {
    set state [expr {$seed & 0x7f}]
    if {$state == 0} {
        error "PRBS7 seed must not be zero"
    }
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# Piecewise-linear expression of a bit list for a B source
# A B source sets no breakpoints at its corners, where a pwl source would cut the time step
# to a tenth of the gap to its next corner at every edge. Its pwl function extrapolates the
# last segment, so the list ends on a flat point one second on.
proc pwl {times values high edge} {
    set points [list 0 [expr {[lindex $values 0] ? $high : 0}]]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$value != $previous} {
            set level0 [expr {$previous ? $high : 0}]
            set level1 [expr {$value ? $high : 0}]
            lappend points [format %.6e $time] $level0 [format %.6e [expr {$time + $edge}]] $level1
            set previous $value
        }
    }
    lappend points 1 [lindex $points end]
    set lines {}
    for {set n 0} {$n < [llength $points]} {incr n 8} {
        lappend lines [join [lrange $points $n [expr {$n + 7}]] {, }]
    }
    return "v = pwl(time, [join $lines ",\n+ "])"
}

# Clock expression for a B source: a square wave of tanh shape, low until a quarter period
# before its first rising mid-point
# Its 20-80 % edge matches that of a linear ramp of the given edge, and it sets no breakpoints.
proc clock_wave {first period edge high} {
    set sharpness [format %.4g [expr {log(4.0) * $period / (2 * acos(-1) * 0.6 * $edge)}]]
    set gate [format %.6e [expr {$first - $period / 4}]]
    return [format "v = time > %s ? %s/2*(1+tanh(%s*sin(2*pi*(time-%.6e)/%.6e))) : 0" \
        $gate $high $sharpness $first $period]
}

# Whole lane deck
# Every source ramps from zero with its supply and the run starts with uic, because a deck
# of this size does not reliably find a DC operating point. VREF starts at its settled
# level, since its ladder and capacitor take about 10 ns to charge, and the ladder's fast-settle
# path holds it there while the supplies and the first sampler decisions kick it.
# The clocks, data and aggressor are B sources, which set no breakpoints: with pulse and pwl
# sources about a third of the lane's timepoints were steps under 3 ps after their corners.
proc lane_deck {name bits ccw dcw tstop waves} {
    global root work env route ui period skew_ui launch reset_release strong aggressor_seed \
        aggressor_phase ramp max_step settle_release mismatch_seed step_code step_at cells
    set folder [file join $work $name]
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set header $env(SIGNOFF_HEADER)
    if {$mismatch_seed ne {}} {
        set header [mismatch_header [file join $folder header.spice] $mismatch_seed]
    }
    set out [open $deck w]
    puts $out "* Lane $route at $env(SIGNOFF_CORNER)"
    puts $out ".include $header"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    foreach level {tx_slice rx_slice dqs45 strobe_path} {
        puts $out ".include [file join $root spice $level.spice]"
    }
    puts $out ".include [file join $root channel route_$route.spice]"
    if {$step_code ne {}} {
        puts $out ".include $cells"
    }
    puts $out ""

    puts $out "* supplies"
    set up [format %.6e $ramp]
    foreach supply {vdd_tx vdd_rx vdd_strobe} {
        puts $out "V$supply $supply 0 pwl(0 0 $up {vdd})"
    }
    foreach supply {vddq_tx vddq_rx vddq_strobe} {
        puts $out "V$supply $supply 0 pwl(0 0 $up {vddq})"
    }
    puts $out ".ic v(xrx.vref)={vddq/2} v(xrx.xref.xcref.1)={vddq/2}"
    puts $out ""

    # Clocks of both transmitters
    puts $out "* transmit clocks"
    set dq_launch [expr {$launch + $skew_ui * $ui}]
    foreach phase {0 90 180 270} index {0 1 2 3} {
        foreach {prefix start} [list s $launch d $dq_launch] {
            set first [expr {$start + $index * $ui}]
            puts $out [format "B%sck%d %sck%d_src 0 %s" $prefix $phase $prefix $phase \
                [clock_wave $first $period 40e-12 {{vdd}}]]
            puts $out [format "R%sck%d %sck%d_src %sck%d 100" $prefix $phase $prefix $phase $prefix $phase]
        }
    }
    puts $out ""

    # Strobe pattern 1010 on the true leg and 0101 on the complement
    puts $out "* strobe transmitter"
    foreach leg {t c} pattern {{1 0 1 0} {0 1 0 1}} {
        foreach bit $pattern index {0 1 2 3} {
            set rail [expr {$bit ? "vdd_strobe" : "0"}]
            puts $out "Rs${leg}d$index s${leg}d$index $rail 1k"
        }
        puts $out "Xtx$leg s${leg}d0 s${leg}d1 s${leg}d2 s${leg}d3 sck0 sck90 sck180 sck270 strong_s strobe_${leg}_tx vdd_strobe vddq_strobe 0 tx_slice"
    }
    puts $out "Rstrong_s strong_s [expr {$strong ? {vdd_strobe} : {0}}] 1k"
    puts $out ""

    # Serialiser inputs change two UI ahead of their window
    puts $out "* data transmitter"
    set cycles [expr {([llength $bits] + 3) / 4}]
    foreach index {0 1 2 3} {
        set times {}
        set values {}
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            set bit [expr {4 * $cycle + $index}]
            set value [expr {$bit < [llength $bits] ? [lindex $bits $bit] : 0}]
            lappend times [expr {$dq_launch + $cycle * $period + ($index - 2) * $ui}]
            lappend values $value
        }
        set times [lreplace $times 0 0 0]
        puts $out "Bdd$index dd${index}_src 0 [pwl $times $values {{vdd}} 40e-12]"
        puts $out "Rdd$index dd${index}_src dd$index 1k"
    }
    puts $out "Rstrong_d strong_d [expr {$strong ? {vdd_tx} : {0}}] 1k"
    puts $out "Xtxd dd0 dd1 dd2 dd3 dck0 dck90 dck180 dck270 strong_d dq_tx vdd_tx vddq_tx 0 tx_slice"
    puts $out ""

    # Route and aggressor
    puts $out "* routes"
    puts $out "Xroute dq_tx dq_rx agg_tx agg_rx route_$route"
    puts $out "Xlinet strobe_t_tx strobe_t_rx line_$route"
    puts $out "Xlinec strobe_c_tx strobe_c_rx line_$route"
    set aggressor [prbs7 $aggressor_seed [expr {[llength $bits] + 8}]]
    set times {}
    for {set n 0} {$n < [llength $aggressor]} {incr n} {
        lappend times [expr {$dq_launch + $aggressor_phase * $ui + $n * $ui}]
    }
    set times [lreplace $times 0 0 0]
    puts $out "Bagg agg_src 0 [pwl $times $aggressor {{vddq}} 60e-12]"
    puts $out "Ragg agg_src agg_rx 45"
    puts $out "Xaggpad agg_tx 0 cparasitic c=150f"
    puts $out ""

    # Receiver, strobe path and codes
    puts $out "* receiver"
    puts $out "Vrst rst_src 0 pwl(0 0 $up {vdd} [format %.6e $reset_release] {vdd} [format %.6e [expr {$reset_release + 50e-12}]] 0)"
    puts $out "Rrst rst_src rst 1k"
    puts $out "Vsettle settle_src 0 pwl(0 0 $up {vdd} [format %.6e $settle_release] {vdd} [format %.6e [expr {$settle_release + 50e-12}]] 0)"
    puts $out "Rsettle settle_src settle 1k"
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {($ccw >> $bit) & 1 ? "vdd_strobe" : "0"}]
        puts $out "Rccw$bit ccw$bit $level 1k"
        if {$step_code eq {}} {
            set level [expr {($dcw >> $bit) & 1 ? "vdd_rx" : "0"}]
            puts $out "Rdcw$bit dcw$bit $level 1k"
        }
    }
    puts $out "Xstrobe strobe_t_rx strobe_c_rx rst ccw0 ccw1 ccw2 ccw3 ccw4 ccw5 dqs0 dqs45 dqs90 dqs180 dqs270 early ck160 parity vdd_strobe 0 strobe_path"
    puts $out "Xrx dq_rx dqs0 dqs45 dqs90 dqs180 dqs270 dcw0 dcw1 dcw2 dcw3 dcw4 dcw5 parity rst settle q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 ck320 vdd_rx vddq_rx 0 rx_slice"
    puts $out ""
    if {$step_code ne {}} {
        code_register $out $dcw $step_code $step_at
    }

    # KLU is a quarter faster here, and the lane has no noise analysis or bipolar device
    puts $out ".option klu"
    # Keep a hop run on one thread, so that six of them share the machine
    if {$step_code ne {}} {
        puts $out ".option num_threads=1"
    }
    puts $out ".control"
    puts $out "listing e > devices.txt"
    puts $out [format "tran 1p %.6e 0 %.3e uic" $tstop $max_step]
    puts $out "rusage all"
    puts $out "set wr_singlescale"
    puts $out "set wr_vecnames"
    puts $out "option numdgt=12"
    puts $out "let rx_in = v(dq_rx)"
    puts $out "let vref = v(xrx.vref)"
    foreach phase {0 45 90 180 270} {
        puts $out "let ck$phase = v(xrx.sck$phase)"
    }
    set currents {}
    foreach supply {vdd_tx vddq_tx vdd_rx vddq_rx vdd_strobe vddq_strobe} {
        lappend currents "v$supply#branch"
    }
    set extra {}
    if {$step_code ne {}} {
        foreach name {code0 code1 code2 code3 top1 top2 top3} {
            puts $out "let $name = v(xrx.$name)"
        }
        set extra " dcw0 dcw1 dcw2 dcw3 dcw4 dcw5 dcw0_d dcw1_d dcw2_d dcw3_d dcw4_d dcw5_d code0 code1 code2 code3 top1 top2 top3"
    }
    # Write ck160 in every run, because the lane reads its words at both of its edges
    puts $out "wrdata $waves rx_in vref ck0 ck45 ck90 ck180 ck270 q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 ck320 ck160 [join $currents { }]$extra"
    puts $out "quit"
    puts $out ".endc"
    puts $out ".end"
    close $out
    return $deck
}

# The logic's DCW register as six of the kit's flops on ck160
# Reset clears them like the logic's own reset, and the first rising edge after it loads the
# first code. Their D inputs start at zero and take the first code once the supply has ramped, and
# they change to the second code at the given time, which the study puts
# mid-cycle, so the next rising edge moves DCW as the logic's register would. The flops have a
# supply of their own, so the receiver's supply current is that of the lane. Each DCW wire
# carries 20 fF, as the deserialiser's wires to the logic do.
proc code_register {out first second at} {
    global ramp reset_release
    set up [format %.6e $ramp]
    puts $out "* delay code register of the logic"
    puts $out "Vvdd_logic vdd_logic 0 pwl(0 0 $up {vdd})"
    puts $out "Vrst_logic rst_logic_src 0 pwl(0 0 [format %.6e $reset_release] 0 [format %.6e [expr {$reset_release + 50e-12}]] {vdd})"
    puts $out "Rrst_logic rst_logic_src rst_logic 1k"
    for {set bit 0} {$bit < 6} {incr bit} {
        set values [list [expr {($first >> $bit) & 1}] [expr {($second >> $bit) & 1}]]
        puts $out "Bdcw${bit}_d dcw${bit}_d_src 0 [pwl [list 0 $ramp $at] [concat 0 $values] {{vdd}} 40e-12]"
        puts $out "Rdcw${bit}_d dcw${bit}_d_src dcw${bit}_d 1k"
        puts $out "Xdcw$bit dcw$bit ck160 dcw${bit}_d rst_logic vdd_logic 0 sg13g2_dfrbpq_1"
        puts $out "Xdcwwire$bit dcw$bit 0 cparasitic c=20f"
    }
    puts $out ""
}

# Transistors of the expanded deck, one PSP instance each
proc count_devices {path} {
    set handle [open $path]
    set count 0
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase {^\s*\d+\s*:\s*n\S*\s} $line]} {
            incr count
        }
    }
    close $handle
    if {$count == 0} {
        error "no transistor in the expanded deck $path"
    }
    return $count
}

# CPU seconds of this script and every program it has waited for
proc cpu_seconds {} {
    set handle [open /proc/[pid]/stat]
    set fields [split [lindex [split [read $handle] )] end]]
    close $handle
    set ticks 0
    foreach index {12 13 14 15} {
        incr ticks [lindex $fields $index]
    }
    return [expr {$ticks / 100.0}]
}

proc write_bits {path bits} {
    set out [open $path w]
    puts $out [join $bits ""]
    close $out
}

proc model_figures {params args} {
    global strength
    return [figures [python model.eye --params $params --strength $strength {*}$args]]
}

if {[catch {
    cd $work
    log "$mode bench, route $route, corner $corner, vdd $vdd V, vddq $vddq V, skew $skew_ui UI, $strength code"
    if {$mismatch_seed ne {}} {
        log "transistor lane with the kit's mismatch at seed $mismatch_seed"
    }

    # Fixed codes of a study
    # A hop study reads from a ck160 cycle and a half before the D inputs change, which leaves
    # two whole words before the hop edge.
    if {$study_codes ne {}} {
        lassign $study_codes ccw dcw
        if {$step_code ne {}} {
            set hop_start [expr {$step_at - 24 * $ui}]
            if {$hop_start < $launch + $startup_bits * $ui} {
                error "LANE_DCW_STEP_AT of $step_at s leaves too few words after start-up"
            }
        }
        set bits [prbs7 $prbs_seed $lane_bits]
        set tstop [expr {$launch + $skew_ui * $ui + $lane_bits * $ui + 2e-9}]
        set waves [file join $work lane waves.txt]
        set before [cpu_seconds]
        lassign [ngspice [lane_deck lane $bits $ccw $dcw $tstop $waves]] text seconds timepoints
        set cpu [format %.1f [expr {[cpu_seconds] - $before}]]
        write_bits [file join $work lane sent.txt] $bits
        log "study run at CCW $ccw, DCW $dcw, step $max_step"
        puts "study_cpu_seconds = $cpu"
        puts "study_timepoints = $timepoints"
        puts "study_devices = [count_devices [file join $work lane devices.txt]]"

        # Find where the code hop lands in the logic's words
        if {$step_code ne {}} {
            log "DCW $dcw to $step_code on the first ck160 rising edge after $step_at s"
            puts [python measure.hop --waves $waves --sent [file join $work lane sent.txt] --ui $ui \
                --vdd $vdd --start $hop_start --codes $dcw $step_code --change $step_at]
        }
        exit 0
    }

    # Block runs for the model
    # The pin's five sampler offsets come from one seeded mismatch run, as does the spread of the
    # strobe receiver and divider over eight copies, and the strobe path runs
    # at the lock code of the DQS45 line table. The DQS45 weights run checks its table at one code,
    # where the dqs45_table bench checks it at two.
    set aperture_ps [require [block_run sampler_aperture] aperture_ps]
    set folder [file join $work offsets]
    file mkdir $folder
    block_run sampler_offsets {} $folder [mismatch_header [file join $folder header.spice] 1]
    set spread [file join $work strobe_spread]
    file mkdir $spread
    block_run strobe_spread {} $spread [mismatch_header [file join $spread header.spice] 1]
    block_run dqs45_weights [dict create checks 1]
    block_run dcdl_weights
    block_run pulse
    set lines [figures [python model.tables dqs45 [file join $work dqs45_weights]]]
    set delay_line [figures [python model.tables dcdl [file join $work dcdl_weights]]]
    set lock_ccw [expr {int([require $lines lock_ccw])}]
    log "aperture $aperture_ps ps, replica lock at CCW $lock_ccw, delay-line range [require $delay_line range_ps] ps"
    block_run strobe_delay [dict create ccw $lock_ccw]
    set block_minutes [expr {[cpu_seconds] / 60.0}]
    log [format "block runs: %.2f CPU minutes" $block_minutes]

    # Model of this corner
    set params [file join $work model params.json]
    file mkdir [file dirname $params]
    python model.extract --out $params --corner $corner --pulse [file join $work pulse] \
        --strobe [file join $work strobe_delay] --dcdl [file join $work dcdl_weights] \
        --dqs45 [file join $work dqs45_weights] --sampler [file join $work sampler_aperture] --offsets $folder \
        --spread $spread
    set model [model_figures $params --route $route]
    set model_width [require $model eye_width_${route}_ui]
    if {$mode eq "model"} {
        foreach name [dict keys $model] {
            puts "$name = [dict get $model $name]"
        }
        puts "ccw_lock = $lock_ccw"
        puts "bench_timepoints = $bench_timepoints"
        puts [format "block_cpu_minutes = %.2f" $block_minutes]
        puts [format "bench_cpu_minutes = %.2f" [expr {[cpu_seconds] / 60.0}]]
        exit 0
    }

    # Training by the logic on the model
    # The model hands every word over on time: this lane's own transistors carry the hand-over, and
    # its words are read at the ck160 edges.
    set trained [figures [python logic.train --params $params --skew-ui $skew_ui --route $route \
        --strength $strength --handover on-time]]
    if {[require $trained state_done] != 1} {
        error "training did not reach DONE, so the lane prints no figure"
    }
    set ccw [expr {int([require $trained ccw])}]
    set dcw [expr {int([require $trained dcw])}]
    log "training reached DONE in [require $trained train_cycles] cycles: CCW $ccw, DCW $dcw"
    set predicted [model_figures $params --route $route --ccw $ccw --dcw $dcw --skew-ui $skew_ui]

    # Whole lane with the logic's codes
    set bits [prbs7 $prbs_seed $lane_bits]
    set tstop [expr {$launch + $skew_ui * $ui + $lane_bits * $ui + 2e-9}]
    set waves [file join $work lane waves.txt]
    set sent [file join $work lane sent.txt]
    # Take the lane's CPU from the kernel, because ngspice's analysis time counts elapsed time
    set before [cpu_seconds]
    lassign [ngspice [lane_deck lane $bits $ccw $dcw $tstop $waves]] text seconds timepoints
    set cpu [format %.1f [expr {[cpu_seconds] - $before}]]
    write_bits $sent $bits
    set devices [count_devices [file join $work lane devices.txt]]
    log "lane run: $seconds s wall, $cpu s CPU, $timepoints timepoints, $devices transistors, $lane_bits bits"

    set start [expr {$launch + $startup_bits * $ui}]
    set arguments [list measure.lane --waves $waves --sent $sent --ui $ui --vdd $vdd \
        --start $start --min-bits $min_bits --aperture [expr {$aperture_ps * 1e-12}]]
    foreach {supply share} $supplies {
        set volts [expr {[string match vddq* $supply] ? $vddq : $vdd}]
        lappend arguments --supply "v$supply#branch:$volts:$share"
    }
    set result [python {*}$arguments]
    set lane [figures $result]
    puts $result

    # Print what the eye plot needs to fold these waves again
    puts "vdd_v = $vdd"
    puts [format "start_s = %.6e" $start]
    puts "aperture_ps = $aperture_ps"

    # Model beside the transistors
    set width [require $lane eye_width_ui]
    puts [format "model_eye_width_ui = %.3f" $model_width]
    puts [format "width_agreement_pct = %.1f" [expr {100.0 * abs($model_width - $width) / $width}]]
    foreach name [dict keys $predicted] {
        if {[string match predicted_* $name]} {
            puts "$name = [dict get $predicted $name]"
        } elseif {$name ni {ccw dcw} && ![string match eye_* $name]} {
            puts "model_$name = [dict get $predicted $name]"
        }
    }
    puts "ccw = $ccw"
    puts "dcw = $dcw"
    puts "train_cycles = [require $trained train_cycles]"
    puts "devices = $devices"
    puts [format "timepoints_per_bit = %.1f" [expr {double($timepoints) / $lane_bits}]]
    puts [format "cpu_seconds_per_bit = %.3f" [expr {$cpu / $lane_bits}]]
    puts "bench_timepoints = $bench_timepoints"
    puts [format "block_cpu_minutes = %.2f" $block_minutes]
    puts [format "bench_cpu_minutes = %.1f" [expr {[cpu_seconds] / 60.0}]]
} message]} {
    puts stderr "lane: $message"
    exit 1
}
