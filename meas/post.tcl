# ==============================================================================
# post.tcl                      command-line frame of the post scripts
# ==============================================================================

namespace eval post {}

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

# relative to the run folder
proc post::path {name} {
    if {[file pathtype $name] eq "absolute"} {
        return $name
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return $name
}

proc post::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# FILE:TIME_US, split at the last colon
proc post::timed {argument} {
    set colon [string last : $argument]
    if {$colon < 1} {
        error "expected FILE:TIME_US, got '$argument'"
    }
    set name [string range $argument 0 $colon-1]
    set time [number [string range $argument $colon+1 end] "the time in '$argument'"]
    return [list [path $name] $time]
}

# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

# Signoff takes every 'name = number' line of the run's output as a figure, so
# an error message is kept to one line with no equals sign in it.
proc post::clean {message} {
    return [string map {= :} [regsub -all {\s+} [string trim $message] " "]]
}

# figures only when every one of them was made
proc post::run {script body} {
    if {[catch {uplevel 1 $body} figures]} {
        puts stderr "$script: [clean $figures]"
        exit 1
    }
    foreach {name value} $figures {
        if {[catch {expr {abs(double($value))}} magnitude]
                || $magnitude > 1.7976931348623157e308} {
            puts stderr "$script: $name is not a finite number ([clean $value])"
            exit 1
        }
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    exit 0
}
