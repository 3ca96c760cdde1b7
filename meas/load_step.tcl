# ==============================================================================
# load_step.tcl                 droop, overshoot and settling of a load step
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here post.tcl]
source [file join $here step.tcl]

post::run load_step {
    if {[llength $argv] != 1} {
        error "usage: tclsh meas/load_step.tcl FILE"
    }
    set figures [step::measure [post::path [lindex $argv 0]]]
    dict filter $figures key droop_mv overshoot_mv settle_us
}
