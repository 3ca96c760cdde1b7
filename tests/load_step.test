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

# figures of a run of the post script on two files of one step
proc pair_figures {case change} {
    global tolerance
    list {*}[step_figures $case] step_change_mv $change $tolerance(mv)
}

# Figures of step::measure that miss their answers, each with the value
# measured and the value expected.
proc wrong_figures {case names} {
    global tolerance
    set figures [step::measure [case $case.txt]]
    set wrong {}
    foreach name $names {
        set unit [lindex [split $name _] end]
        set expected [answer $case $name]
        set actual [dict get $figures $name]
        if {![within [list $expected $tolerance($unit)] $actual]} {
            lappend wrong "$name $actual, expected $expected"
        }
    }
    return $wrong
}

# a failing file given first and then second, beside a good one
proc fails_either_way {name pattern} {
    list [failure_ok [run_post load_step.tcl $name load_step.txt] $pattern] \
         [failure_ok [run_post load_step.tcl load_step.txt $name] $pattern]
}

set edge_figures {
    droop_rise_mv     droop_fall_mv     droop_mv
    overshoot_rise_mv overshoot_fall_mv overshoot_mv
    settle_rise_us    settle_fall_us    settle_us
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
    wrong_figures load_step $edge_figures
} -result {}

test step-2.2 {both edges of the slow-rise case} -body {
    wrong_figures load_step_slow_rise $edge_figures
} -result {}

test step-2.3 {both edges of the ringing cases} -body {
    list [wrong_figures load_step_release_ring $edge_figures] \
         [wrong_figures load_step_rise_ring $edge_figures]
} -result {{} {}}

# ------------------------------------------------------------------------------
# Worst edge
# ------------------------------------------------------------------------------
# Each test first checks from the answers that the case puts the worse figure
# where its name says, so that a change to the generator cannot void it.

test step-3.1 {droop worst after the release, ringing below its level} -body {
    set case load_step_release_ring
    list [expr {[answer $case droop_fall_mv] > [answer $case droop_rise_mv] + 1.0
                && [answer $case droop_rise_mv] > 1.0}] \
         [wrong_figures $case droop_mv]
} -result {1 {}}

test step-3.2 {droop worst after the rise} -body {
    set case load_step_rise_ring
    list [expr {[answer $case droop_rise_mv] > [answer $case droop_fall_mv] + 1.0
                && [answer $case droop_fall_mv] > 1.0}] \
         [wrong_figures $case droop_mv]
} -result {1 {}}

test step-3.3 {overshoot worst after the rise, ringing above its level} -body {
    set case load_step_rise_ring
    list [expr {[answer $case overshoot_rise_mv] > [answer $case overshoot_fall_mv] + 1.0
                && [answer $case overshoot_fall_mv] > 1.0}] \
         [wrong_figures $case overshoot_mv]
} -result {1 {}}

test step-3.4 {overshoot worst after the release} -body {
    set case load_step_release_ring
    list [expr {[answer $case overshoot_fall_mv] > [answer $case overshoot_rise_mv] + 1.0
                && [answer $case overshoot_rise_mv] > 1.0}] \
         [wrong_figures $case overshoot_mv]
} -result {1 {}}

# ------------------------------------------------------------------------------
# Post script, good cases
# ------------------------------------------------------------------------------

test step-4.1 {two runs alike, falling edge settles last} -body {
    figures_ok [run_post load_step.tcl load_step.txt load_step.txt] \
        [pair_figures load_step 0.0]
} -result ok

test step-4.2 {two runs alike, rising edge settles last} -body {
    figures_ok [run_post load_step.tcl load_step_slow_rise.txt load_step_slow_rise.txt] \
        [pair_figures load_step_slow_rise 0.0]
} -result ok

test step-4.3 {two runs alike, worst figures after the release} -body {
    figures_ok [run_post load_step.tcl load_step_release_ring.txt \
                    load_step_release_ring.txt] \
        [pair_figures load_step_release_ring 0.0]
} -result ok

test step-4.4 {two runs alike, worst figures after the rise} -body {
    figures_ok [run_post load_step.tcl load_step_rise_ring.txt load_step_rise_ring.txt] \
        [pair_figures load_step_rise_ring 0.0]
} -result ok

test step-4.5 {fine run 2 mV deeper: its droop, the coarse overshoot} -body {
    list [answer load_step_deeper_pair step_change_mv] \
         [figures_ok [run_post load_step.tcl load_step.txt load_step_deeper.txt] \
              [pair_figures load_step_deeper_pair \
                   [answer load_step_deeper_pair step_change_mv]]]
} -result {2 ok}

test step-4.6 {coarse run 2 mV deeper: the same figures} -body {
    figures_ok [run_post load_step.tcl load_step_deeper.txt load_step.txt] \
        [pair_figures load_step_deeper_pair \
             [answer load_step_deeper_pair step_change_mv]]
} -result ok

# ------------------------------------------------------------------------------
# Post script, failing cases
# ------------------------------------------------------------------------------

test step-5.1 {load edges swapped: inverted step} -body {
    fails_either_way load_step_swapped.txt {*load_step_swapped.txt: inverted step*}
} -result {ok ok}

test step-5.2 {vout moving the wrong way: inverted step} -body {
    fails_either_way load_step_wrong_way.txt {*load_step_wrong_way.txt: inverted step*}
} -result {ok ok}

test step-5.3 {vout rising as the load rises} -body {
    fails_either_way load_step_wrong_droop.txt \
        {*load_step_wrong_droop.txt: inverted step, vout does not fall after the load rises}
} -result {ok ok}

test step-5.4 {vout falling as the load falls} -body {
    fails_either_way load_step_wrong_overshoot.txt \
        {*load_step_wrong_overshoot.txt: inverted step, vout does not rise after the load falls}
} -result {ok ok}

test step-5.5 {record that ends before the load falls} -body {
    fails_either_way load_step_one_edge.txt {*load_step_one_edge.txt: found 1 load edges*}
} -result {ok ok}

test step-5.6 {short row} -body {
    fails_either_way load_step_short_row.txt \
        {*load_step_short_row.txt: line 501 has 2 fields*}
} -result {ok ok}

test step-5.7 {missing file} -body {
    fails_either_way missing.txt {*missing.txt: no such file}
} -result {ok ok}

test step-5.8 {no file, one file or three files} -body {
    list [failure_ok [run_post load_step.tcl] {*usage*COARSE FINE}] \
         [failure_ok [run_post load_step.tcl load_step.txt] {*usage*COARSE FINE}] \
         [failure_ok [run_post load_step.tcl load_step.txt load_step.txt \
                          load_step.txt] {*usage*COARSE FINE}]
} -result {ok ok ok}

test step-5.9 {a file without iload} -body {
    fails_either_way startup_ramp.txt {*startup_ramp.txt: no vector iload*}
} -result {ok ok}

test step-5.10 {a loop sweep is not a transient} -body {
    fails_either_way loop_two_pole.txt \
        {*loop_two_pole.txt: the scale is frequency, expected time}
} -result {ok ok}

cleanupTests
