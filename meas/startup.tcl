# ==============================================================================
# startup.tcl                   output start-up and disabled-state levels
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here post.tcl]
source [file join $here start.tcl]

post::run startup {
    set usage "usage: tclsh meas/startup.tcl ?-target V? ?-window V?\
            ?-settle FILE:T0_US ...? ?-disabled FILE ...? ?-vrefzero FILE ...?"
    set target 1.2
    set window 0.1
    set settle {}
    set disabled {}
    set vrefzero {}

    # arguments
    set arguments $argv
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {![llength $arguments]} {
            error "$option needs a value, $usage"
        }
        set arguments [lassign $arguments value]
        switch -- $option {
            -target - -window {
                set [string range $option 1 end] [post::number $value $option]
            }
            -settle {
                lappend settle [post::timed $value]
            }
            -disabled - -vrefzero {
                lappend [string range $option 1 end] [post::path $value]
            }
            default {
                error "unknown argument $option, $usage"
            }
        }
    }
    if {![llength $settle] && ![llength $disabled] && ![llength $vrefzero]} {
        error $usage
    }
    if {$window < 0} {
        error "negative regulation window $window V"
    }

    # figures, each the worst over its files
    set figures {}
    if {[llength $settle]} {
        set worst {}
        foreach pair $settle {
            lassign $pair path t0
            set time [start::output $path $t0 $target $window]
            if {$worst eq "" || $time > $worst} {
                set worst $time
            }
        }
        lappend figures settle_us $worst
    }
    foreach {name files} [list disabled_mv $disabled vref_zero_mv $vrefzero] {
        if {[llength $files]} {
            set highest {}
            foreach path $files {
                set peak [start::peak $path]
                if {$highest eq "" || $peak > $highest} {
                    set highest $peak
                }
            }
            lappend figures $name $highest
        }
    }
    set figures
}
