# ==============================================================================
# bias_start.tcl                bias current start after the input ramp
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here post.tcl]
source [file join $here start.tcl]

post::run bias_start {
    if {![llength $argv]} {
        error "usage: tclsh meas/bias_start.tcl FILE:TEND_US ..."
    }
    set worst {}
    foreach argument $argv {
        lassign [post::timed $argument] path tend
        set start [start::bias $path $tend]
        if {$worst eq "" || $start > $worst} {
            set worst $start
        }
    }
    list start_us $worst
}
