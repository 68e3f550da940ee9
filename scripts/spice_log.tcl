# ngspice log figures

# Read the transient timepoints of a run from its rusage report
# ngspice counts the timepoints of every transient of a circuit, resumed ones included, so the
# last report of a log holds the whole run's count.
proc transient_timepoints {text} {
    set count {}
    foreach line [split $text \n] {
        if {[regexp {^\s*Transient timepoints\s*=\s*(\S*)\s*$} $line -> value]} {
            if {![string is digit -strict $value]} {
                error "the log gives transient timepoints as '$value'"
            }
            set count $value
        }
    }
    if {$count eq {}} {
        error "the log has no count of transient timepoints"
    }
    return [scan $count %d]
}
