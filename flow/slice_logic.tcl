#!/usr/bin/env tclsh
# Slice logic flow

package require Tcl 8.6

proc log {text} {
    puts stderr "flow: $text"
    flush stderr
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run the whole flow, or with the argument synth only its synthesis
set target [expr {$argc > 0 ? [lindex $argv 0] : "all"}]
if {$target ni {all synth} || $argc > 1} {
    log "unknown arguments '$argv', expected synth or nothing"
    exit 2
}

# Set the targets and limits
set period 6.25
set derate 0.05
set port_fraction 0.2
set seed 17
set cores 2
set hold_margin 0.1
set setup_margin 0.2
set repair_iterations 1000
set routed_repair_iterations 300
set route_iterations 20

# Take the pins' word and DCW port delays from the word_timing rows (flow/budgets.py)
if {[catch {exec python3 -m flow.budgets [file join [pwd] signoff lane.toml] 2>@stderr} text]} {
    log "no port budgets: $text"
    exit 2
}
set delays [dict create]
foreach line [split [string trim $text] \n] {
    if {![regexp {^(\w+) = (-?[0-9.]+)$} $line -> name value]} {
        log "no port budgets: unreadable line '$line'"
        exit 2
    }
    dict set delays $name $value
}
foreach name {word_delay_min_ns word_delay_max_ns dcw_delay_min_ns dcw_delay_max_ns} {
    if {![dict exists $delays $name]} {
        log "no port budgets: flow.budgets printed no $name"
        exit 2
    }
}
set word_min [dict get $delays word_delay_min_ns]
set word_max [dict get $delays word_delay_max_ns]
set dcw_min [dict get $delays dcw_delay_min_ns]
set dcw_max [dict get $delays dcw_delay_max_ns]
set budget [expr {$period * $port_fraction}]

# Find the folders and sources
if {![info exists env(FLOW_HOME)]} {
    log "FLOW_HOME is not set"
    exit 2
}
set root [pwd]
set work [file join $root build [expr {$target eq "synth" ? "logic_cells" : "flow"}]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
}
set work [file normalize $work]
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set sources [lsort [glob -directory [file join $root rtl] *.sv]]

# Start from an empty work folder, so that make repeats no stale step
file mkdir $work
foreach folder {results logs reports objects} {
    file delete -force [file join $work $folder]
}

# Write the constraints
# The host port and the outputs other than DCW count from the mean clock arrival at the registers
# once the tree is built. The pins' words and DCW count from the edge at the clock port, so that
# STA adds the tree's insertion delay. Each pin's word changes after both edges, and its two
# halves are taken on the falling and the rising edge. DCW stays out of the other outputs' delays
# and the words out of the host's, because a delay with a reference pin can't be replaced.
set early [expr {1 - $derate}]
set late [expr {1 + $derate}]
write_file [file join $work slice_logic.sdc] [subst -nocommands {current_design slice_logic

source /opt/signoff/sdc.tcl

create_clock -name clk -period $period [get_ports clk]
set_timing_derate -early $early
set_timing_derate -late $late

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]
set host [get_ports {address[*] write_data[*] write_enable}]
set_input_delay {*}\$outside -max $budget \$host
set_input_delay {*}\$outside -min 0 \$host

set codes [get_ports {dcw[*]}]
set others {}
foreach port [all_outputs] {
    if {[lsearch -exact \$codes \$port] < 0} {
        lappend others \$port
    }
}
set_output_delay {*}\$outside -max $budget \$others
set_output_delay {*}\$outside -min 0 \$others

# Take each pin's word between word_change_earliest and word_change_latest after either edge
set words [get_ports {q[*] e[*]}]
set_input_delay -clock clk -max $word_max \$words
set_input_delay -clock clk -min $word_min \$words
set_input_delay -clock clk -clock_fall -add_delay -max $word_max \$words
set_input_delay -clock clk -clock_fall -add_delay -min $word_min \$words

# Hold DCW until the code register's last capture of the old code, and settle it before the
# first capture of the new one
set_output_delay -clock clk -max $dcw_max \$codes
set_output_delay -clock clk -min $dcw_min \$codes

# Bound the asynchronous reset and the replica detector's static level to one period, and
# leave their removal and hold untimed
set asynchronous [get_ports {rst_n early}]
set_max_delay $period -ignore_clock_latency -from \$asynchronous
set_false_path -hold -from \$asynchronous
}]

# Put the routing tracks on the cells' grid
set tracks {}
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    append tracks "make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42\n"
}
append tracks "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
append tracks "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
write_file [file join $work tracks.tcl] $tracks

# Derate Metal2 far more than the layers above
# Each cell column puts its access vias on a Metal2 track, and long vertical wires there short to
# them. With 0.3 on every layer the detailed router's first pass left 10,945 violations.
write_file [file join $work fastroute.tcl] {set_global_routing_layer_adjustment Metal2 0.75
set_global_routing_layer_adjustment Metal3-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

# Repair timing once the tree is built, with the port budgets moved onto it
# The setup repair stops after a fixed number of iterations. Paths that no resizing can close
# kept an open-ended repair busy for most of the flow's time for little gain.
write_file [file join $work post_cts.tcl] [subst -nocommands {set ::clock_tree_built 1
source \$::env(SLICE_SDC)
estimate_parasitics -placement
repair_timing_helper -max_iterations $repair_iterations
detailed_placement
check_placement -verbose
}]

# Before global routing, ask pin access for one access point a pin and bound the repair that
# follows global routing
# With the default of three access points, pin access took 952 s of wall time in global routing and
# about as long again in detailed routing. With one it took 62 s. No flow variable bounds the repair
# on global-route parasitics, and its stock call runs until no path improves.
write_file [file join $work pre_global_route.tcl] [subst -nocommands {rename pin_access stock_pin_access
proc pin_access {args} {
    stock_pin_access {*}\$args -min_access_points 1
}

rename repair_timing_helper stock_repair_timing_helper
proc repair_timing_helper {args} {
    stock_repair_timing_helper -max_iterations $routed_repair_iterations {*}\$args
}
}]

# Report the routed design's worst paths at each corner
write_file [file join $work corners.tcl] {foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        report_checks -scenes $corner -path_delay $side -format full_clock_expanded \
            -fields {slew cap input net fanout} -digits 4 > $::env(REPORTS_DIR)/6_${check}_$corner.rpt
    }
}
}

# Write the design's configuration
set verilog [join $sources]
write_file [file join $work config.mk] [subst -nocommands {export DESIGN_NAME = slice_logic
export DESIGN_NICKNAME = slice_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $verilog
export SYNTH_HDL_FRONTEND = slang
export SYNTH_HIERARCHICAL = 0
export ABC_AREA = 1
export SDC_FILE = $work/slice_logic.sdc
export SLICE_SDC = $work/slice_logic.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = $hold_margin
export TNS_END_PERCENT = 5

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65
export GPL_TIMING_DRIVEN = 1
export MAKE_TRACKS = $work/tracks.tcl
export FASTROUTE_TCL = $work/fastroute.tcl

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $work/post_cts.tcl
export SKIP_INCREMENTAL_REPAIR = 0
export SETUP_SLACK_MARGIN = $setup_margin

export PRE_GLOBAL_ROUTE_TCL = $work/pre_global_route.tcl
export DETAILED_ROUTE_ARGS = -or_seed $seed -verbose 1 -drc_report_iter_step 5 -min_access_points 1 -droute_end_iter $route_iterations
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $work/corners.tcl
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

export SKIP_REPORT_METRICS = 1
export NUM_CORES = $cores
export OR_SEED = $seed
}]

# Run the stock flow
# Yosys's ABC hangs where TMPDIR is long and TERM is unset, so the flow gets a short TMPDIR.
log "running the stock flow in $work"
set env(TMPDIR) /tmp
cd $work
set flow_log [file join $work flow.log]
set times [file join $work time.txt]
set command [list /usr/bin/time -f "%U %S %e" -o $times make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $work config.mk] WORK_HOME=$work]
if {$target eq "synth"} {
    lappend command synth
}
set pipe [open "|$command 2>@1"]
set out [open $flow_log w]
while {[gets $pipe line] >= 0} {
    puts $out $line
    if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]} {
        log "  $stage: $script"
    }
}
close $out
set failed [catch {close $pipe} message]
cd $root

# Report the flow's cost
set handle [open $times]
lassign [lindex [split [string trim [read $handle]] \n] end] user system wall
close $handle
if {$failed} {
    log "the flow stopped after [format %.0f $wall] s: $message (see $flow_log)"
    exit 1
}
puts "flow_cpu_s = [format %.1f [expr {$user + $system}]]"
puts "flow_wall_s = [format %.1f $wall]"

# Read the routed design's figures
set base [list ihp-sg13g2 slice_logic base]
set env(PYTHONPATH) [join [concat [list $root] [expr {[info exists env(PYTHONPATH)] ? [list $env(PYTHONPATH)] : {}}]] :]
set reader [list --reports [file join $work reports {*}$base]]
if {$target eq "synth"} {
    lappend reader --synth-only
} else {
    lappend reader --logs [file join $work logs {*}$base] --corners slow fast
}
if {[catch {exec python3 -m flow.reports {*}$reader 2>@stderr} figures]} {
    log "the reports lack a figure: $figures"
    exit 1
}
puts $figures
