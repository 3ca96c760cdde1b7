# ==============================================================================
# ringing.tcl                   overshoot and peak time after a small load step
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ringing {
    variable tail  0.1
    variable floor 1e-3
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

# record with the level at the step and the end level
proc ringing::settling {path step_s name} {
    variable tail

    lassign [record $path $step_s $name] times values
    set end [lindex $times end]
    set initial [at $times $values $step_s]
    set final [mean_from $times $values [expr {$end - $tail * ($end - $step_s)}]]
    return [list $times $values $initial $final]
}

# A node that comes back to where it started has no overshoot to read, and
# neither has one that keeps swinging about its start.
proc ringing::check_change {path times values step_s initial final} {
    set change [expr {$final - $initial}]
    set excursion 0.0
    foreach t $times v $values {
        if {$t > $step_s} {
            set excursion [expr {max($excursion, abs($v - $initial))}]
        }
    }
    if {abs($change) < 0.01 * $excursion || abs($change) == 0.0} {
        error "$path: the node moves [format %.3g $excursion] V after the step\
                but settles only [format %.3g $change] V from its start, so\
                the overshoot is undecided"
    }
}

# largest excursion from the end level after the step, as {index excursion}
proc ringing::droop {path times values step_s final} {
    set peak 0.0
    set index {}
    set k 0
    foreach t $times v $values {
        if {$t > $step_s && abs($v - $final) > abs($peak)} {
            set peak [expr {$v - $final}]
            set index $k
        }
        incr k
    }
    if {$index eq "" || abs($peak) < 1e-9} {
        error "$path: the node does not move after the step"
    }
    return [list $index $peak]
}

# The node starts from its level at the step and ends at its mean over the
# last tenth of the record. The overshoot is the largest excursion past that
# end level, in the direction of the change, in percent of the change; a
# response that never passes it gives zero.
proc ringing::overshoot {path step_s {name vnode}} {
    lassign [settling $path $step_s $name] times values initial final
    set change [expr {$final - $initial}]
    set sign [expr {$change >= 0.0 ? 1.0 : -1.0}]

    set beyond 0.0
    foreach t $times v $values {
        if {$t > $step_s} {
            set beyond [expr {max($beyond, $sign * ($v - $final))}]
        }
    }

    check_change $path $times $values $step_s $initial $final
    return [expr {100.0 * $beyond / abs($change)}]
}

# A regulated node is knocked off its level by the step and comes back. Its
# first peak is its largest excursion from the end level, and the overshoot
# is the largest excursion on the other side after that peak, in percent of
# the peak.
proc ringing::rebound {path step_s {name vout}} {
    lassign [settling $path $step_s $name] times values initial final
    lassign [droop $path $times $values $step_s $final] index peak
    set peak_time [lindex $times $index]

    set beyond 0.0
    foreach t $times v $values {
        if {$t > $peak_time} {
            set beyond [expr {max($beyond, ($peak > 0.0 ? -1.0 : 1.0) * ($v - $final))}]
        }
    }
    return [expr {100.0 * $beyond / abs($peak)}]
}

# ------------------------------------------------------------------------------
# Peak time
# ------------------------------------------------------------------------------
# The time from the step to the first peak ties an overshoot to the loop that
# makes it, since a loop crossing at f_c peaks about 1/(2 f_c) after a fast
# step. The sampled extreme is refined by a parabola through its neighbours.

proc ringing::vertex {times values index} {
    set last [expr {[llength $times] - 1}]
    if {$index < 1 || $index >= $last} {
        return [lindex $times $index]
    }
    set middle [lindex $times $index]
    set x0 [expr {[lindex $times $index-1] - $middle}]
    set x2 [expr {[lindex $times $index+1] - $middle}]
    set y0 [expr {[lindex $values $index-1] - [lindex $values $index]}]
    set y2 [expr {[lindex $values $index+1] - [lindex $values $index]}]
    set curvature [expr {($y2 / $x2 - $y0 / $x0) / ($x2 - $x0)}]
    if {$curvature >= 0.0} {
        return $middle
    }
    set slope [expr {$y0 / $x0 - $curvature * $x0}]
    set offset [expr {-$slope / (2.0 * $curvature)}]
    return [expr {$middle + min(max($offset, $x0), $x2)}]
}

# The first peak of a node that settles at a new level is the top of its
# first swing past the end level. A swing smaller than floor times the change
# is taken as noise on the end level, so a node that never passes its end
# level by more has no peak and the time is undecided.
proc ringing::overshoot_peak {path step_s {name vnode}} {
    variable floor

    lassign [settling $path $step_s $name] times values initial final
    check_change $path $times $values $step_s $initial $final
    set change [expr {$final - $initial}]
    set sign [expr {$change >= 0.0 ? 1.0 : -1.0}]
    set margin [expr {$floor * abs($change)}]

    set index {}
    set top 0.0
    set k 0
    foreach t $times v $values {
        set beyond [expr {$sign * ($v - $final)}]
        if {$t > $step_s && $beyond > $margin} {
            if {$beyond > $top} {
                set top $beyond
                set index $k
            }
        } elseif {$index ne ""} {
            break
        }
        incr k
    }
    if {$index eq ""} {
        error "$path: the node never passes its end level by more than\
                [format %.3g [expr {100.0 * $floor}]] % of the change, so it\
                has no first peak to time"
    }
    check_tail $path $times $step_s $index
    return [expr {[vertex $times [scaled $values $sign] $index] - $step_s}]
}

# the largest excursion of a regulated node, as for the rebound
proc ringing::rebound_peak {path step_s {name vout}} {
    lassign [settling $path $step_s $name] times values initial final
    lassign [droop $path $times $values $step_s $final] index peak
    set sign [expr {$peak > 0.0 ? 1.0 : -1.0}]
    return [expr {[vertex $times [scaled $values $sign] $index] - $step_s}]
}

# The top of the rebound tells whether the loop that brings the node back or
# a faster one swings it past its level. A rebound under floor times the
# first peak has no top to time.
proc ringing::rebound_top {path step_s {name vout}} {
    variable floor

    lassign [settling $path $step_s $name] times values initial final
    lassign [droop $path $times $values $step_s $final] first peak
    set sign [expr {$peak > 0.0 ? -1.0 : 1.0}]
    set top 0.0
    set index {}
    for {set k [expr {$first + 1}]} {$k < [llength $times]} {incr k} {
        set beyond [expr {$sign * ([lindex $values $k] - $final)}]
        if {$beyond > $top} {
            set top $beyond
            set index $k
        }
    }
    if {$index eq "" || $top <= $floor * abs($peak)} {
        error "$path: the node comes back by less than\
                [format %.3g [expr {100.0 * $floor}]] % of its first peak past\
                its level, so the rebound has no top to time"
    }
    check_tail $path $times $step_s $index
    return [expr {[vertex $times [scaled $values $sign] $index] - $step_s}]
}

# A top inside the last tenth, where the end level is read, belongs to a
# node still on its way there.
proc ringing::check_tail {path times step_s index} {
    variable tail
    set end [lindex $times end]
    if {[lindex $times $index] >= $end - $tail * ($end - $step_s)} {
        error "$path: the node is still moving in the last tenth of the\
                record, so its peak time is undecided"
    }
}

proc ringing::scaled {values factor} {
    lmap v $values {expr {$factor * $v}}
}
