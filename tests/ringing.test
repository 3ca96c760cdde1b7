# ==============================================================================
# ringing.test                  tests of the small-step overshoot figures
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $meas ringing.tcl]

set tolerance(pct) 0.05
set tolerance(ns)  0.05

proc peak_ns {procedure case} {
    expr {[ringing::$procedure [case $case.txt] 0.2e-6] * 1e9}
}

# ------------------------------------------------------------------------------
# Overshoot
# ------------------------------------------------------------------------------

test ringing-1.1 {rising node, zeta 0.4} -body {
    ringing::overshoot [case step_rise.txt] 0.2e-6
} -match within -result [list [answer step_rise overshoot_pct] $tolerance(pct)]

test ringing-1.2 {falling node, zeta 0.25} -body {
    ringing::overshoot [case step_fall.txt] 0.2e-6
} -match within -result [list [answer step_fall overshoot_pct] $tolerance(pct)]

test ringing-1.3 {critically damped node: no overshoot} -body {
    ringing::overshoot [case step_damped.txt] 0.2e-6
} -match within -result [list 0.0 $tolerance(pct)]

test ringing-1.4 {a step time past the record fails} -body {
    ringing::overshoot [case step_rise.txt] 3e-6
} -returnCodes error -match glob -result {*outside the record*}

test ringing-1.5 {a node that returns to its start is undecided} -body {
    ringing::overshoot [case step_returning.txt] 0.2e-6
} -returnCodes error -match glob -result {*undecided*}

test ringing-1.6 {a frequency file is refused} -body {
    ringing::overshoot [case loop_two_pole.txt] 0.2e-6
} -returnCodes error -match glob -result {*the scale is frequency, expected time}

test ringing-1.7 {a file without the node is refused} -body {
    ringing::overshoot [case startup_ramp.txt] 1e-6
} -returnCodes error -match glob -result {*no vector vnode*}

# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

# figures of one file, {name value tolerance} each
proc step_figures {case tag {names {overshoot_pct peak_ns}}} {
    global tolerance
    set figures {}
    foreach name $names {
        set unit [expr {$name eq "overshoot_pct" ? "pct" : "ns"}]
        lappend figures ${name}_$tag [answer $case $name] $tolerance($unit)
    }
    return $figures
}

test ringing-2.1 {one file: its figures and the worst} -body {
    figures_ok [run_post step_ringing.tcl step_rise.txt:0.2] \
        [list {*}[step_figures step_rise rise] \
              overshoot_pct [answer step_rise overshoot_pct] $tolerance(pct)]
} -result ok

test ringing-2.2 {the worst of two, larger one last} -body {
    figures_ok [run_post step_ringing.tcl step_rise.txt:0.2 step_fall.txt:0.2] \
        [list {*}[step_figures step_rise rise] {*}[step_figures step_fall fall] \
              overshoot_pct [answer step_fall overshoot_pct] $tolerance(pct)]
} -result ok

test ringing-2.3 {the worst of two, larger one first} -body {
    figures_ok [run_post step_ringing.tcl step_fall.txt:0.2 step_rise.txt:0.2] \
        [list {*}[step_figures step_fall fall] {*}[step_figures step_rise rise] \
              overshoot_pct [answer step_fall overshoot_pct] $tolerance(pct)]
} -result ok

test ringing-2.4 {a missing file fails} -body {
    failure_ok [run_post step_ringing.tcl step_rise.txt:0.2 missing.txt:0.2] \
        {*missing.txt: no such file}
} -result ok

test ringing-2.5 {a garbled file fails} -body {
    failure_ok [run_post step_ringing.tcl step_garbled.txt:0.2] {*not a number*}
} -result ok

test ringing-2.6 {an undecided file fails the whole run} -body {
    failure_ok [run_post step_ringing.tcl step_rise.txt:0.2 step_returning.txt:0.2] \
        {*step_returning.txt*undecided*}
} -result ok

test ringing-2.7 {no step time} -body {
    failure_ok [run_post step_ringing.tcl step_rise.txt] {*expected FILE:TIME_US*}
} -result ok

test ringing-2.8 {no file} -body {
    failure_ok [run_post step_ringing.tcl] {*usage*}
} -result ok

test ringing-2.9 {the same figure twice} -body {
    failure_ok [run_post step_ringing.tcl step_rise.txt:0.2 step_rise.txt:0.2] \
        {*two files*overshoot_pct_rise*}
} -result ok

test ringing-2.10 {a damped node keeps its zero overshoot and says it has no peak time} -body {
    set run [run_post step_ringing.tcl step_fall.txt:0.2 step_damped.txt:0.2]
    dict with run {}
    list $status [expr {abs([dict get $figures overshoot_pct_damped]) < 0.05}] \
        [dict exists $figures peak_ns_damped] [dict exists $figures peak_ns_fall] \
        [string match "*no peak_ns_damped*no first peak*" $stderr]
} -result {0 1 0 1 1}

# ------------------------------------------------------------------------------
# Rebound of a regulated node
# ------------------------------------------------------------------------------

test ringing-3.1 {droop first, zeta 0.3} -body {
    ringing::rebound [case step_droop.txt] 0.2e-6
} -match within -result [list [answer step_droop overshoot_pct] $tolerance(pct)]

test ringing-3.2 {rise first, zeta 0.5} -body {
    ringing::rebound [case step_lift.txt] 0.2e-6
} -match within -result [list [answer step_lift overshoot_pct] $tolerance(pct)]

test ringing-3.3 {a node that never moves fails} -body {
    ringing::rebound [case step_quiet.txt] 0.2e-6
} -returnCodes error -match glob -result {*does not move*}

test ringing-3.4 {a file without vout is refused} -body {
    ringing::rebound [case step_rise.txt] 0.2e-6
} -returnCodes error -match glob -result {*no vector vout*}

set rebound_names {overshoot_pct peak_ns rebound_ns}

test ringing-3.5 {post script with -rebound, the worst of two, larger one first} -body {
    figures_ok [run_post step_ringing.tcl -rebound step_droop.txt:0.2 step_lift.txt:0.2] \
        [list {*}[step_figures step_droop droop $rebound_names] \
              {*}[step_figures step_lift lift $rebound_names] \
              overshoot_pct [answer step_droop overshoot_pct] $tolerance(pct)]
} -result ok

test ringing-3.6 {post script with -rebound, larger one last} -body {
    figures_ok [run_post step_ringing.tcl -rebound step_lift.txt:0.2 step_droop.txt:0.2] \
        [list {*}[step_figures step_lift lift $rebound_names] \
              {*}[step_figures step_droop droop $rebound_names] \
              overshoot_pct [answer step_droop overshoot_pct] $tolerance(pct)]
} -result ok

test ringing-3.7 {-rebound with a quiet file fails} -body {
    failure_ok [run_post step_ringing.tcl -rebound step_droop.txt:0.2 step_quiet.txt:0.2] \
        {*step_quiet.txt*does not move*}
} -result ok

test ringing-3.8 {a node brought back with no rebound has no overshoot} -body {
    ringing::rebound [case step_recovering.txt] 0.2e-6
} -match within -result [list 0.0 $tolerance(pct)]

test ringing-3.9 {-rebound keeps a zero rebound and says it has no top to time} -body {
    set run [run_post step_ringing.tcl -rebound step_droop.txt:0.2 step_recovering.txt:0.2]
    dict with run {}
    list $status [expr {abs([dict get $figures overshoot_pct_recovering]) < 0.05}] \
        [dict exists $figures rebound_ns_recovering] [dict exists $figures rebound_ns_droop] \
        [string match "*no rebound_ns_recovering*no top to time*" $stderr]
} -result {0 1 0 1 1}

# ------------------------------------------------------------------------------
# Peak time
# ------------------------------------------------------------------------------

test ringing-4.1 {first peak of a rising node, pi/wd after the step} -body {
    peak_ns overshoot_peak step_rise
} -match within -result [list [answer step_rise peak_ns] $tolerance(ns)]

test ringing-4.2 {first peak of a falling node} -body {
    peak_ns overshoot_peak step_fall
} -match within -result [list [answer step_fall peak_ns] $tolerance(ns)]

test ringing-4.3 {a critically damped node has no first peak} -body {
    peak_ns overshoot_peak step_damped
} -returnCodes error -match glob -result {*never passes its end level*no first peak*}

test ringing-4.4 {a node that returns to its start is undecided} -body {
    peak_ns overshoot_peak step_returning
} -returnCodes error -match glob -result {*undecided*}

test ringing-4.12 {a node still moving at the end of its record has no first peak} -body {
    peak_ns overshoot_peak step_creeping
} -returnCodes error -match glob -result {*still moving*undecided}

test ringing-4.13 {a creeping node fails the post script} -body {
    failure_ok [run_post step_ringing.tcl step_rise.txt:0.2 step_creeping.txt:0.2] \
        {*step_creeping.txt*still moving*}
} -result ok

test ringing-4.5 {first peak of a droop} -body {
    peak_ns rebound_peak step_droop
} -match within -result [list [answer step_droop peak_ns] $tolerance(ns)]

test ringing-4.6 {first peak of a lift} -body {
    peak_ns rebound_peak step_lift
} -match within -result [list [answer step_lift peak_ns] $tolerance(ns)]

test ringing-4.7 {first peak of a recovery with no rebound} -body {
    peak_ns rebound_peak step_recovering
} -match within -result [list [answer step_recovering peak_ns] $tolerance(ns)]

test ringing-4.8 {top of the rebound after a droop, pi/wd after its first peak} -body {
    peak_ns rebound_top step_droop
} -match within -result [list [answer step_droop rebound_ns] $tolerance(ns)]

test ringing-4.9 {top of the rebound after a lift} -body {
    peak_ns rebound_top step_lift
} -match within -result [list [answer step_lift rebound_ns] $tolerance(ns)]

test ringing-4.10 {a recovery with no rebound has no top} -body {
    peak_ns rebound_top step_recovering
} -returnCodes error -match glob -result {*no top to time}

test ringing-4.11 {a node that never moves has no first peak} -body {
    peak_ns rebound_peak step_quiet
} -returnCodes error -match glob -result {*does not move*}

remove_scratch
cleanupTests
