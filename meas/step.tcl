# ==============================================================================
# step.tcl                      load-step droop, overshoot and settling
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval step {
    variable departure 0.01
    variable band      0.01
}

# ------------------------------------------------------------------------------
# Load edges
# ------------------------------------------------------------------------------

# The level held before an edge is the median weighted by time, so that the
# simulator's dense sampling of the edge itself does not pull it.
proc step::level {times values first last} {
    set pairs {}
    for {set k $first} {$k <= $last} {incr k} {
        set left [lindex $times [expr {max($k - 1, $first)}]]
        set right [lindex $times [expr {min($k + 1, $last)}]]
        lappend pairs [list [lindex $values $k] [expr {($right - $left) / 2.0}]]
    }
    set pairs [lsort -real -index 0 $pairs]
    set total 0.0
    foreach pair $pairs {
        set total [expr {$total + [lindex $pair 1]}]
    }
    set sum 0.0
    foreach pair $pairs {
        set sum [expr {$sum + [lindex $pair 1]}]
        if {$sum >= $total / 2.0} {
            return [lindex $pair 0]
        }
    }
    return [lindex $pairs end 0]
}

# The two edges of the load current, each as {start_s direction}. An edge is
# found at the midpoint crossing of the current and starts where the current
# leaves its previous level by more than the departure fraction of the swing.
proc step::edges {times current} {
    variable departure

    set low [tcl::mathfunc::min {*}$current]
    set high [tcl::mathfunc::max {*}$current]
    set swing [expr {$high - $low}]
    if {$swing <= 0.0} {
        error "the load current never changes"
    }
    set middle [expr {($low + $high) / 2.0}]

    # midpoint crossings
    set crossings {}
    set last [expr {[llength $current] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set above [expr {[lindex $current $k] >= $middle}]
        if {$above != ([lindex $current $k+1] >= $middle)} {
            lappend crossings [list $k [expr {$above ? "fall" : "rise"}]]
        }
    }
    if {[llength $crossings] != 2} {
        error "found [llength $crossings] load edges, expected one rising\
                edge followed by one falling edge"
    }
    lassign [lindex $crossings 0] first first_direction
    lassign [lindex $crossings 1] second second_direction
    if {$first_direction ne "rise" || $second_direction ne "fall"} {
        error "inverted step: the load current makes a $first_direction\
                then a $second_direction, expected a rise then a fall"
    }

    # start of each edge
    set edges {}
    set segment 0
    foreach crossing $crossings {
        lassign $crossing index direction
        set level [level $times $current $segment $index]
        set threshold [expr {$departure * $swing}]
        set k $index
        while {$k >= $segment
                && abs([lindex $current $k] - $level) > $threshold} {
            incr k -1
        }
        if {$k < $segment} {
            error "the load $direction at\
                    [lindex $times $index] s has no settled level before it"
        }
        set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
        set edge [expr {$level + $sign * $threshold}]
        set from [lindex $current $k]
        set to [lindex $current $k+1]
        set fraction [expr {($edge - $from) / ($to - $from)}]
        set fraction [expr {min(1.0, max(0.0, $fraction))}]
        set left [lindex $times $k]
        set right [lindex $times $k+1]
        lappend edges [list [expr {$left + $fraction * ($right - $left)}] $direction]
        set segment [expr {$index + 1}]
    }
    return $edges
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc step::measure {path} {
    variable band

    set data [wrdata::read $path]
    wrdata::require_scale $data time
    set times [wrdata::scale $data]
    set vout [wrdata::real $data vout]
    set iload [wrdata::real $data iload]
    if {[catch {edges $times $iload} edges]} {
        error "$path: $edges"
    }
    lassign [lindex $edges 0] rise_start
    lassign [lindex $edges 1] fall_start

    # droop and overshoot of each edge, up to the next edge
    set stops [list $fall_start [lindex $times end]]
    foreach edge {rise fall} start [list $rise_start $fall_start] stop $stops {
        set before [settle::at $times $vout $start]
        set lowest $before
        set highest $before
        foreach t $times v $vout {
            if {$t >= $start && $t <= $stop} {
                set lowest [expr {min($lowest, $v)}]
                set highest [expr {max($highest, $v)}]
            }
        }
        set droop($edge) [expr {$before - $lowest}]
        set overshoot($edge) [expr {$highest - $before}]
    }
    if {$droop(rise) <= 0.0} {
        error "$path: inverted step, vout does not fall after the load rises"
    }
    if {$overshoot(fall) <= 0.0} {
        error "$path: inverted step, vout does not rise after the load falls"
    }

    # settling of each segment, up to the next edge
    set split [settle::first_at_or_after $times $fall_start]
    set segments [list \
        rise [lrange $times 0 $split-1] [lrange $vout 0 $split-1] $rise_start \
        fall $times $vout $fall_start]
    foreach {edge segment_times segment_vout start} $segments {
        if {[catch {settle::to_final $segment_times $segment_vout $start $band} \
                 seconds]} {
            error "$path: after the load $edge, $seconds"
        }
        set settle($edge) [expr {$seconds * 1e6}]
    }

    return [dict create \
        droop_mv           [expr {max($droop(rise), $droop(fall)) * 1e3}] \
        overshoot_mv       [expr {max($overshoot(rise), $overshoot(fall)) * 1e3}] \
        droop_rise_mv      [expr {$droop(rise) * 1e3}] \
        droop_fall_mv      [expr {$droop(fall) * 1e3}] \
        overshoot_rise_mv  [expr {$overshoot(rise) * 1e3}] \
        overshoot_fall_mv  [expr {$overshoot(fall) * 1e3}] \
        settle_rise_us     $settle(rise) \
        settle_fall_us     $settle(fall) \
        settle_us          [expr {max($settle(rise), $settle(fall))}]]
}
