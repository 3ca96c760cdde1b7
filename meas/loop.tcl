# ==============================================================================
# loop.tcl                      phase margin over a loop's load points
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here post.tcl]
source [file join $here loopgain.tcl]

post::run loop {
    set usage "usage: tclsh meas/loop.tcl ?-target V? ?-window V? FILE ..."
    set target 1.2
    set window 0.1
    set files {}

    # arguments
    set arguments $argv
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -glob -- $argument {
            -target - -window {
                if {![llength $arguments]} {
                    error "$argument needs a value in volts"
                }
                set arguments [lassign $arguments value]
                set [string range $argument 1 end] [post::number $value $argument]
            }
            -* {
                error "unknown option $argument, $usage"
            }
            default {
                lappend files [post::path $argument]
            }
        }
    }
    if {![llength $files]} {
        error $usage
    }
    if {$window < 0} {
        error "negative regulation window $window V"
    }

    set worst [loopgain::worst $files $target $window]
    list pm_deg  [dict get $worst pm_deg] \
         ugf_mhz [expr {[dict get $worst ugf_hz] / 1e6}]
}
