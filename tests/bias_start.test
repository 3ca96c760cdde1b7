# ==============================================================================
# bias_start.test               tests of the bias-start figure
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $meas start.tcl]

proc start_figure {case {offset 0.0}} {
    global tolerance
    list start_us [expr {[answer $case start_us] + $offset}] $tolerance(us)
}

# ------------------------------------------------------------------------------
# Procedures
# ------------------------------------------------------------------------------

test bias-1.1 {exponential start after a 10 us ramp} -body {
    start::bias [case bias_10us.txt] 10
} -match within -result [list [answer bias_10us start_us] $tolerance(us)]

test bias-1.2 {plateau exactly on the band edge counts as inside} -body {
    start::bias [case bias_plateau.txt] 10
} -match within -result [list [answer bias_plateau start_us] $tolerance(us)]

test bias-1.3 {settled before the end of a 1 ms ramp} -body {
    start::bias [case bias_1ms.txt] 1000
} -result 0.0

test bias-1.4 {final value not above zero} -body {
    start::bias [case bias_dead.txt] 10
} -returnCodes error -match glob -result {*ends at 0.0 A, not above zero}

# ------------------------------------------------------------------------------
# Post script, good cases
# ------------------------------------------------------------------------------

test bias-2.1 {10 us and 1 ms ramps, as the bench runs them} -body {
    figures_ok [run_post bias_start.tcl bias_10us.txt:10 bias_1ms.txt:1000] \
        [start_figure bias_10us]
} -result ok

test bias-2.2 {worst of two, slower one first} -body {
    figures_ok [run_post bias_start.tcl bias_slow.txt:10 bias_10us.txt:10] \
        [start_figure bias_slow]
} -result ok

test bias-2.3 {worst of two, slower one last} -body {
    figures_ok [run_post bias_start.tcl bias_10us.txt:10 bias_slow.txt:10] \
        [start_figure bias_slow]
} -result ok

test bias-2.4 {plateau on the band edge} -body {
    figures_ok [run_post bias_start.tcl bias_plateau.txt:10] [start_figure bias_plateau]
} -result ok

test bias-2.5 {inside the band at the end of the ramp gives zero} -body {
    figures_ok [run_post bias_start.tcl bias_1ms.txt:1000] [start_figure bias_1ms]
} -result ok

test bias-2.6 {a later ramp end shortens the figure} -body {
    figures_ok [run_post bias_start.tcl bias_10us.txt:10.5] [start_figure bias_10us -0.5]
} -result ok

# ------------------------------------------------------------------------------
# Post script, failing cases
# ------------------------------------------------------------------------------

test bias-3.1 {reference that never starts} -body {
    failure_ok [run_post bias_start.tcl bias_dead.txt:10] {*not above zero}
} -result ok

test bias-3.2 {one bad file fails the figure, bad one first} -body {
    failure_ok [run_post bias_start.tcl bias_dead.txt:10 bias_10us.txt:10] {*bias_dead.txt*}
} -result ok

test bias-3.3 {one bad file fails the figure, bad one last} -body {
    failure_ok [run_post bias_start.tcl bias_10us.txt:10 missing.txt:10] {*missing.txt: no such file}
} -result ok

test bias-3.4 {ramp end missing or not a number} -body {
    list [failure_ok [run_post bias_start.tcl bias_10us.txt] {*expected FILE:TIME_US*}] \
         [failure_ok [run_post bias_start.tcl bias_10us.txt:ten] {*not a number*}]
} -result {ok ok}

test bias-3.5 {ramp end past the record} -body {
    failure_ok [run_post bias_start.tcl bias_10us.txt:100] {*outside the record*}
} -result ok

test bias-3.6 {scale not increasing} -body {
    failure_ok [run_post bias_start.tcl not_increasing.txt:10] {*does not increase*}
} -result ok

test bias-3.7 {a file without ibias} -body {
    failure_ok [run_post bias_start.tcl startup_ramp.txt:10] {*no vector ibias*}
} -result ok

test bias-3.8 {no arguments} -body {
    failure_ok [run_post bias_start.tcl] {*usage*}
} -result ok

cleanupTests
