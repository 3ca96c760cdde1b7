# ==============================================================================
# loop.test                     tests of the loop-gain and phase-margin figures
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $meas loopgain.tcl]

proc margin_figures {case} {
    global tolerance
    set ugf [answer $case ugf_mhz]
    list pm_deg  [answer $case pm_deg] $tolerance(pm_deg) \
         ugf_mhz $ugf [expr {$ugf * $tolerance(ugf)}]
}

# ------------------------------------------------------------------------------
# Double injection
# ------------------------------------------------------------------------------
# A driver of gain -H and output impedance Zd feeding Zl has T = H Zl/(Zl+Zd).
# The probe values are worked out here by nodal analysis of that circuit.

proc probe_values {h zd zl} {
    set one {1.0 0.0}

    # voltage injection, v(ld) - v(drv) = 1, driver output -H v(ld)
    set ratio [loopgain::add $h [loopgain::divide $zd $zl]]
    set vld [loopgain::divide $one [loopgain::add $one $ratio]]
    set vdrv [loopgain::add $vld {-1.0 0.0}]

    # current injection, 1 A into ld, v(ld) = v(drv) = v, and iprobe flowing
    # from ld to drv through Vloop
    set one_plus_h [loopgain::add $one $h]
    set v [loopgain::divide $one [loopgain::add [loopgain::divide $one $zl] \
                                       [loopgain::divide $one_plus_h $zd]]]
    set iprobe [loopgain::divide [loopgain::multiply $one_plus_h $v] $zd]
    return [list $vdrv $vld $iprobe]
}

proc expected_gain {h zd zl} {
    loopgain::divide [loopgain::multiply $h $zl] [loopgain::add $zl $zd]
}

proc same {a b} {
    set scale [expr {max(1.0, hypot([lindex $b 0], [lindex $b 1]))}]
    expr {hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1])
          < 1e-9 * $scale}
}

test loop-1.1 {double injection recovers H Zl/(Zl+Zd) for resistive Zd and Zl} -body {
    set h {250.0 0.0}
    set zd {3000.0 0.0}
    set zl {50000.0 0.0}
    same [loopgain::double_injection {*}[probe_values $h $zd $zl]] [expected_gain $h $zd $zl]
} -result 1

test loop-1.2 {double injection with complex H, Zd and Zl} -body {
    set results {}
    foreach {h zd zl} {
        {12.0 -30.0}   {2500.0 -400.0}  {8000.0 -20000.0}
        {-0.6 -0.4}    {3000.0 -50.0}   {300.0 -900.0}
        {0.02 -0.001}  {100.0 200.0}    {1.0e6 -3.0e5}
    } {
        lappend results [same [loopgain::double_injection {*}[probe_values $h $zd $zl]] \
                             [expected_gain $h $zd $zl]]
    }
    set results
} -result {1 1 1}

test loop-1.3 {the loop gain is neither Tv nor Ti alone when Zd and Zl are finite} -body {
    lassign [probe_values {250.0 0.0} {3000.0 0.0} {50000.0 0.0}] vdrv vld iprobe
    set voltage_ratio [loopgain::negate [loopgain::divide $vdrv $vld]]
    set t [loopgain::double_injection $vdrv $vld $iprobe]
    list [format %.4f [lindex $voltage_ratio 0]] [format %.4f [lindex $t 0]]
} -result {250.0600 235.8491}

test loop-1.4 {a reversed current probe changes the result} -body {
    lassign [probe_values {250.0 0.0} {3000.0 0.0} {50000.0 0.0}] vdrv vld iprobe
    same [loopgain::double_injection $vdrv $vld [loopgain::negate $iprobe]] \
         [expected_gain {250.0 0.0} {3000.0 0.0} {50000.0 0.0}]
} -result 0

# ------------------------------------------------------------------------------
# Crossings of the committed cases
# ------------------------------------------------------------------------------

proc crossings_of {name} {
    set data [wrdata::read [case $name]]
    loopgain::crossings [wrdata::scale $data] [loopgain::from_file $data]
}

test loop-2.1 {two-pole loop: one crossing at the known UGF and margin} -body {
    set crossings [crossings_of loop_two_pole.txt]
    lassign [lindex $crossings 0] f margin
    list [llength $crossings] [format %.2f $margin] [format %.3f [expr {$f / 1e6}]]
} -result [list 1 [format %.2f [answer loop_two_pole pm_deg]] \
              [format %.3f [answer loop_two_pole ugf_mhz]]]

test loop-2.2 {three crossings, the worst first} -body {
    llength [crossings_of loop_multi_first.txt]
} -result [answer loop_multi_first crossings]

test loop-2.3 {three crossings, the worst last} -body {
    llength [crossings_of loop_multi_last.txt]
} -result [answer loop_multi_last crossings]

test loop-2.4 {the worst crossing is reported, first in frequency} -body {
    dict get [loopgain::measure [case loop_multi_first.txt]] pm_deg
} -match within -result [list [answer loop_multi_first pm_deg] $tolerance(pm_deg)]

test loop-2.5 {the worst crossing is reported, last in frequency} -body {
    dict get [loopgain::measure [case loop_multi_last.txt]] pm_deg
} -match within -result [list [answer loop_multi_last pm_deg] $tolerance(pm_deg)]

# A gain whose phase climbs past +180 deg while |T| is still above 1 crossed
# the negative real axis there, so its margin must come out negative. The
# points are made up to test the rule alone: |T| falls from 10 to 0.1 over
# four decades while the phase rises from 0 to +450 deg, so it is +225 deg
# where |T| is 1.
test loop-2.7 {a phase lead past +180 degrees at the crossing gives a negative margin} -body {
    set frequency {}
    set gain {}
    for {set k 0} {$k <= 80} {incr k} {
        set x [expr {$k / 80.0}]
        set magnitude [expr {10 ** (1.0 - 2.0 * $x)}]
        set angle [expr {450.0 * $x * acos(-1) / 180.0}]
        lappend frequency [expr {10 ** (3.0 + 4.0 * $x)}]
        lappend gain [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
    }
    set margin [lindex [loopgain::crossings $frequency $gain] 0 1]
    expr {abs($margin - (180.0 - 135.0)) < 0.5 ? "wrong sign $margin" : [format %.1f $margin]}
} -result -45.0

test loop-2.6 {phase is unwrapped continuously past -180 degrees} -body {
    set gain {}
    foreach degrees {-10 -100 -170 -190 -260 -350 -370} {
        set radians [expr {$degrees * acos(-1.0) / 180.0}]
        lappend gain [list [expr {cos($radians)}] [expr {sin($radians)}]]
    }
    lmap phase [loopgain::phase $gain] {expr {round($phase)}}
} -result {-10 -100 -170 -190 -260 -350 -370}

# ------------------------------------------------------------------------------
# Right-half-plane poles
# ------------------------------------------------------------------------------

proc shape_of {name} {
    set data [wrdata::read [case $name]]
    set frequency [wrdata::scale $data]
    set gain [loopgain::from_file $data]
    set level {}
    foreach point $gain {
        lappend level [expr {log10(hypot([lindex $point 0], [lindex $point 1]))}]
    }
    list $frequency $level [loopgain::phase $gain]
}

test loop-5.1 {a right-half-plane pole pair leaves the margin undecided} -body {
    crossings_of loop_rhp_poles.txt
} -returnCodes error -match glob -result {*peaks near 2 MHz*right-half-plane*undecided}

# The peak is the sample nearest the closed-form one, so within half a step
# of 'ac dec 20'.
test loop-5.2 {the guard finds the peak and its phase rise} -body {
    lassign [loopgain::unstable_peak {*}[shape_of loop_rhp_poles.txt]] f rise
    set offset [expr {abs(log10($f / 1e6 / [answer loop_rhp_poles peak_mhz]))}]
    list [expr {$offset <= 0.5 / 20.0}] [expr {abs($rise - [answer loop_rhp_poles rise_deg]) < 3.0}]
} -result {1 1}

test loop-5.3 {a left-half-plane zero pair's notch keeps its margin} -body {
    set crossings [crossings_of loop_lhp_zeros.txt]
    lassign [lindex $crossings 0] f margin
    list [llength $crossings] [format %.2f $margin] [format %.1f [expr {$f / 1e6}]]
} -result [list [answer loop_lhp_zeros crossings] [format %.2f [answer loop_lhp_zeros pm_deg]] \
              [format %.1f [answer loop_lhp_zeros ugf_mhz]]]

# The notch is the case the guard must let through: its phase rises by more
# than the limit over the octave, but |T| falls into it.
test loop-5.4 {the phase across the notch rises past the limit} -body {
    lassign [shape_of loop_lhp_zeros.txt] frequency level phase
    set rise [expr {[loopgain::along $frequency $phase [expr {1e5 * sqrt(2.0)}]]
                    - [loopgain::along $frequency $phase [expr {1e5 / sqrt(2.0)}]]}]
    list [expr {$rise > $loopgain::rise_limit}] [loopgain::unstable_peak $frequency $level $phase]
} -result {1 {}}

test loop-5.5 {a resonant pole pair in the left half-plane passes the guard} -body {
    loopgain::unstable_peak {*}[shape_of loop_multi_last.txt]
} -result {}

# ------------------------------------------------------------------------------
# Post script, good cases
# ------------------------------------------------------------------------------

test loop-3.1 {two-pole loop} -body {
    figures_ok [run_post loop.tcl loop_two_pole.txt] [margin_figures loop_two_pole]
} -result ok

test loop-3.2 {three-pole loop with a real vout column} -body {
    figures_ok [run_post loop.tcl loop_three_pole.txt] [margin_figures loop_three_pole]
} -result ok

test loop-3.3 {worst of two load points, worse one last} -body {
    figures_ok [run_post loop.tcl loop_two_pole.txt loop_three_pole.txt] \
        [margin_figures loop_three_pole]
} -result ok

test loop-3.4 {worst of two load points, worse one first} -body {
    figures_ok [run_post loop.tcl loop_three_pole.txt loop_two_pole.txt] \
        [margin_figures loop_three_pole]
} -result ok

test loop-3.5 {multiple crossings, worst first in frequency} -body {
    figures_ok [run_post loop.tcl loop_multi_first.txt] [margin_figures loop_multi_first]
} -result ok

test loop-3.6 {multiple crossings, worst last in frequency} -body {
    figures_ok [run_post loop.tcl loop_multi_last.txt] [margin_figures loop_multi_last]
} -result ok

test loop-3.7 {four load points in one order} -body {
    figures_ok [run_post loop.tcl loop_multi_last.txt loop_two_pole.txt \
                    loop_multi_first.txt loop_three_pole.txt] \
        [margin_figures loop_multi_last]
} -result ok

test loop-3.8 {four load points in the reverse order} -body {
    figures_ok [run_post loop.tcl loop_three_pole.txt loop_multi_first.txt \
                    loop_two_pole.txt loop_multi_last.txt] \
        [margin_figures loop_multi_last]
} -result ok

test loop-3.9 {-target and -window move the regulation check} -body {
    figures_ok [run_post loop.tcl -target 1.98 -window 0.05 loop_railed.txt] \
        [margin_figures loop_two_pole]
} -result ok

test loop-3.10 {absolute paths are accepted} -body {
    figures_ok [run_post loop.tcl [case loop_two_pole.txt]] [margin_figures loop_two_pole]
} -result ok

proc point_figures {case tag} {
    global tolerance
    set ugf [answer $case ugf_mhz]
    list pm_deg_$tag  [answer $case pm_deg] $tolerance(pm_deg) \
         ugf_mhz_$tag $ugf [expr {$ugf * $tolerance(ugf)}]
}

test loop-3.11 {-each adds every load point's margin and crossover, named after its file} -body {
    figures_ok [run_post loop.tcl -each loop_two_pole.txt loop_three_pole.txt] \
        [list {*}[margin_figures loop_three_pole] \
              {*}[point_figures loop_two_pole two_pole] \
              {*}[point_figures loop_three_pole three_pole]]
} -result ok

test loop-3.12 {-each with the worse point first} -body {
    figures_ok [run_post loop.tcl -each loop_multi_last.txt loop_two_pole.txt] \
        [list {*}[margin_figures loop_multi_last] \
              {*}[point_figures loop_multi_last multi_last] \
              {*}[point_figures loop_two_pole two_pole]]
} -result ok

test loop-3.13 {a notch with a rising phase keeps its margin} -body {
    figures_ok [run_post loop.tcl loop_lhp_zeros.txt] [margin_figures loop_lhp_zeros]
} -result ok

# ------------------------------------------------------------------------------
# Post script, failing cases
# ------------------------------------------------------------------------------

test loop-4.1 {|T| below 1 at the lowest frequency: no crossing} -body {
    failure_ok [run_post loop.tcl loop_low_gain.txt] {*no unity-gain crossing*10.0 Hz*}
} -result ok

test loop-4.2 {|T| above 1 at the highest frequency: no crossing} -body {
    failure_ok [run_post loop.tcl loop_high_gain.txt] {*no unity-gain crossing*Hz}
} -result ok

test loop-4.3 {output railed: out of regulation} -body {
    failure_ok [run_post loop.tcl loop_railed.txt] {*out of regulation*1.98*}
} -result ok

test loop-4.4 {output below the window set by -target} -body {
    failure_ok [run_post loop.tcl -target 1.5 loop_two_pole.txt] {*out of regulation*}
} -result ok

test loop-4.5 {negative loop gain at DC} -body {
    failure_ok [run_post loop.tcl loop_inverted.txt] {*negative*}
} -result ok

test loop-4.6 {non-numeric token} -body {
    failure_ok [run_post loop.tcl loop_garbled.txt] {*not a number*}
} -result ok

test loop-4.7 {missing file} -body {
    failure_ok [run_post loop.tcl missing.txt] {*missing.txt: no such file}
} -result ok

test loop-4.8 {one bad load point fails the whole figure, bad one last} -body {
    failure_ok [run_post loop.tcl loop_two_pole.txt loop_low_gain.txt] {*loop_low_gain.txt*}
} -result ok

test loop-4.9 {one bad load point fails the whole figure, bad one first} -body {
    failure_ok [run_post loop.tcl loop_railed.txt loop_two_pole.txt] {*loop_railed.txt*}
} -result ok

test loop-4.10 {no file given} -body {
    failure_ok [run_post loop.tcl] {*usage*}
} -result ok

test loop-4.11 {unknown option} -body {
    failure_ok [run_post loop.tcl -margin 45 loop_two_pole.txt] {*unknown option*}
} -result ok

test loop-4.12 {option without a number} -body {
    failure_ok [run_post loop.tcl -window wide loop_two_pole.txt] {*not a number*}
} -result ok

test loop-4.13 {a transient file is not a loop sweep} -body {
    failure_ok [run_post loop.tcl startup_ramp.txt] {*the scale is time, expected frequency}
} -result ok

test loop-4.14 {a sweep without a probe vector} -body {
    set path [scratch_file no_probe.txt \
        " frequency       vdrv            vdrv            vout\n\
          1.0e+01 -1.0e+00 0.0e+00 1.2e+00\n 1.0e+02 -1.0e+00 0.0e+00 1.2e+00\n"]
    failure_ok [run_post loop.tcl $path] {*no vector vld*}
} -result ok

test loop-4.15 {an equals sign in an argument never reaches the message} -body {
    failure_ok [run_post loop.tcl pm_deg=45.txt] {*pm_deg:45.txt: no such file}
} -result ok

test loop-4.16 {-each refuses the same file twice} -body {
    failure_ok [run_post loop.tcl -each loop_two_pole.txt loop_two_pole.txt] {*no figure name of its own*}
} -result ok

test loop-4.17 {a right-half-plane pole pair fails with no margin} -body {
    failure_ok [run_post loop.tcl loop_rhp_poles.txt] \
        {*loop_rhp_poles.txt: |T| peaks near 2 MHz*right-half-plane*undecided}
} -result ok

test loop-4.18 {one undecided load point fails -each, with no figure printed} -body {
    failure_ok [run_post loop.tcl -each loop_two_pole.txt loop_rhp_poles.txt loop_lhp_zeros.txt] \
        {*loop_rhp_poles.txt*undecided}
} -result ok

remove_scratch
cleanupTests
