# ==============================================================================
# umafvf_core.tcl               FVF loop core from the kit's generators
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Total width and length in um as in cells/, and the finger width that is
# drawn. Mirrors keep the schematic's finger widths, since the mirror ratios
# depend on them; the wide single devices are split into fingers.

proc size {name model w l finger} {
    global sizes drawn
    set nf [expr {$w / $finger}]
    if {abs($nf - round($nf)) > 1e-6} {
        error "$name: $w um is no whole number of $finger um fingers"
    }
    set sizes($name) [list sky130_fd_pr__$model $finger $l [expr {int(round($nf))}]]
    set drawn($name) 0
}

#     instance            model           w       l       finger
size  xpref               pfet_01v8       16      2       4
size  xpdec               pfet_01v8       8       8       8
size  xpn                 pfet_01v8       8       2       4
size  xnref               nfet_01v8       8       1       4
size  xout.xmc1           pfet_01v8_lvt   5       0.5     5
size  xout.xmc2           pfet_01v8_lvt   5       0.5     5
size  xout.xmc3           pfet_01v8_lvt   5       0.5     5
size  xout.xmldo          nfet_01v8       224     1       8
size  xout.xmsink         nfet_01v8       20      0.5     5
size  xout.xmgoff         pfet_01v8       20      0.15    5
size  xout.xmdis          nfet_01v8       10      0.5     5
size  xbuf.xpsrc          pfet_01v8       96      2       8
size  xbuf.xpvgp          pfet_01v8       136     2       8
size  xbuf.xpsh           pfet_01v8       64      2       8
size  xbuf.xpn            pfet_01v8       4       2       4
size  xbuf.xpc            pfet_01v8       6       2       3
size  xbuf.xnref          nfet_01v8       4       1       4
size  xbuf.xnfold         nfet_01v8       192     1       8
size  xbuf.xnbc           nfet_01v8       0.5     4       0.5
size  xbuf.xncas          nfet_01v8       40      0.5     5
size  xbuf.xm8            pfet_01v8_lvt   200     0.35    10
size  xbuf.xnf            nfet_01v8       4       0.5     4
size  xbuf.xm10           nfet_01v8       40      0.15    5
size  xbuf.xkpb           nfet_01v8       2       1       2
size  xbuf.xkpd           pfet_01v8       5       0.25    5
size  xbuf.xkp            pfet_01v8       40      0.25    5
size  xbuf.xknb           pfet_01v8       2       2       2
size  xbuf.xknd           nfet_01v8       8       0.25    4
size  xbuf.xkn            nfet_01v8       24      0.25    4
size  xbuf.xkv            nfet_01v8       40      0.25    4
size  xbuf.xoffz          pfet_01v8       0.42    0.15    0.42
size  xbuf.xofff          nfet_01v8       2       0.15    2
size  xbuf.xoffs          nfet_01v8       2       0.15    2
size  xbuf.xzl.xcaf       pfet_01v8       0.9     0.18    0.9
size  xbuf.xzl.xcaw       pfet_01v8       21.6    0.18    5.4
size  xbuf.xzl.xcas       pfet_01v8       5.4     0.18    5.4
size  xbuf.xzl.xcbf       pfet_01v8       0.9     0.18    0.9
size  xbuf.xzl.xcbw       pfet_01v8       21.6    0.18    5.4
size  xbuf.xzl.xcbs       pfet_01v8       5.4     0.18    5.4
size  xbuf.xzl.xccf       pfet_01v8       0.9     0.18    0.9
size  xbuf.xzl.xccw       pfet_01v8       21.6    0.18    5.4
size  xbuf.xzl.xccs       pfet_01v8       5.4     0.18    5.4
size  xbuf.xzl.xcpf       pfet_01v8       0.45    0.18    0.45
size  xbuf.xzl.xcpw       pfet_01v8       10.8    0.18    2.7
size  xbuf.xzl.xcps       pfet_01v8       2.7     0.18    2.7
size  xbuf.xzl.xda        nfet_01v8_lvt   10      0.5     10
size  xbuf.xzl.xdb        nfet_01v8_lvt   10      0.5     10
size  xbuf.xzl.xea        nfet_01v8_lvt   80      0.5     10
size  xbuf.xzl.xeb        nfet_01v8_lvt   80      0.5     10
size  xbuf.xzl.xsd        nfet_01v8       10      0.5     5
size  xbuf.xzl.xsk        nfet_01v8       25      0.5     5
size  xbuf.xzl.xnpd       nfet_01v8       4       1       4
size  xbuf.xzl.xnsa       nfet_01v8       4       1       4
size  xbuf.xzl.xnsb       nfet_01v8       4       1       4
size  xbuf.xzl.xpda       pfet_01v8_lvt   2.5     0.35    2.5
size  xbuf.xzl.xpdb       pfet_01v8_lvt   2.5     0.35    2.5
size  xbuf.xzl.xpea       pfet_01v8_lvt   40      0.35    10
size  xbuf.xzl.xpeb       pfet_01v8_lvt   40      0.35    10

# Poly resistors, drawn as equal segments in series, of res_high_po_0p35
# unless a width is given

#         instance            length  segments  width
array set resistors {
          xbuf.xkpr           {140    4}
          xbuf.xknr           {140    4}
          xbuf.xkps           {1.2    2         1p41}
          xbuf.xrsh           {4.0    2}
          xbuf.xzl.xrz        {14     2}
          xbuf.xzl.xrf        {100    4}
}

# MIM capacitors, top plate net first

#         instance            w       l       top     bottom
array set capacitors {
          xout.xcff           {22     22      vout    vfb}
          xbuf.xkpc           {25     25      z       kpg}
          xbuf.xknc           {20     20      z       kng}
          xbuf.xcsh1          {27     27      shcomp  vss}
          xbuf.xzl.xcref1     {30     30      zref    vin}
          xbuf.xzl.xcref2     {30     30      zref    vin}
          xbuf.xzl.xcref3     {30     30      zref    vin}
          xbuf.xzl.xcref4     {30     30      zref    vin}
          xbuf.xzl.xcref5     {30     30      zref    vin}
          xbuf.xzl.xcref6     {30     30      zref    vin}
          xbuf.xzl.xcref7     {30     30      zref    vin}
          xbuf.xzl.xcref8     {30     30      zref    vin}
          xbuf.xzl.xchf1      {27     27      zhf     vin}
          xbuf.xzl.xchf2      {27     27      zhf     vin}
          xbuf.xzl.xchf3      {27     27      zhf     vin}
          xbuf.xzl.xcf        {22     22      vgpf    vin}
}

# ------------------------------------------------------------------------------
# Field of trunks
# ------------------------------------------------------------------------------
# Every net with more than one lane has a met3 trunk in the field at the left,
# widest first. The quiet nodes sit nearest the devices to keep lanes short.

set trunks {
    vout 1.5  vin 2.0  vss 2.0  vctrl 0.5  en 0.5  enb 0.5  bias_core 0.5
    zref 0.5  zhf 0.5  vgpf 0.5  shcomp 0.5  gpa 0.5  gpb 0.5  spn 0.5
    sd 0.5  ga 0.5  gb 0.5  vbc 0.5  fold 0.5  nbias 0.5  nbias_b 0.5
    kpb 0.5  knb 0.5  kps 0.5  kpg 0.5  kng 0.5  vfb 0.5  shunt 0.5  z 0.5  vgp 0.6
}
set trunk_gap 0.45

set x 0.5
foreach {net width} $trunks {
    set trunk_x($net)    [expr {$x + $width / 2.0}]
    set trunk_half($net) [expr {$width / 2.0}]
    set x [expr {$x + $width + $trunk_gap}]
}
set x_dev [expr {$x + 1.0}]

# ------------------------------------------------------------------------------
# Pass device array
# ------------------------------------------------------------------------------

set pass_in_core 1
source [file join [file dirname [info script]] umafvf_pass.tcl]
set pass_height [expr {$y_high + $margin}]

file delete -force umafvf_core.mag
load umafvf_core -silent

# ------------------------------------------------------------------------------
# Drawing procs
# ------------------------------------------------------------------------------

proc grid {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc put {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y] $orient
}

# cached generator cells
proc generate {device args} {
    global generated
    set key [list $device {*}$args]
    if {![info exists generated($key)]} {
        box values 0 0 0 0
        set generated($key) [magic::gencell_makecell sky130::$device {*}$args]
        load umafvf_core
    }
    return $generated($key)
}

# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------
# A run is count fingers of one instance between strips alternating on nets a
# and b. It is kept as {model w l nets}, nets alternating strip and gate.

proc run {name a gate b {count ""}} {
    global sizes drawn
    lassign $sizes($name) model w l nf
    if {$count eq ""} {
        set count $nf
    }
    incr drawn($name) $count
    set nets [list $a]
    for {set i 0} {$i < $count} {incr i} {
        lappend nets $gate [expr {$i % 2 ? $a : $b}]
    }
    return [list $model $w $l $nets]
}

proc fingers {name} {
    global sizes
    return [lindex $sizes($name) 3]
}

# pairs of fingers in each half of a symmetric row
proc half_of {name {less 0}} {
    set count [expr {([fingers $name] - $less) / 2}]
    if {$count % 2} {
        error "$name: [fingers $name] fingers cannot be split evenly about the centre"
    }
    return [expr {$count / 2}]
}

# runs joined on shared strips
proc chain {args} {
    lassign [lindex $args 0] model w l nets
    foreach next [lrange $args 1 end] {
        lassign $next other_model other_w other_l more
        if {$other_model ne $model || $other_w != $w || $other_l != $l} {
            error "chain mixes $model $w/$l with $other_model $other_w/$other_l"
        }
        if {[lindex $nets end] ne [lindex $more 0]} {
            error "chain breaks between [lindex $nets end] and [lindex $more 0]"
        }
        lappend nets {*}[lrange $more 1 end]
    }
    return [list $model $w $l $nets]
}

proc mirrored {chain} {
    lassign $chain model w l nets
    return [list $model $w $l [lreverse $nets]]
}

# Names spread evenly, from {name count ...}
proc spread {counts} {
    set total 0
    foreach {name count} $counts {
        incr total $count
        set placed($name) 0
    }
    set order {}
    for {set k 1} {$k <= $total} {incr k} {
        set best ""
        foreach {name count} $counts {
            set lag [expr {double($k) * $count / $total - $placed($name)}]
            if {$best eq "" || $lag > $best_lag + 1e-9} {
                set best $name
                set best_lag $lag
            }
        }
        incr placed($best)
        lappend order $best
    }
    return $order
}

# Pairs of fingers about their drains on one source, in the given order of
# instances; nets maps an instance to its gate and drain.
proc pairs {source nets order} {
    set runs {}
    foreach name $order {
        lassign [dict get $nets $name] gate drain
        lappend runs [run $name $source $gate $drain 2]
    }
    return [chain {*}$runs]
}

# ------------------------------------------------------------------------------
# Bands and lanes
# ------------------------------------------------------------------------------
# A band is a row of devices with its lanes, horizontal wires that run from
# their connections to the net's trunk. Lanes are given as {net y width}
# about the band's centre line, which is placed gap above the band below.

set lanes     {}
set band_top  0.0

proc new_lane {net y half layer} {
    global lanes lane
    set id [llength $lanes]
    lappend lanes $id
    set lane($id) [dict create net $net y $y half $half layer $layer x1 1e9 x2 -1e9]
    return $id
}

proc widen {id low high} {
    global lane
    set now $lane($id)
    dict set now x1 [expr {min([dict get $now x1], $low)}]
    dict set now x2 [expr {max([dict get $now x2], $high)}]
    set lane($id) $now
}

proc band {gap spec body} {
    global band_y band_lanes band_low band_high band_top cursor x_dev
    set low 1e9
    set high -1e9
    foreach item $spec {
        lassign $item net y width
        if {$width eq ""} {
            set width 0.4
        }
        set low  [expr {min($low, $y - $width / 2)}]
        set high [expr {max($high, $y + $width / 2)}]
    }
    set band_y [expr {$band_top + $gap - $low}]
    set band_lanes {}
    foreach item $spec {
        lassign $item net y width layer
        if {$width eq ""} {
            set width 0.4
        }
        if {$layer eq ""} {
            set layer m2
        }
        lappend band_lanes [new_lane $net [expr {$band_y + $y}] [expr {$width / 2}] $layer]
    }
    set band_low  [expr {$band_y + $low}]
    set band_high [expr {$band_y + $high}]
    set cursor $x_dev
    uplevel #0 $body
    set band_top $band_high
}

proc lane_at {net y} {
    global band_lanes lane band_y
    foreach id $band_lanes {
        if {[dict get $lane($id) net] eq $net && abs([dict get $lane($id) y] - $band_y - $y) < 1e-6} {
            return $id
        }
    }
    error "no lane $net at $y"
}

# The m1 patch covers the via's full width beyond it, which a 0.23 um strip
# alone does not (via.5a in Magic's rules).
proc via1 {x y} {
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# A strip takes a via to its net's lane inside the diffusion, or is extended
# down to one below it when the device has no bottom gate contacts.
proc strip {net x low high extend} {
    global band_lanes lane
    set best ""
    foreach id $band_lanes {
        if {$net ne [dict get $lane($id) net]} {
            continue
        }
        set y [dict get $lane($id) y]
        set half [dict get $lane($id) half]
        set from [expr {max($y - $half + 0.06, $low + 0.08)}]
        set to   [expr {min($y + $half - 0.06, $high - 0.08)}]
        if {$to - $from >= 0.26 - 1e-6} {
            set via [expr {min(max($y, $from + 0.13), $to - 0.13)}]
            set best $id
            break
        }
        if {$extend && $y + $half < $low && ($best eq "" || $y > $best_y)} {
            set best $id
            set best_y $y
            set via $y
        }
    }
    if {$best eq ""} {
        error "no lane for strip $net at x = $x"
    }
    if {$via < $low} {
        set half [dict get $lane($best) half]
        rect m1 [expr {$x - 0.115}] [expr {$via - $half}] [expr {$x + 0.115}] [expr {$low + 0.1}]
    }
    via1 $x $via
    widen $best [expr {$x - 0.13}] [expr {$x + 0.13}]
}

# A finger's gate pad is carried up or down to its net's nearest lane.
proc gate {net x sides pad_top pad_bottom half} {
    global band_lanes lane
    set best ""
    foreach id $band_lanes {
        if {$net ne [dict get $lane($id) net]} {
            continue
        }
        set y [dict get $lane($id) y]
        if {"top" in $sides && $y - 0.13 >= $pad_top} {
            set distance [expr {$y - $pad_top}]
            set from $pad_top
            set to [expr {$y + 0.2}]
        } elseif {"bottom" in $sides && $y + 0.13 <= $pad_bottom} {
            set distance [expr {$pad_bottom - $y}]
            set from $pad_bottom
            set to [expr {$y - 0.2}]
        } else {
            continue
        }
        if {$best eq "" || $distance < $best_distance} {
            lassign [list $id $distance $from $to $y] best best_distance best_from best_to best_y
        }
    }
    if {$best eq ""} {
        error "no gate lane for $net at x = $x"
    }
    set half [expr {min($half, 1.0)}]
    rect m1 [expr {$x - $half}] $best_from [expr {$x + $half}] $best_to
    via1 $x $best_y
    widen $best [expr {$x - 0.13}] [expr {$x + 0.13}]
}

# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------
# One generated device wired to the band's lanes. Below L = 0.26 with more
# than one finger the generator contacts alternate gates at the top and the
# bottom (the even fingers at the bottom); otherwise the gates are contacted
# at the top only, so that strips can be extended down to lanes below.

proc segment {chain args} {
    global band_y cursor segment_left segment_right
    lassign $chain model w l nets
    array set option {-bottom 0 -gap 0.6}
    array set option $args
    set nf [expr {([llength $nets] - 1) / 2}]
    set short [expr {$nf > 1 && $l < 0.26}]
    set pitch [expr {$l + 0.29}]
    if {$short} {
        set pitch [expr {max($pitch, 0.48)}]
    }
    set pmos [string match *pfet* $model]
    set pad_gap [expr {$pmos ? 0.205 : 0.16}]
    set pad_half [expr {max($l / 2 - 0.02, 0.145)}]
    set shift [expr {$short ? 0 : ($pmos ? -0.18 : -0.155)}]

    set width [expr {$nf * $pitch + 0.29}]
    set left  [expr {$cursor + $option(-gap)}]
    set first [expr {$left + 0.145}]
    set low   [expr {$band_y + $option(-bottom)}]
    set high  [expr {$low + $w}]
    set cell  [generate $model w $w l $l nf $nf guard 0 botc $short]
    put $cell [expr {$first + $nf * $pitch / 2}] [expr {($low + $high) / 2 - $shift}]
    set segment_left  $left
    set segment_right [expr {$left + $width}]
    set cursor $segment_right

    for {set j 0} {$j <= $nf} {incr j} {
        strip [lindex $nets [expr {2 * $j}]] [expr {$first + $j * $pitch}] $low $high [expr {!$short}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set sides top
        if {$short && $i % 2 == 0} {
            set sides bottom
        }
        gate [lindex $nets [expr {2 * $i + 1}]] [expr {$first + ($i + 0.5) * $pitch}] $sides \
            [expr {$high + $pad_gap}] [expr {$low - $pad_gap}] $pad_half
    }
}

# ------------------------------------------------------------------------------
# Taps and wells
# ------------------------------------------------------------------------------

proc tap {net type y x1 x2} {
    global band_y
    set id [lane_at $net $y]
    set y [expr {$band_y + $y}]
    set diff [expr {$type eq "n" ? "nsd" : "psd"}]
    set contact [expr {$type eq "n" ? "nsc" : "psc"}]
    rect $diff    $x1                 [expr {$y - 0.25}]  $x2                 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li       $x1                 [expr {$y - 0.165}] $x2                 [expr {$y + 0.165}]
    rect mcon     [expr {$x1 + 0.2}]  [expr {$y - 0.085}] [expr {$x2 - 0.2}]  [expr {$y + 0.085}]
    rect m1       $x1                 [expr {$y - 0.2}]   $x2                 [expr {$y + 0.2}]
    rect via1     [expr {$x1 + 0.2}]  [expr {$y - 0.13}]  [expr {$x2 - 0.2}]  [expr {$y + 0.13}]
    widen $id $x1 $x2
}

proc well {x1 x2 {grow 0.4}} {
    global band_low band_high
    rect nwell $x1 [expr {$band_low - $grow}] $x2 [expr {$band_high + $grow}]
}

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
# Each resistor is one generated cell of parallel segments, turned to lie
# along x, and joined in series by met1 at alternate ends. An even number of
# segments puts both ends at the left, where each takes a lane of its own.

# The generator spaces segments 0.48 um apart.
proc resistor_width {name} {
    global resistors
    set width [lindex $resistors($name) 2]
    if {$width eq ""} {
        set width 0p35
    }
    return $width
}

proc segment_pitch {name} {
    return [expr {[string map {p .} [resistor_width $name]] + 0.48}]
}

proc resistor_lanes {names a_nets b_nets} {
    global resistors resistor_y
    set spec {}
    set y 0.0
    foreach name $names a $a_nets b $b_nets {
        lassign $resistors($name) length count
        set pitch [segment_pitch $name]
        set resistor_y($name) [expr {$y + ($count - 1) * $pitch / 2}]
        lappend spec [list $a $y] [list $b [expr {$y + ($count - 1) * $pitch}]]
        set y [expr {$y + $count * $pitch + 1.2}]
    }
    return $spec
}

proc resistor {name a b x} {
    global resistors resistor_y band_y
    lassign $resistors($name) length count
    set segment_pitch [segment_pitch $name]
    set piece [expr {double($length) / $count}]
    set cell [generate sky130_fd_pr__res_high_po_[resistor_width $name] l $piece nx $count guard 0]
    set yc [expr {$band_y + $resistor_y($name)}]
    set xc [expr {$x + $piece / 2 + 2.4}]
    put $cell $xc $yc 90
    set end [expr {$piece / 2 + 1.0}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set y1 [expr {$yc + ($k - ($count - 1) / 2.0) * $segment_pitch}]
        set xe [expr {$k % 2 ? $xc - $end : $xc + $end}]
        rect m1 [expr {$xe - 0.25}] [expr {$y1 - 0.125}] [expr {$xe + 0.25}] [expr {$y1 + $segment_pitch + 0.125}]
    }
    foreach net [list $a $b] k [list 0 [expr {$count - 1}]] {
        set y [expr {$k * $segment_pitch}]
        set id [lane_at $net [expr {$resistor_y($name) - ($count - 1) * $segment_pitch / 2 + $y}]]
        set xv [expr {$xc - $end}]
        via1 $xv [expr {$yc + ($k - ($count - 1) / 2.0) * $segment_pitch}]
        widen $id [expr {$xv - 0.2}] [expr {$xv + 0.2}]
    }
}

# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------
# A row of capacitors stands on met4 tracks, one per net. The bottom plate
# reaches its track by a met3 stub; the top plate by a short met4 tab, a via3
# below the bottom plate, and a met3 stub, so that no met4 crosses a track.
# That stub keeps 1.3 um from the plates (capm.11, capm.2b).

set track_pitch 1.0

proc capacitor_row {gap names} {
    global capacitors track_pitch band_top band_y x_dev
    set nets {}
    foreach name $names {
        lassign $capacitors($name) w l top bottom
        foreach net [list $top $bottom] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    set spec {}
    set k 0
    foreach net $nets {
        lappend spec [list $net [expr {-$k * $track_pitch}] 0.6 m4]
        incr k
    }
    band $gap $spec {}
    set base [expr {$band_y + 2.7}]
    set tallest 0
    set x [expr {$x_dev + 1.0}]
    foreach name $names {
        lassign $capacitors($name) w l top bottom
        set cell [generate sky130_fd_pr__cap_mim_m3_1 w $w l $l]
        set xc [expr {$x + $w / 2.0 + 0.93}]
        set yc [expr {$base + $l / 2.0}]
        set tallest [expr {max($tallest, $l)}]
        put $cell $xc $yc

        # top plate
        set xt [expr {$xc - $w / 2.0 + 1.5}]
        rect m4 [expr {$xt - 0.5}] [expr {$base - 2.05}] [expr {$xt + 0.5}] [expr {$base + 0.5}]
        rect via3 [expr {$xt - 0.4}] [expr {$base - 2.0}] [expr {$xt + 0.4}] [expr {$base - 1.6}]
        track $top $xt [expr {$base - 1.5}]

        # bottom plate
        set xb [expr {$xc + $w / 2.0 - 1.5}]
        track $bottom $xb [expr {$base - 0.1}]

        set x [expr {$xc + $w / 2.0 + 0.93 + 1.5}]
    }
    set band_top [expr {$base + $tallest + 0.2}]
}

proc track {net x top} {
    global band_lanes lane
    foreach id $band_lanes {
        if {[dict get $lane($id) net] eq $net} {
            set y [dict get $lane($id) y]
            rect m3 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.5}] $top
            rect via3 [expr {$x - 0.4}] [expr {$y - 0.24}] [expr {$x + 0.4}] [expr {$y + 0.24}]
            widen $id [expr {$x - 0.5}] [expr {$x + 0.5}]
            return
        }
    }
    error "no track for $net"
}

# ==============================================================================
# Floorplan
# ==============================================================================
# From the bottom: the pass array, the NMOS bands, the PMOS bands in one vin
# well, the LVT PMOS in wells of their own and the resistors, with the MIM
# rows over them.

put umafvf_pass $x_dev 0
set pass_centre [expr {$x_dev + $x_centre}]
foreach {net y} [list vin [expr {$y_high - $collector_h / 2}] vout [expr {$y_low + $collector_h / 2}]] {
    widen [new_lane $net $y [expr {$collector_h / 2}] m4] $x_dev [expr {$x_dev + $x_left + 2}]
}
set band_top $pass_height

# ------------------------------------------------------------------------------
# Shunt device and kick devices
# ------------------------------------------------------------------------------
# The shunt node and the kick gates are the most sensitive to wiring, so
# their devices stand nearest the field; M10's vgp lane, which carries up
# to 1.5 mA, runs on to the pass array's vgp strap at the centre.

band 1.2 {
    {vss        -4.6   0.5}
    {kng        -3.8}
    {shunt      -3.2}
    {vgp        -1.85  1.0}
    {vout       -1.0}
    {fold       -0.4}
    {shunt       0.2}
    {knb         0.8}
    {vss         1.85  1.0}
    {shunt       3.2}
    {kng         3.75}
    {enb         4.3}
    {knb         4.85}
} {
    segment [run xbuf.xknd vss knb knb 1] -bottom -2.05
    segment [run xbuf.xknd vss knb knb 1] -bottom -2.05
    segment [run xbuf.xoffs vss enb shunt] -bottom -0.05
    segment [run xbuf.xofff vss enb fold] -bottom -0.05
    segment [chain [run xbuf.xkn shunt kng vss 3] [run xbuf.xkv vss kng vout 5] \
                   [run xbuf.xkv vout kng vss 5] [run xbuf.xkn vss kng shunt 3]] -bottom -2.0
    segment [run xbuf.xm10 vss shunt vgp] -bottom -2.5 -gap 1.0
    tap vss p -4.6 $x_dev [expr {$pass_centre + $vgp_half + 0.5}]

    set id [lane_at vgp -1.85]
    set y [dict get $lane($id) y]
    rect m3 [expr {$pass_centre - $vgp_half}] [expr {$pass_height - 1.0}] [expr {$pass_centre + $vgp_half}] [expr {$y + 0.5}]
    rect via2 [expr {$pass_centre - $vgp_half + 0.1}] [expr {$y - 0.44}] [expr {$pass_centre + $vgp_half - 0.1}] [expr {$y + 0.44}]
    widen $id [expr {$pass_centre - $vgp_half}] [expr {$pass_centre + $vgp_half}]
}
set caps_from [expr {$band_top + 1.5}]

# ------------------------------------------------------------------------------
# NMOS sinks on nbias, common centroid
# ------------------------------------------------------------------------------
# The two sinks alternate in pairs of 8/1 fingers about their drains, each
# half the mirror image of the other. Their 4/1 references stand at the
# centre: the buffer's one finger between the two of the core's.

band 0.6 {
    {vss        -0.6   0.5}
    {vss         0.5}
    {kpb         1.1}
    {nbias       1.7}
    {nbias_b     2.3}
    {vfb         4.1}
    {fold        4.7}
    {nbias       8.75}
    {nbias_b     9.3}
} {
    set sinks [dict create xout.xmldo {nbias vfb} xbuf.xnfold {nbias_b fold}]
    set order [spread [list xout.xmldo [half_of xout.xmldo] xbuf.xnfold [half_of xbuf.xnfold]]]
    if {[fingers xnref] != 2 || [fingers xbuf.xnref] != 1} {
        error "the sink array expects references of 2 and 1 fingers"
    }
    segment [run xbuf.xkpb vss nbias_b kpb]
    segment [mirrored [pairs vss $sinks $order]] -gap 1.0
    segment [run xnref vss nbias nbias 1]
    segment [run xbuf.xnref vss nbias_b nbias_b]
    segment [run xnref nbias nbias vss 1]
    segment [pairs vss $sinks $order]
    tap vss p -0.6 $x_dev [expr {$cursor + 0.5}]
}

# ------------------------------------------------------------------------------
# Fold, cascodes, output disable and the NMOS load pair
# ------------------------------------------------------------------------------
# The fold cascode xncas is split about xnf. The LVT pair xea and xeb
# alternate in pairs of 10 um fingers. The devices on z stand nearest the
# field.

band 0.6 {
    {vss        -3.4   0.5}
    {gb         -2.7}
    {vbc        -2.15}
    {spn        -1.6}
    {gpb        -1.05}
    {gpa        -0.5}
    {vout        0.6}
    {z           1.2}
    {sd          1.8}
    {vfb         2.4}
    {shunt       3.0}
    {fold        3.6}
    {enb         5.75}
    {vfb         6.3}
    {vbc         6.85}
    {sd          7.4}
    {spn         7.95}
    {zmid        8.5}
    {zhf         9.05}
    {ga          9.6}
    {ga         10.75}
    {gb         11.3}
} {
    set quads {}
    for {set k 0} {$k < [fingers xbuf.xzl.xea] / 2} {incr k} {
        lappend quads [run xbuf.xzl.xea z ga zmid 1] [run xbuf.xzl.xeb zmid gb zhf 2] \
            [run xbuf.xzl.xea zmid ga z 1]
    }
    segment [run xbuf.xzl.xdb gb gb zhf]
    segment [chain [run xbuf.xzl.xda ga ga z] {*}$quads] -gap 1.0
    segment [run xbuf.xncas vfb vbc z [expr {[fingers xbuf.xncas] / 2}]] -gap 1.2
    segment [run xbuf.xnf fold vbc shunt]
    segment [run xbuf.xncas vfb vbc z [expr {[fingers xbuf.xncas] / 2}]]
    segment [run xout.xmdis vss enb vout]
    segment [run xout.xmsink vss vfb vfb]
    segment [chain [run xbuf.xzl.xsk vfb sd vss 3] [run xbuf.xzl.xsd vss sd sd] \
                   [run xbuf.xzl.xsk vss sd vfb 2]]
    segment [chain [run xbuf.xzl.xnsa gpa spn vfb] [run xbuf.xzl.xnsb vfb spn gpb]]
    segment [run xbuf.xzl.xnpd vfb spn spn]
    segment [run xbuf.xnbc vss vbc vbc]
    tap vss p -3.4 $x_dev [expr {$cursor + 0.5}]
}

# ------------------------------------------------------------------------------
# PMOS mirrors on bias_core
# ------------------------------------------------------------------------------
# One row symmetric about its centre: pairs of 8/2 fingers of the three
# copies on either side of the 4/2 references xpref and xpn, the copies on
# shunt and z innermost to keep their lanes short. The odd finger of xpvgp
# ends the row.

set mirror [dict create xbuf.xpsrc {bias_core z} xbuf.xpsh {bias_core shunt} \
    xbuf.xpvgp {bias_core vgp}]

band 1.0 {
    {vin        -0.6   0.5}
    {vin         0.5}
    {knb         1.1}
    {vbc         1.7}
    {nbias_b     2.3}
    {nbias       2.9}
    {bias_core   3.5}
    {z           4.7}
    {shunt       5.3}
    {vgp         5.9}
    {bias_core   8.8}
} {
    if {[fingers xpref] != 4 || [fingers xpn] != 2 || [fingers xbuf.xpvgp] % 2 != 1} {
        error "the mirror row expects xpref of 4 fingers, xpn of 2 and an odd xpvgp"
    }
    set half [concat [lrepeat [half_of xbuf.xpsh] xbuf.xpsh] [lrepeat [half_of xbuf.xpsrc] xbuf.xpsrc] \
                  [lrepeat [half_of xbuf.xpvgp 1] xbuf.xpvgp]]
    segment [run xbuf.xpn vin bias_core nbias_b]
    segment [mirrored [pairs vin $mirror $half]] -gap 1.0
    segment [chain [run xpn nbias bias_core vin 1] [run xpref vin bias_core bias_core] \
                   [run xpn vin bias_core nbias 1]]
    segment [chain [pairs vin $mirror $half] [run xbuf.xpvgp vin bias_core vgp 1]]
    segment [run xbuf.xpc vin bias_core vbc] -gap 1.0
    segment [run xbuf.xknb vin bias_core knb]
    segment [run xpdec vin bias_core vin]
    tap vin n -0.6 $x_dev [expr {$cursor + 0.3}]
    well [expr {$x_dev - 0.5}] [expr {$cursor + 0.8}]
}

# ------------------------------------------------------------------------------
# Short PMOS: pass gate pull-up, droop kick, disable
# ------------------------------------------------------------------------------

band 0.6 {
    {vin        -3.2   0.5}
    {kpb        -2.45}
    {z          -1.9}
    {kpg        -1.35}
    {en         -0.8}
    {vin         0.6}
    {vgp         1.2}
    {shunt       1.8}
    {kps         2.4}
    {en          5.8}
    {kpg         6.35}
    {kpb         6.9}
} {
    segment [run xout.xmgoff vin en vgp]
    segment [run xbuf.xkp kps kpg shunt]
    segment [run xbuf.xkpd vin kpb kpb]
    segment [run xbuf.xoffz vin en z] -bottom 0.39
    tap vin n -3.2 $x_dev [expr {$cursor + 0.3}]
    well [expr {$x_dev - 0.5}] [expr {$cursor + 0.8}]
}

# ------------------------------------------------------------------------------
# Copies of the pass device
# ------------------------------------------------------------------------------
# Each copy is its series pair in one diffusion, xcXs beside four fingers of
# xcXw, with the narrow xcXf beside it.

band 0.6 {
    {vin        -2.1   0.5}
    {vgpf       -1.35}
    {vgp        -0.8}
    {vin         0.5   0.5}
    {xcam        1.1}
    {xcbm        1.1}
    {xccm        1.1}
    {xcpm        1.1}
    {spn         1.7}
    {ga          2.3}
    {gb          2.9}
    {sd          3.5}
    {vgp         6.2}
} {
    foreach copy {a b c p} far {ga gb sd spn} y {2.3 2.9 3.5 1.7} {
        set w [lindex $sizes(xbuf.xzl.xc${copy}f) 1]
        segment [chain [run xbuf.xzl.xc${copy}s $far vgpf xc${copy}m 1] [run xbuf.xzl.xc${copy}w xc${copy}m vgp vin]]
        segment [run xbuf.xzl.xc${copy}f vin vgp $far] -bottom [expr {$y - $w / 2}]
    }
    tap vin n -2.1 $x_dev [expr {$cursor + 0.3}]
    well [expr {$x_dev - 0.5}] [expr {$cursor + 0.8}]
}

# ------------------------------------------------------------------------------
# LVT PMOS in wells of their own
# ------------------------------------------------------------------------------
# M8 and the z side of the PMOS load pair share the well on z; the zhf side
# has its well on zhf and MC its well on vout. The well taps run along the
# top, within 15 um of every diffusion (LU.3), and the wells end below the
# diffusion, since z is loaded by its well. M8's gates reach the z tap.

band 2.2 {
    {vout       -4.85}
    {vfb        -4.3}
    {zhf        -3.75}
    {gpb        -3.2}
    {zmp        -2.65}
    {gpa        -2.1}
    {z          -1.55}
    {fold       -1.0}
    {vgp        -0.45}
    {vctrl       5.9}
    {gpa        10.75}
    {gpb        11.3}
    {z          11.9   0.5}
    {zhf        12.55  0.5}
    {vout       13.2   0.5}
} {
    set wells {}
    segment [run xbuf.xm8 vgp z fold]
    set from $segment_left
    segment [run xbuf.xzl.xpda gpa gpa z] -gap 0.8
    segment [run xbuf.xzl.xpea z gpa zmp]
    lappend wells z 11.9 $from $segment_right
    segment [run xbuf.xzl.xpdb gpb gpb zhf] -gap 2.7
    set from $segment_left
    segment [run xbuf.xzl.xpeb zhf gpb zmp]
    lappend wells zhf 12.55 $from $segment_right
    segment [chain [run xout.xmc1 vfb vctrl vout 1] [run xout.xmc2 vout vctrl vfb 1] \
                   [run xout.xmc3 vfb vctrl vout 1]] -gap 2.7
    lappend wells vout 13.2 $segment_left $segment_right
    foreach {net y x1 x2} $wells {
        tap $net n $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]
        rect nwell [expr {$x1 - 0.6}] [expr {$band_y - 0.5}] [expr {$x2 + 0.6}] [expr {$band_y + $y + 0.55}]
    }
}

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

set chains {
    xbuf.xrsh      shunt  shcomp
    xbuf.xkps      vin    kps
    xbuf.xzl.xrz   z      zref
    xbuf.xzl.xrf   vgp    vgpf
    xbuf.xkpr      kpb    kpg
    xbuf.xknr      knb    kng
}
set names {}
set a_nets {}
set b_nets {}
foreach {name a b} $chains {
    lappend names $name
    lappend a_nets $a
    lappend b_nets $b
}
band 1.2 [resistor_lanes $names $a_nets $b_nets] {
    foreach {name a b} $chains {
        resistor $name $a $b [expr {$x_dev + 1.0}]
    }
}

# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------
# The rows stand over the bands from the sink array up, where met3 and met4
# are free. The capacitors with a bottom plate on vin come first; those on
# kpg, kng and vfb stand highest, over the resistors and beyond, with the
# kick capacitors nearest the field.

set devices_top $band_top
set band_top $caps_from
capacitor_row 0.0 {xbuf.xzl.xcref1 xbuf.xzl.xcref2 xbuf.xzl.xcref3 xbuf.xzl.xcref4}
capacitor_row 1.3 {xbuf.xzl.xcref5 xbuf.xzl.xcref6 xbuf.xzl.xcref7 xbuf.xzl.xcref8}
capacitor_row 1.3 {xbuf.xzl.xchf1 xbuf.xzl.xchf2 xbuf.xzl.xchf3 xbuf.xzl.xcf}
capacitor_row 1.3 {xbuf.xkpc xbuf.xknc xout.xcff xbuf.xcsh1}
set band_top [expr {max($band_top, $devices_top)}]

# ==============================================================================
# Lanes and trunks
# ==============================================================================

foreach name [array names drawn] {
    if {$drawn($name) != [fingers $name]} {
        error "$name: $drawn($name) of [fingers $name] fingers drawn"
    }
}

foreach id $lanes {
    dict incr count [dict get $lane($id) net]
}

foreach id $lanes {
    dict with lane($id) {}
    if {$x2 < $x1} {
        error "lane $net at y = $y has no connection"
    }
    if {[info exists trunk_x($net)]} {
        set x1 [expr {$trunk_x($net) - $trunk_half($net) - 0.1}]
        dict set lane($id) x1 $x1
        lappend span($net) [expr {$y - $half}] [expr {$y + $half}]
        set via [expr {$layer eq "m4" ? "via3" : "via2"}]
        rect $via [expr {$trunk_x($net) - $trunk_half($net) + 0.05}] [expr {$y - $half + 0.06}] \
            [expr {$trunk_x($net) + $trunk_half($net) - 0.05}] [expr {$y + $half - 0.06}]
    } elseif {[dict get $count $net] > 1} {
        error "net $net has [dict get $count $net] lanes and no trunk"
    }
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Lanes of one layer may share a height only where they do not overlap.
foreach a $lanes {
    foreach b $lanes {
        if {$b <= $a} {
            continue
        }
        set one $lane($a)
        set two $lane($b)
        if {[dict get $one layer] ne [dict get $two layer] || [dict get $one net] eq [dict get $two net]} {
            continue
        }
        set gap_y [expr {abs([dict get $one y] - [dict get $two y]) - [dict get $one half] - [dict get $two half]}]
        set gap_x [expr {max([dict get $one x1], [dict get $two x1]) - min([dict get $one x2], [dict get $two x2])}]
        if {$gap_y < 0.14 && $gap_x < 0.3} {
            error "lanes [dict get $one net] and [dict get $two net] collide at y = [dict get $one y]"
        }
    }
}

foreach net [array names span] {
    set low  [tcl::mathfunc::min {*}$span($net)]
    set high [expr {max([tcl::mathfunc::max {*}$span($net)], $low + 1.0)}]
    rect m3 [expr {$trunk_x($net) - $trunk_half($net)}] $low [expr {$trunk_x($net) + $trunk_half($net)}] $high
    set trunk_low($net) $low
}

# ==============================================================================
# Ports and output
# ==============================================================================

set index 0
foreach net {vin vout} {
    foreach id $lanes {
        if {[dict get $lane($id) net] eq $net && [dict get $lane($id) layer] eq "m4"} {
            set y [dict get $lane($id) y]
            break
        }
    }
    port_label $net m4 [expr {$x_dev - 2}] [expr {$y - 1}] [expr {$x_dev - 1}] [expr {$y + 1}] [incr index]
}
foreach net {vctrl vss en enb bias_core} {
    set x $trunk_x($net)
    set y $trunk_low($net)
    port_label $net m3 [expr {$x - 0.2}] [expr {$y + 0.1}] [expr {$x + 0.2}] [expr {$y + 0.5}] [incr index]
}

select top cell
units microns
lassign [box values] x1 y1 x2 y2
set width  [expr {$x2 - $x1}]
set height [expr {$y2 - $y1}]
puts [format "umafvf_core: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
writeall force
gds write umafvf_core.gds
quit -noprompt
