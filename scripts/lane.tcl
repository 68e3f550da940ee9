#!/usr/bin/env tclsh
# Lane bench

package require Tcl 8.6

set route [lindex $argv 0]
if {$route ni {long short}} {
    puts stderr "usage: tclsh scripts/lane.tcl long|short"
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

# Lane settings
set ui 390.625e-12
set period [expr {4 * $ui}]
set skew_ui 0.3
set startup_bits 40
set lane_bits 214
set placement_bits 30
set prbs_seed 0x7f
set aggressor_seed 0x35
set strong 1
set supplies {vdd_tx 1 vddq_tx 1 vdd_rx 1 vddq_rx 1 vdd_strobe 0.0625 vddq_strobe 0.0625}

# First launch edge of the strobe clocks
set launch 1.0e-9
set reset_release 2.5e-9

proc log {text} {
    puts "lane: $text"
    flush stdout
}

# Run one ngspice deck and fail on any error in its log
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
    return [list $text $seconds]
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
proc block_deck {name} {
    global root work env
    set folder [file join $work $name]
    file mkdir $folder
    set handle [open [file join $root bench $name.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set body [lrange $lines 1 end]
    set deck [file join $folder $name.sp]
    set out [open $deck w]
    puts $out "[lindex $lines 0] at $env(SIGNOFF_CORNER)"
    puts $out ".include $env(SIGNOFF_HEADER)"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    foreach line $body {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        puts $out $line
    }
    puts $out ".end"
    close $out
    return $deck
}

proc require {table name} {
    if {![dict exists $table $name]} {
        error "figure $name is missing"
    }
    return [dict get $table $name]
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

# Piecewise-linear source text for a bit list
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
    return "pwl([join $points { }])"
}

# Whole lane deck
proc lane_deck {name bits ccw dcw tstop waves} {
    global root work env route ui period skew_ui launch reset_release strong aggressor_seed vdd vddq
    set folder [file join $work $name]
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set out [open $deck w]
    puts $out "* Lane $route at $env(SIGNOFF_CORNER)"
    puts $out ".include $env(SIGNOFF_HEADER)"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    foreach level {tx_slice rx_slice strobe_path} {
        puts $out ".include [file join $root spice $level.spice]"
    }
    puts $out ".include [file join $root channel route_$route.spice]"
    puts $out ""

    puts $out "* supplies"
    foreach supply {vdd_tx vdd_rx vdd_strobe} {
        puts $out "V$supply $supply 0 {vdd}"
    }
    foreach supply {vddq_tx vddq_rx vddq_strobe} {
        puts $out "V$supply $supply 0 {vddq}"
    }
    puts $out ""

    # Clocks of both transmitters
    puts $out "* transmit clocks"
    set dq_launch [expr {$launch + $skew_ui * $ui}]
    foreach phase {0 90 180 270} index {0 1 2 3} {
        foreach {prefix start} [list s $launch d $dq_launch] {
            set delay [expr {$start + $index * $ui - 20e-12}]
            puts $out [format "V%sck%d %sck%d_src 0 pulse(0 {vdd} %.6e 40p 40p %.6e %.6e)" \
                $prefix $phase $prefix $phase $delay [expr {$period / 2 - 40e-12}] $period]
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
        puts $out "Vdd$index dd${index}_src 0 [pwl $times $values {{vdd}} 40e-12]"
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
        lappend times [expr {$dq_launch + 0.5 * $ui + $n * $ui}]
    }
    set times [lreplace $times 0 0 0]
    puts $out "Vagg agg_src 0 [pwl $times $aggressor {{vddq}} 60e-12]"
    puts $out "Ragg agg_src agg_rx 45"
    puts $out "Xaggpad agg_tx 0 cparasitic c=150f"
    puts $out ""

    # Receiver, strobe path and codes
    puts $out "* receiver"
    puts $out "Vrst rst_src 0 pwl(0 {vdd} [format %.6e $reset_release] {vdd} [format %.6e [expr {$reset_release + 50e-12}]] 0)"
    puts $out "Rrst rst_src rst 1k"
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {($ccw >> $bit) & 1 ? "vdd_strobe" : "0"}]
        puts $out "Rccw$bit ccw$bit $level 1k"
        set level [expr {($dcw >> $bit) & 1 ? "vdd_rx" : "0"}]
        puts $out "Rdcw$bit dcw$bit $level 1k"
    }
    puts $out "Xstrobe strobe_t_rx strobe_c_rx rst ccw0 ccw1 ccw2 ccw3 ccw4 ccw5 dqs0 dqs45 dqs90 dqs180 dqs270 early ck160 parity vdd_strobe 0 strobe_path"
    puts $out "Xrx dq_rx dqs0 dqs45 dqs90 dqs180 dqs270 dcw0 dcw1 dcw2 dcw3 dcw4 dcw5 parity rst q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 ck320 vdd_rx vddq_rx 0 rx_slice"
    puts $out ""

    # KLU is a quarter faster here, and the lane has no noise analysis or bipolar device
    puts $out ".option klu"
    puts $out ".control"
    puts $out [format "tran 1p %.6e 0 4p" $tstop]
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
    puts $out "wrdata $waves rx_in vref ck0 ck45 ck90 ck180 ck270 q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 ck320 [join $currents { }]"
    puts $out "quit"
    puts $out ".endc"
    puts $out ".end"
    close $out
    return $deck
}

proc python {args} {
    global root
    set status [catch {exec python3 -m {*}$args 2>@1} result]
    if {$status} {
        error "python3 -m [lindex $args 0] failed: $result"
    }
    return $result
}

proc write_bits {path bits} {
    set out [open $path w]
    puts $out [join $bits ""]
    close $out
}

if {[catch {
    cd $work
    log "route $route, corner $corner, vdd $vdd V, vddq $vddq V, skew $skew_ui UI"

    # Replica search on the DQS45 block
    lassign [ngspice [block_deck dqs45]] text seconds
    set found [figures $text]
    set ccw [expr {int([require $found ccw])}]
    log "dqs45 bench: ccw $ccw, error [require $found error_ps] ps ($seconds s)"

    # Delay-line code table
    lassign [ngspice [block_deck dcdl]] text seconds
    set table [file join $work dcdl dcdl_table.txt]
    if {![file exists $table]} {
        error "the dcdl bench wrote no code table"
    }
    log "dcdl bench: range [require [figures $text] range_ps] ps ($seconds s)"

    # Placement run of the whole lane at mid-code, then the written rule
    set bits [prbs7 $prbs_seed $placement_bits]
    set tstop [expr {$launch + $skew_ui * $ui + $placement_bits * $ui + 2e-9}]
    set waves [file join $work placement waves.txt]
    lassign [ngspice [lane_deck placement $bits $ccw 32 $tstop $waves]] text seconds
    set result [python measure.placement --waves $waves --vdd $vdd --table $table --code 32 --start [expr {$reset_release + 6e-9}]]
    set placed [figures $result]
    set dcw [expr {int([require $placed dcw])}]
    log "placement run at code 32 ($seconds s): dcw $dcw, predicted DQS45 offset [require $placed dcw_residual_ps] ps"

    # Whole lane with the chosen codes
    set bits [prbs7 $prbs_seed $lane_bits]
    set tstop [expr {$launch + $skew_ui * $ui + $lane_bits * $ui + 2e-9}]
    set waves [file join $work lane waves.txt]
    set sent [file join $work lane sent.txt]
    lassign [ngspice [lane_deck lane $bits $ccw $dcw $tstop $waves]] text seconds
    write_bits $sent $bits
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> cpu]} {
        error "the lane log has no analysis time"
    }
    log "lane run: $seconds s wall, $cpu s CPU for $lane_bits bits"

    set arguments [list measure.lane --waves $waves --sent $sent --ui $ui --vdd $vdd \
        --start [expr {$launch + $startup_bits * $ui}] --min-bits 150]
    foreach {supply share} $supplies {
        set volts [expr {[string match vddq* $supply] ? $vddq : $vdd}]
        lappend arguments --supply "v$supply#branch:$volts:$share"
    }
    puts [python {*}$arguments]
    set check [figures [python measure.placement --waves $waves --vdd $vdd --table $table --code $dcw --start [expr {$reset_release + 6e-9}]]]
    log "DQS45 offset from the DQ crossing: predicted [require $placed dcw_residual_ps] ps, measured in the lane [require $check dcw_residual_ps] ps"
    puts "ccw = $ccw"
    puts "dcw = $dcw"
    puts [format "cpu_seconds_per_bit = %.3f" [expr {$cpu / $lane_bits}]]
} message]} {
    puts stderr "lane: $message"
    exit 1
}
