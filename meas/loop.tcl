# ==============================================================================
# loop.tcl                      phase margin over a loop's load points
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here post.tcl]
source [file join $here loopgain.tcl]

post::run loop {
    set usage "usage: tclsh meas/loop.tcl ?-target V? ?-window V? ?-each? FILE ..."
    set target 1.2
    set window 0.1
    set each 0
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
            -each {
                set each 1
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
    set figures [list pm_deg  [dict get $worst pm_deg] \
                      ugf_mhz [expr {[dict get $worst ugf_hz] / 1e6}]]

    # With -each, every load point's margin and crossover as well, named
    # after its file (loop_0p1ma.txt gives pm_deg_0p1ma and ugf_mhz_0p1ma).
    if {$each} {
        foreach path $files {
            set tag [file rootname [file tail $path]]
            regsub {^loop_} $tag {} tag
            if {![regexp {^\w+$} $tag] || [dict exists $figures pm_deg_$tag]} {
                error "the file name [file tail $path] gives no figure name of its own"
            }
            set point [loopgain::measure $path $target $window]
            dict set figures pm_deg_$tag  [dict get $point pm_deg]
            dict set figures ugf_mhz_$tag [expr {[dict get $point ugf_hz] / 1e6}]
        }
    }
    set figures
}
