# ==============================================================================
# start.tcl                     start-up, disabled-state and bias-start figures
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval start {
    variable output_band 0.02
    variable bias_band   0.10
}

# ------------------------------------------------------------------------------
# Output start-up
# ------------------------------------------------------------------------------

# settling of vout from t0, in us
proc start::output {path t0_us {target 1.2} {window 0.1}} {
    variable output_band

    set data [wrdata::read $path]
    wrdata::require_scale $data time
    set times [wrdata::scale $data]
    set vout [wrdata::real $data vout]
    set final [lindex $vout end]
    if {abs($final - $target) > $window} {
        error "$path: out of regulation, vout ends at $final V against\
                $target V plus or minus $window V"
    }
    if {[catch {settle::to_final $times $vout [expr {$t0_us / 1e6}] \
                    $output_band} seconds]} {
        error "$path: $seconds"
    }
    return [expr {$seconds * 1e6}]
}

# highest vout, in mV
proc start::peak {path} {
    set data [wrdata::read $path]
    wrdata::require_scale $data time
    return [expr {[tcl::mathfunc::max {*}[wrdata::real $data vout]] * 1e3}]
}

# ------------------------------------------------------------------------------
# Bias start
# ------------------------------------------------------------------------------

# settling of ibias from the ramp end, in us
proc start::bias {path tend_us} {
    variable bias_band

    set data [wrdata::read $path]
    wrdata::require_scale $data time
    set times [wrdata::scale $data]
    set ibias [wrdata::real $data ibias]
    set final [lindex $ibias end]
    if {$final <= 0.0} {
        error "$path: the bias current ends at $final A, not above zero"
    }
    if {[catch {settle::to_final $times $ibias [expr {$tend_us / 1e6}] \
                    $bias_band} seconds]} {
        error "$path: $seconds"
    }
    return [expr {$seconds * 1e6}]
}
