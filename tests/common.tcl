# ==============================================================================
# common.tcl                    shared set-up of the measurement tests
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$::argv

set tests_folder [file dirname [file normalize [info script]]]
set root         [file dirname $tests_folder]
set meas         [file join $root meas]
set cases        [file join $tests_folder cases]

# ------------------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------------------
# Far below a factor of 2, a swapped edge or a sign, and above the error of
# interpolating the committed cases (about 0.2 deg and 0.5% on the resonant
# loop, under 0.2 ns on the transients).

set tolerance(pm_deg)       0.25
set tolerance(ugf)          0.01
set tolerance(mv)           0.001
set tolerance(us)           0.001

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

proc load_answers {} {
    global cases answers
    set channel [open [file join $cases answers.txt] r]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 3} {
            lassign $line case figure value
            set answers($case,$figure) $value
        }
    }
    close $channel
}
load_answers

proc answer {case figure} {
    global answers
    if {![info exists answers($case,$figure)]} {
        error "no answer $figure for case $case in answers.txt"
    }
    return $answers($case,$figure)
}

proc case {name} {
    global cases
    return [file join $cases $name]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

customMatch within within
proc within {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Post scripts as commands
# ------------------------------------------------------------------------------

# Runs 'tclsh meas/SCRIPT ARGS' from the project root with SIGNOFF_DIR set to
# the cases folder, and returns its status, stdout, stderr and figures.
proc run_post {script args} {
    global root meas cases
    set saved [pwd]
    set saved_folder [array get ::env SIGNOFF_DIR]
    cd $root
    set ::env(SIGNOFF_DIR) $cases
    lassign [chan pipe] error_reader error_writer
    set command [list [info nameofexecutable] [file join $meas $script] {*}$args]
    set channel [open |[list {*}$command 2>@ $error_writer] r]
    set stdout [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    close $error_writer
    set stderr [read $error_reader]
    close $error_reader
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved_folder
    cd $saved

    set figures {}
    foreach line [split $stdout \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create status $status stdout $stdout stderr $stderr figures $figures]
}

# 'ok' when the run printed exactly the expected figures, each {name value
# tolerance}, and nothing else.
proc figures_ok {run expected} {
    dict with run {}
    if {$status != 0} {
        return "status $status, stderr: [string trim $stderr]"
    }
    if {$stderr ne ""} {
        return "stderr not empty: [string trim $stderr]"
    }
    set lines [llength [split [string trimright $stdout \n] \n]]
    if {$lines != [dict size $figures]} {
        return "stdout holds more than figures: $stdout"
    }
    set names {}
    foreach {name value tolerance} $expected {
        lappend names $name
        if {![dict exists $figures $name]} {
            return "no figure $name in: [string trim $stdout]"
        }
        set actual [dict get $figures $name]
        if {![within [list $value $tolerance] $actual]} {
            return "$name is $actual, expected $value within $tolerance"
        }
    }
    if {[lsort [dict keys $figures]] ne [lsort $names]} {
        return "figures [dict keys $figures], expected $names"
    }
    return ok
}

# 'ok' when the run failed with status 1, printed nothing on stdout, and
# one line on stderr that matches the glob pattern and holds no equals sign.
proc failure_ok {run {pattern *}} {
    dict with run {}
    if {$status != 1} {
        return "status $status, stdout: [string trim $stdout]"
    }
    if {$stdout ne ""} {
        return "stdout not empty: [string trim $stdout]"
    }
    set message [string trimright $stderr \n]
    if {$message eq "" || [string first \n $message] >= 0} {
        return "stderr is not one line: $stderr"
    }
    if {[string first = $message] >= 0} {
        return "stderr holds an equals sign: $message"
    }
    if {![string match -nocase $pattern $message]} {
        return "stderr does not match $pattern: $message"
    }
    return ok
}

# ------------------------------------------------------------------------------
# Scratch files
# ------------------------------------------------------------------------------

proc scratch_folder {} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base umafvf-tests-[pid]]
    file mkdir $folder
    return $folder
}

proc scratch_file {name text} {
    set path [file join [scratch_folder] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc remove_scratch {} {
    file delete -force [scratch_folder]
}
