# ==============================================================================
# wrdata.tcl                    reader of ngspice wrdata files
# ==============================================================================
# The files are written after 'set wr_singlescale' and 'set wr_vecnames': one
# header line of names, then one row a point with the scale first. A complex
# vector takes two adjacent columns (real, imaginary) under the same name.

namespace eval wrdata {
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

proc wrdata::read {path} {
    variable decimal

    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {![file isfile $path]} {
        error "$path: not a regular file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # header
    set lines [split $text \n]
    set number 0
    set header {}
    foreach line $lines {
        incr number
        if {[string trim $line] ne ""} {
            set header [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {$header eq ""} {
        error "$path: empty file"
    }
    if {[regexp $decimal [lindex $header 0]]} {
        error "$path: no header line of vector names"
    }

    # vectors
    set vectors {}
    set columns [llength $header]
    set index 0
    while {$index < $columns} {
        set name [lindex $header $index]
        if {[dict exists $vectors $name]} {
            error "$path: vector $name appears twice in the header"
        }
        if {$index + 1 < $columns && [lindex $header $index+1] eq $name} {
            dict set vectors $name [list $index [expr {$index + 1}]]
            incr index 2
        } else {
            dict set vectors $name [list $index]
            incr index
        }
    }
    set scale [lindex $header 0]
    if {[llength [dict get $vectors $scale]] != 1} {
        error "$path: the scale $scale is complex"
    }

    # rows
    for {set column 0} {$column < $columns} {incr column} {
        set values($column) {}
    }
    set rows 0
    set previous {}
    foreach line [lrange $lines $number end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $columns} {
            error "$path: line $number has [llength $fields] fields,\
                    the header names $columns"
        }
        set column 0
        foreach field $fields {
            if {![regexp $decimal $field]
                    || abs(double($field)) > 1.7976931348623157e308} {
                error "$path: line $number, field [expr {$column + 1}]\
                        is not a number: '[string range $field 0 31]'"
            }
            lappend values($column) [expr {double($field)}]
            incr column
        }
        set point [lindex $values(0) end]
        if {$previous ne "" && $point <= $previous} {
            error "$path: line $number, $scale $point does not increase\
                    on $previous"
        }
        set previous $point
        incr rows
    }
    if {$rows < 2} {
        error "$path: $rows data rows, a waveform needs at least 2"
    }

    # named columns
    set data [dict create path $path scale $scale rows $rows names {}]
    dict for {name where} $vectors {
        set real $values([lindex $where 0])
        set imaginary {}
        if {[llength $where] == 2} {
            set imaginary $values([lindex $where 1])
        }
        dict lappend data names $name
        dict set data vectors $name [list $real $imaginary]
    }
    return $data
}

# ------------------------------------------------------------------------------
# Access
# ------------------------------------------------------------------------------

proc wrdata::has {data name} {
    return [dict exists $data vectors $name]
}

proc wrdata::vector {data name} {
    if {![dict exists $data vectors $name]} {
        error "[dict get $data path]: no vector $name\
                (the file holds [join [dict get $data names] {, }])"
    }
    return [dict get $data vectors $name]
}

proc wrdata::scale {data} {
    return [lindex [dict get $data vectors [dict get $data scale]] 0]
}

proc wrdata::real {data name} {
    return [lindex [vector $data $name] 0]
}

# A real vector reads as having a zero imaginary part.
proc wrdata::imaginary {data name} {
    lassign [vector $data $name] real imaginary
    if {$imaginary eq ""} {
        return [lrepeat [llength $real] 0.0]
    }
    return $imaginary
}

proc wrdata::is_complex {data name} {
    return [expr {[lindex [vector $data $name] 1] ne ""}]
}

proc wrdata::require_scale {data name} {
    set scale [dict get $data scale]
    if {$scale ne $name} {
        error "[dict get $data path]: the scale is $scale, expected $name"
    }
}
