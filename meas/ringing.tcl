# ==============================================================================
# ringing.tcl                   overshoot of a node after a small load step
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ringing {
    variable tail 0.1
}

# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

proc ringing::at {times values t} {
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set right [lindex $times $k+1]
        if {$right >= $t} {
            set left [lindex $times $k]
            set fraction [expr {($t - $left) / ($right - $left)}]
            set from [lindex $values $k]
            return [expr {$from + $fraction * ([lindex $values $k+1] - $from)}]
        }
    }
    return [lindex $values end]
}

# time-weighted mean from t to the end of the record
proc ringing::mean_from {times values t} {
    set area 0.0
    set span 0.0
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set left [lindex $times $k]
        set right [lindex $times $k+1]
        if {$right <= $t} {
            continue
        }
        set a [lindex $values $k]
        set b [lindex $values $k+1]
        if {$left < $t} {
            set a [expr {$a + ($b - $a) * ($t - $left) / ($right - $left)}]
            set left $t
        }
        set area [expr {$area + ($a + $b) / 2.0 * ($right - $left)}]
        set span [expr {$span + $right - $left}]
    }
    return [expr {$area / $span}]
}

# ------------------------------------------------------------------------------
# Overshoot
# ------------------------------------------------------------------------------

proc ringing::record {path step_s name} {
    set data [wrdata::read $path]
    wrdata::require_scale $data time
    set times [wrdata::scale $data]
    set values [wrdata::real $data $name]
    set start [lindex $times 0]
    set end [lindex $times end]
    if {$step_s <= $start || $step_s >= $end} {
        error "$path: the step at $step_s s is outside the record,\
                $start s to $end s"
    }
    return [list $times $values]
}

# The node starts from its level at the step and ends at its mean over the
# last tenth of the record. The overshoot is the largest excursion past that
# end level, in the direction of the change, in percent of the change; a
# response that never passes it gives zero.
proc ringing::overshoot {path step_s {name vnode}} {
    variable tail

    lassign [record $path $step_s $name] times values
    set end [lindex $times end]
    set initial [at $times $values $step_s]
    set final [mean_from $times $values [expr {$end - $tail * ($end - $step_s)}]]
    set change [expr {$final - $initial}]
    set sign [expr {$change >= 0.0 ? 1.0 : -1.0}]

    set excursion 0.0
    set beyond 0.0
    foreach t $times v $values {
        if {$t <= $step_s} {
            continue
        }
        set excursion [expr {max($excursion, abs($v - $initial))}]
        set beyond [expr {max($beyond, $sign * ($v - $final))}]
    }

    # A node that comes back to where it started has no overshoot to read, and
    # neither has one that keeps swinging about its start.
    if {abs($change) < 0.01 * $excursion || abs($change) == 0.0} {
        error "$path: the node moves [format %.3g $excursion] V after the step\
                but settles only [format %.3g $change] V from its start, so\
                the overshoot is undecided"
    }
    return [expr {100.0 * $beyond / abs($change)}]
}

# A regulated node is knocked off its level by the step and comes back. Its
# first peak is its largest excursion from the end level, and the overshoot
# is the largest excursion on the other side after that peak, in percent of
# the peak.
proc ringing::rebound {path step_s {name vout}} {
    variable tail

    lassign [record $path $step_s $name] times values
    set end [lindex $times end]
    set final [mean_from $times $values [expr {$end - $tail * ($end - $step_s)}]]

    set peak 0.0
    set peak_time {}
    foreach t $times v $values {
        if {$t > $step_s && abs($v - $final) > abs($peak)} {
            set peak [expr {$v - $final}]
            set peak_time $t
        }
    }
    if {$peak_time eq "" || abs($peak) < 1e-9} {
        error "$path: the node does not move after the step"
    }

    set beyond 0.0
    foreach t $times v $values {
        if {$t > $peak_time} {
            set beyond [expr {max($beyond, ($peak > 0.0 ? -1.0 : 1.0) * ($v - $final))}]
        }
    }
    return [expr {100.0 * $beyond / abs($peak)}]
}
