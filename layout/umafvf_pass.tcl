# ==============================================================================
# umafvf_pass.tcl               pass device MPASS and its copy M9
# ==============================================================================

# Copy ratio of MPASS to M9 (make layout K=10 builds another)
set K 8
if {[info exists env(K)] && $env(K) ne ""} {
    set K $env(K)
}

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Lengths in um. MPASS is 40 units of 25 fingers and M9 is 40/K units.

set finger_w     5
set finger_l     0.18
set unit_nf      25
set dummy_nf     2
set mpass_units  40

# rows and columns of units for each K
array set grid {
    8   {5 9}
    10  {4 11}
    20  {6 7}
    40  {5 9}
}
if {![info exists grid($K)]} {
    error "no array is planned for K = $K"
}
lassign $grid($K) rows columns
set m9_units [expr {$mpass_units / $K}]

set pitch_x      13.2
set pitch_y      7.5

# Geometry of the generated devices about their centres. Because L is under
# 0.26, the generator puts the poly contacts of alternate fingers at the top
# and the bottom, so every unit needs a gate bar at both ends.
set strip_pitch  0.48
set strip_first  -6.0
set unit_half    6.145
set dummy_half   0.725
set pad_high     2.935

# The end dummies stand as far from the array as one unit from the next.
set dummy_offset [expr {$pitch_x - $unit_half + $dummy_half}]

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
# Heights are from the centre of a row. The drain bus lies below the middle
# and the vin bus above it, running on over the top gate bar and the tap row.
# vin and vout leave through met3 straps over every column into met4
# collectors; vgp leaves through one strap over the centre column.

set bar_mid      2.905
set bar_half     0.2
set link_half    0.17
set tap_y        3.75
set drain_low    -2.3
set drain_high   -0.25
set drain_half   6.45
set vin_low      0.25
set vin_high     4.0
set source_vias  {0.35 2.4}
set drain_vias   {-2.2 -0.35}

# Sized for 2 mA/um at most with 10 mA on vin or vout.
set strap_inner  2.2
set strap_outer  6.2
set vgp_half     1.2
set collector_h  5.0
set margin       0.5

# ------------------------------------------------------------------------------
# Drawing procs
# ------------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# via2 over a strap's x span, inside the met2 span y1..y2
proc strap_via {x1 x2 y1 y2} {
    paint_rect via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.15}] [expr {$x2 - 0.2}] [expr {$y2 - 0.15}]
}

# Even strips are sources and go to the vin bus, odd strips go to the drain
# bus. Links at the unit's sides join the two gate bars.
proc strap_unit {x y drain} {
    global unit_nf strip_pitch strip_first pitch_x bar_mid bar_half link_half
    global drain_low drain_high drain_half source_vias drain_vias
    global strap_inner strap_outer vgp_half

    for {set i 0} {$i <= $unit_nf} {incr i} {
        set xs [expr {$x + $strip_first + $i * $strip_pitch}]
        lassign [expr {$i % 2 ? $drain_vias : $source_vias}] low high
        paint_rect via1 [expr {$xs - 0.13}] [expr {$y + $low}] [expr {$xs + 0.13}] [expr {$y + $high}]
    }

    # gate bars and links
    set edge [expr {$pitch_x / 2 + $link_half}]
    foreach side {-1 1} {
        set yb [expr {$y + $side * $bar_mid}]
        paint_rect m1 [expr {$x - $edge}] [expr {$yb - $bar_half}] [expr {$x + $edge}] [expr {$yb + $bar_half}]
        set xl [expr {$x + $side * $pitch_x / 2}]
        paint_rect m1 [expr {$xl - $link_half}] [expr {$y - $bar_mid - $bar_half}] \
            [expr {$xl + $link_half}] [expr {$y + $bar_mid + $bar_half}]
    }

    # drain bus
    paint_rect m2 [expr {$x - $drain_half}] [expr {$y + $drain_low}] [expr {$x + $drain_half}] [expr {$y + $drain_high}]
    if {$drain eq "vout"} {
        strap_via [expr {$x + $strap_inner}] [expr {$x + $strap_outer}] [expr {$y + $drain_low}] [expr {$y + $drain_high}]
    } else {
        strap_via [expr {$x - $vgp_half}] [expr {$x + $vgp_half}] [expr {$y + $drain_low}] [expr {$y + $drain_high}]
    }
}

# A dummy has its source, drain and gate on one sheet of met1, tied to vin.
proc strap_dummy {x y half} {
    global pad_high source_vias
    lassign $source_vias low high
    paint_rect m1   [expr {$x - $half + 0.03}] [expr {$y - $pad_high}] [expr {$x + $half - 0.03}] [expr {$y + $pad_high}]
    paint_rect via1 [expr {$x - $half + 0.15}] [expr {$y + $low}]      [expr {$x + $half - 0.15}] [expr {$y + $high}]
}

# vgp pad on the bottom gate bar of a centre-column unit
proc vgp_pad {x y} {
    global bar_mid bar_half
    set yb [expr {$y - $bar_mid}]
    paint_rect m2   [expr {$x - 1.1}] [expr {$yb - 0.3}]  [expr {$x + 1.1}] [expr {$yb + 0.3}]
    paint_rect via1 [expr {$x - 1.0}] [expr {$yb - 0.13}] [expr {$x - 0.1}] [expr {$yb + 0.13}]
    paint_rect via2 [expr {$x + 0.1}] [expr {$yb - 0.14}] [expr {$x + 1.0}] [expr {$yb + 0.14}]
}

# n-tap row with its contacts up to met2
proc tap_row {x1 x2 y} {
    paint_rect nsd  $x1                 [expr {$y - 0.25}]  $x2                 [expr {$y + 0.25}]
    paint_rect nsc  [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    paint_rect li   $x1                 [expr {$y - 0.165}] $x2                 [expr {$y + 0.165}]
    paint_rect mcon [expr {$x1 + 0.2}]  [expr {$y - 0.085}] [expr {$x2 - 0.2}]  [expr {$y + 0.085}]
    paint_rect m1   $x1                 [expr {$y - 0.2}]   $x2                 [expr {$y + 0.2}]
    paint_rect via1 [expr {$x1 + 0.2}]  [expr {$y - 0.13}]  [expr {$x2 - 0.2}]  [expr {$y + 0.13}]
    paint_rect m2   $x1                 [expr {$y - 0.25}]  $x2                 [expr {$y + 0.25}]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Array plan
# ------------------------------------------------------------------------------
# M9 fills the middle of the centre column. Slots left over become dummy
# units at the four corners, which keeps the centroid of MPASS.

set centre  [expr {($columns - 1) / 2}]
set first   [expr {($rows - $m9_units) / 2}]
set spare   [expr {$rows * $columns - $mpass_units - $m9_units}]
if {$spare != 0 && $spare != 4} {
    error "$spare spare slots cannot be placed symmetrically"
}

for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set role($r,$c) mpass
        if {$c == $centre && $r >= $first && $r < $first + $m9_units} {
            set role($r,$c) m9
        }
        if {$spare == 4 && $r % ($rows - 1) == 0 && $c % ($columns - 1) == 0} {
            set role($r,$c) dummy
        }
    }
}

# unit centres; the n-well's lower-left corner is at 0 0
set x0       [expr {$margin + $dummy_offset + $dummy_half}]
set y0       [expr {$margin + $vin_high}]
set x_left   $margin
set x_right  [expr {$x0 + ($columns - 1) * $pitch_x + $dummy_offset + $dummy_half}]
set x_centre [expr {$x0 + $centre * $pitch_x}]
set y_low    $margin
set y_high   [expr {$y0 + ($rows - 1) * $pitch_y + $vin_high}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# load reads an older umafvf_pass.mag from the working folder and would draw
# over it, so that file is removed first.

file delete -force umafvf_pass.mag
load umafvf_pass -silent
cellname delete (UNNAMED)
box values 0 0 0 0
set unit  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
               w $finger_w l $finger_l nf $unit_nf guard 0]
set dummy [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
               w $finger_w l $finger_l nf $dummy_nf guard 0]
load umafvf_pass

for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$y0 + $r * $pitch_y}]
    for {set c 0} {$c < $columns} {incr c} {
        place $unit [expr {$x0 + $c * $pitch_x}] $y
    }
    place $dummy [expr {$x0 - $dummy_offset}] $y
    place $dummy [expr {$x0 + ($columns - 1) * $pitch_x + $dummy_offset}] $y
}

# ------------------------------------------------------------------------------
# Well and taps
# ------------------------------------------------------------------------------

paint_rect nwell 0 0 [expr {$x_right + $margin}] [expr {$y_high + $margin}]
for {set r 0} {$r <= $rows} {incr r} {
    tap_row $x_left $x_right [expr {$y0 - $tap_y + $r * $pitch_y}]
}

# ------------------------------------------------------------------------------
# Fingers and row buses
# ------------------------------------------------------------------------------

for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$y0 + $r * $pitch_y}]
    paint_rect m2 $x_left [expr {$y + $vin_low}] $x_right [expr {$y + $vin_high}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$x0 + $c * $pitch_x}]
        switch $role($r,$c) {
            mpass { strap_unit $x $y vout }
            m9    { strap_unit $x $y vgp }
            dummy { strap_dummy $x $y $unit_half }
        }
        if {$c == $centre} {
            vgp_pad $x $y
        }
        strap_via [expr {$x - $strap_outer}] [expr {$x - $strap_inner}] [expr {$y + $vin_low}] [expr {$y + $vin_high}]
    }
    strap_dummy [expr {$x0 - $dummy_offset}] $y $dummy_half
    strap_dummy [expr {$x0 + ($columns - 1) * $pitch_x + $dummy_offset}] $y $dummy_half
}

# ------------------------------------------------------------------------------
# Straps and collectors
# ------------------------------------------------------------------------------

paint_rect m4 $x_left $y_low $x_right [expr {$y_low + $collector_h}]
paint_rect m4 $x_left [expr {$y_high - $collector_h}] $x_right $y_high

set y_tap [expr {$y0 - $tap_y}]
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$x0 + $c * $pitch_x}]
    paint_rect m3 [expr {$x - $strap_outer}] $y_low [expr {$x - $strap_inner}] $y_high
    paint_rect m3 [expr {$x + $strap_inner}] $y_low [expr {$x + $strap_outer}] $y_high
    strap_via [expr {$x - $strap_outer}] [expr {$x - $strap_inner}] [expr {$y_tap - 0.29}] [expr {$y_tap + 0.29}]
    paint_rect via3 [expr {$x - $strap_outer + 0.2}] [expr {$y_high - $collector_h + 0.2}] \
        [expr {$x - $strap_inner - 0.2}] [expr {$y_high - 0.2}]
    paint_rect via3 [expr {$x + $strap_inner + 0.2}] [expr {$y_low + 0.2}] \
        [expr {$x + $strap_outer - 0.2}] [expr {$y_low + $collector_h - 0.2}]
}

# vgp strap from the lowest vgp pad up to the top edge
paint_rect m3 [expr {$x_centre - $vgp_half}] [expr {$y0 - $bar_mid - 0.4}] [expr {$x_centre + $vgp_half}] $y_high

# ------------------------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------------------------

set x_mid [expr {($x_left + $x_right) / 2}]
port_label vin  m4 [expr {$x_mid - 1}]    [expr {$y_high - 4}]   [expr {$x_mid + 1}]    [expr {$y_high - 1}]   1
port_label vout m4 [expr {$x_mid - 1}]    [expr {$y_low + 1}]    [expr {$x_mid + 1}]    [expr {$y_low + 4}]    2
port_label vgp  m3 [expr {$x_centre - 1}] [expr {$y_high - 0.6}] [expr {$x_centre + 1}] [expr {$y_high - 0.1}] 3

puts [format "umafvf_pass: K = %d, %d x %d units, %.2f x %.2f um" $K $rows $columns \
          [expr {$x_right + $margin}] [expr {$y_high + $margin}]]
# umafvf_core.tcl sources this file and places the array itself
if {[info exists pass_in_core]} {
    return
}
writeall force
gds write umafvf_pass.gds
quit -noprompt
