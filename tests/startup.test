# ==============================================================================
# startup.test                  tests of the start-up figures
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $meas start.tcl]

# ------------------------------------------------------------------------------
# Procedures
# ------------------------------------------------------------------------------

test startup-1.1 {input ramp with EN high, timed from zero} -body {
    start::output [case startup_ramp.txt] 0
} -match within -result [list [answer startup_ramp settle_us] $tolerance(us)]

test startup-1.2 {EN after VIN, overshoot entering the band from above} -body {
    start::output [case startup_enable.txt] 25
} -match within -result [list [answer startup_enable settle_us] $tolerance(us)]

test startup-1.3 {highest vout of a disabled output} -body {
    start::peak [case startup_disabled.txt]
} -match within -result [list [answer startup_disabled peak_mv] $tolerance(mv)]

test startup-1.4 {final value out of regulation} -body {
    start::output [case startup_low.txt] 0
} -returnCodes error -match glob -result {*out of regulation, vout ends at 0.95*}

test startup-1.5 {the window can be moved} -body {
    format %.3f [start::output [case startup_low.txt] 0 0.95 0.01]
} -result [format %.3f [expr {3 - 1.5 * log(0.02)}]]

# ------------------------------------------------------------------------------
# Post script, good cases
# ------------------------------------------------------------------------------

test startup-2.1 {every figure, slower start-up first} -body {
    figures_ok [run_post startup.tcl -settle startup_ramp.txt:0 \
                    -settle startup_enable.txt:25 \
                    -disabled startup_disabled.txt -disabled startup_disabled_high.txt \
                    -vrefzero startup_vref_zero.txt] \
        [list settle_us    [answer startup_ramp settle_us]           $tolerance(us) \
              disabled_mv  [answer startup_disabled_high peak_mv]    $tolerance(mv) \
              vref_zero_mv [answer startup_vref_zero peak_mv]        $tolerance(mv)]
} -result ok

test startup-2.2 {every figure, slower start-up last} -body {
    figures_ok [run_post startup.tcl -vrefzero startup_vref_zero.txt \
                    -disabled startup_disabled_high.txt -disabled startup_disabled.txt \
                    -settle startup_enable.txt:25 -settle startup_ramp.txt:0] \
        [list settle_us    [answer startup_ramp settle_us]           $tolerance(us) \
              disabled_mv  [answer startup_disabled_high peak_mv]    $tolerance(mv) \
              vref_zero_mv [answer startup_vref_zero peak_mv]        $tolerance(mv)]
} -result ok

test startup-2.3 {one start-up file alone} -body {
    figures_ok [run_post startup.tcl -settle startup_enable.txt:25] \
        [list settle_us [answer startup_enable settle_us] $tolerance(us)]
} -result ok

test startup-2.4 {a figure without files is not printed} -body {
    figures_ok [run_post startup.tcl -disabled startup_disabled.txt] \
        [list disabled_mv [answer startup_disabled peak_mv] $tolerance(mv)]
} -result ok

test startup-2.5 {the start time shifts the figure} -body {
    figures_ok [run_post startup.tcl -settle startup_enable.txt:26] \
        [list settle_us [expr {[answer startup_enable settle_us] - 1.0}] $tolerance(us)]
} -result ok

# ------------------------------------------------------------------------------
# Post script, failing cases
# ------------------------------------------------------------------------------

test startup-3.1 {start-up that never regulates} -body {
    failure_ok [run_post startup.tcl -settle startup_low.txt:0] {*out of regulation*}
} -result ok

test startup-3.2 {one bad start-up fails every figure} -body {
    failure_ok [run_post startup.tcl -disabled startup_disabled.txt \
                    -settle startup_ramp.txt:0 -settle startup_low.txt:0] \
        {*startup_low.txt*}
} -result ok

test startup-3.3 {garbled file} -body {
    failure_ok [run_post startup.tcl -settle startup_garbled.txt:0] {*not a number*}
} -result ok

test startup-3.4 {missing file} -body {
    failure_ok [run_post startup.tcl -disabled missing.txt] {*missing.txt: no such file}
} -result ok

test startup-3.5 {start time missing} -body {
    failure_ok [run_post startup.tcl -settle startup_ramp.txt] {*expected FILE:TIME_US*}
} -result ok

test startup-3.6 {start time past the end of the record} -body {
    failure_ok [run_post startup.tcl -settle startup_ramp.txt:50] {*outside the record*}
} -result ok

test startup-3.7 {no arguments, unknown option, option without value} -body {
    list [failure_ok [run_post startup.tcl] {*usage*}] \
         [failure_ok [run_post startup.tcl -settle2 startup_ramp.txt:0] {*unknown argument*}] \
         [failure_ok [run_post startup.tcl -disabled] {*needs a value*}]
} -result {ok ok ok}

cleanupTests
