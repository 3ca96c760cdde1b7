# ==============================================================================
# generate.tcl                  writes the synthetic waveforms in tests/cases
# ==============================================================================
# answers.txt receives the figures that each good case must give, worked out
# here from the closed form of its waveform.

set folder [file dirname [file normalize [info script]]]
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh tests/cases/generate.tcl ?FOLDER?"
    exit 1
}
if {[llength $argv] == 1} {
    set folder [file normalize [lindex $argv 0]]
}
file mkdir $folder

set pi [expr {acos(-1.0)}]
set answers {}

# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

# Same layout as ngspice's wrdata: names padded to 16 characters, numbers in
# '% .8e' followed by one space.
proc header_line {names} {
    set line " "
    foreach name $names {
        append line [format %-16s $name]
    }
    return $line
}

proc row_line {values} {
    set line ""
    foreach value $values {
        append line [format "% .8e " $value]
    }
    return $line
}

proc write_lines {name lines} {
    global folder
    set channel [open [file join $folder $name] w]
    fconfigure $channel -translation lf
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

# columns: one list a header name, in header order
proc write_wrdata {name names columns} {
    set lines [list [header_line $names]]
    set count [llength [lindex $columns 0]]
    for {set k 0} {$k < $count} {incr k} {
        set row {}
        foreach column $columns {
            lappend row [lindex $column $k]
        }
        lappend lines [row_line $row]
    }
    write_lines $name $lines
    return $lines
}

proc answer {case figure value} {
    global answers
    lappend answers [list $case $figure $value]
}

# ------------------------------------------------------------------------------
# Complex arithmetic
# ------------------------------------------------------------------------------

proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
# A loop gain is a list of factors, each 'gain A', 'pole F', 'zero F',
# 'poles F Q' (a complex pair) or 'zeros F Q'. A negative Q puts a pair in
# the right half-plane. Its phase is the sum of the factors' own continuous
# phases, so it needs no unwrapping.

proc factor_value {factor f} {
    global pi
    lassign $factor kind corner quality
    switch -- $kind {
        gain {
            return [list [list $corner 0.0] [expr {$corner < 0 ? $pi : 0.0}]]
        }
        pole - zero {
            set value [list 1.0 [expr {$f / $corner}]]
            set phase [expr {atan($f / $corner)}]
        }
        poles - zeros {
            set x [expr {$f / $corner}]
            set value [list [expr {1.0 - $x * $x}] [expr {$x / $quality}]]
            set phase [expr {atan2($x / $quality, 1.0 - $x * $x)}]
        }
    }
    if {$kind in {pole poles}} {
        return [list [cdiv {1.0 0.0} $value] [expr {-$phase}]]
    }
    return [list $value $phase]
}

# {T phase_degrees} at frequency f
proc loop_gain {factors f} {
    global pi
    set gain {1.0 0.0}
    set phase 0.0
    foreach factor $factors {
        lassign [factor_value $factor $f] value angle
        set gain [cmul $gain $value]
        set phase [expr {$phase + $angle}]
    }
    return [list $gain [expr {$phase * 180.0 / $pi}]]
}

proc magnitude_db {factors f} {
    expr {20.0 * log10([cabs [lindex [loop_gain $factors $f] 0]])}
}

# Crossings of |T| = 1, bracketed on a fine grid and refined by bisection.
proc unity_crossings {factors low high} {
    set found {}
    set steps 4000
    set x0 [expr {log10($low)}]
    set x1 [expr {log10($high)}]
    set previous [magnitude_db $factors $low]
    for {set k 1} {$k <= $steps} {incr k} {
        set x [expr {$x0 + ($x1 - $x0) * $k / $steps}]
        set level [magnitude_db $factors [expr {10 ** $x}]]
        if {($previous > 0) != ($level > 0)} {
            set a [expr {$x - ($x1 - $x0) / $steps}]
            set b $x
            set sign [expr {$previous > 0}]
            for {set i 0} {$i < 80} {incr i} {
                set middle [expr {($a + $b) / 2.0}]
                if {([magnitude_db $factors [expr {10 ** $middle}]] > 0) == $sign} {
                    set a $middle
                } else {
                    set b $middle
                }
            }
            set f [expr {10 ** (($a + $b) / 2.0)}]
            # distance of the phase from the negative real axis, on the side
            # it has travelled (a phase lead past +180 deg is a negative margin)
            lappend found [list $f [expr {180.0 - abs([lindex [loop_gain $factors $f] 1])}]]
        }
        set previous $level
    }
    return $found
}

# DC gain that puts the unity-gain frequency at ugf for a set of real poles.
proc gain_for_ugf {ugf poles} {
    set gain 1.0
    foreach pole $poles {
        set gain [expr {$gain * hypot(1.0, $ugf / $pole)}]
    }
    return $gain
}

# Probe columns of a driver of gain -H and output impedance Zd feeding a load
# Zl, so that T = H Zl / (Zl + Zd). Each impedance is R / (1 + j f / fc).
proc probe_rows {factors frequencies driver load vout} {
    lassign $driver rd fd
    lassign $load rl fl
    set rows {}
    foreach f $frequencies {
        set t [lindex [loop_gain $factors $f] 0]
        set zd [cdiv [list $rd 0.0] [list 1.0 [expr {$f / $fd}]]]
        set zl [cdiv [list $rl 0.0] [list 1.0 [expr {$f / $fl}]]]
        set h [cdiv [cmul $t [cadd $zl $zd]] $zl]

        # voltage injection, v(ld) - v(drv) = 1
        set tv [cadd $h [cdiv $zd $zl]]
        set vld [cdiv {1.0 0.0} [cadd {1.0 0.0} $tv]]
        set vdrv [cmul {-1.0 0.0} [cmul $tv $vld]]

        # current injection, 1 A into ld
        set one_plus_h [cadd {1.0 0.0} $h]
        set admittance [cadd [cdiv {1.0 0.0} $zl] [cdiv $one_plus_h $zd]]
        set v [cdiv {1.0 0.0} $admittance]
        set iprobe [cdiv [cmul $one_plus_h $v] $zd]

        set row [list $f {*}$vdrv {*}$vld {*}$iprobe]
        if {[llength $vout] == 1} {
            lappend row $vout
        } else {
            lappend row {*}$vout
        }
        lappend rows $row
    }
    return $rows
}

proc write_loop {name factors {vout {1.2 0.0}}} {
    global frequencies
    set names {frequency vdrv vdrv vld vld iprobe iprobe vout}
    if {[llength $vout] == 2} {
        lappend names vout
    }
    set rows [probe_rows $factors $frequencies {3e3 200e6} {50e3 2e6} $vout]
    set lines [list [header_line $names]]
    foreach row $rows {
        lappend lines [row_line $row]
    }
    write_lines $name $lines
    return $lines
}

# Worst crossing of a case, as the measurement must report it.
proc loop_answer {case factors} {
    global frequencies
    set crossings [unity_crossings $factors [lindex $frequencies 0] \
                       [lindex $frequencies end]]
    set worst {}
    foreach crossing $crossings {
        if {$worst eq "" || [lindex $crossing 1] < [lindex $worst 1]} {
            set worst $crossing
        }
    }
    answer $case crossings [llength $crossings]
    answer $case pm_deg [lindex $worst 1]
    answer $case ugf_mhz [expr {[lindex $worst 0] / 1e6}]
}

# Peak of |T| and the phase change over the octave around it, as the guard
# against right-half-plane poles must report them.
proc peak_answer {case factors} {
    global frequencies
    set steps 4000
    set x0 [expr {log10([lindex $frequencies 0])}]
    set x1 [expr {log10([lindex $frequencies end])}]
    set best $x0
    set top -1e300
    for {set k 0} {$k <= $steps} {incr k} {
        set x [expr {$x0 + ($x1 - $x0) * $k / $steps}]
        set level [magnitude_db $factors [expr {10 ** $x}]]
        if {$level > $top} {
            set top $level
            set best $x
        }
    }
    set a [expr {$best - ($x1 - $x0) / $steps}]
    set b [expr {$best + ($x1 - $x0) / $steps}]
    for {set i 0} {$i < 80} {incr i} {
        set left [expr {$a + ($b - $a) / 3.0}]
        set right [expr {$b - ($b - $a) / 3.0}]
        if {[magnitude_db $factors [expr {10 ** $left}]]
                < [magnitude_db $factors [expr {10 ** $right}]]} {
            set a $left
        } else {
            set b $right
        }
    }
    set f [expr {10 ** (($a + $b) / 2.0)}]
    set above [lindex [loop_gain $factors [expr {$f * sqrt(2.0)}]] 1]
    set below [lindex [loop_gain $factors [expr {$f / sqrt(2.0)}]] 1]
    answer $case peak_mhz [expr {$f / 1e6}]
    answer $case rise_deg [expr {$above - $below}]
}

# 10 Hz to 10 GHz, 20 points a decade as 'ac dec 20'
set frequencies {}
for {set k 0} {$k <= 180} {incr k} {
    lappend frequencies [expr {10 ** (1.0 + $k / 20.0)}]
}

# two poles, 30 MHz
set two_pole [list [list gain [gain_for_ugf 30e6 {20e3 40e6}]] {pole 20e3} {pole 40e6}]
write_loop loop_two_pole.txt $two_pole
loop_answer loop_two_pole $two_pole

# three poles, 3 MHz, vout as a real column
set three_pole [list [list gain [gain_for_ugf 3e6 {1e3 5e6 12e6}]] \
                    {pole 1e3} {pole 5e6} {pole 12e6}]
write_loop loop_three_pole.txt $three_pole 1.23
loop_answer loop_three_pole $three_pole

# three crossings, the worst one first: a zero-pole doublet lifts |T| again
set multi_first {
    {gain 30e3} {pole 1e3} {pole 2e6}
    {zeros 10e6 2.0} {poles 100e6 2.0}
}
write_loop loop_multi_first.txt $multi_first
loop_answer loop_multi_first $multi_first

# three crossings, the worst one last: a resonant pole pair above the UGF
set multi_last {{gain 1e3} {pole 10e3} {poles 30e6 5.0} {zero 50e6}}
write_loop loop_multi_last.txt $multi_last
loop_answer loop_multi_last $multi_last

# A pole pair in the right half-plane peaks 20 dB at 2 MHz while the phase
# climbs 160 deg. Read as a Bode plot, the crossing at 7 MHz gives 21 deg.
set rhp_poles {{gain 12} {poles 2e6 -10} {pole 20e6}}
write_loop loop_rhp_poles.txt $rhp_poles
peak_answer loop_rhp_poles $rhp_poles

# A zero pair in the left half-plane cuts a notch at 100 kHz, across whose
# octave the phase rises 157 deg, and the margin stands.
set lhp_zeros {{gain 2000} {pole 1e3} {zeros 1e5 10} {pole 1e6} {pole 2e6} {pole 300e6}}
write_loop loop_lhp_zeros.txt $lhp_zeros
loop_answer loop_lhp_zeros $lhp_zeros

# no crossing: below 1 from the start, or still above 1 at 10 GHz
write_loop loop_low_gain.txt {{gain 0.5} {pole 1e3} {pole 1e6}}
write_loop loop_high_gain.txt [list [list gain [gain_for_ugf 50e9 {1e3}]] {pole 1e3}]

# output railed to the input at the fast corner, otherwise the two-pole case
write_loop loop_railed.txt $two_pole {1.98 0.0}

# positive feedback, T < 0 at DC
write_loop loop_inverted.txt \
    [lreplace $two_pole 0 0 [list gain [expr {-[lindex $two_pole 0 1]}]]]

# ------------------------------------------------------------------------------
# Load step
# ------------------------------------------------------------------------------
# The load is 0.1 mA, rising to 10 mA over 100 ns at 1 us and falling back
# over 100 ns at 5 us. vout holds for 20 ns after each edge begins, moves
# linearly to its extreme at the end of the edge, then recovers exponentially.
# A ringing edge first swings along a half cosine to a rebound past its
# settled level, 150 ns after the extreme, and recovers from there.

set step(low)    1e-4
set step(high)   10e-3
set step(rise)   1e-6
set step(fall)   5e-6
set step(edge)   100e-9
set step(delay)  20e-9
set step(ring)   150e-9
set step(end)    9e-6

# Time grid in integer picoseconds, finer near each edge as a simulator
# would take it.
proc step_grid {} {
    global step
    set points {}
    for {set ps 0} {$ps <= round($step(end) * 1e12)} {incr ps 50000} {
        lappend points $ps
    }
    foreach start [list $step(rise) $step(fall)] {
        set origin [expr {round($start * 1e12)}]
        foreach {from to spacing} {
              -20000   200000   1000
              200000  1000000   5000
             1000000  2500000  10000
        } {
            for {set ps [expr {$origin + $from}]} {$ps <= $origin + $to} {incr ps $spacing} {
                lappend points $ps
            }
        }
    }
    set times {}
    foreach ps [lsort -integer -unique $points] {
        lappend times [expr {$ps * 1e-12}]
    }
    return $times
}

proc ramp {t start duration from to} {
    if {$t <= $start} {
        return $from
    }
    if {$t >= $start + $duration} {
        return $to
    }
    expr {$from + ($to - $from) * ($t - $start) / $duration}
}

proc step_current {t {swapped 0}} {
    global step
    if {$swapped} {
        set first $step(high)
        set second $step(low)
    } else {
        set first $step(low)
        set second $step(high)
    }
    if {$t < $step(fall)} {
        return [ramp $t $step(rise) $step(edge) $first $second]
    }
    return [ramp $t $step(fall) $step(edge) $second $first]
}

# Parameters: v0 before the step, v1 and v2 the settled levels after each
# edge, vmin and vmax the extremes, tau1 and tau2 the recovery time constants,
# and for a ringing edge ring1 or ring2 its rebound level.
proc step_voltage {t p} {
    global step
    set p [dict merge {ring1 {} ring2 {}} $p]
    dict with p {}
    set bottom [expr {$step(rise) + $step(edge)}]
    set top [expr {$step(fall) + $step(edge)}]
    if {$t <= $step(rise) + $step(delay)} {
        return $v0
    }
    if {$t <= $bottom} {
        return [ramp $t [expr {$step(rise) + $step(delay)}] \
                    [expr {$step(edge) - $step(delay)}] $v0 $vmin]
    }
    if {$t <= $step(fall) + $step(delay)} {
        return [recovery [expr {$t - $bottom}] $vmin $ring1 $v1 $tau1]
    }
    set held [step_voltage [expr {$step(fall) + $step(delay)}] $p]
    if {$t <= $top} {
        return [ramp $t [expr {$step(fall) + $step(delay)}] \
                    [expr {$step(edge) - $step(delay)}] $held $vmax]
    }
    recovery [expr {$t - $top}] $vmax $ring2 $v2 $tau2
}

# x seconds after the extreme of an edge
proc recovery {x extreme rebound settled tau} {
    global step pi
    if {$rebound ne ""} {
        if {$x <= $step(ring)} {
            return [expr {$extreme + ($rebound - $extreme)
                          * (1.0 - cos($pi * $x / $step(ring))) / 2.0}]
        }
        set x [expr {$x - $step(ring)}]
        set extreme $rebound
    }
    expr {$settled + ($extreme - $settled) * exp(-$x / $tau)}
}

proc write_step {name p {swapped 0} {mirrored 0}} {
    set times [step_grid]
    set vout {}
    set iload {}
    foreach t $times {
        set v [step_voltage $t $p]
        if {$mirrored} {
            set v [expr {2.4 - $v}]
        }
        lappend vout $v
        lappend iload [step_current $t $swapped]
    }
    write_wrdata $name {time vout iload} [list $times $vout $iload]
}

# Entry into a band of 1% of final, in us after start, of the exponential
# tail that leaves the level from at t0 and decays with tau toward settled.
proc tail_entry_us {start t0 from settled tau final} {
    set band [expr {0.01 * $final}]
    if {abs($from - $final) <= $band} {
        error "a tail from $from starts inside the band around $final"
    }
    set edge [expr {$from > $final ? $final + $band : $final - $band}]
    set entry [expr {$t0 + $tau * log(($from - $settled) / ($edge - $settled))}]
    expr {($entry - $start) * 1e6}
}

# Closed-form figures, with each edge starting at 1% of the 100 ns ramp.
# Every piece of vout is monotonic and the extremes and rebounds fall on
# samples of the grid, so the lowest and highest level after an edge is one
# of the ends of its pieces.
proc step_answer {case p} {
    global step
    set p [dict merge {ring1 {} ring2 {}} $p]
    dict with p {}
    set times [step_grid]
    set rise_start [expr {$step(rise) + 0.01 * $step(edge)}]
    set fall_start [expr {$step(fall) + 0.01 * $step(edge)}]
    set bottom [expr {$step(rise) + $step(edge)}]
    set top [expr {$step(fall) + $step(edge)}]

    # droop and overshoot of each edge
    set before_fall [step_voltage $fall_start $p]
    set held [step_voltage [expr {$step(fall) + $step(delay)}] $p]
    set after_rise [list $v0 $vmin $before_fall {*}$ring1]
    set after_fall [list $before_fall $held $vmax {*}$ring2 \
                        [step_voltage $step(end) $p]]
    set figures [dict create \
        droop_rise_mv     [expr {($v0 - [tcl::mathfunc::min {*}$after_rise]) * 1e3}] \
        droop_fall_mv     [expr {($before_fall - [tcl::mathfunc::min {*}$after_fall]) * 1e3}] \
        overshoot_rise_mv [expr {([tcl::mathfunc::max {*}$after_rise] - $v0) * 1e3}] \
        overshoot_fall_mv [expr {([tcl::mathfunc::max {*}$after_fall] - $before_fall) * 1e3}]]
    foreach name {droop overshoot} {
        dict set figures ${name}_mv [expr {max([dict get $figures ${name}_rise_mv],
                                                [dict get $figures ${name}_fall_mv])}]
    }

    # Settling is measured into a band around the last sample before the next
    # edge, or of the record, and the last entry is on the exponential tail.
    foreach t $times {
        if {$t < $fall_start} {
            set last $t
        }
    }
    set rise_tail [expr {$ring1 eq "" ? $bottom : $bottom + $step(ring)}]
    set fall_tail [expr {$ring2 eq "" ? $top : $top + $step(ring)}]
    set rise_from [expr {$ring1 eq "" ? $vmin : $ring1}]
    set fall_from [expr {$ring2 eq "" ? $vmax : $ring2}]
    set rise [tail_entry_us $rise_start $rise_tail $rise_from $v1 $tau1 \
                  [step_voltage $last $p]]
    set fall [tail_entry_us $fall_start $fall_tail $fall_from $v2 $tau2 \
                  [step_voltage [lindex $times end] $p]]
    dict set figures settle_rise_us $rise
    dict set figures settle_fall_us $fall
    dict set figures settle_us [expr {max($rise, $fall)}]

    foreach name {droop_mv overshoot_mv droop_rise_mv droop_fall_mv
                  overshoot_rise_mv overshoot_fall_mv
                  settle_rise_us settle_fall_us settle_us} {
        answer $case $name [dict get $figures $name]
    }
    return $figures
}

# Figures of the post script given two runs of one step: the worse of each,
# and the larger change of droop or overshoot between them.
proc pair_answer {case first second} {
    foreach name {droop_mv overshoot_mv settle_us} {
        answer $case $name [expr {max([dict get $first $name], [dict get $second $name])}]
    }
    set change 0.0
    foreach name {droop_mv overshoot_mv} {
        set change [expr {max($change,
                              abs([dict get $first $name] - [dict get $second $name]))}]
    }
    answer $case step_change_mv $change
}

# the falling edge settles last
set fast_rise {v0 1.2 v1 1.198 v2 1.2 vmin 1.115 vmax 1.26 tau1 250e-9 tau2 400e-9}
write_step load_step.txt $fast_rise
set fast_figures [step_answer load_step $fast_rise]

# the rising edge settles last
set slow_rise {v0 1.2 v1 1.197 v2 1.2 vmin 1.08 vmax 1.24 tau1 700e-9 tau2 150e-9}
write_step load_step_slow_rise.txt $slow_rise
step_answer load_step_slow_rise $slow_rise

# The fast-rise step as a finer time step might find it, with a droop 2 mV
# deeper and an overshoot 0.5 mV lower, so that each run has one worse figure.
set deeper [dict replace $fast_rise vmin 1.113 vmax 1.2595]
write_step load_step_deeper.txt $deeper
pair_answer load_step_deeper_pair $fast_figures [step_answer load_step_deeper $deeper]

# The release overshoots 42 mV and rings 33 mV below its level, past the
# 25 mV droop and 15 mV rebound of the rise. Both worst figures come from it.
set release_ring {
    v0 1.2 v1 1.198 v2 1.2 vmin 1.175 vmax 1.24 ring1 1.215 ring2 1.165
    tau1 250e-9 tau2 300e-9
}
write_step load_step_release_ring.txt $release_ring
step_answer load_step_release_ring $release_ring

# The rise droops 60 mV and rings 35 mV above its level, past the 27 mV
# overshoot and 13 mV rebound of the release. Both worst figures come from it.
set rise_ring {
    v0 1.2 v1 1.198 v2 1.2 vmin 1.14 vmax 1.225 ring1 1.235 ring2 1.185
    tau1 300e-9 tau2 200e-9
}
write_step load_step_rise_ring.txt $rise_ring
step_answer load_step_rise_ring $rise_ring

# inverted steps: the load edges swapped, or vout moving the wrong way
set swapped_edges {v0 1.2 v1 1.2 v2 1.198 vmin 1.26 vmax 1.115 tau1 400e-9 tau2 250e-9}
write_step load_step_swapped.txt $swapped_edges 1
write_step load_step_wrong_way.txt $fast_rise 0 1

# vout wrong at one edge only: up as the load rises, or down as it falls
write_step load_step_wrong_droop.txt \
    {v0 1.2 v1 1.2 v2 1.2 vmin 1.23 vmax 1.26 tau1 250e-9 tau2 400e-9}
write_step load_step_wrong_overshoot.txt \
    {v0 1.2 v1 1.198 v2 1.19 vmin 1.115 vmax 1.17 tau1 250e-9 tau2 400e-9}

# one edge only: the record ends before the load falls
set lines [write_step load_step_one_edge.txt $fast_rise]
set kept {}
foreach line $lines {
    if {[string is double -strict [lindex $line 0]] && [lindex $line 0] >= 4e-6} {
        break
    }
    lappend kept $line
}
write_lines load_step_one_edge.txt $kept

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

proc uniform_grid {end step_s} {
    set times {}
    set count [expr {round($end / $step_s)}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend times [expr {$k * $step_s}]
    }
    return $times
}

# input ramped from 0 in 10 us with EN high: exponential rise from 3 us
set ramp_start  3e-6
set ramp_final  1.2
set ramp_tau    1.5e-6
set times [uniform_grid 40e-6 50e-9]
set vout {}
foreach t $times {
    if {$t <= $ramp_start} {
        lappend vout 0.0
    } else {
        lappend vout [expr {$ramp_final * (1.0 - exp(-($t - $ramp_start) / $ramp_tau))}]
    }
}
write_wrdata startup_ramp.txt {time vout} [list $times $vout]
set final [lindex $vout end]
set entry [expr {$ramp_start + $ramp_tau * log($ramp_final / ($ramp_final - 0.98 * $final))}]
answer startup_ramp t0_us 0
answer startup_ramp settle_us [expr {$entry * 1e6}]

# EN rising at 25 us with VIN settled: overshoot to 1.27 V, entering from above
set enable_t0    25e-6
set enable_start 25.8e-6
set enable_peak  26.8e-6
set enable_top   1.27
set enable_final 1.2
set enable_tau   0.7e-6
set vout {}
foreach t $times {
    if {$t <= $enable_peak} {
        lappend vout [ramp $t $enable_start [expr {$enable_peak - $enable_start}] 0.0 $enable_top]
    } else {
        lappend vout [expr {$enable_final + ($enable_top - $enable_final)
                            * exp(-($t - $enable_peak) / $enable_tau)}]
    }
}
write_wrdata startup_enable.txt {time vout} [list $times $vout]
set final [lindex $vout end]
set entry [expr {$enable_peak + $enable_tau
                 * log(($enable_top - $enable_final) / (0.02 * $final + $final - $enable_final))}]
answer startup_enable t0_us 25
answer startup_enable settle_us [expr {($entry - $enable_t0) * 1e6}]

# start-up that never regulates
set vout {}
foreach t $times {
    lappend vout [expr {$t <= $ramp_start ? 0.0
                        : 0.95 * (1.0 - exp(-($t - $ramp_start) / $ramp_tau))}]
}
write_wrdata startup_low.txt {time vout} [list $times $vout]

# disabled output and grounded reference: a bump A x exp(1 - x), peak A at 3 us
proc write_bump {name peak} {
    set times [uniform_grid 10e-6 50e-9]
    set vout {}
    foreach t $times {
        set x [expr {($t - 2e-6) / 1e-6}]
        lappend vout [expr {$x <= 0 ? 0.0 : $peak * $x * exp(1.0 - $x)}]
    }
    write_wrdata $name {time vout} [list $times $vout]
}
write_bump startup_disabled.txt 23e-3
answer startup_disabled peak_mv 23
write_bump startup_disabled_high.txt 37e-3
answer startup_disabled_high peak_mv 37
write_bump startup_vref_zero.txt 41e-3
answer startup_vref_zero peak_mv 41

# ------------------------------------------------------------------------------
# Bias start
# ------------------------------------------------------------------------------

# exponential start from td, timed from the end of a 10 us ramp
proc write_bias_exponential {name td tau {end 60e-6} {step_s 50e-9}} {
    set final_current 20e-6
    set times [uniform_grid $end $step_s]
    set ibias {}
    foreach t $times {
        lappend ibias [expr {$t <= $td ? 0.0
                             : $final_current * (1.0 - exp(-($t - $td) / $tau))}]
    }
    write_wrdata $name {time ibias} [list $times $ibias]
    set final [lindex $ibias end]
    return [expr {$td + $tau * log($final_current / ($final_current - 0.9 * $final))}]
}

set entry [write_bias_exponential bias_10us.txt 4e-6 3e-6]
answer bias_10us tend_us 10
answer bias_10us start_us [expr {$entry * 1e6 - 10}]

set entry [write_bias_exponential bias_slow.txt 6e-6 4e-6]
answer bias_slow tend_us 10
answer bias_slow start_us [expr {$entry * 1e6 - 10}]

# 1 ms ramp: settled long before the ramp ends
write_bias_exponential bias_1ms.txt 300e-6 5e-6 1100e-6 500e-9
answer bias_1ms tend_us 1000
answer bias_1ms start_us 0

# plateau exactly on the band edge (18 uA of 20 uA) from 12 us to 15 us
set times [uniform_grid 30e-6 50e-9]
set ibias {}
foreach t $times {
    if {$t <= 12e-6} {
        lappend ibias [ramp $t 5e-6 7e-6 0.0 18e-6]
    } else {
        lappend ibias [ramp $t 15e-6 1e-6 18e-6 20e-6]
    }
}
write_wrdata bias_plateau.txt {time ibias} [list $times $ibias]
answer bias_plateau tend_us 10
answer bias_plateau start_us 2

# a reference that never starts
set times [uniform_grid 30e-6 1e-6]
set ibias [lrepeat [llength $times] 0.0]
write_wrdata bias_dead.txt {time ibias} [list $times $ibias]

# ------------------------------------------------------------------------------
# Small-step ringing
# ------------------------------------------------------------------------------
# A node steps at 0.2 us as a second-order system of natural frequency fn and
# damping zeta; its first overshoot is exp(-pi zeta / sqrt(1 - zeta^2)) of
# the change. The record runs 2 us past the step, long enough for the ringing
# to die out before the last tenth over which the end level is read.

proc second_order {t start from change fn zeta} {
    global pi
    if {$t <= $start} {
        return $from
    }
    set wn [expr {2.0 * $pi * $fn}]
    set x [expr {$t - $start}]
    if {$zeta >= 1.0} {
        return [expr {$from + $change * (1.0 - (1.0 + $wn * $x) * exp(-$wn * $x))}]
    }
    set wd [expr {$wn * sqrt(1.0 - $zeta * $zeta)}]
    set decay [expr {exp(-$zeta * $wn * $x)}]
    set shape [expr {cos($wd * $x) + $zeta / sqrt(1.0 - $zeta * $zeta) * sin($wd * $x)}]
    return [expr {$from + $change * (1.0 - $decay * $shape)}]
}

proc write_ringing {name from change fn zeta} {
    set times [uniform_grid 2.2e-6 1e-9]
    set vnode {}
    foreach t $times {
        lappend vnode [second_order $t 0.2e-6 $from $change $fn $zeta]
    }
    write_wrdata $name {time vnode} [list $times $vnode]
}

proc ringing_answer {zeta} {
    global pi
    if {$zeta >= 1.0} {
        return 0.0
    }
    return [expr {100.0 * exp(-$pi * $zeta / sqrt(1.0 - $zeta * $zeta))}]
}

# first peak of the step response, pi / wd after the step
proc peak_answer_ns {fn zeta} {
    expr {1e9 / (2.0 * $fn * sqrt(1.0 - $zeta * $zeta))}
}

# rising by 50 mV, zeta 0.4, and falling by 30 mV, zeta 0.25
write_ringing step_rise.txt 0.9 0.05 20e6 0.4
answer step_rise overshoot_pct [ringing_answer 0.4]
answer step_rise peak_ns [peak_answer_ns 20e6 0.4]
write_ringing step_fall.txt 1.1 -0.03 8e6 0.25
answer step_fall overshoot_pct [ringing_answer 0.25]
answer step_fall peak_ns [peak_answer_ns 8e6 0.25]

# critically damped: no overshoot
write_ringing step_damped.txt 0.5 0.02 20e6 1.0
answer step_damped overshoot_pct 0.0

# a node still creeping up at the end of its record, time constant 1 us
set times [uniform_grid 2.2e-6 1e-9]
set vnode {}
foreach t $times {
    set x [expr {$t - 0.2e-6}]
    lappend vnode [expr {$x <= 0 ? 0.6 : 0.6 + 0.04 * (1.0 - exp(-$x / 1e-6))}]
}
write_wrdata step_creeping.txt {time vnode} [list $times $vnode]

# a node that rings but comes back to where it started
set times [uniform_grid 2.2e-6 1e-9]
set vnode {}
foreach t $times {
    set rise [second_order $t 0.2e-6 0.0 0.05 20e6 0.3]
    set back [second_order $t 0.4e-6 0.0 0.05 20e6 0.3]
    lappend vnode [expr {0.7 + $rise - $back}]
}
write_wrdata step_returning.txt {time vnode} [list $times $vnode]

# A regulated node knocked off its level and brought back, in the shape of a
# second-order impulse response: its rebound past the level is the same
# fraction exp(-pi zeta / sqrt(1 - zeta^2)) of its first peak, which it
# reaches pi / wd later.
proc rebound_shape {fn zeta} {
    global pi
    set wn [expr {2.0 * $pi * $fn}]
    set sigma [expr {$zeta * $wn}]
    set wd [expr {$wn * sqrt(1.0 - $zeta * $zeta)}]
    set first [expr {atan($wd / $sigma) / $wd}]
    return [list $sigma $wd $first [expr {$first + $pi / $wd}]]
}

proc write_rebound {name level peak fn zeta} {
    lassign [rebound_shape $fn $zeta] sigma wd first
    set scale [expr {$peak / (exp(-$sigma * $first) * sin($wd * $first))}]
    set times [uniform_grid 2.2e-6 1e-9]
    set vout {}
    foreach t $times {
        set x [expr {$t - 0.2e-6}]
        lappend vout [expr {$x <= 0 ? $level
                            : $level + $scale * exp(-$sigma * $x) * sin($wd * $x)}]
    }
    write_wrdata $name {time vout} [list $times $vout]
}

# a 40 mV droop at zeta 0.3, and a 25 mV rise at zeta 0.5
foreach {case peak fn zeta} {
    droop -0.04  10e6 0.3
    lift   0.025 15e6 0.5
} {
    write_rebound step_$case.txt 1.2 $peak $fn $zeta
    lassign [rebound_shape $fn $zeta] sigma wd first second
    answer step_$case overshoot_pct [ringing_answer $zeta]
    answer step_$case peak_ns [expr {$first * 1e9}]
    answer step_$case rebound_ns [expr {$second * 1e9}]
}

# knocked down 30 mV and brought back with no rebound, x exp(1 - x) with
# its peak 40 ns after the step
set times [uniform_grid 2.2e-6 1e-9]
set vout {}
foreach t $times {
    set x [expr {($t - 0.2e-6) / 40e-9}]
    lappend vout [expr {$x <= 0 ? 1.2 : 1.2 - 0.03 * $x * exp(1.0 - $x)}]
}
write_wrdata step_recovering.txt {time vout} [list $times $vout]
answer step_recovering peak_ns 40

# a node that never moves
write_wrdata step_quiet.txt {time vout} [list $times [lrepeat [llength $times] 1.2]]

# ------------------------------------------------------------------------------
# Broken files
# ------------------------------------------------------------------------------

proc read_lines {name} {
    global folder
    set channel [open [file join $folder $name] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

# a non-numeric token in a loop file
set lines [read_lines loop_two_pole.txt]
set row [lindex $lines 60]
lset lines 60 [regsub {^(\s*\S+\s+\S+\s+)\S+} $row {\1-nan}]
write_lines loop_garbled.txt $lines

# a short row in a load-step file
set lines [read_lines load_step.txt]
lset lines 500 [regsub {\s*\S+\s*$} [lindex $lines 500] " "]
write_lines load_step_short_row.txt $lines

# a misspelt number in a start-up file
set lines [read_lines startup_ramp.txt]
lset lines 300 [string map {e-0 E-O} [lindex $lines 300]]
write_lines startup_garbled.txt $lines

# a truncated number in a ringing file
set lines [read_lines step_rise.txt]
lset lines 1500 [regsub {\s*\S+\s*$} [lindex $lines 1500] " 9.1e"]
write_lines step_garbled.txt $lines

# reader cases
write_lines empty.txt {}
write_lines no_header.txt [lrange [read_lines bias_10us.txt] 1 100]
set lines [lrange [read_lines bias_10us.txt] 0 100]
set swap [lindex $lines 40]
lset lines 40 [lindex $lines 41]
lset lines 41 $swap
write_lines not_increasing.txt $lines

# ------------------------------------------------------------------------------
# Answers
# ------------------------------------------------------------------------------

set lines {}
foreach entry $answers {
    lassign $entry case figure value
    lappend lines [format "%-24s %-18s %.12g" $case $figure $value]
}
write_lines answers.txt $lines
