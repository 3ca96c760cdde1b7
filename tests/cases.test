# ==============================================================================
# cases.test                    committed cases against their generator
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc contents {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# Numbers may differ in their last printed digit where another maths library
# rounds exp or log the other way, so they are compared to 2 parts in 1e8.
proc same_contents {fresh committed} {
    set a [contents $fresh]
    set b [contents $committed]
    if {$a eq $b} {
        return 1
    }
    set lines_a [split $a \n]
    set lines_b [split $b \n]
    if {[llength $lines_a] != [llength $lines_b]} {
        return 0
    }
    foreach line_a $lines_a line_b $lines_b {
        set tokens_a [regexp -all -inline {\S+} $line_a]
        set tokens_b [regexp -all -inline {\S+} $line_b]
        if {[llength $tokens_a] != [llength $tokens_b]} {
            return 0
        }
        foreach x $tokens_a y $tokens_b {
            if {$x eq $y} {
                continue
            }
            if {![string is double -strict $x] || ![string is double -strict $y]
                    || abs($x - $y) > 2e-8 * max(abs($x), abs($y))} {
                return 0
            }
        }
    }
    return 1
}

test cases-1.1 {every committed case is what generate.tcl writes} -body {
    set fresh [file join [scratch_folder] cases]
    exec [info nameofexecutable] [file join $cases generate.tcl] $fresh
    set differences {}
    set written [lsort [glob -tails -directory $fresh *]]
    foreach name $written {
        if {![file exists [file join $cases $name]]} {
            lappend differences "$name not committed"
        } elseif {![same_contents [file join $fresh $name] [file join $cases $name]]} {
            lappend differences "$name differs"
        }
    }
    foreach path [glob -directory $cases *.txt] {
        if {[file tail $path] ni $written} {
            lappend differences "[file tail $path] not written by the generator"
        }
    }
    set differences
} -result {}

test cases-1.2 {the missing-file case is really missing} -body {
    file exists [case missing.txt]
} -result 0

test cases-1.3 {every good case has its answers} -body {
    set missing {}
    foreach {case figure} {
        loop_two_pole pm_deg        loop_three_pole pm_deg
        loop_multi_first pm_deg     loop_multi_last pm_deg
        load_step settle_us         load_step_slow_rise settle_us
        load_step_deeper settle_us  load_step_deeper_pair step_change_mv
        load_step_release_ring droop_fall_mv
        load_step_rise_ring overshoot_rise_mv
        startup_ramp settle_us      startup_enable settle_us
        bias_10us start_us          bias_slow start_us
        bias_plateau start_us       bias_1ms start_us
    } {
        if {[catch {answer $case $figure}]} {
            lappend missing $case.$figure
        }
    }
    set missing
} -result {}

remove_scratch
cleanupTests
