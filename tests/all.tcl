# ==============================================================================
# all.tcl                       runs every test file against the listed misses
# ==============================================================================

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

set listed [dict create]
set channel [open [file join $here misses.txt] r]
set number 0
foreach line [split [read $channel] \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set name [lindex [split $line] 0]
    set reason [string trim [string range $line [string length $name] end]]
    if {$reason eq ""} {
        puts "misses.txt line $number: $name has no reason"
        exit 1
    }
    dict set listed $name $reason
}
close $channel

# ------------------------------------------------------------------------------
# Test files
# ------------------------------------------------------------------------------
# Each file runs in its own tclsh, so that one that dies is seen as a whole.

set totals {total 0 passed 0 skipped 0 failed 0}
set unlisted {}
set misses {}
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set command [list [info nameofexecutable] $file {*}$argv]
    catch {exec {*}$command 2>@1} output
    set failed {}
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            lappend failed $test
        }
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
              $output -> total passed skipped count] || $count != [llength $failed]} {
        lappend broken $name
        puts "$name did not finish:"
        puts $output
        continue
    }
    foreach key {total passed skipped} {
        dict incr totals $key [set $key]
    }
    dict incr totals failed $count
    puts [format "%-20s %4d run %4d passed %4d skipped %4d failed" \
              $name $total $passed $skipped $count]

    set shown 0
    foreach test $failed {
        if {[dict exists $listed $test]} {
            lappend misses $test
        } else {
            lappend unlisted $test
            if {!$shown} {
                puts $output
                set shown 1
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

foreach test $misses {
    puts "listed miss: $test ([dict get $listed $test])"
}
dict for {test reason} $listed {
    if {$test ni $misses} {
        puts "listed miss that did not fail: $test"
    }
}
foreach test $unlisted {
    puts "FAILED, not listed: $test"
}
foreach name $broken {
    puts "FAILED, test file did not finish: $name"
}
dict with totals {
    puts [format "all tests: %d run, %d passed, %d skipped, %d failed\
                  (%d listed misses, %d not listed), %d test files broken" \
              $total $passed $skipped $failed [llength $misses] \
              [llength $unlisted] [llength $broken]]
}
exit [expr {[llength $unlisted] || [llength $broken] ? 1 : 0}]
