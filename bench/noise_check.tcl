# Noise-sizing check of sro_core

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval noise_check {
    # Record lengths in RF periods of f0, and the largest step. 8080 periods is just over 20 us,
    # which holds trnoise's sampling error near 6 %. trnoise draws a new record on every run,
    # and at 10 us (8.5 %) about one run in fifty would land outside 20 % by chance.
    variable lead_periods 200
    variable record_periods 8080
    variable points_per_period 20

    # Noise samples per RF period, for both transient sources. Every sample is a
    # breakpoint, after which ngspice takes a short backward-Euler step and climbs
    # back to the largest step, so the run holds about 30 points a period. Those
    # first-order steps add about 2 % to the decay rate of the tank at tt, 27 C,
    # so both variances read about 2 % low. Two samples a period would put half the
    # sample rate on f0, where the sampled noise drives only one phase of the tank
    # and the record holds half as many independent samples.
    variable samples_per_period 3

    # .noise sweep points per decade, about ten over the resonance's half-power width
    variable sweep_per_decade 2000

    # Each transient variance must lie within this fraction of the .noise integral.
    variable tolerance 0.2

    # The kept TRIM leaves the tank barely damped (alpha near 9e5 /s at tt, 27 C),
    # so 10 us would hold only about nine decay times and a sampling error near 34 %.
    # Five codes below it the tank decays about 16 times faster.
    variable trim_below 5

    # A record whose expected sampling error exceeds this, or whose lead-in holds
    # fewer decay times, cannot judge the 20 % tolerance, so both sources fail.
    variable error_limit 0.1
    variable lead_decays 3

    variable sources {trnoise trrandom}
}

# Sizing

# Return the TRIM code of the check, a number of codes below the kept one and never under 0
proc noise_check::trim_code {kept} {
    variable trim_below
    if {![string is integer -strict $kept] || $kept < 0 || $kept > 15} {
        error "the kept TRIM '$kept' is not a whole number from 0 to 15"
    }
    return [expr {max(0, $kept - $trim_below)}]
}

# Return a source's density at a frequency relative to its density near DC
#
# A trrandom sample is held for the whole step, which shapes the density by
# sinc^2. trnoise joins its samples with straight lines, a triangle of twice
# the step, which shapes it by sinc^4.
proc noise_check::shape {kind frequency step} {
    kit::number "frequency" $frequency 0 1e12
    kit::number "sample step" $step 1e-15 1
    set x [expr {acos(-1) * $frequency * $step}]
    set sinc [expr {$x == 0 ? 1.0 : sin($x) / $x}]
    switch -- $kind {
        trrandom {
            return [expr {$sinc ** 2}]
        }
        trnoise {
            return [expr {$sinc ** 4}]
        }
        default {
            error "unknown noise source '$kind', not trnoise or trrandom"
        }
    }
}

# Return the rms of a source's samples that gives a one-sided density at a frequency
#
# Samples of rms sigma every step h have a one-sided density of 2 sigma^2 h
# near DC, times the source's shape at the frequency.
proc noise_check::source_rms {kind density frequency step} {
    kit::number "noise density" $density 0 1
    set shape [shape $kind $frequency $step]
    if {$shape < 1e-3} {
        error "the $kind source puts almost no density at $frequency Hz with samples every $step s"
    }
    return [expr {sqrt($density / (2 * $step * $shape))}]
}

# Measurement

# Return the time averages of a trace and of its squared deviation from a time on, and the span they cover
#
# Both take the trapezoid rule over the samples at or after the start. Straight
# lines between samples would cut the mean square of a sinusoid by about
# (w dt)^2/6, 0.4 % at 40 samples a period, while the trapezoid of its squares
# has no such bias.
proc noise_check::variance {times values from} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "the trace holds $count times and [llength $values] values"
    }
    set start ""
    set previous -Inf
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $times $index]
        kit::number "trace time" $time -1 1
        kit::number "trace value" [lindex $values $index] -1e3 1e3
        if {$time <= $previous} {
            error "the trace's time $time does not follow $previous"
        }
        set previous $time
        if {$start eq "" && $time >= $from} {
            set start $index
        }
    }
    if {$start eq "" || $count - $start < 2} {
        error "the trace holds fewer than 2 samples from $from s on"
    }
    set times [lrange $times $start end]
    set values [lrange $values $start end]
    set span [expr {[lindex $times end] - [lindex $times 0]}]

    # Take the mean, then the spread about it
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + ($t1 - $t0) * ($v0 + $v1) / 2.0}]
    }
    set mean [expr {double($sum) / $span}]
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + ($t1 - $t0) * (($v0 - $mean) ** 2 + ($v1 - $mean) ** 2) / 2.0}]
    }
    return [dict create mean $mean variance [expr {double($sum) / $span}] span $span samples [llength $times]]
}

# Return the integral of a squared density over a sweep, its peak and the decay rate that the peak's width gives
#
# The sweep must reach both ends of the band. For a single resonance the
# integral is the peak times alpha/2, which gives alpha.
proc noise_check::integral {frequencies densities low high} {
    set count [llength $frequencies]
    if {$count != [llength $densities]} {
        error "the sweep holds $count frequencies and [llength $densities] densities"
    }
    if {$count < 3} {
        error "the sweep holds $count points, too few to integrate"
    }
    set previous -Inf
    foreach frequency $frequencies density $densities {
        kit::number "sweep frequency" $frequency 0 1e12
        kit::number "sweep density" $density 0 1
        if {$frequency <= $previous} {
            error "the sweep's frequency $frequency does not follow $previous"
        }
        set previous $frequency
    }
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$first > $low * (1 + 1e-6) || $last < $high * (1 - 1e-6)} {
        error "the sweep covers $first to $last Hz, not the band $low to $high Hz"
    }

    set sum 0.0
    set peak 0.0
    set at $first
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] d1 [lrange $densities 0 end-1] d2 [lrange $densities 1 end] {
        set sum [expr {$sum + ($f2 - $f1) * ($d1 * $d1 + $d2 * $d2) / 2.0}]
    }
    foreach frequency $frequencies density $densities {
        if {$density ** 2 > $peak} {
            set peak [expr {$density ** 2}]
            set at $frequency
        }
    }
    if {$peak <= 0} {
        error "the sweep's output density is zero everywhere"
    }
    return [dict create variance $sum peak $peak at $at alpha [expr {2 * $sum / $peak}]]
}

# Return whether a ratio lies within a fractional tolerance of 1
proc noise_check::within {ratio tolerance} {
    kit::number "ratio" $ratio -1e12 1e12
    kit::number "tolerance" $tolerance 0 1
    return [expr {abs($ratio - 1) <= $tolerance}]
}

# Deck

# Return the run's times in seconds, counted in RF periods of one frequency
proc noise_check::timing {frequency} {
    variable lead_periods
    variable record_periods
    variable points_per_period
    variable samples_per_period
    kit::number "frequency" $frequency 1e6 1e11
    set period [expr {1.0 / $frequency}]
    set sample [expr {$period / $samples_per_period}]
    set lead [expr {$lead_periods * $period}]

    # End half a sample past the record, because a stop time on a sample's breakpoint can leave ngspice a step too small to take
    return [dict create period $period step [expr {$period / $points_per_period}] \
        sample $sample lead $lead stop [expr {$lead + $record_periods * $period + $sample / 2}]]
}

# Return the deck's lines, the run's times and the TRIM code at one point, with a transient of each source kind given
proc noise_check::deck {point predicted {kinds {trnoise trrandom}}} {
    variable sweep_per_decade
    set vdd [dict get $point vdd]
    set tank [dict get $predicted tank]
    set f0 [dict get $tank f0]
    set timing [timing $f0]
    dict with timing {}
    set trim [trim_code [dict get $predicted point trim]]
    set levels [dict create quench 1 regen 0 pd 0 code [dict get $predicted point sa_code] trim $trim]

    # Sweep from the record's lowest frequency to the sample rate, where both
    # sources' shapes reach their first zero
    set low [expr {1.0 / ($stop - $lead)}]
    set high [expr {1.0 / $sample}]
    set decades [expr {log10($high / $low)}]
    set count [expr {int(ceil($decades * $sweep_per_decade))}]

    # Widen the sweep by one point at each end, because its last point can fall just short of the stop frequency
    set grid [expr {10 ** (1.0 / $sweep_per_decade)}]

    # Start both noise sources silent and without breakpoints. trrandom takes its
    # one value for a whole second, and trnoise with no sample step draws nothing.
    set lines [list [bench::dut] {*}[bench::inductor $tank] {*}[bench::inputs $vdd $levels] \
        "Iac tankn tankp dc 0 ac 1" "Itrnoise tankn tankp dc 0 trnoise(0 0 0 0)" "Itrrandom tankn tankp dc 0 trrandom(2 1 0 0 0)" \
        ".control" "set noaskquit" "set wr_singlescale" "set wr_vecnames"]

    # Sweep the output density over the band, then find S at f0. The sweep leaves
    # its densities in plot noise1 and its totals in noise2, and the single point
    # leaves only its densities, in the current plot.
    lappend lines "op" "let vd = v(tankp) - v(tankn)" "echo noise_check dc_offset \$&vd" \
        [format "noise v(tankp,tankn) iac dec %d %.10g %.10g" $sweep_per_decade [expr {$low / $grid}] [expr {$high * $grid}]] \
        "setplot noise1" "wrdata noise.txt onoise_spectrum inoise_spectrum" \
        [format "noise v(tankp,tankn) iac lin 1 %.10g %.10g" $f0 $f0] \
        "let s = inoise_spectrum^2" "echo noise_check s_density \$&s" "set s_density = \"\$&s\""

    # Keep only the tank pins from here on. A save before the noise runs would leave them no output.
    lappend lines "save v(tankp) v(tankn)"

    # Run each source alone, sized from S for its own shape. The silent one keeps
    # no breakpoints, so that two sources never ask for breakpoints a rounding apart.
    set run [format "tran %.10g %.10g 0 %.10g" $step $stop $step]
    foreach kind $kinds {
        if {$kind ni {trnoise trrandom}} {
            error "unknown noise source '$kind', not trnoise or trrandom"
        }
        set unit [format %.10g [source_rms $kind 1.0 $f0 $sample]]
        lappend lines "let rms = sqrt(\$s_density) * $unit" "echo noise_check ${kind}_rms \$&rms" "set rms = \"\$&rms\""
        if {$kind eq "trnoise"} {
            lappend lines [format "alter @itrnoise\[trnoise\] = \[ \$rms %.10g 0 0 \]" $sample]
        } else {
            lappend lines "alter @itrnoise\[trnoise\] = \[ 0 0 0 0 \]" \
                [format "alter @itrrandom\[trrandom\] = \[ 2 %.10g 0 \$rms 0 \]" $sample]
        }
        lappend lines $run "let vd = v(tankp) - v(tankn)" "wrdata $kind.txt vd"
    }
    lappend lines "quit" ".endc"
    return [list $lines [dict merge $timing [dict create low $low high $high count $count]] $trim]
}

# Return the values that the deck echoed, failing on a missing, repeated or garbled one
proc noise_check::read_log {log {sources {trnoise trrandom}}} {
    set found [dict create]
    foreach line [split $log \n] {
        if {![regexp {^noise_check\s+(\w+)\s*(.*)$} [string trim $line] -> name value]} {
            continue
        }
        if {[dict exists $found $name]} {
            error "the log gives $name twice"
        }
        dict set found $name [kit::number "the log's $name" [string trim $value] -1 1]
    }
    foreach name [concat dc_offset s_density [lmap kind $sources {string cat $kind _rms}]] {
        if {![dict exists $found $name]} {
            error "the log holds no $name line"
        }
    }
    if {[dict get $found s_density] <= 0} {
        error "the log gives S = [dict get $found s_density], not a positive density"
    }
    return $found
}

# Return the figures of the check from the log's values, the sweep and both transients
proc noise_check::judge {echoed sweep runs timing f0} {
    variable tolerance
    variable sources
    variable error_limit
    variable lead_decays
    variable record_periods
    set density [dict get $echoed s_density]
    set sample [dict get $timing sample]

    # The deck's sizing must be this file's formula, within the six digits that ngspice echoes.
    foreach kind $sources {
        set expected [source_rms $kind $density $f0 $sample]
        set got [dict get $echoed ${kind}_rms]
        if {abs($got - $expected) > 1e-4 * $expected} {
            error "the deck sized the $kind source to $got A, the formula gives $expected A"
        }
    }

    set noise [integral [dict get $sweep scale] [dict get $sweep onoise_spectrum] [dict get $timing low] [dict get $timing high]]
    set alpha [dict get $noise alpha]
    set record [expr {[dict get $timing stop] - [dict get $timing lead]}]
    set expected_error [expr {1 / sqrt($alpha * $record)}]
    set valid [expr {$expected_error <= $error_limit && $alpha * [dict get $timing lead] >= $lead_decays}]

    # Take S where the sweep peaks too, to show how flat it is around f0
    set index [lsearch -exact -real [dict get $sweep scale] [dict get $noise at]]
    set peak_density [expr {[lindex [dict get $sweep inoise_spectrum] $index] ** 2}]

    set figures [dict create s_density $density s_density_peak $peak_density f_peak_mhz [expr {[dict get $noise at] / 1e6}] \
        noise_variance [dict get $noise variance] alpha $alpha expected_error_pct [expr {100 * $expected_error}] \
        record_us [expr {$record * 1e6}] lead_us [expr {[dict get $timing lead] * 1e6}] sample_ps [expr {$sample * 1e12}] \
        dc_offset_uv [expr {[dict get $echoed dc_offset] * 1e6}] valid $valid]
    set points 0
    foreach kind $sources {
        set run [dict get $runs $kind]
        set found [variance [dict get $run scale] [dict get $run vd] [dict get $timing lead]]
        set ratio [expr {[dict get $found variance] / [dict get $noise variance]}]
        set points [expr {max($points, [dict get $found samples])}]
        dict set figures ${kind}_rms [dict get $echoed ${kind}_rms]
        dict set figures ${kind}_variance [dict get $found variance]
        dict set figures ${kind}_ratio $ratio
        dict set figures ${kind}_pass [expr {$valid && [within $ratio $tolerance]}]
    }
    dict set figures points_per_period [expr {double($points) / $record_periods}]
    return $figures
}

# Run the check at signoff's point and print its figures
#
# Each source runs in an ngspice process of its own, the two side by side, and
# each process takes the same .noise before its transient.
proc noise_check::main {} {
    variable sources
    set point [bench::point]
    set predicted [bench::predicted [dict get $point corner] [dict get $point temp]]
    set f0 [dict get $predicted tank f0]
    set folder [dict get $point dir]
    set decks [dict create]
    foreach kind $sources {
        lassign [deck $point $predicted [list $kind]] lines timing trim
        set run [file join $folder $kind]
        file delete -force $run
        file mkdir $run
        dict set decks $kind [list $run [bench::write_deck $point noise_check "noise-sizing check with $kind" $lines $run]]
    }
    puts [format "noise_check: %s, %s C, CODE %s, TRIM %s (kept %s), %d sweep points, samples every %.1f ps" \
        [dict get $point corner] [dict get $point temp] [dict get $predicted point sa_code] $trim \
        [dict get $predicted point trim] [dict get $timing count] [expr {[dict get $timing sample] * 1e12}]]

    # Run both, then take S, the offset and the sweep from the first and each source's own run
    set logs [kit::ngspice_all $decks 2]
    set echoed [dict create]
    set runs [dict create]
    foreach kind $sources {
        set found [read_log [dict get $logs $kind] [list $kind]]
        foreach name {dc_offset s_density} {
            if {[dict exists $echoed $name] && [dict get $echoed $name] != [dict get $found $name]} {
                error "the two runs give $name [dict get $echoed $name] and [dict get $found $name]"
            }
        }
        set echoed [dict merge $echoed $found]
        dict set runs $kind [kit::read_data [file join $folder $kind $kind.txt] {vd}]
    }
    set sweep [kit::read_data [file join $folder [lindex $sources 0] noise.txt] {onoise_spectrum inoise_spectrum}]
    set figures [judge $echoed $sweep $runs $timing $f0]

    if {![dict get $figures valid]} {
        puts [format "noise_check: alpha %.4g /s leaves a sampling error of %.1f %% or a lead-in of %.1f decay times, too coarse to judge" \
            [dict get $figures alpha] [dict get $figures expected_error_pct] [expr {[dict get $figures alpha] * [dict get $timing lead]}]]
    }
    foreach {name form} {s_density %.5g s_density_peak %.5g f_peak_mhz %.3f noise_variance %.5g alpha %.5g
            expected_error_pct %.2f valid %d record_us %.3f lead_us %.3f sample_ps %.2f points_per_period %.2f dc_offset_uv %.3f
            trnoise_rms %.5g trnoise_variance %.5g trnoise_ratio %.4f trnoise_pass %d
            trrandom_rms %.5g trrandom_variance %.5g trrandom_ratio %.4f trrandom_pass %d} {
        bench::figure $name [format $form [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main noise_check::main
}
