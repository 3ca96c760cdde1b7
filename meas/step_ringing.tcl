# ==============================================================================
# step_ringing.tcl              overshoot and peak time of small load steps
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here post.tcl]
source [file join $here ringing.tcl]

post::run step_ringing {
    set usage "usage: tclsh meas/step_ringing.tcl ?-rebound? FILE:STEP_US ..."
    set measure overshoot
    set arguments $argv
    if {[lindex $arguments 0] eq "-rebound"} {
        set measure rebound
        set arguments [lrange $arguments 1 end]
    }
    if {![llength $arguments]} {
        error $usage
    }

    # Figures of each file are named after it (step_0p1ma.txt gives
    # overshoot_pct_0p1ma and peak_ns_0p1ma), and the worst overshoot is
    # added. By default the file's vnode is a node that settles at a new
    # level. With -rebound its vout is a regulated node that comes back, and
    # the time of the rebound's top (rebound_ns_0p1ma) is added.
    set figures {}
    set worst {}
    foreach argument $arguments {
        if {[string match -* $argument]} {
            error "unknown option $argument, $usage"
        }
        lassign [post::timed $argument] path step_us
        set tag [file rootname [file tail $path]]
        regsub {^step_} $tag {} tag
        if {![regexp {^\w+$} $tag]} {
            error "the file name [file tail $path] gives no figure name"
        }
        if {[dict exists $figures overshoot_pct_$tag]} {
            error "two files give the figure overshoot_pct_$tag"
        }
        set step_s [expr {$step_us * 1e-6}]
        set value [ringing::$measure $path $step_s]
        dict set figures overshoot_pct_$tag $value
        # A node that never passes its end level has nothing to time: its
        # zero overshoot stands, and the missing peak time is said on stderr
        # so that the margin beside it is not lost.
        if {[catch {ringing::${measure}_peak $path $step_s} peak]} {
            if {![string match "*no first peak*" $peak]} {
                error $peak
            }
            puts stderr "step_ringing: no peak_ns_$tag, [post::clean $peak]"
        } else {
            dict set figures peak_ns_$tag [expr {$peak * 1e9}]
        }
        if {$measure eq "rebound"} {
            if {[catch {ringing::rebound_top $path $step_s} top]} {
                if {![string match "*no top to time*" $top]} {
                    error $top
                }
                puts stderr "step_ringing: no rebound_ns_$tag, [post::clean $top]"
            } else {
                dict set figures rebound_ns_$tag [expr {$top * 1e9}]
            }
        }
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    dict set figures overshoot_pct $worst
    set figures
}
