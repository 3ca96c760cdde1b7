#!/usr/bin/env tclsh
# ==============================================================================
# loop.tcl                      loop-gain bench, loop broken in place
# ==============================================================================
# The loops close inside umafvf_core and umafvf_control, so the break cannot be
# wired in a deck. The netlist that signoff hands over (schematic or extracted)
# is copied with one net split at the inputs that the loop feeds, a probe is
# put across the split, and benches/loop.sp is run against it.

set root [pwd]
set usage "usage: tclsh benches/loop.tcl fvf|buffer|outer"

proc fail {message} {
    puts stderr "loop.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Break points
# ------------------------------------------------------------------------------
# Each rule names the net to split and the device terminals moved to the load
# side: a model pattern, the terminals (d g s b) and the nets that the other
# terminals must sit on, or an instance-name pattern. Matching by connection
# keeps the rule valid on a flat extracted netlist, where names are lost.
#   fvf     the buffer input (M8's gate and bulk, both on z), on the path to
#           the pass gate, with the top plates of the class-AB kick
#           capacitors on z, which carry the loop past M8.
#           Split at the pass gates themselves, the DC return through the
#           0.1 ohm pin and the vin-referenced z node has the wrong sign, so
#           the double-injection gain is negative at DC and unreadable.
#   buffer  the gate of the shunt device M10, in the buffer's own FVF loop
#   outer   the amplifier output vbuf, at the level shifter M6 and the
#           one-weighted input device
# Small-step record of each loop, as {print step, stop time, measure}: the
# fast loops are read at the break, where the node settles at a new level.
# The buffer settles within 0.3 us of the step at 0.2 us. At light load the
# FVF step is damped and z drifts on with the integrator on zref for about a
# microsecond, so its record runs to 2 us. The outer loop settles within
# 10 us, and is read on vout, which it brings back to its level.
set windows {
    fvf    {0.2n 2u    {}}
    buffer {0.2n 0.5u  {}}
    outer  {5n   10.2u -rebound}
}

set rules {
    fvf    {net z     match {{model *pfet_01v8_lvt terminal {g b} where {s vgp}}
                             {model *cap_mim* terminal d}}}
    buffer {net shunt match {{model *nfet_01v8* terminal g where {d vgp}}}}
    outer  {net vbuf  match {{name xm6* terminal {s b}} {name xmin_buf* terminal g}}}
}

if {[llength $argv] != 1 || ![dict exists $rules [lindex $argv 0]]} {
    fail $usage
}
set loop [lindex $argv 0]
set rule [dict get $rules $loop]
set net [dict get $rule net]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}
set dir $env(SIGNOFF_DIR)

# ------------------------------------------------------------------------------
# Read the netlist
# ------------------------------------------------------------------------------
# Continuation lines are joined first, so that a device is one line.
proc read_lines {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

set terminals {d 0 g 1 s 2 b 3}

# A flat extracted netlist names a net by its instance path (xbuf_z for z),
# and Magic lists drain and source in either order.
proc on_net {name net} {
    return [regexp "^(x\[a-z0-9\]+_)*[string tolower $net]\$" [string tolower $name]]
}

proc matches {fields clause} {
    global terminals
    set name [string tolower [lindex $fields 0]]
    if {[dict exists $clause name]} {
        return [string match [dict get $clause name] $name]
    }
    set model ""
    foreach field [lrange $fields 3 end] {
        if {[string match -nocase sky130_fd_pr__* $field]} {
            set model [string tolower $field]
            break
        }
    }
    if {$model eq "" || ![string match [dict get $clause model] $model]} {
        return 0
    }
    if {[dict exists $clause where]} {
        dict for {terminal wanted} [dict get $clause where] {
            set places [dict get $terminals $terminal]
            if {$terminal in {d s}} {
                set places {0 2}
            }
            set found 0
            foreach place $places {
                if {[on_net [lindex $fields [expr {1 + $place}]] $wanted]} {
                    set found 1
                }
            }
            if {!$found} {
                return 0
            }
        }
    }
    return 1
}

# ------------------------------------------------------------------------------
# Split the net
# ------------------------------------------------------------------------------
# The matched terminals must all sit on one physical net, which the rules
# ensure by naming a port that is passed down unchanged. The driver side is
# tied to loop_drv once, in the first subcircuit with a match.
set moved 0
set out {}
set tied 0
foreach line [read_lines $env(SIGNOFF_NETLIST)] {
    set fields [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $fields 0]]
    if {$first eq ".ends" && $tied == 1} {
        lappend out "vloop_tie loop_drv $split 0"
        set tied 2
    }
    if {[string match x* $first] && [llength $fields] >= 6} {
        foreach clause [dict get $rule match] {
            if {![matches $fields $clause]} {
                continue
            }
            set hit 0
            foreach terminal [dict get $clause terminal] {
                set index [expr {1 + [dict get $terminals $terminal]}]
                if {[on_net [lindex $fields $index] $net]} {
                    set split [lindex $fields $index]
                    lset fields $index loop_ld
                    set hit 1
                }
            }
            if {!$hit} {
                continue
            }
            set line [join $fields " "]
            incr moved
            if {!$tied} {
                set tied 1
            }
            break
        }
    }
    lappend out $line
}
if {$moved == 0} {
    fail "no device of the $loop loop was found on net $net"
}

set channel [open [file join $dir probed.spice] w]
puts $channel "* generated by benches/loop.tcl: $net split at $moved device terminals"
puts $channel ".global loop_drv loop_ld"
puts $channel [join $out \n]
close $channel

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
set body [read_lines [file join $root benches loop.sp]]
set deck [list [lindex $body 0] \
    ".include $env(SIGNOFF_HEADER)" \
    ".include [file join $dir probed.spice]"]
lassign [dict get $windows $loop] step_print step_stop step_measure
foreach line [lrange $body 1 end] {
    regsub {^\.include\s+cells/} $line ".include $root/cells/" line
    lappend deck $line
    if {[string tolower [string trim $line]] eq ".control"} {
        lappend deck "set step_print = $step_print" "set step_stop = $step_stop"
    }
}
set channel [open [file join $dir loop.sp] w]
puts $channel [join $deck \n]
close $channel

# ngspice reads its start-up settings from the run folder
set channel [open [file join $dir .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $channel

# ------------------------------------------------------------------------------
# Run and measure
# ------------------------------------------------------------------------------
set files {loop_0ma.txt loop_0p1ma.txt loop_1ma.txt loop_10ma.txt}
set steps {step_0ma.txt step_0p1ma.txt step_1ma.txt step_10ma.txt}
foreach file [concat $files $steps] {
    file delete -force [file join $dir $file]
}
cd $dir
if {[catch {exec ngspice -b loop.sp > loop.log 2>@1} message]} {
    fail "ngspice failed: [string range $message 0 200]"
}
set channel [open loop.log]
set log [read $channel]
close $channel
if {[regexp -line {^Error.*$} $log error]} {
    fail "ngspice reported: $error"
}
cd $root
set status 0
if {[catch {exec tclsh [file join $root meas loop.tcl] -each {*}$files >@stdout 2>@stderr}]} {
    set status 1
}
set timed {}
foreach file $steps {
    lappend timed $file:0.2
}
if {[catch {exec tclsh [file join $root meas step_ringing.tcl] {*}$step_measure {*}$timed >@stdout 2>@stderr}]} {
    set status 1
}
exit $status
