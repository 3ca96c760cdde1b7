# ==============================================================================
# settle.tcl                    settling time into a band
# ==============================================================================

namespace eval settle {}

# ------------------------------------------------------------------------------
# Sampling helpers
# ------------------------------------------------------------------------------

proc settle::at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "time $t s lies outside the record\
                ([lindex $times 0] to [lindex $times $last] s)"
    }
    set index [first_at_or_after $times $t]
    set right [lindex $times $index]
    if {$right == $t || $index == 0} {
        return [lindex $values $index]
    }
    set left [lindex $times $index-1]
    set before [lindex $values $index-1]
    set after [lindex $values $index]
    return [expr {$before + ($after - $before) * ($t - $left) / ($right - $left)}]
}

proc settle::first_at_or_after {times t} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# ------------------------------------------------------------------------------
# Band test
# ------------------------------------------------------------------------------

# The band is widened by a part per billion so that a value written exactly on
# its edge still counts as inside after the subtraction rounds.
proc settle::outside {value centre halfwidth} {
    set slack [expr {1e-9 * (abs($centre) + $halfwidth)}]
    return [expr {abs($value - $centre) > $halfwidth + $slack}]
}

# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------

# seconds after t0 of the last entry into the band
proc settle::time {times values t0 centre halfwidth} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "settling needs at least two samples of time and value"
    }
    if {$halfwidth < 0} {
        error "negative band half-width $halfwidth"
    }
    set last [expr {[llength $times] - 1}]
    if {$t0 < [lindex $times 0] || $t0 >= [lindex $times $last]} {
        error "start time $t0 s lies outside the record\
                ([lindex $times 0] to [lindex $times $last] s)"
    }

    # last sample outside the band
    set first [first_at_or_after $times $t0]
    if {[outside [lindex $values $last] $centre $halfwidth]} {
        error "not settled: [lindex $values $last] at the end of the record\
                ([lindex $times $last] s) lies outside $centre\
                plus or minus $halfwidth"
    }
    set index $last
    while {$index > $first
            && ![outside [lindex $values $index-1] $centre $halfwidth]} {
        incr index -1
    }

    # entry point, from the sample before or from t0 itself
    if {$index > $first} {
        set left [lindex $times $index-1]
        set from [lindex $values $index-1]
    } else {
        set left $t0
        set from [at $times $values $t0]
        if {![outside $from $centre $halfwidth]} {
            return 0.0
        }
    }
    set right [lindex $times $index]
    set to [lindex $values $index]
    if {$from > $centre} {
        set edge [expr {$centre + $halfwidth}]
    } else {
        set edge [expr {$centre - $halfwidth}]
    }
    set fraction [expr {($edge - $from) / ($to - $from)}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    return [expr {$left + $fraction * ($right - $left) - $t0}]
}

# band of a fraction of the last sample, centred on it
proc settle::to_final {times values t0 fraction} {
    set final [lindex $values end]
    return [time $times $values $t0 $final [expr {$fraction * abs($final)}]]
}
