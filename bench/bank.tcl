# Bank bench of sro_core

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval bank_bench {
    # .ac screen, relative to f0
    variable band 0.07
    variable screen_step 0.001

    # kicked runs, in RF periods of f0
    variable skip_periods 5
    variable window_periods 25
    variable spare_periods 3
    variable points_per_period 100

    # kick amplitude, V
    variable kick 2e-3

    # envelope at the end of the window, in kicks, that an SR run must exceed to count as
    # oscillating and an SA run to count as ringing
    variable grow_level 1.5
    variable ring_level 0.25

    variable states {sr sa}
    variable sides {below above}
}

# Candidate picks

# Check a screen, a dict of code to resonance in Hz, and return it
proc bank_bench::check_screen {screen what} {
    if {![string is list $screen] || [llength $screen] % 2 != 0} {
        error "the $what '$screen' is not a dict of code and frequency"
    }
    dict for {code frequency} $screen {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "the $what holds code '$code', not a whole number from 0 to 15"
        }
        kit::number "the $what frequency of code $code" $frequency 1 1e12
    }
    return $screen
}

# Return the codes whose screen frequencies lie nearest f0 below it and at or above it, -1 where none does
#
# Of two codes at one frequency the lower is kept. The deck's control script
# makes the same pick, and the bench refuses a run where the two differ.
proc bank_bench::nearest_codes {screen f0} {
    check_screen $screen "screen"
    kit::number "f0" $f0 1 1e12
    set below -1
    set above -1
    foreach code [lsort -integer [dict keys $screen]] {
        set frequency [dict get $screen $code]
        if {$frequency >= $f0} {
            if {$above < 0 || $frequency < [dict get $screen $above]} {
                set above $code
            }
        } elseif {$below < 0 || $frequency > [dict get $screen $below]} {
            set below $code
        }
    }
    return [dict create below $below above $above]
}

# Return the measured code closest to f0, the lower code on a tie, or -1 when none was measured
proc bank_bench::closest_code {measured f0} {
    check_screen $measured "measured set"
    kit::number "f0" $f0 1 1e12
    set best -1
    foreach code [lsort -integer [dict keys $measured]] {
        set distance [expr {abs([dict get $measured $code] - $f0)}]
        if {$best < 0 || $distance < abs([dict get $measured $best] - $f0)} {
            set best $code
        }
    }
    return $best
}

# Waveform measurement

# Return the times at which a sampled waveform rises through zero, interpolated linearly
proc bank_bench::rising_crossings {times values} {
    set found {}
    set last_time ""
    set last_value ""
    foreach time $times value $values {
        if {$last_value ne "" && $last_value < 0 && $value >= 0} {
            lappend found [expr {$last_time + ($time - $last_time) * -$last_value / ($value - $last_value)}]
        }
        set last_time $time
        set last_value $value
    }
    return $found
}

# Return the largest magnitude of a waveform between two times
proc bank_bench::envelope {times values from to} {
    set peak 0.0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set peak [expr {max($peak, abs($value))}]
        }
    }
    return $peak
}

# Measure the frequency of a kicked run over the window after the skipped periods
#
# The window starts at the first rising zero crossing after the skip and ends
# window_periods crossings later. A run without that many crossings gives no
# frequency, only its envelopes.
proc bank_bench::measure {times values f0} {
    variable skip_periods
    variable window_periods
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "the run holds [llength $times] times and [llength $values] values"
    }
    set period [expr {1.0 / $f0}]
    set start [expr {$skip_periods * $period}]
    set crossings {}
    foreach time [rising_crossings $times $values] {
        if {$time >= $start} {
            lappend crossings $time
        }
    }
    set found [dict create frequency "" periods 0 points 0 points_per_period 0 \
        first [envelope $times $values $start [expr {$start + $period}]] \
        last [envelope $times $values [expr {[lindex $times end] - $period}] [lindex $times end]]]
    if {[llength $crossings] <= $window_periods} {
        return $found
    }
    set first [lindex $crossings 0]
    set last [lindex $crossings $window_periods]
    set points 0
    foreach time $times {
        if {$time >= $first && $time < $last} {
            incr points
        }
    }
    return [dict merge $found [dict create frequency [expr {$window_periods / ($last - $first)}] \
        periods $window_periods points $points points_per_period [expr {double($points) / $window_periods}] \
        first [envelope $times $values $first [expr {$first + $period}]] \
        last [envelope $times $values [expr {$last - $period}] $last]]]
}

# Deck

# Return the control lines that set the code sources to the code held in a vector
proc bank_bench::code_lines {vector vdd} {
    set lines {}
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        lappend lines "let level = $vdd * (floor($vector / [expr {1 << $bit}]) % 2)" "alter vcode$bit dc = \$&level"
    }
    return $lines
}

# Return the control lines that pick a state's nearest codes below f0 and at or above it, as nearest_codes does
proc bank_bench::pick_lines {state f0} {
    return [list "let below = -1" "let above = -1" "let k = 0" \
        "while k < 16" \
        "  let f = ${state}_screen\[k\]" \
        "  if f > 0" \
        "    if f >= $f0" \
        "      if above < 0" \
        "        let above = k" \
        "      else" \
        "        if f < ${state}_screen\[above\]" \
        "          let above = k" \
        "        end" \
        "      end" \
        "    else" \
        "      if below < 0" \
        "        let below = k" \
        "      else" \
        "        if f > ${state}_screen\[below\]" \
        "          let below = k" \
        "        end" \
        "      end" \
        "    end" \
        "  end" \
        "  let k = k + 1" \
        "end" \
        "let ${state}_below = below" "let ${state}_above = above" "echo \"pick $state \$&below \$&above\""]
}

# Return the deck's lines after the title, header and netlist
proc bank_bench::deck_lines {point found} {
    variable band
    variable screen_step
    variable skip_periods
    variable window_periods
    variable spare_periods
    variable points_per_period
    variable kick
    variable states
    variable sides
    set vdd [dict get $point vdd]
    set tank [dict get $found tank]
    set f0 [kit::number "f0 in the points file" [dict get $tank f0] 1e6 1e11]
    kit::number "l in the points file" [dict get $tank l] 1e-12 1e-6
    set period [expr {1.0 / $f0}]
    set trim [dict get $found point trim]
    if {![string is integer -strict $trim] || $trim < 0 || $trim > 15} {
        error "the points file gives TRIM '$trim', not a whole number from 0 to 15"
    }

    # Size the kick to leave about the kick amplitude on the tank capacitance at f0
    set width [expr {$period / 10}]
    set edge [expr {$period / 50}]
    set current [expr {$kick * [dict get $tank c] / ($width + $edge)}]
    set lines [bench::inputs $vdd [dict create quench 1 regen 1 pd 0 code 0 trim $trim]]
    lappend lines {*}[bench::inductor $tank] [bench::dut]
    lappend lines [format "Ikick tankn tankp dc 0 ac 1 pulse(0 %.6g %.6g %.6g %.6g %.6g 1)" \
        $current [expr {$period / 20}] $edge $edge $width]

    set low [expr {$f0 * (1 - $band)}]
    set high [expr {$f0 * (1 + $band)}]
    set count [expr {round(2 * $band / $screen_step) + 1}]

    # Step at the period of the band's top, so that a code above f0 also gets its points
    set step [format %.6g [expr {$period / $points_per_period / (1 + $band)}]]
    set stop [format %.6g [expr {($skip_periods + $window_periods + $spare_periods) * $period}]]

    lappend lines ".control" "set noaskquit" "set wr_singlescale" "set wr_vecnames" "save v(tankp) v(tankn)"
    lappend lines "setplot new" "set store = \$curplot"
    foreach state $states {
        lappend lines "let ${state}_screen = vector(16) * 0"
    }
    foreach state $states {
        set regen [expr {$state eq "sr" ? $vdd : 0}]

        # Screen every code for the zero of Im(Y), kept as 0 where the band holds none
        lappend lines "" "* $state screen" "alter vregen dc = $regen"
        for {set code 0} {$code < 16} {incr code} {
            lappend lines "let code = $code" {*}[code_lines code $vdd] "ac lin $count $low $high"

            # Take Im(Y) as -Im(V)/|V|^2, which stays finite when the pins are shorted
            lappend lines "let vt = v(tankp) - v(tankn)" "let b = -imag(vt) / (mag(vt)^2 + 1e-30)" "let n = length(b)" \
                "let fz = 0" "if b\[0\] < 0 & b\[n - 1\] > 0" "  meas ac fz when b=0 rise=1" "end" \
                "let screen_${state}_$code = fz" "print screen_${state}_$code" \
                "let {\$store}.${state}_screen\[$code\] = fz" "destroy \$curplot" "setplot \$store"
        }

        lappend lines "" "* $state pick" {*}[pick_lines $state $f0]

        # Run each picked code from its kick
        foreach side $sides {
            lappend lines "" "* $state $side" "setplot \$store" "if ${state}_$side >= 0" \
                "  let code = ${state}_$side" {*}[lmap line [code_lines code $vdd] {string cat "  " $line}] \
                "  echo \"run $state $side \$&code\"" "  tran $step $stop 0 $step" "  let vd = v(tankp) - v(tankn)" \
                "  wrdata ${state}_$side.txt vd" "  destroy \$curplot" "end"
        }
    }
    lappend lines "quit" ".endc"
    return $lines
}

# Log and runs

# Read the screen, picks and runs that the control script echoed
proc bank_bench::read_log {log} {
    variable states
    variable sides
    set found [dict create]
    foreach state $states {
        dict set found $state [dict create screen {} pick {} runs {}]
    }
    foreach line [split $log \n] {
        if {[regexp {^screen_(sr|sa)_(\d+) = (\S+)$} $line -> state code frequency]} {
            if {[dict exists $found $state seen $code]} {
                error "the log screens $state code $code twice"
            }
            dict set found $state seen $code 1
            kit::number "the $state screen of code $code" $frequency 0 1e12
            if {$frequency > 0} {
                dict set found $state screen $code $frequency
            }
        } elseif {[regexp {^pick (sr|sa) (\S+) (\S+)$} $line -> state below above]} {
            dict set found $state pick [dict create below [kit::number "the $state pick below" $below -1 15] \
                above [kit::number "the $state pick above" $above -1 15]]
        } elseif {[regexp {^run (sr|sa) (below|above) (\S+)$} $line -> state side code]} {
            dict set found $state runs $side [kit::number "the $state run $side" $code 0 15]
        }
    }
    foreach state $states {
        if {![dict exists $found $state seen] || [dict size [dict get $found $state seen]] != 16} {
            error "the log does not screen all 16 codes in the $state state"
        }
        if {[dict get $found $state pick] eq ""} {
            error "the log holds no $state pick"
        }
        dict unset found $state seen
    }
    return $found
}

# Return a state's measured runs as a dict of code to measurement, checking the deck's pick against nearest_codes
proc bank_bench::state_runs {folder state found f0} {
    variable sides
    set screen [dict get $found $state screen]
    set pick [nearest_codes $screen $f0]
    dict for {side code} [dict get $found $state pick] {
        if {round($code) != [dict get $pick $side]} {
            error "the deck picked $state code [expr {round($code)}] $side f0, nearest_codes picks [dict get $pick $side]"
        }
    }
    set runs {}
    foreach side $sides {
        set code [dict get $pick $side]
        set path [file join $folder ${state}_$side.txt]
        if {$code < 0} {
            if {[dict exists $found $state runs $side] || [file exists $path]} {
                error "the deck ran $state $side although no code lies $side f0"
            }
            continue
        }
        if {![dict exists $found $state runs $side] || round([dict get $found $state runs $side]) != $code} {
            error "the log does not run $state code $code"
        }
        set data [kit::read_data $path vd]
        dict set runs $code [dict merge [measure [dict get $data scale] [dict get $data vd] $f0] \
            [dict create side $side screen [dict get $screen $code]]]
    }
    return $runs
}

# Return the runs that count, a dict of code to frequency: SR runs that grow past the level, SA runs that still ring
proc bank_bench::counted {runs level} {
    variable kick
    set counted {}
    dict for {code run} $runs {
        if {[dict get $run frequency] ne "" && [dict get $run last] >= $level * $kick} {
            dict set counted $code [dict get $run frequency]
        }
    }
    return $counted
}

# Print one state's screen and runs as plain lines
proc bank_bench::report {state found runs counted} {
    set screen [dict get $found $state screen]
    puts "$state screen, MHz: [join [lmap code [lsort -integer [dict keys $screen]] {format "%d %.3f" $code [expr {[dict get $screen $code] / 1e6}]}] {, }]"
    set missing {}
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $screen $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        puts "$state screen: no resonance in the band for codes [join $missing {, }]"
    }
    dict for {code run} $runs {
        set measured [expr {[dict get $run frequency] eq "" ? "no frequency" : [format "%.4f MHz over %d periods at %.1f points per period" \
            [expr {[dict get $run frequency] / 1e6}] [dict get $run periods] [dict get $run points_per_period]]}]
        puts [format "%s candidate code %d (%s f0): screen %.4f MHz, run %s, envelope %.3f mV to %.3f mV, %s" \
            $state $code [dict get $run side] [expr {[dict get $run screen] / 1e6}] $measured \
            [expr {[dict get $run first] * 1e3}] [expr {[dict get $run last] * 1e3}] \
            [expr {[dict exists $counted $code] ? "counted" : "not counted"}]]
    }
    if {[dict size $runs] == 0} {
        puts "$state: no candidate to run"
    }
}

# Run the bench at signoff's point and print its figures
proc bank_bench::main {} {
    variable grow_level
    variable ring_level
    variable kick
    variable states
    variable sides
    set point [bench::point]
    set found [bench::predicted [dict get $point corner] [dict get $point temp]]
    set f0 [dict get $found tank f0]
    set folder [dict get $point dir]
    foreach state $states {
        foreach side $sides {
            file delete [file join $folder ${state}_$side.txt]
        }
    }
    puts "bank: [dict get $point corner], [dict get $point temp] C, TRIM [dict get $found point trim]"
    set log [bench::run $point bank [deck_lines $point $found]]
    set screens [read_log $log]

    # Measure the free-running frequency at the SR current
    set runs [state_runs $folder sr $screens $f0]
    set counted [counted $runs $grow_level]
    report sr $screens $runs $counted
    set code [closest_code $counted $f0]
    if {$code < 0} {
        puts "sr: no candidate grows past [format %.3g [expr {$grow_level * $kick * 1e3}]] mV, so the tank does not oscillate"
        bench::figure error_pct 100
        bench::figure code -1
        bench::figure f_mhz 0
        bench::figure window_periods 0
        bench::figure window_points 0
        bench::figure points_per_period 0
    } else {
        set frequency [dict get $counted $code]
        set run [dict get $runs $code]
        bench::figure error_pct [format %.4f [expr {100 * abs($frequency - $f0) / $f0}]]
        bench::figure code $code
        bench::figure f_mhz [format %.4f [expr {$frequency / 1e6}]]
        bench::figure window_periods [dict get $run periods]
        bench::figure window_points [dict get $run points]
        bench::figure points_per_period [format %.2f [dict get $run points_per_period]]
    }

    # Measure the ringing frequency at the kept SA current
    set runs [state_runs $folder sa $screens $f0]
    set counted [counted $runs $ring_level]
    report sa $screens $runs $counted
    set code [closest_code $counted $f0]
    if {$code < 0} {
        puts "sa: no candidate still rings above [format %.3g [expr {$ring_level * $kick * 1e3}]] mV"
        bench::figure sa_code -1
        bench::figure f_sa_mhz 0
    } else {
        bench::figure sa_code $code
        bench::figure f_sa_mhz [format %.4f [expr {[dict get $counted $code] / 1e6}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main bank_bench::main
}
