# ==============================================================================
# load_step.tcl                 droop, overshoot and settling of a load step
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here post.tcl]
source [file join $here step.tcl]

# The bench runs the step at two time steps. Each figure is the worse of the
# two runs, and step_change_mv shows how far the droop or overshoot still
# moves with the time step.
post::run load_step {
    if {[llength $argv] != 2} {
        error "usage: tclsh meas/load_step.tcl COARSE FINE"
    }
    lassign [lmap name $argv {step::measure [post::path $name]}] coarse fine

    # worse of the two runs
    set figures {}
    foreach name {droop_mv overshoot_mv settle_us} {
        dict set figures $name \
            [expr {max([dict get $coarse $name], [dict get $fine $name])}]
    }

    # change with the time step
    set change 0.0
    foreach name {droop_mv overshoot_mv} {
        set change [expr {max($change,
                              abs([dict get $coarse $name] - [dict get $fine $name]))}]
    }
    dict set figures step_change_mv $change
    set figures
}
