# ==============================================================================
# load_step.test                tests of the load-step figures
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $meas step.tcl]

proc step_figures {case} {
    global tolerance
    list droop_mv     [answer $case droop_mv]     $tolerance(mv) \
         overshoot_mv [answer $case overshoot_mv] $tolerance(mv) \
         settle_us    [answer $case settle_us]    $tolerance(us)
}

# ------------------------------------------------------------------------------
# Load edges
# ------------------------------------------------------------------------------

test step-1.1 {edges start at 1% of the 100 ns ramps} -body {
    set data [wrdata::read [case load_step.txt]]
    lmap edge [step::edges [wrdata::scale $data] [wrdata::real $data iload]] {
        list [format %.4f [expr {[lindex $edge 0] * 1e6}]] [lindex $edge 1]
    }
} -result {{1.0010 rise} {5.0010 fall}}

test step-1.2 {edge start is interpolated between coarse samples} -body {
    step::edges {0 1 2 3 4 5 6 7 8} {0 0 0 100 100 100 0 0 0}
} -match glob -result {{2.01 rise} {5.01 fall}}

test step-1.3 {a fall before the rise is an inverted step} -body {
    step::edges {0 1 2 3 4 5 6} {100 100 0 0 0 100 100}
} -returnCodes error -match glob -result {inverted step*fall then a rise*}

test step-1.4 {a constant load has no edge} -body {
    step::edges {0 1 2} {5 5 5}
} -returnCodes error -result {the load current never changes}

test step-1.5 {three edges are refused} -body {
    step::edges {0 1 2 3 4 5 6} {0 100 100 0 0 100 100}
} -returnCodes error -match glob -result {found 3 load edges*}

# ------------------------------------------------------------------------------
# Figures of each edge
# ------------------------------------------------------------------------------

test step-2.1 {both edges of the fast-rise case} -body {
    set figures [step::measure [case load_step.txt]]
    lmap name {droop_mv overshoot_mv settle_rise_us settle_fall_us} {
        within [list [answer load_step $name] 0.001] [dict get $figures $name]
    }
} -result {1 1 1 1}

test step-2.2 {both edges of the slow-rise case} -body {
    set figures [step::measure [case load_step_slow_rise.txt]]
    lmap name {droop_mv overshoot_mv settle_rise_us settle_fall_us} {
        within [list [answer load_step_slow_rise $name] 0.001] [dict get $figures $name]
    }
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Post script, good cases
# ------------------------------------------------------------------------------

test step-3.1 {falling edge settles last} -body {
    figures_ok [run_post load_step.tcl load_step.txt] [step_figures load_step]
} -result ok

test step-3.2 {rising edge settles last} -body {
    figures_ok [run_post load_step.tcl load_step_slow_rise.txt] \
        [step_figures load_step_slow_rise]
} -result ok

# ------------------------------------------------------------------------------
# Post script, failing cases
# ------------------------------------------------------------------------------

test step-4.1 {load edges swapped: inverted step} -body {
    failure_ok [run_post load_step.tcl load_step_swapped.txt] {*inverted step*}
} -result ok

test step-4.2 {vout moving the wrong way: inverted step} -body {
    failure_ok [run_post load_step.tcl load_step_wrong_way.txt] {*inverted step*}
} -result ok

test step-4.3 {vout rising as the load rises} -body {
    failure_ok [run_post load_step.tcl load_step_wrong_droop.txt] \
        {*inverted step, vout does not fall after the load rises}
} -result ok

test step-4.4 {vout falling as the load falls} -body {
    failure_ok [run_post load_step.tcl load_step_wrong_overshoot.txt] \
        {*inverted step, vout does not rise after the load falls}
} -result ok

test step-4.5 {record that ends before the load falls} -body {
    failure_ok [run_post load_step.tcl load_step_one_edge.txt] {*found 1 load edges*}
} -result ok

test step-4.6 {short row} -body {
    failure_ok [run_post load_step.tcl load_step_short_row.txt] {*line 501 has 2 fields*}
} -result ok

test step-4.7 {missing file} -body {
    failure_ok [run_post load_step.tcl missing.txt] {*no such file}
} -result ok

test step-4.8 {no file, or two files} -body {
    list [failure_ok [run_post load_step.tcl] {*usage*}] \
         [failure_ok [run_post load_step.tcl load_step.txt load_step.txt] {*usage*}]
} -result {ok ok}

test step-4.9 {a file without iload} -body {
    failure_ok [run_post load_step.tcl startup_ramp.txt] {*no vector iload*}
} -result ok

test step-4.10 {a loop sweep is not a transient} -body {
    failure_ok [run_post load_step.tcl loop_two_pole.txt] {*the scale is frequency, expected time}
} -result ok

cleanupTests
