# Release bench of sro_core

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval release {
    # Run lengths in RF periods, and time points per period. The growth run only
    # has to place the largest peak, so it takes a third of the release run's points.
    variable grow_periods 140
    variable grow_points 10
    variable release_periods 100
    variable release_points 30
    variable window_periods 5

    # The kick only has to break the symmetry, so it stays far under the dead level.
    variable kick 0.02

    # release level and the checks of the largest amplitude, in V and percent
    variable level 1e-3
    variable dead_level 0.1
    variable limit_pct 3.0

    # Give this time when the block never shows a release from its largest amplitude.
    variable no_release_ns 1000
}

# Return the runs' times in seconds, counted in RF periods of one frequency
proc release::timing {frequency} {
    variable grow_periods
    variable grow_points
    variable release_periods
    variable release_points
    kit::number "frequency" $frequency 1e6 1e11
    set period [expr {1.0 / $frequency}]
    return [dict create period $period edge [expr {$period / 25}] \
        grow_step [expr {$period / $grow_points}] grow_stop [expr {$grow_periods * $period}] \
        step [expr {$period / $release_points}] release [expr {$release_periods * $period}]]
}

# Return the deck's lines and the runs' times at one point
#
# QUENCH and REGEN stay high with TRIM at 15, the largest current the block can
# carry. The first run finds when the envelope is largest, and the second
# repeats it with both falling together at that time.
proc release::deck {point predicted} {
    variable kick
    set vdd [dict get $point vdd]
    set tank [dict get $predicted tank]
    set code [dict get $predicted point sa_code]
    set timing [timing [dict get $predicted point f_sa]]
    dict with timing {}

    # Size the kick for a differential step of about $kick V across the tank capacitance.
    set ramp [expr {$period / 50}]
    set width [expr {$period / 4}]
    set current [expr {$kick * [dict get $tank c] / ($width + $ramp)}]
    set pulse [format "pwl(0 0 %.6e %.6e %.6e %.6e %.6e 0)" $ramp $current [expr {$ramp + $width}] $current [expr {2 * $ramp + $width}]]

    # Hold the edge past the end of the first run
    set late [expr {2 * $grow_stop}]
    set held [format "pwl(0 %s %.6e %s %.6e 0)" $vdd $late $vdd [expr {$late + $edge}]]
    set levels [dict create quench 1 regen 1 pd 0 code $code trim 15]
    set lines [list [bench::dut] {*}[bench::inductor $tank] \
        {*}[bench::inputs $vdd $levels [dict create quench $held regen $held]] \
        "Ikick tankp tankn $pulse" \
        ".control" "set wr_singlescale" "set wr_vecnames" "set noaskquit" "save v(tankp) v(tankn)"]

    # Run the growth and find its largest peak. The fall time starts at the end
    # of the run, so that it holds a value even if the measure finds nothing.
    lappend lines [format "tran %.6e %.6e 0 %.6e" $grow_step $grow_stop $grow_step] \
        "let vd = v(tankp) - v(tankn)" "wrdata grow.txt vd" \
        "let envelope = abs(vd)" [format "let fall = %.6e" $grow_stop] \
        [format "meas tran fall max_at envelope from=0 to=%.6e" $grow_stop] \
        [format "let fall_end = fall + %.6e" $edge] [format "let stop = fall + %.6e" $release]

    # Move both edges to the largest peak and run again through the release
    foreach source {vquench vregen} {
        lappend lines "alter @$source\[pwl\] = \[ 0 $vdd \$&fall $vdd \$&fall_end 0 \]"
    }
    lappend lines "save v(quench)" \
        [format "tran %.6e \$&stop 0 %.6e" $step $step] \
        "let vd = v(tankp) - v(tankn)" "wrdata release.txt vd v(quench)" "quit" ".endc"
    return [list $lines $timing]
}

# Return the peaks of |v| as {time peak} pairs, each refined by a parabola through its neighbours
proc release::peaks {times values} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "the waveform holds $count times and [llength $values] values"
    }
    if {$count < 3} {
        error "the waveform holds $count samples, too few to find a peak"
    }

    # Check the samples
    set previous -Inf
    foreach time $times value $values {
        kit::number "waveform time" $time -1 1
        kit::number "waveform value" $value -1e3 1e3
        if {$time <= $previous} {
            error "the waveform's time $time does not follow $previous"
        }
        set previous $time
    }

    # Take every local maximum of |v| inside the run
    set found {}
    for {set index 1} {$index < $count - 1} {incr index} {
        set a0 [expr {abs([lindex $values $index-1])}]
        set a1 [expr {abs([lindex $values $index])}]
        set a2 [expr {abs([lindex $values $index+1])}]
        if {!($a1 > $a0 && $a1 >= $a2)} {
            continue
        }
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        set t2 [lindex $times $index+1]
        set before [expr {$t1 - $t0}]
        set after [expr {$t2 - $t1}]
        set rising [expr {($a1 - $a0) / $before}]
        set falling [expr {($a2 - $a1) / $after}]
        set curvature [expr {($falling - $rising) / ($before + $after)}]
        set time $t1
        set peak $a1
        if {$curvature < 0} {
            set slope [expr {($rising * $after + $falling * $before) / ($before + $after)}]
            set shift [expr {max(-$before, min($after, -$slope / (2 * $curvature)))}]
            set time [expr {$t1 + $shift}]
            set peak [expr {$a1 + $slope * $shift + $curvature * $shift ** 2}]
        }
        lappend found [list $time $peak]
    }
    return $found
}

# Return the last time the envelope of |v| falls through a level, or "" while it still exceeds it at the end
#
# The envelope between two peaks is taken as exponential, so the crossing is
# interpolated in the logarithm of the peaks.
proc release::last_crossing {times values level} {
    kit::number "level" $level 1e-12 1e3
    set peaks [peaks $times $values]
    if {abs([lindex $values end]) > $level} {
        return ""
    }

    # Find the last peak above the level, which must have a lower peak after it
    for {set index [llength $peaks]} {$index > 0} {incr index -1} {
        lassign [lindex $peaks $index-1] time peak
        if {$peak > $level} {
            break
        }
    }
    if {$index == 0} {
        error "the envelope never exceeds $level"
    }
    if {$index == [llength $peaks]} {
        return ""
    }
    lassign [lindex $peaks $index] next lower
    return [expr {$time + ($next - $time) * log($peak / $level) / log($peak / $lower)}]
}

# Return the time at which a waveform last falls through a level, interpolated
proc release::falling_edge {times values level} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} {
        error "the QUENCH waveform holds [llength $times] times and [llength $values] values"
    }
    for {set index [expr {$count - 1}]} {$index > 0} {incr index -1} {
        set before [lindex $values $index-1]
        set after [lindex $values $index]
        if {$before > $level && $after <= $level} {
            set t0 [lindex $times $index-1]
            return [expr {$t0 + ([lindex $times $index] - $t0) * ($before - $level) / ($before - $after)}]
        }
    }
    error "QUENCH never falls through $level V"
}

# Return the greatest of all peaks, and the greatest, least and last of those within a time span
proc release::span {peaks from to} {
    set found [dict create greatest 0.0 high 0.0 low Inf last 0.0]
    foreach pair $peaks {
        lassign $pair time peak
        dict set found greatest [expr {max([dict get $found greatest], $peak)}]
        if {$time >= $from && $time < $to} {
            dict set found high [expr {max([dict get $found high], $peak)}]
            dict set found low [expr {min([dict get $found low], $peak)}]
            dict set found last $peak
        }
    }
    return $found
}

# Return how far in percent a peak lies below the largest, 100 when there is none
proc release::below {peak largest} {
    if {$largest <= 0 || $peak == Inf} {
        return 100.0
    }
    return [expr {100 * (1 - $peak / $largest)}]
}

# Return the figures of the two runs
#
# The growth run gives the largest amplitude and whether the envelope still grew
# over its last periods. The release run gives the amplitude just before the
# fall and the release time from QUENCH's 50 % point.
proc release::judge {grow release vdd timing} {
    variable level
    variable window_periods
    variable limit_pct
    variable dead_level
    variable no_release_ns
    set window [expr {$window_periods * [dict get $timing period]}]

    # growth over the last periods of the first run
    set times [dict get $grow scale]
    set early [span [peaks $times [dict get $grow vd]] -Inf [expr {[lindex $times end] - $window}]]
    set largest [dict get $early greatest]
    set growth_pct [below [dict get $early high] $largest]

    # amplitude over the last periods before the fall
    set times [dict get $release scale]
    set values [dict get $release vd]
    set half [falling_edge $times [dict get $release v(quench)] [expr {$vdd / 2.0}]]
    set fall [span [peaks $times $values] [expr {$half - $window}] $half]
    set droop_pct [below [dict get $fall low] $largest]
    set figures [dict create peak_mv [expr {[dict get $fall last] * 1e3}] growth_pct $growth_pct droop_pct $droop_pct]

    # Give the stated failing time for a tank that never oscillated or had not reached its limit.
    if {$largest < $dead_level || $growth_pct > $limit_pct || $droop_pct > $limit_pct} {
        return [dict set figures t_1mv_ns $no_release_ns]
    }

    # Take the end of the run while the envelope still exceeds the level there.
    set crossing [last_crossing $times $values $level]
    if {$crossing eq ""} {
        set crossing [lindex $times end]
    }
    return [dict set figures t_1mv_ns [expr {($crossing - $half) * 1e9}]]
}

# Run the bench at signoff's point and print its figures
proc release::main {} {
    set point [bench::point]
    set predicted [bench::predicted [dict get $point corner] [dict get $point temp]]
    lassign [deck $point $predicted] lines timing
    set folder [dict get $point dir]
    file delete [file join $folder grow.txt] [file join $folder release.txt]
    bench::run $point release $lines
    set grow [kit::read_data [file join $folder grow.txt] {vd}]
    set release [kit::read_data [file join $folder release.txt] {vd v(quench)}]
    set figures [judge $grow $release [dict get $point vdd] $timing]
    foreach name {t_1mv_ns peak_mv growth_pct droop_pct} {
        bench::figure $name [format %.2f [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main release::main
}
