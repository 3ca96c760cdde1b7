# ==============================================================================
# wrdata.test                   tests of the wrdata reader
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $meas wrdata.tcl]

# ------------------------------------------------------------------------------
# Good files
# ------------------------------------------------------------------------------

test wrdata-1.1 {real columns of a transient file} -body {
    set data [wrdata::read [case load_step.txt]]
    list [dict get $data scale] [dict get $data names] [dict get $data rows] \
        [lindex [wrdata::real $data iload] 0] [lindex [wrdata::scale $data] end]
} -result {time {time vout iload} 1141 0.0001 9e-6}

test wrdata-1.2 {complex vectors pair their two columns} -body {
    set data [wrdata::read [case loop_two_pole.txt]]
    list [dict get $data names] [wrdata::is_complex $data vdrv] \
        [wrdata::is_complex $data vout] [lindex [wrdata::real $data vld] 0] \
        [lindex [wrdata::imaginary $data vld] 0] [lindex [wrdata::real $data vout] 0]
} -result {{frequency vdrv vld iprobe vout} 1 1 0.000502876342 2.51288894e-7 1.2}

test wrdata-1.3 {a real vector beside complex ones has a zero imaginary part} -body {
    set data [wrdata::read [case loop_three_pole.txt]]
    list [wrdata::is_complex $data vout] [lindex [wrdata::real $data vout] end] \
        [lsort -unique [wrdata::imaginary $data vout]] [dict get $data rows]
} -result {0 1.23 0.0 181}

test wrdata-1.4 {blank lines and surrounding blanks are ignored} -body {
    set path [scratch_file blanks.txt \
        "\n  time    vout  \n\n 0.0e+00  1.0\n\n 1.0e-09  1.1  \n\n"]
    set data [wrdata::read $path]
    list [wrdata::scale $data] [wrdata::real $data vout]
} -result {{0.0 1e-9} {1.0 1.1}}

# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------

test wrdata-2.1 {a missing file fails} -body {
    wrdata::read [case missing.txt]
} -returnCodes error -match glob -result {*missing.txt: no such file}

test wrdata-2.2 {an empty file fails} -body {
    wrdata::read [case empty.txt]
} -returnCodes error -match glob -result {*empty.txt: empty file}

test wrdata-2.3 {a file without its header line fails} -body {
    wrdata::read [case no_header.txt]
} -returnCodes error -match glob -result {*no_header.txt: no header line*}

test wrdata-2.4 {a short row fails} -body {
    wrdata::read [case load_step_short_row.txt]
} -returnCodes error -match glob -result {*line 501 has 2 fields, the header names 3}

test wrdata-2.5 {a token that is not a number fails} -body {
    wrdata::read [case loop_garbled.txt]
} -returnCodes error -match glob -result {*line 61, field 3 is not a number: '-nan'}

test wrdata-2.6 {a misspelt exponent fails} -body {
    wrdata::read [case startup_garbled.txt]
} -returnCodes error -match glob -result {*line 301, field 1 is not a number*}

test wrdata-2.7 {a scale that does not increase fails} -body {
    wrdata::read [case not_increasing.txt]
} -returnCodes error -match glob -result {*line 42, time 1.95e-6 does not increase on 2e-6}

test wrdata-2.8 {a repeated time point fails} -body {
    wrdata::read [scratch_file repeated.txt " time vout\n 0 1\n 1e-9 1\n 1e-9 1\n"]
} -returnCodes error -match glob -result {*line 4, time 1e-9 does not increase on 1e-9}

test wrdata-2.9 {infinity and hexadecimal are not numbers} -body {
    set results {}
    foreach token {inf 1e999 0x10 NaN} {
        set path [scratch_file token.txt " time vout\n 0 1\n 1e-9 $token\n"]
        lappend results [catch {wrdata::read $path}]
    }
    set results
} -result {1 1 1 1}

test wrdata-2.10 {a header with only a header fails} -body {
    wrdata::read [scratch_file header_only.txt " time vout\n"]
} -returnCodes error -match glob -result {*0 data rows*}

test wrdata-2.11 {a vector named twice apart fails} -body {
    wrdata::read [scratch_file twice.txt " time vout iload vout\n 0 1 2 3\n 1 1 2 3\n"]
} -returnCodes error -match glob -result {*vector vout appears twice*}

test wrdata-2.12 {an unknown vector fails and names those present} -body {
    wrdata::real [wrdata::read [case startup_ramp.txt]] iload
} -returnCodes error -match glob -result {*no vector iload (the file holds time, vout)}

test wrdata-2.13 {a folder is not a file} -body {
    wrdata::read [scratch_folder]
} -returnCodes error -match glob -result {*not a regular file}

remove_scratch
cleanupTests
