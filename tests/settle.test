# ==============================================================================
# settle.test                   tests of the settling-time procedures
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $meas settle.tcl]

# Exponential approach to 1.0 from 0.0, tau 1 us, sampled every 10 ns. A chord
# across one sample misses the curve by up to 12.5 ps, hence the 20 ps
# tolerances below.
proc exponential {{end 20e-6}} {
    set times {}
    set values {}
    for {set k 0} {$k <= round($end / 10e-9)} {incr k} {
        set t [expr {$k * 10e-9}]
        lappend times $t
        lappend values [expr {1.0 - exp(-$t / 1e-6)}]
    }
    return [list $times $values]
}

# ------------------------------------------------------------------------------
# Sampling helpers
# ------------------------------------------------------------------------------

test settle-1.1 {value between samples is interpolated} -body {
    settle::at {0.0 1.0 3.0} {2.0 4.0 -2.0} 2.0
} -result 1.0

test settle-1.2 {value on a sample is that sample} -body {
    list [settle::at {0.0 1.0 3.0} {2.0 4.0 -2.0} 1.0] \
         [settle::at {0.0 1.0 3.0} {2.0 4.0 -2.0} 0.0] \
         [settle::at {0.0 1.0 3.0} {2.0 4.0 -2.0} 3.0]
} -result {4.0 2.0 -2.0}

test settle-1.3 {value outside the record fails} -body {
    settle::at {0.0 1.0} {2.0 4.0} 1.5
} -returnCodes error -match glob -result {time 1.5 s lies outside the record*}

# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------

test settle-2.1 {exponential into a 1% band matches tau ln 100} -body {
    lassign [exponential] times values
    settle::time $times $values 0.0 1.0 0.01
} -match within -result [list [expr {1e-6 * log(100.0)}] 2e-11]

test settle-2.2 {the band is timed from t0, not from zero} -body {
    lassign [exponential] times values
    settle::time $times $values 1e-6 1.0 0.01
} -match within -result [list [expr {1e-6 * log(100.0) - 1e-6}] 2e-11]

test settle-2.3 {a waveform inside the band from t0 on settles at 0} -body {
    lassign [exponential] times values
    settle::time $times $values 10e-6 1.0 0.01
} -result 0.0

test settle-2.4 {the last entry counts, not the first} -body {
    settle::time {0 1 2 3 4 5 6} {0.0 1.0 1.0 2.0 1.0 1.0 1.0} 0.0 1.0 0.1
} -match within -result {3.9 1e-12}

test settle-2.5 {entry from above uses the upper edge} -body {
    settle::time {0 1 2 3} {2.0 1.5 1.0 1.0} 0.0 1.0 0.1
} -match within -result {1.8 1e-12}

test settle-2.6 {a point exactly on the edge counts as inside} -body {
    settle::time {0 1 2 3 4} {0.0 0.9 0.9 0.95 1.0} 0.0 1.0 0.1
} -match within -result {1.0 1e-12}

test settle-2.7 {a plateau on the edge with rounding in the subtraction is inside} -body {
    # 2e-5 - 1.8e-5 rounds to just above 2e-6
    settle::time {0 1 2 3 4} {0.0 1.8e-5 1.8e-5 1.8e-5 2e-5} 0.0 2e-5 2e-6
} -match within -result {1.0 1e-12}

test settle-2.8 {a waveform outside the band at the end has not settled} -body {
    lassign [exponential 3e-6] times values
    settle::time $times $values 0.0 1.0 0.01
} -returnCodes error -match glob -result {not settled:*}

test settle-2.9 {t0 between samples with the value there outside} -body {
    settle::time {0 1 2} {0.0 1.0 1.0} 0.5 1.0 0.1
} -match within -result {0.4 1e-12}

test settle-2.10 {t0 outside the record fails} -body {
    settle::time {0 1 2} {0.0 2.0 1.0} 2.0 1.0 0.1
} -returnCodes error -match glob -result {start time 2.0 s lies outside the record*}

test settle-2.11 {final-value band of 2% uses the last sample} -body {
    lassign [exponential] times values
    set final [lindex $values end]
    set expected [expr {-1e-6 * log(1.0 - 0.98 * $final)}]
    expr {abs([settle::to_final $times $values 0.0 0.02] - $expected) < 2e-11}
} -result 1

test settle-2.12 {a negative final value takes a band of its magnitude} -body {
    settle::to_final {0 1 2 3} {0.0 -2.0 -1.0 -1.0} 0.0 0.1
} -match within -result {1.9 1e-12}

cleanupTests
