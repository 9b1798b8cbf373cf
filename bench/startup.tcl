# Startup bench of sro_core

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval startup {
    # run lengths in RF periods
    variable periods 1000
    variable points_per_period 2
    variable settled_periods 50
    variable edge_periods 0.1

    variable ramp 100e-9
    variable tolerance 0.01

    # A settled current further than this from the conducting state has not started (review case R1).
    variable started_tolerance 0.05

    # In the conducting state the SA leg carries at least this share of the op's VDD current.
    variable sa_share 0.5

    # loaded Q that the bench resistor across the tank pins leaves
    variable damping_q 2

    # time printed for a run that is not ready by its end or never reaches the conducting state
    variable not_ready 1e-3

    variable runs {pd vdd}
}

# Return the run's times in seconds, counted in RF periods of one frequency
proc startup::timing {frequency} {
    variable periods
    variable points_per_period
    variable edge_periods
    kit::number "frequency" $frequency 1e6 1e11
    set period [expr {1.0 / $frequency}]
    return [dict create period $period count $periods step [expr {$period / $points_per_period}] \
        edge [expr {$edge_periods * $period}] stop [expr {$periods * $period}]]
}

# Return the deck's lines and the run's times at one point
#
# The op with PD low is the conducting state that both runs must reach, and a
# second op with QUENCH low takes the SA leg out of it. The PD run starts powered
# down and drops PD at time 0. The VDD run then ramps the supply from 0 with PD
# low. Probes are saved beside the VDD current.
proc startup::deck {point predicted {probes {}}} {
    variable ramp
    variable damping_q
    set vdd [dict get $point vdd]
    set tank [dict get $predicted tank]
    set code [dict get $predicted point sa_code]
    set timing [timing [dict get $predicted point f_sa]]
    dict with timing {}

    set omega [expr {2 * acos(-1) * [dict get $tank f0]}]
    set damping [expr {$damping_q * $omega * [dict get $tank l]}]

    # Drive the high inputs from the supply's own waveform, as the logic that feeds them would be.
    set high [format "dc %s pwl(0 %s %.10g %s)" $vdd $vdd $stop $vdd]
    set waveforms [dict create vdd $high quench $high pd [format "dc 0 pwl(0 %s %.6e 0)" $vdd $edge]]
    set rising {vdd vquench}
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        if {($code >> $bit) & 1} {
            dict set waveforms code$bit $high
            lappend rising vcode$bit
        }
    }
    set levels [dict create quench 1 regen 0 pd 0 code $code trim 0]

    set vectors [concat i(vdd) $probes]
    set run [format "tran %.10g %.10g 0 %.10g" $step $stop $step]
    set lines [list [bench::dut] {*}[bench::inductor $tank] \
        [format "Rdamp tankp tankn %.6g" $damping] \
        {*}[bench::inputs $vdd $levels $waveforms]]

    # Seed the op toward the conducting state. The nodeset cannot force it, so startup::conducting judges the result.
    lappend lines [format ".nodeset v(xdut.gate)=%.6g" [expr {$vdd / 2}]]

    # Integrate with Gear, because trapezoidal steps this long leave capacitor currents ringing from step to step.
    lappend lines ".option method=gear"

    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set noaskquit" "save $vectors" \
        "op" "wrdata startup_op.txt $vectors" "destroy all" \
        "alter vquench dc = 0" "op" "wrdata startup_held.txt $vectors" "destroy all" "alter vquench dc = $vdd" \
        $run "wrdata startup_pd.txt $vectors" "destroy all"
    foreach source $rising {
        lappend lines [format "alter @%s\[pwl\] = \[ 0 0 %.6e %s \]" $source $ramp $vdd]
    }
    lappend lines [format "alter @vpd\[pwl\] = \[ 0 0 %.6e 0 \]" $edge] \
        $run "wrdata startup_vdd.txt $vectors" "quit" ".endc"
    return [list $lines $timing]
}

# Return one average per whole window of a piecewise-linear trace
#
# Window k spans start + k period to start + (k + 1) period. Each average is the
# integral of the trace over its window, divided by the period, on whatever time
# grid the trace has.
proc startup::averages {times values start period count} {
    set size [llength $times]
    if {$size != [llength $values]} {
        error "the trace holds $size times and [llength $values] values"
    }
    if {$size < 2} {
        error "the trace holds $size samples, too few to average"
    }
    kit::number "window start" $start -1 1
    kit::number "window period" $period 1e-15 1
    if {![string is integer -strict $count] || $count < 1} {
        error "the window count '$count' is not a whole number of at least 1"
    }

    # Integrate the trace up to each sample
    set previous -Inf
    set integral 0.0
    set integrals {}
    foreach time $times value $values {
        kit::number "trace time" $time -1 1
        kit::number "trace value" $value -1e6 1e6
        if {$time < $previous} {
            error "the trace time $time comes after $previous"
        }
        if {$previous != -Inf} {
            set integral [expr {$integral + ($time - $previous) * ($value + $last) / 2}]
        }
        lappend integrals $integral
        set previous $time
        set last $value
    }
    set stop [expr {$start + $count * $period}]
    set first [lindex $times 0]
    set end [lindex $times end]
    set slack [expr {1e-6 * $period}]
    if {$first > $start + $slack || $end < $stop - $slack} {
        error "the trace spans $first to $end s, not the windows from $start to $stop s"
    }

    # Average each window from the integral at its edges
    set edges {}
    for {set k 0} {$k <= $count} {incr k} {
        set edge [expr {min(max($start + $k * $period, $first), $end)}]
        set index [lsearch -real -sorted -increasing -bisect $times $edge]
        set index [expr {min(max($index, 0), $size - 2)}]
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set at $v0
        if {$t1 > $t0} {
            set at [expr {$v0 + ([lindex $values $index+1] - $v0) * ($edge - $t0) / ($t1 - $t0)}]
        }
        lappend edges [expr {[lindex $integrals $index] + ($edge - $t0) * ($v0 + $at) / 2}]
    }
    set found {}
    for {set k 0} {$k < $count} {incr k} {
        lappend found [expr {([lindex $edges $k+1] - [lindex $edges $k]) / $period}]
    }
    return $found
}

# Return the time from the first window's start after which every window average stays within the tolerance of a final value
proc startup::ready {averages final period {tolerance ""}} {
    if {$tolerance eq ""} {
        set tolerance $startup::tolerance
    }
    if {![string is list $averages] || [llength $averages] == 0} {
        error "no window averages to judge"
    }
    kit::number "final value" $final -1e6 1e6
    if {$final == 0} {
        error "the final value is 0, so no tolerance can be taken from it"
    }
    kit::number "window period" $period 1e-15 1
    for {set k [expr {[llength $averages] - 1}]} {$k >= 0} {incr k -1} {
        set average [kit::number "window average" [lindex $averages $k] -1e6 1e6]
        if {abs($average - $final) > $tolerance * abs($final)} {
            return [expr {($k + 1) * $period}]
        }
    }
    return 0.0
}

# Return the mean of the last window averages
proc startup::settled {averages {count ""}} {
    if {$count eq ""} {
        set count $startup::settled_periods
    }
    if {![string is list $averages] || [llength $averages] < $count} {
        error "[llength $averages] window averages, fewer than the $count to settle over"
    }
    set sum 0.0
    foreach average [lrange $averages end-[expr {$count - 1}] end] {
        set sum [expr {$sum + [kit::number "window average" $average -1e6 1e6]}]
    }
    return [expr {$sum / $count}]
}

# Tell whether a settled current lies within the started tolerance of the conducting state
proc startup::started {settled final {tolerance ""}} {
    if {$tolerance eq ""} {
        set tolerance $startup::started_tolerance
    }
    kit::number "settled current" $settled -1 1
    kit::number "conducting current" $final -1 1
    return [expr {$final > 0 && abs($settled - $final) <= $tolerance * $final}]
}

# Tell whether an op current is the conducting state, from the share that the SA leg carries
#
# In the zero-current state of the reference the mirror gate sits near VSS, so
# QUENCH hardly changes the VDD current, and leakage alone is left.
proc startup::conducting {current held {share ""}} {
    if {$share eq ""} {
        set share $startup::sa_share
    }
    kit::number "op current" $current -1 1
    kit::number "op current with QUENCH low" $held -1 1
    return [expr {$current > 0 && $current - $held >= $share * $current}]
}

# Return the larger of two times
proc startup::larger {first second} {
    kit::number "first time" $first 0 1
    kit::number "second time" $second 0 1
    return [expr {max($first, $second)}]
}

# Run the deck at one point and return the op values and both runs' traces
proc startup::simulate {point {probes {}}} {
    variable runs
    set predicted [bench::predicted [dict get $point corner] [dict get $point temp]]
    lassign [deck $point $predicted $probes] lines timing
    set vectors [concat i(vdd) $probes]

    # Clear the old data files, so that a file that ngspice fails to write is never read from an earlier run
    set folder [dict get $point dir]
    foreach name [concat op held $runs] {
        file delete [file join $folder startup_$name.txt]
    }
    bench::run $point startup $lines

    set results [dict create timing $timing code [dict get $predicted point sa_code]]
    foreach name {op held} {
        set columns [kit::read_data [file join $folder startup_$name.txt] $vectors 1]
        foreach vector $vectors {
            dict set results $name $vector [lindex [dict get $columns $vector] 0]
        }
    }
    foreach name $runs {
        dict set results $name [kit::read_data [file join $folder startup_$name.txt] $vectors]
    }
    return $results
}

# Return the bench's figures from the op values and traces of simulate
proc startup::evaluate {results} {
    variable runs
    variable not_ready
    set timing [dict get $results timing]
    set period [dict get $timing period]
    set count [dict get $timing count]
    set stop [dict get $timing stop]

    set current [expr {-[dict get $results op i(vdd)]}]
    set held [expr {-[dict get $results held i(vdd)]}]
    set conducting [conducting $current $held]
    set figures [dict create i_op_ua [expr {$current * 1e6}] i_held_ua [expr {$held * 1e6}] conducting $conducting]

    foreach name $runs {
        set trace [dict get $results $name]
        set supply [lmap value [dict get $trace i(vdd)] {expr {-$value}}]
        set windows [averages [dict get $trace scale] $supply 0.0 $period $count]
        set settled [settled $windows]
        set started [started $settled $current]

        # Fail a run that ends outside the tolerance or away from the conducting state
        set time $not_ready
        if {$conducting && $started} {
            set time [ready $windows $current $period]
            if {$time > $stop - $period / 2} {
                set time $not_ready
            }
        }
        dict set times $name $time
        dict set figures i_${name}_ua [expr {$settled * 1e6}]
        dict set figures started_$name $started
        dict set figures t_${name}_us [expr {$time * 1e6}]
    }
    dict set figures t_ready_us [expr {[larger [dict get $times pd] [dict get $times vdd]] * 1e6}]
    return $figures
}

# Run the bench at signoff's point and print its figures
proc startup::main {} {
    set point [bench::point]
    set figures [evaluate [simulate $point]]
    foreach {name format} {t_ready_us %.4f t_pd_us %.4f t_vdd_us %.4f i_op_ua %.4f i_pd_ua %.4f i_vdd_ua %.4f \
            i_held_ua %.4f started_pd %d started_vdd %d conducting %d} {
        bench::figure $name [format $format [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main startup::main
}
