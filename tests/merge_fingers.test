# ==============================================================================
# merge_fingers.test            tests of the finger merge of extractions
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set script [file join $root layout merge_fingers.tcl]
set tolerance(um) 1e-6

# Runs the merge on SOURCE and returns its status, stderr and output lines.
proc merge {source} {
    global script
    set target [file join [scratch_folder] merged.spice]
    file delete -force $target
    set status [catch {exec [info nameofexecutable] $script $source $target 2>@1} message]
    regsub {\nchild process exited abnormally$} $message {} message
    set lines {}
    if {[file exists $target]} {
        set channel [open $target r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
    }
    return [dict create status $status message $message lines $lines]
}

# The merged device on the four nets, as a dict of its model and parameters
proc merged {run model nets} {
    foreach line [dict get $run lines] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lrange $fields 1 4] eq $nets && [lindex $fields 5] eq $model} {
            set values [dict create]
            foreach field [lrange $fields 6 end] {
                lassign [split $field =] key value
                dict set values $key $value
            }
            return $values
        }
    }
    error "no merged $model on $nets"
}

proc parameters_ok {values expected} {
    global tolerance
    foreach {key value} $expected {
        if {![dict exists $values $key]} {
            return "no $key"
        }
        if {abs([dict get $values $key] - $value) > $tolerance(um)} {
            return "$key is [dict get $values $key], expected $value"
        }
    }
    return ok
}

set run [merge [case extracted_fingers.spice]]

# ------------------------------------------------------------------------------
# Merged fingers
# ------------------------------------------------------------------------------

test merge-1.1 {three fingers of one size merge, one given source first} -body {
    parameters_ok [merged $run sky130_fd_pr__nfet_01v8 {vout gate vss vss}] {nf 3 w 12 l 1}
} -result ok

test merge-1.2 {areas and perimeters are summed, drain and source swapped} -body {
    parameters_ok [merged $run sky130_fd_pr__nfet_01v8 {vout gate vss vss}] \
        {ad 1.66 as 2.32 pd 12.78 ps 17.16}
} -result ok

test merge-1.3 {another length stays a device of its own} -body {
    llength [lsearch -all -inline -glob [dict get $run lines] {Xm* w=4 l=0.5 nf=1 *}]
} -result 1

test merge-1.4 {a continued line is read whole} -body {
    parameters_ok [merged $run sky130_fd_pr__pfet_01v8 {vin gate vout vin}] {nf 1 w 5 l 0.18}
} -result ok

test merge-1.5 {capacitors and resistors are kept as they are} -body {
    set kept {}
    foreach line {
        {X5 vout vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30}
        {X6 vin vout vss sky130_fd_pr__res_high_po_0p35 l=35}
        {Cw0 gate vout 1.5e-15}
    } {
        lappend kept [expr {$line in [dict get $run lines]}]
    }
    set kept
} -result {1 1 1}

test merge-1.6 {the first line counts fingers and devices} -body {
    lindex [dict get $run lines] 0
} -match glob -result {* 5 fingers in 3 devices}

test merge-1.7 {no MOS finger is left unmerged} -body {
    lsearch -all -inline -regexp [dict get $run lines] {^X\d+ .*fet}
} -result {}

test merge-1.8 {250 fingers make devices of 200 and 50} -body {
    set text ".subckt wide d g s b\n"
    for {set k 0} {$k < 250} {incr k} {
        append text "X$k d g s b sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.18\n"
    }
    append text ".ends wide\n"
    set wide [merge [scratch_file wide.spice $text]]
    lmap line [lsearch -all -inline [dict get $wide lines] Xm*] {lrange $line 6 9}
} -result {{w=1000 l=0.18 nf=200 ad=150} {w=250 l=0.18 nf=50 ad=37.5}}

# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

test merge-2.1 {a width that is no number fails} -body {
    set channel [open [case extracted_fingers.spice] r]
    set text [string map {{w=4 l=0.5} {w=4q l=0.5}} [read $channel]]
    close $channel
    set bad [merge [scratch_file bad.spice $text]]
    list [dict get $bad status] [dict get $bad message] [llength [dict get $bad lines]]
} -result {1 {merge_fingers: X2 in bad.spice: not a number: 4q} 0}

test merge-2.2 {a netlist without MOS fingers fails} -body {
    set none [merge [scratch_file none.spice ".subckt none a b\nC0 a b 1f\n.ends none\n"]]
    list [dict get $none status] [dict get $none message]
} -result {1 {merge_fingers: no MOS finger found in */none.spice}} -match glob

test merge-2.3 {a missing file fails} -body {
    set gone [merge [case missing.spice]]
    list [dict get $gone status] [dict get $gone message]
} -result {1 {merge_fingers: cannot read *missing.spice}} -match glob

remove_scratch
cleanupTests
