# ==============================================================================
# loopgain.tcl                  loop gain and phase margin from a probe
# ==============================================================================
# The probe breaks the loop with 'Vloop ld drv dc 0 ac 1' in one run and
# injects 'Iloop 0 ld ac 1' in the other. The loop gain is Middlebrook's
# double-injection combination of the two, T > 0 at DC for negative feedback.

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval loopgain {
    variable pi         [expr {acos(-1.0)}]
    variable rise_limit 150.0
}

# ------------------------------------------------------------------------------
# Complex arithmetic on {real imaginary} pairs
# ------------------------------------------------------------------------------

proc loopgain::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc loopgain::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc loopgain::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] \
                 [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc loopgain::negate {a} {
    lassign $a ar ai
    return [list [expr {-$ar}] [expr {-$ai}]]
}

# ------------------------------------------------------------------------------
# Double injection
# ------------------------------------------------------------------------------

# vdrv and vld from the voltage run, iprobe (through Vloop, ld to drv) from
# the current run.
proc loopgain::double_injection {vdrv vld iprobe} {
    set voltage_ratio [negate [divide $vdrv $vld]]
    set driver_current [negate $iprobe]
    set load_current [add $driver_current {1.0 0.0}]
    set current_ratio [negate [divide $driver_current $load_current]]
    set numerator [add [multiply $voltage_ratio $current_ratio] {-1.0 0.0}]
    set denominator [add [add $voltage_ratio $current_ratio] {2.0 0.0}]
    return [divide $numerator $denominator]
}

proc loopgain::from_file {data} {
    wrdata::require_scale $data frequency
    set frequency [wrdata::scale $data]
    foreach name {vdrv vld iprobe} {
        set real($name) [wrdata::real $data $name]
        set imaginary($name) [wrdata::imaginary $data $name]
    }
    set gain {}
    set index 0
    foreach f $frequency {
        foreach name {vdrv vld iprobe} {
            set value($name) [list [lindex $real($name) $index] \
                                   [lindex $imaginary($name) $index]]
        }
        if {[catch {double_injection $value(vdrv) $value(vld) $value(iprobe)} t]} {
            error "[dict get $data path]: probe values give no loop gain\
                    at $f Hz ($t)"
        }
        lappend gain $t
        incr index
    }
    return $gain
}

# ------------------------------------------------------------------------------
# Unity-gain crossings
# ------------------------------------------------------------------------------

# unwrapped phase in degrees
proc loopgain::phase {gain} {
    variable pi
    set unwrapped {}
    set previous {}
    foreach point $gain {
        lassign $point re im
        set raw [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous eq ""} {
            set current $raw
        } else {
            set step [expr {$raw - $previous_raw}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set current [expr {$previous + $step}]
        }
        lappend unwrapped $current
        set previous $current
        set previous_raw $raw
    }
    return $unwrapped
}

# crossings of |T| = 1 as {frequency_hz margin_deg}
proc loopgain::crossings {frequency gain {label "loop gain"}} {
    set level {}
    foreach point $gain f $frequency {
        lassign $point re im
        lappend level [expr {log10(max(hypot($re, $im), 1e-300))}]
    }
    set phase [phase $gain]

    # checks at the ends of the sweep
    set low [lindex $frequency 0]
    set high [lindex $frequency end]
    if {[lindex $frequency 0] <= 0} {
        error "$label: the sweep starts at $low Hz, not above zero"
    }
    if {abs([lindex $phase 0]) > 90.0} {
        error "$label: the loop gain is negative at $low Hz\
                (phase [format %.1f [lindex $phase 0]] deg), so the\
                feedback is positive or the probe is reversed"
    }
    if {[lindex $level 0] <= 0.0} {
        error "$label: no unity-gain crossing, |T| is\
                [format %.4g [expr {10 ** [lindex $level 0]}]] at $low Hz"
    }
    if {[lindex $level end] >= 0.0} {
        error "$label: no unity-gain crossing, |T| is\
                [format %.4g [expr {10 ** [lindex $level end]}]] at $high Hz"
    }

    # loops left closed
    set peak [unstable_peak $frequency $level $phase]
    if {[llength $peak]} {
        lassign $peak f rise
        error "$label: |T| peaks near [format %.3g [expr {$f / 1e6}]] MHz while\
                its phase rises [format %.0f $rise] deg over the octave around\
                it, the mark of right-half-plane poles, so the phase margin is\
                undecided"
    }

    # both directions
    set found {}
    set last [expr {[llength $frequency] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set here [lindex $level $k]
        set next [lindex $level $k+1]
        if {($here > 0.0) == ($next > 0.0)} {
            continue
        }

        # A cubic in log frequency through the four nearest points is used
        # because a straight line misses a resonant crossing by degrees at 20
        # points a decade.
        set first [expr {min(max($k - 1, 0), max($last - 3, 0))}]
        set points [expr {min(4, $last + 1)}]
        set xs {}
        foreach f [lrange $frequency $first [expr {$first + $points - 1}]] {
            lappend xs [expr {log10($f)}]
        }
        set ys [lrange $level $first [expr {$first + $points - 1}]]
        set ps [lrange $phase $first [expr {$first + $points - 1}]]
        set a [expr {log10([lindex $frequency $k])}]
        set b [expr {log10([lindex $frequency $k+1])}]
        set sign [expr {$here > 0.0}]
        for {set i 0} {$i < 60} {incr i} {
            set middle [expr {($a + $b) / 2.0}]
            if {([interpolate $xs $ys $middle] > 0.0) == $sign} {
                set a $middle
            } else {
                set b $middle
            }
        }
        # The margin is the distance of the unwrapped phase from the negative
        # real axis, on whichever side it has travelled: 180 + phase for a
        # lag, 180 - phase for a phase lead. A phase lead past +180 deg crossed that axis
        # with |T| above 1, so it gives a negative margin, never one above
        # 180 deg.
        set x [expr {($a + $b) / 2.0}]
        lappend found [list [expr {10 ** $x}] \
                           [expr {180.0 - abs([interpolate $xs $ps $x])}]]
    }
    return $found
}

# ------------------------------------------------------------------------------
# Right-half-plane poles
# ------------------------------------------------------------------------------
# A complex pole pair in the right half-plane lifts |T| to a peak while the
# phase climbs by 180 deg, where a left-half-plane pair makes it fall. A peak
# that stands above both ends of its octave, with the phase rising by more
# than rise_limit across that octave (a lone pair of Q above 5), is taken as
# that mark. A notch with a rising phase is a left-half-plane zero pair and
# passes. Note that at 20 points a decade a pair of Q above about 20 moves
# the phase by nearly 180 deg between two points, where the unwrapping can
# no longer tell a rise from a fall.

# first such peak as {frequency_hz rise_deg}, or nothing
proc loopgain::unstable_peak {frequency level phase} {
    variable rise_limit

    set last [expr {[llength $frequency] - 1}]
    set band [expr {sqrt(2.0)}]
    for {set k 1} {$k < $last} {incr k} {
        set here [lindex $level $k]
        if {$here <= [lindex $level $k-1] || $here < [lindex $level $k+1]} {
            continue
        }
        set f [lindex $frequency $k]
        set below [expr {$f / $band}]
        set above [expr {$f * $band}]
        if {$here <= [along $frequency $level $below]
                || $here <= [along $frequency $level $above]} {
            continue
        }
        set rise [expr {[along $frequency $phase $above]
                        - [along $frequency $phase $below]}]
        if {$rise > $rise_limit} {
            return [list $f $rise]
        }
    }
    return {}
}

# linear in log frequency, held at the ends of the sweep
proc loopgain::along {frequency values f} {
    if {$f <= [lindex $frequency 0]} {
        return [lindex $values 0]
    }
    set last [expr {[llength $frequency] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set right [lindex $frequency $k+1]
        if {$right >= $f} {
            set left [lindex $frequency $k]
            set fraction [expr {log($f / $left) / log($right / $left)}]
            set from [lindex $values $k]
            return [expr {$from + $fraction * ([lindex $values $k+1] - $from)}]
        }
    }
    return [lindex $values end]
}

# Lagrange interpolation
proc loopgain::interpolate {xs ys x} {
    set sum 0.0
    foreach xi $xs yi $ys {
        set term $yi
        foreach xj $xs {
            if {$xj != $xi} {
                set term [expr {$term * ($x - $xj) / ($xi - $xj)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# ------------------------------------------------------------------------------
# Load points
# ------------------------------------------------------------------------------

# worst crossing of one load point
proc loopgain::measure {path {target 1.2} {window 0.1}} {
    set data [wrdata::read $path]
    wrdata::require_scale $data frequency
    foreach v [wrdata::real $data vout] {
        if {abs($v - $target) > $window} {
            error "$path: out of regulation, vout is $v V against $target V\
                    plus or minus $window V"
        }
    }
    set worst {}
    foreach crossing [crossings [wrdata::scale $data] [from_file $data] $path] {
        if {$worst eq "" || [lindex $crossing 1] < [lindex $worst 1]} {
            set worst $crossing
        }
    }
    return [dict create path $path ugf_hz [lindex $worst 0] \
                pm_deg [lindex $worst 1]]
}

# worst load point, with its own unity-gain frequency
proc loopgain::worst {paths {target 1.2} {window 0.1}} {
    if {[llength $paths] == 0} {
        error "no loop-gain file given"
    }
    set worst {}
    foreach path $paths {
        set point [measure $path $target $window]
        if {$worst eq "" || [dict get $point pm_deg] < [dict get $worst pm_deg]} {
            set worst $point
        }
    }
    return $worst
}
