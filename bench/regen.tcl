# Regeneration bench of sro_core

source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join $bench::here bank.tcl]

namespace eval regen {
    variable points_per_period 30
    variable pick_points 100
    variable supply_points 10
    variable lead_periods 4
    variable end_periods 5

    # trim search: compare times as fractions of the SA window, envelope windows in RF periods
    variable compare {0.4 0.95}
    variable compare_periods 2
    variable search_kick 1e-3
    variable most_steps 15

    # kicked run and impulse checks, the check times as fractions of the SA window
    variable kick 100e-6
    variable checks {0.5 1.1}
    variable check_limit 0.10

    # tank inputs, V across the inductor's own loss
    variable inputs {100e-6 30e-6}

    # .noise band around f0, relative, and its points
    variable noise_band 0.02
    variable noise_points 41

    # the SA-state pick, as the bank bench runs it
    variable pick_kick 2e-3
    variable ring_level 0.25
    variable pick_skip 5
    variable pick_window 25
    variable pick_spare 3
}

# Timing

# Return the times of one point's runs in seconds
proc regen::timing {f0 cycle} {
    variable points_per_period
    variable pick_points
    variable lead_periods
    variable end_periods
    variable compare
    variable compare_periods
    variable checks
    variable pick_skip
    variable pick_window
    variable pick_spare
    kit::number "f0" $f0 1e6 1e11
    foreach key {period on_time regen_time} {
        kit::number "cycle $key" [dict get $cycle $key] 1e-12 1e-3
    }
    set on_time [dict get $cycle on_time]
    set regen_time [dict get $cycle regen_time]
    if {$regen_time >= $on_time || $on_time >= [dict get $cycle period]} {
        error "the cycle's regeneration ($regen_time s), on-time ($on_time s) and period do not nest"
    }
    set period [expr {1.0 / $f0}]
    set rise [expr {$lead_periods * $period}]
    set window [expr {$on_time - $regen_time}]
    set fall [expr {$rise + $on_time}]
    set found [dict create period $period step [expr {$period / $points_per_period}] \
        pick_step [expr {$period / $pick_points}] pick_stop [expr {($pick_skip + $pick_window + $pick_spare) * $period}] \
        edge [expr {$period / 25}] rise $rise regen [expr {$rise + $window}] fall $fall \
        end_from [expr {$fall - $end_periods * $period}] whole [expr {$rise + [dict get $cycle period]}] \
        quench_period [dict get $cycle period] on_time $on_time regen_time $regen_time window $window]
    set times {}
    foreach fraction $compare {
        lappend times [expr {$rise + $fraction * $window}]
    }
    dict set found compare $times
    dict set found compare_half [expr {$compare_periods * $period / 2}]
    dict set found search_stop [expr {[lindex $times end] + $compare_periods * $period}]
    dict set found checks [lmap fraction $checks {expr {$rise + $fraction * $window}}]
    foreach time [dict get $found checks] {
        if {$time <= $rise || $time >= [dict get $found end_from]} {
            error "an impulse check at $time s lies outside the on-time"
        }
    }
    return $found
}

# Return the trapezoid current pulse of a charge centred at a time, and its weight at a frequency
#
# The weight is the pulse's spectrum at the frequency over its charge, which
# the impulse checks divide out.
proc regen::pulse {charge time period frequency} {
    set ramp [expr {$period / 100}]
    set flat [expr {$period / 20}]
    set current [expr {$charge / ($flat + $ramp)}]
    set start [expr {$time - $ramp - $flat / 2}]
    set pi [expr {acos(-1)}]
    set weight [expr {[sinc [expr {$pi * $frequency * ($flat + $ramp)}]] * [sinc [expr {$pi * $frequency * $ramp}]]}]
    return [dict create current $current start $start ramp $ramp flat $flat weight $weight]
}

proc regen::sinc {x} {
    return [expr {$x == 0 ? 1.0 : sin($x) / $x}]
}

# Return the amplitude of the input current for a voltage across the inductor's own loss
proc regen::input_current {tank volts} {
    kit::number "input voltage" $volts 0 1
    return [expr {$volts * [dict get $tank gp]}]
}

# Deck

# Return the control lines that set the TRIM sources to the code held in a vector
proc regen::trim_lines {vector vdd} {
    set lines {}
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        lappend lines "let level = $vdd * (floor($vector / [expr {1 << $bit}]) % 2)" "alter vtrim$bit dc = \$&level"
    }
    return $lines
}

# Return the control line that moves the kick source to a pulse, or switches it off
proc regen::kick_line {{pulse {}}} {
    if {$pulse eq ""} {
        return "alter @ikick\[pulse\] = \[ 0 0 0 1e-12 1e-12 1e-12 1 \]"
    }
    dict with pulse {}
    return [format "alter @ikick\[pulse\] = \[ 0 %.6e %.6e %.6e %.6e %.6e 1 \]" $current $start $ramp $ramp $flat]
}

# Return the frequency at which the trapezoidal rule runs a tank of frequency f with a fixed step
#
# The rule turns w h into 2 atan(w h / 2), so a tank at 30 points a period runs
# 0.365 % slow while a source's sine is exact.
proc regen::stepped_frequency {frequency step} {
    kit::number "frequency" $frequency 1 1e12
    kit::number "step" $step 1e-15 1
    set x [expr {acos(-1) * $frequency * $step}]
    return [expr {$frequency * atan($x) / $x}]
}

# Return the control line that sets the input's amplitude, in A, at f0 as a run of this step sees it
#
# The input moves with the step error, so that it keeps its true offset from a
# tank that the runs hold slow by that error.
proc regen::input_line {current f0 step} {
    return [format "alter @isig\[sin\] = \[ 0 %.6e %.6e 0 \]" $current [stepped_frequency $f0 $step]]
}

# Return the control lines of a run over one whole quench period at a coarse step, for the supply current
#
# The current follows the tail and the bias, not the tank's phase, so this run
# takes supply_points a period, a third of the on-time runs' cost a microsecond.
proc regen::supply_lines {timing tank f0 points} {
    dict with timing {}
    set coarse [expr {$period / $points}]
    return [list "" "* supply current over one quench period" "setplot \$store" [kick_line] \
        [input_line [input_current $tank [lindex $regen::inputs 0]] $f0 $coarse] \
        [format "tran %.6e %.6e 0 %.6e" $coarse $whole $coarse] "set run = \$curplot" \
        [format "meas tran supply_avg avg i(vdd) from=%.6e to=%.6e" $rise $whole] \
        "let {\$store}.supply = supply_avg" "setplot \$store" "destroy \$run" "echo \"supply \$&supply\""]
}

# Return the control lines that take the envelope of vd over a window as a vector name
proc regen::envelope_lines {name from to} {
    return [list [format "meas tran ${name}_rms rms vd from=%.6e to=%.6e" $from $to] \
        [format "meas tran ${name}_avg avg vd from=%.6e to=%.6e" $from $to] \
        "let $name = sqrt(2 * abs(${name}_rms^2 - ${name}_avg^2))"]
}

# Return the control lines of one trim search from the code in vector start
#
# Each cycle is one on-time kicked at QUENCH rise. A cycle whose envelope at the
# second compare time lies below the first decays, and the search steps up;
# one that grows steps down. The first growing code above a decaying one, or
# the first decaying code below a growing one, ends the search, as do the ends
# of the range and the step limit.
proc regen::search_lines {label timing vdd} {
    variable most_steps
    dict with timing {}
    lassign $compare first second
    set lines [list "" "* trim search $label" "setplot \$store" "let tcode = start" "let steps = 0" "let way = 0" \
        "let done = 0" "let kept = -1" "echo \"begin $label \$&start\"" "while done < 0.5" {*}[lmap line [trim_lines tcode $vdd] {string cat "  " $line}] \
        [format "  tran %.6e %.6e 0 %.6e" $step $search_stop $step] "  set run = \$curplot" "  let vd = v(tankp) - v(tankn)"]
    foreach line [envelope_lines early [expr {$first - $compare_half}] [expr {$first + $compare_half}]] {
        lappend lines "  $line"
    }
    foreach line [envelope_lines late [expr {$second - $compare_half}] [expr {$second + $compare_half}]] {
        lappend lines "  $line"
    }
    lappend lines "  let {\$store}.early = early" "  let {\$store}.late = late" "  setplot \$store" "  destroy \$run" \
        "  echo \"search $label \$&tcode \$&early \$&late\"" \
        "  if late < early" \
        "    let kept = tcode" \
        "    if way < 0 | tcode > 14.5" \
        "      let done = 1" \
        "    else" \
        "      let tcode = tcode + 1" \
        "      let way = 1" \
        "    end" \
        "  else" \
        "    if way > 0 | tcode < 0.5" \
        "      let done = 1" \
        "    else" \
        "      let tcode = tcode - 1" \
        "      let way = -1" \
        "    end" \
        "  end" \
        "  if done < 0.5" \
        "    let steps = steps + 1" \
        "    if steps > [expr {$most_steps - 0.5}]" \
        "      let done = 1" \
        "    end" \
        "  end" \
        "end" \
        "echo \"kept $label \$&kept \$&steps\""
    return $lines
}

# Return the control lines that screen every code at the SA current and run the two nearest, as the bank bench does
#
# The block sits in its SA state with QUENCH held high. A run that still rings
# above the ring level at its end gives a frequency over the pick window;
# otherwise its frequency stays 0 and it cannot be picked.
proc regen::pick_lines {timing tank f0 vdd} {
    variable pick_kick
    variable ring_level
    variable pick_skip
    variable pick_window
    dict with timing {}
    set count [expr {round(2 * $bank_bench::band / $bank_bench::screen_step) + 1}]
    set low [expr {$f0 * (1 - $bank_bench::band)}]
    set high [expr {$f0 * (1 + $bank_bench::band)}]
    set lines [list "" "* SA-state pick" "setplot \$store" "let code = 0" {*}[trim_lines kept $vdd]]
    for {set code 0} {$code < 16} {incr code} {
        lappend lines "let code = $code" {*}[bank_bench::code_lines code $vdd] "ac lin $count $low $high" \
            "let vt = v(tankp) - v(tankn)" "let b = -imag(vt) / (mag(vt)^2 + 1e-30)" "let n = length(b)" \
            "let fz = 0" "if b\[0\] < 0 & b\[n - 1\] > 0" "  meas ac fz when b=0 rise=1" "end" \
            "let screen_sa_$code = fz" "print screen_sa_$code" \
            "let {\$store}.sa_screen\[$code\] = fz" "destroy \$curplot" "setplot \$store"
    }
    lappend lines {*}[bank_bench::pick_lines sa $f0]

    # Hold QUENCH high, kick the tank and time the ringing of each candidate
    set pulse [pulse [expr {$pick_kick * [dict get $tank c]}] [expr {$period / 20}] $period $f0]
    set threshold [expr {$ring_level * $pick_kick / sqrt(2)}]
    set held [list {*}[bank_bench::code_lines code $vdd] {*}[trim_lines kept $vdd] \
        "alter @vquench\[pulse\] = \[ $vdd $vdd 0 $edge $edge 1 2 \]" [kick_line $pulse]]
    foreach side {below above} {
        lappend lines "setplot \$store" "let ring_$side = 0" "if sa_$side >= 0" \
            "  let code = sa_$side" {*}[lmap line [concat [bank_bench::code_lines code $vdd] [trim_lines kept $vdd] \
                [periodic_lines $vdd static] $held] {string cat "  " $line}] \
            [format "  tran %.6e %.6e 0 %.6e" $pick_step $pick_stop $pick_step] "  set run = \$curplot" \
            "  let vd = v(tankp) - v(tankn)" \
            [format "  meas tran tail_rms rms vd from=%.6e to=%.6e" [expr {$pick_stop - $period}] $pick_stop] \
            "  let ring = 0" \
            "  if tail_rms > $threshold" \
            "    meas tran ring_start when vd=0 rise=[expr {$pick_skip + 1}]" \
            "    meas tran ring_end when vd=0 rise=[expr {$pick_skip + 1 + $pick_window}]" \
            "    let ring = $pick_window / (ring_end - ring_start)" \
            "  end" \
            "  let {\$store}.ring_$side = ring" "  setplot \$store" "  destroy \$run" \
            "  echo \"ring \$&code \$&ring_$side\"" "end"
    }

    # Take the ringing frequency closest to f0, the lower code on a tie
    lappend lines "let picked = -1" "let best = 1e30" \
        "if ring_below > 0" "  let picked = sa_below" "  let best = abs(ring_below - $f0)" "end" \
        "if ring_above > 0" "  if abs(ring_above - $f0) < best | (abs(ring_above - $f0) = best & sa_above < picked)" \
        "    let picked = sa_above" "  end" "end" \
        "echo \"picked \$&picked\"" \
        [format "alter @vquench\[pulse\] = \[ 0 %s %.6e %.6e %.6e %.6e %.6e \]" $vdd [expr {$rise - $edge / 2}] $edge $edge \
            [expr {$on_time - $edge}] $quench_period]
    return $lines
}

# Return the control lines of one measured on-time written to a file, the input and kick set before
proc regen::run_lines {name timing stop {extra {}}} {
    dict with timing {}
    return [list "" "* $name" "setplot \$store" [format "tran %.6e %.6e 0 %.6e" $step $stop $step] "set run = \$curplot" \
        {*}$extra "linearize v(tankp) v(tankn)" "set flat = \$curplot" "let vd = v(tankp) - v(tankn)" "wrdata $name.txt vd" \
        "setplot \$store" "destroy \$flat" "destroy \$run"]
}

# Return the block on its tank with every source: QUENCH and REGEN as in the cycle, their DC levels the SA state's
#
# Isig is the input, Ikick the kick and impulse source, and Inoise the .ac and
# .noise input, all across the tank and all off until altered.
proc regen::sources {vdd tank timing trim code} {
    dict with timing {}
    set quench [format "dc %s pulse(0 %s %.6e %.6e %.6e %.6e %.6e)" $vdd $vdd [expr {$rise - $edge / 2}] $edge $edge \
        [expr {$on_time - $edge}] $quench_period]
    set regen [format "dc 0 pulse(0 %s %.6e %.6e %.6e %.6e %.6e)" $vdd [expr {$regen - $edge / 2}] $edge $edge \
        [expr {$regen_time - $edge}] $quench_period]
    set lines [bench::inputs $vdd [dict create quench 1 regen 0 pd 0 code $code trim $trim] \
        [dict create quench $quench regen $regen]]
    lappend lines {*}[bench::inductor $tank] [bench::dut] \
        [format "Isig tankn tankp dc 0 sin(0 0 %.6e 0)" [dict get $tank f0]] \
        "Ikick tankn tankp dc 0 pulse(0 0 0 1e-12 1e-12 1e-12 1)" "Inoise tankn tankp dc 0 ac 1"

    # Bank switch nodes at QUENCH rise, set by periodic_lines
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines ".param bank_ic$bit=$vdd" ".ic v(xdut.xb$bit.a)=\{bank_ic$bit\} v(xdut.xb$bit.b)=\{bank_ic$bit\}"
    }
    return $lines
}

# Return the save line of every run, with the bank's switch nodes that periodic_lines reads
proc regen::save_line {} {
    return "save v(tankp) v(tankn) i(vdd) [join [lmap bit {0 1 2 3} {string cat v(xdut.xb$bit.a)}]]"
}

# Return the control lines that start every later on-time from the periodic state of the bank
#
# With QUENCH low the holds are off and an on-unit's switch nodes float, so the
# operating point leaves them near VDD, and the first on-time from it would see
# an open bank for about 80 ns. In periodic operation the holds pull the nodes to
# their on-state level during each on-time, and they follow the common mode up
# by VDD less its SA level when QUENCH falls. This takes both from an operating
# point in the SA state at the present TRIM and code and sets them as the
# initial condition of the switch nodes. A run that holds QUENCH high from its
# start takes the SA state's own node voltages instead (state static). The reset
# that applies them drops every alter, so the caller sets its sources again
# after these lines.
proc regen::periodic_lines {vdd {state periodic}} {
    if {$state ni {periodic static}} {
        error "unknown bank state '$state', not periodic or static"
    }
    set shift [expr {$state eq "periodic" ? " + $vdd - cm" : ""}]
    set lines [list "setplot \$store" "let bank_cm = 0"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "let bank_ic$bit = $vdd"
    }
    lappend lines "op" "let cm = (v(tankp) + v(tankn)) / 2"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "let node = v(xdut.xb$bit.a)" "let {\$store}.bank_ic$bit = node" \
            "if node < [expr {$vdd / 2}]" "  let {\$store}.bank_ic$bit = node$shift" "end"
    }
    lappend lines "let {\$store}.bank_cm = cm" "destroy \$curplot" "setplot \$store"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "alterparam bank_ic$bit = \$&bank_ic$bit"
    }
    lappend lines "echo \"$state \$&bank_cm \$&bank_ic0 \$&bank_ic1 \$&bank_ic2 \$&bank_ic3\"" "reset"
    return $lines
}

# Return the deck's lines after the title, header and netlist
#
# Options: start (the first search's code, default the engine's), stages (a
# subset of search, pick and measure).
proc regen::deck_lines {point found {options {}}} {
    variable supply_points
    variable inputs
    variable search_kick
    variable kick
    variable noise_band
    variable noise_points
    set options [dict merge [dict create start [dict get $found point trim] stages {search pick measure}] $options]
    set vdd [dict get $point vdd]
    set tank [dict get $found tank]
    set f0 [dict get $tank f0]
    set timing [timing $f0 [dict get $found cycle]]
    dict with timing {}
    set start [dict get $options start]
    set code [dict get $found point sa_code]
    foreach {what value} [list "start code" $start "SA code" $code] {
        if {![string is integer -strict $value] || $value < 0 || $value > 15} {
            error "the $what is '$value', not a whole number from 0 to 15"
        }
    }
    foreach stage [dict get $options stages] {
        if {$stage ni {search pick measure}} {
            error "unknown stage '$stage'"
        }
    }

    set lines [sources $vdd $tank $timing $start $code]
    lappend lines ".control" "set noaskquit" "set wr_singlescale" "set wr_vecnames" [save_line] \
        "setplot new" "set store = \$curplot" "let start = $start" "let sa_code = $code" "let code = $code" "let kept = $start" "let tcode = $start" \
        "let steps = 0" "let way = 0" "let done = 0" "let early = 0" "let late = 0" "let picked = $code" "let level = 0" \
        "let sa_screen = vector(16) * 0" "let ring_below = 0" "let ring_above = 0" "let supply = 0"

    # Search from the start code at the engine's SA code, with the fixed kick at QUENCH rise
    set search_pulse [pulse [expr {$search_kick * [dict get $tank c]}] $rise $period $f0]
    lappend lines {*}[periodic_lines $vdd]
    if {"search" in [dict get $options stages]} {
        lappend lines [kick_line $search_pulse] {*}[search_lines first $timing $vdd]
    }

    # Pick the code at the kept TRIM, and search again from it where the code moved
    if {"pick" in [dict get $options stages]} {
        lappend lines "if kept < 0" "  let kept = 0" "end" {*}[pick_lines $timing $tank $f0 $vdd] \
            "setplot \$store" "if picked < 0" "  let picked = sa_code" "end" "let code = picked" \
            {*}[bank_bench::code_lines code $vdd] {*}[trim_lines kept $vdd] {*}[periodic_lines $vdd] \
            {*}[bank_bench::code_lines code $vdd] {*}[trim_lines kept $vdd]
        lappend lines [kick_line $search_pulse] "let start = kept"
        set again [search_lines second $timing $vdd]
        lappend lines "if picked <> sa_code" {*}[lmap line $again {string cat "  " $line}] "end"
        lappend lines "if kept < 0" "  let kept = 0" "end"
    }
    if {"measure" ni [dict get $options stages]} {
        lappend lines "quit" ".endc"
        return $lines
    }
    lappend lines "" "* measurements at the kept TRIM and picked code" "setplot \$store" {*}[trim_lines kept $vdd] \
        {*}[bank_bench::code_lines code $vdd] "echo \"measure \$&kept \$&picked\""

    # Noiseless on-times: no input, the two inputs, the kick at QUENCH rise and the impulse checks
    set charge [expr {$kick * [dict get $tank c]}]
    lappend lines [kick_line] [input_line 0 $f0 $step] {*}[run_lines none $timing $fall]
    lappend lines [input_line [input_current $tank [lindex $inputs 0]] $f0 $step] {*}[run_lines on_100u $timing $fall]
    lappend lines [input_line [input_current $tank [lindex $inputs 1]] $f0 $step] {*}[run_lines on_30u $timing $fall]
    lappend lines [input_line 0 $f0 $step] [kick_line [pulse $charge $rise $period $f0]] {*}[run_lines kicked $timing $fall]
    set index 0
    foreach time $checks {
        incr index
        lappend lines [kick_line [pulse $charge $time $period $f0]] {*}[run_lines check$index $timing $fall]
    }

    lappend lines {*}[supply_lines $timing $tank $f0 $supply_points]

    # Take S in the SA state last, because .noise needs every node saved
    lappend lines "" "* S in the SA state" [kick_line] "save all" "op" [format "noise v(tankp,tankn) inoise lin %d %.6e %.6e" $noise_points \
        [expr {$f0 * (1 - $noise_band)}] [expr {$f0 * (1 + $noise_band)}]] "setplot previous" \
        "wrdata noise.txt inoise_spectrum onoise_spectrum" "quit" ".endc"
    return $lines
}

# Log

# Return a whole number that the deck echoed, failing on anything else
proc regen::whole {name value low high} {
    set number [kit::number $name $value $low $high]
    if {$number != round($number)} {
        error "$name '$value' is not a whole number"
    }
    return [expr {round($number)}]
}

# Read the lines that the control script echoed, failing on any that it cannot parse
proc regen::read_log {log} {
    set found [dict create search {} kept {} rings {} screen {}]
    set number 0
    foreach line [split $log \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            search {
                if {[llength $words] != 5 || [lindex $words 1] ni {first second}} {
                    error "log line $number: cannot read the search line '$line'"
                }
                lassign $words - label code early late
                dict lappend found search [list $label [whole "searched code" $code 0 15] \
                    [kit::number "early envelope" $early 0 10] [kit::number "late envelope" $late 0 10]]
            }
            kept {
                if {[llength $words] != 4 || [lindex $words 1] ni {first second}} {
                    error "log line $number: cannot read the kept line '$line'"
                }
                lassign $words - label code steps
                dict set found kept $label [dict create code [whole "kept code" $code -1 15] steps [whole "step count" $steps 0 15]]
            }
            ring {
                if {[llength $words] != 3} {
                    error "log line $number: cannot read the ring line '$line'"
                }
                dict set found rings [whole "ringing code" [lindex $words 1] 0 15] \
                    [kit::number "ringing frequency" [lindex $words 2] 0 1e12]
            }
            begin {
                if {[llength $words] != 3 || [lindex $words 1] ni {first second}} {
                    error "log line $number: cannot read the search start '$line'"
                }
                dict set found begin [lindex $words 1] [whole "search start" [lindex $words 2] 0 15]
            }
            picked - measure - supply {
                set count [dict get {picked 2 measure 3 supply 2} [lindex $words 0]]
                if {[llength $words] != $count} {
                    error "log line $number: cannot read '$line'"
                }
                dict set found [lindex $words 0] [lrange $words 1 end]
            }
            default {
                if {[regexp {^screen_sa_(\d+) = (\S+)$} $line -> code frequency]} {
                    dict set found screen $code [kit::number "screen of code $code" $frequency 0 1e12]
                }
            }
        }
    }
    return $found
}

# Return the kept code and the step count that the search rule gives for the searched envelopes
#
# This is the rule of search_lines, which the bench holds the deck to.
proc regen::search_rule {cycles start} {
    variable most_steps
    set code $start
    set way 0
    set kept -1
    set steps 0
    foreach cycle $cycles {
        lassign $cycle searched early late
        if {$searched != $code} {
            error "the search ran code $searched where the rule steps to $code"
        }
        if {$late < $early} {
            set kept $code
            if {$way < 0 || $code >= 15} {
                return [list $kept $steps]
            }
            incr code
            set way 1
        } else {
            if {$way > 0 || $code <= 0} {
                return [list $kept $steps]
            }
            incr code -1
            set way -1
        }
        incr steps
        if {$steps >= $most_steps} {
            return [list $kept $steps]
        }
    }
    error "the search ends without a decision after [llength $cycles] cycles"
}

# Waveforms

# Return the envelope of samples between two indices, from their variance about the mean
proc regen::envelope_of {values from to} {
    set count [expr {$to - $from}]
    if {$count < 2} {
        error "an envelope window holds $count samples"
    }
    set sum 0.0
    set squares 0.0
    foreach value [lrange $values $from [expr {$to - 1}]] {
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set mean [expr {$sum / $count}]
    return [expr {sqrt(2 * max(0.0, $squares / $count - $mean * $mean))}]
}

# Return the index of the first sample at or after a time on a uniform grid
proc regen::index_at {times time} {
    set step [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    return [expr {max(0, min([llength $times], int(ceil(($time - [lindex $times 0]) / $step - 1e-6))))}]
}

# Return the envelope over the end window of a run
proc regen::end_envelope {run timing} {
    set times [dict get $run scale]
    set from [index_at $times [dict get $timing end_from]]
    set to [index_at $times [dict get $timing fall]]
    return [envelope_of [dict get $run vd] $from $to]
}

# Return a run with another's samples taken away, both on the same grid
proc regen::difference {run other} {
    set count [llength [dict get $run scale]]
    if {[llength [dict get $other scale]] < $count} {
        error "the no-input run holds [llength [dict get $other scale]] samples, fewer than $count"
    }
    foreach time [dict get $run scale] base [lrange [dict get $other scale] 0 [expr {$count - 1}]] {
        if {abs($time - $base) > 1e-15} {
            error "the runs do not share one time grid ($time s against $base s)"
        }
    }
    return [dict create scale [dict get $run scale] \
        vd [lmap value [dict get $run vd] base [lrange [dict get $other vd] 0 [expr {$count - 1}]] {expr {$value - $base}}]]
}

# Return the kicked run's envelope curve as time and envelope pairs, one period wide windows from the kick on
proc regen::curve {run timing} {
    set times [dict get $run scale]
    set values [dict get $run vd]
    set period [dict get $timing period]
    set width [expr {[index_at $times [expr {[lindex $times 0] + $period}]]}]
    set half [expr {$width / 2}]
    set first [index_at $times [dict get $timing rise]]
    set last [index_at $times [dict get $timing end_from]]
    set curve {}
    for {set index [expr {$first + $half}]} {$index + $width - $half <= $last} {incr index} {
        lappend curve [lindex $times $index] [envelope_of $values [expr {$index - $half}] [expr {$index - $half + $width}]]
    }
    if {[llength $curve] < 4} {
        error "the kicked run gives no envelope curve"
    }
    return $curve
}

# Return the envelope of a curve at a time, interpolated linearly
proc regen::curve_at {curve time} {
    set previous_time ""
    foreach {at envelope} $curve {
        if {$at >= $time} {
            if {$previous_time eq ""} {
                return $envelope
            }
            return [expr {$previous_envelope + ($envelope - $previous_envelope) * ($time - $previous_time) / ($at - $previous_time)}]
        }
        set previous_time $at
        set previous_envelope $envelope
    }
    return $previous_envelope
}

# Return the integral of A(tau)^2 over the on-time, A = k E(end)/E(tau)
#
# Before the first window's centre the curve holds its first value.
proc regen::gain_integral {curve timing end k} {
    set integral 0.0
    set last_time [dict get $timing rise]
    set last_value [expr {($k * $end / [lindex $curve 1]) ** 2}]
    foreach {time envelope} $curve {
        if {$envelope <= 0} {
            error "the kicked run's envelope is 0 at $time s"
        }
        set value [expr {($k * $end / $envelope) ** 2}]
        set integral [expr {$integral + ($time - $last_time) * ($value + $last_value) / 2}]
        set last_time $time
        set last_value $value
    }
    return $integral
}

# Return S, the input-referred current density in A^2/Hz at a frequency, from the .noise file
proc regen::noise_density {path frequency} {
    set data [kit::read_data $path {inoise_spectrum onoise_spectrum}]
    set frequencies [dict get $data scale]
    set values [dict get $data inoise_spectrum]
    if {[llength $frequencies] < 2} {
        error "$path holds [llength $frequencies] frequencies"
    }
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error "the SA resonance at $frequency Hz lies outside the .noise band"
    }
    foreach low [lrange $frequencies 0 end-1] high [lrange $frequencies 1 end] \
            below [lrange $values 0 end-1] above [lrange $values 1 end] {
        kit::number "the .noise density" $below 1e-20 1e-3
        kit::number "the .noise density" $above 1e-20 1e-3
        if {$frequency >= $low && $frequency <= $high} {
            set density [expr {$below + ($above - $below) * ($frequency - $low) / ($high - $low)}]
            return [expr {$density ** 2}]
        }
    }
    error "no .noise interval holds $frequency Hz"
}

# Figures

# Return the figures of one point from what the deck wrote
#
# A part that cannot be read or that fails its check gives ratios of 0 with
# its reason, never a ratio. The supply current comes from its own line.
proc regen::figures {folder log found} {
    set figures [dict create ratio_100u 0 ratio_30u 0 reasons {}]
    if {![regexp -line {^supply (\S+)$} $log -> supply]} {
        error "the log holds no supply current"
    }
    dict set figures iavg_ua [format %.3f [expr {-1e6 * [kit::number "supply current" $supply -1 1]}]]
    if {[catch {measured $folder $log $found} measured]} {
        dict set figures reasons [list $measured]
        return $figures
    }
    return [dict merge $figures $measured]
}

# Return the search, pick and envelope figures, with the reasons why the ratios cannot stand
proc regen::measured {folder log found} {
    variable check_limit
    variable kick
    set tank [dict get $found tank]
    set f0 [dict get $tank f0]
    set timing [timing $f0 [dict get $found cycle]]
    set reasons {}
    set read [read_log $log]

    # Follow the searches and the pick with their rules
    foreach label {first second} {
        set cycles($label) [lmap cycle [dict get $read search] {
            expr {[lindex $cycle 0] eq $label ? [lrange $cycle 1 end] : [continue]}
        }]
    }
    if {![dict exists $read begin first] || ![dict exists $read kept first]} {
        error "the log holds no trim search"
    }
    set start [dict get $read begin first]
    lassign [search_rule $cycles(first) $start] kept steps
    if {$kept != [dict get $read kept first code] || $steps != [dict get $read kept first steps]} {
        error "the deck kept code [dict get $read kept first code] after [dict get $read kept first steps] steps, the rule $kept after $steps"
    }
    set all_steps $steps
    set rings {}
    dict for {code frequency} [dict get $read rings] {
        if {$frequency > 0} {
            dict set rings $code $frequency
        }
    }
    set code [bank_bench::closest_code $rings $f0]
    if {![dict exists $read picked] || $code != [lindex [dict get $read picked] 0]} {
        error "the deck picked code [dict get $read picked], closest_code picks $code"
    }
    if {$code < 0} {
        lappend reasons "no candidate code still rings at the SA current, so the SA-state resonance is unknown"
        set code [dict get $found point sa_code]
        set f_sa $f0
    } else {
        set f_sa [dict get $rings $code]
    }
    if {[dict exists $read kept second]} {
        lassign [search_rule $cycles(second) [expr {max($kept, 0)}]] kept steps
        if {$kept != [dict get $read kept second code]} {
            error "the deck kept code [dict get $read kept second code] in its second search, the rule $kept"
        }
        incr all_steps $steps
    } elseif {$code != [dict get $found point sa_code]} {
        error "the code moved to $code, but the deck did not search again"
    }
    if {$kept < 0} {
        lappend reasons "no TRIM code decays"
    }
    lassign [dict get $read measure] measured_trim measured_code
    if {$measured_trim != max($kept, 0) || $measured_code != $code} {
        error "the deck measured TRIM $measured_trim and code $measured_code, the search and pick give [expr {max($kept, 0)}] and $code"
    }
    set figures [dict create trim_start $start trim_kept $kept trim_steps $all_steps code $code \
        f_sa_mhz [format %.4f [expr {$f_sa / 1e6}]]]

    # Envelopes at the end of regeneration
    set runs {}
    set names {none on_100u on_30u kicked}
    for {set index 1} {$index <= [llength [dict get $timing checks]]} {incr index} {
        lappend names check$index
    }
    foreach name $names {
        dict set runs $name [kit::read_data [file join $folder $name.txt] vd]
    }
    set none [dict get $runs none]
    set d [end_envelope $none $timing]
    set on100 [end_envelope [dict get $runs on_100u] $timing]
    set on30 [end_envelope [dict get $runs on_30u] $timing]
    set kicked [difference [dict get $runs kicked] $none]
    set curve [curve $kicked $timing]
    set end [end_envelope $kicked $timing]

    # A(tau) = k E(end)/E(tau), k = 1/C of the SA-state resonance, held to the impulse runs
    set k [expr {(2 * acos(-1) * $f_sa) ** 2 * [dict get $tank l]}]
    set charge [expr {$kick * [dict get $tank c]}]
    set index 0
    foreach time [dict get $timing checks] {
        incr index
        set pulse [pulse $charge $time [dict get $timing period] $f0]
        set response [expr {[end_envelope [difference [dict get $runs check$index] $none] $timing] / ($charge * [dict get $pulse weight])}]
        set predicted [expr {$k * $end / [curve_at $curve $time]}]
        set error [expr {$response / $predicted - 1}]
        dict set figures check${index}_err_pct [format %.2f [expr {100 * $error}]]
        if {abs($error) > $check_limit} {
            lappend reasons [format "the impulse at %.1f ns gives %.4g V/C against the kicked curve's %.4g V/C" \
                [expr {($time - [dict get $timing rise]) * 1e9}] $response $predicted]
        }
    }

    # S from .noise at the SA resonance
    if {[catch {noise_density [file join $folder noise.txt] $f_sa} density]} {
        lappend reasons "no S from .noise: $density"
        set density 0
    }
    set integral [gain_integral $curve $timing $end $k]
    set off [expr {sqrt($d ** 2 + $density / 2 * $integral)}]
    dict set figures s_pa2_hz [format %.4g [expr {$density * 1e24}]]
    dict set figures on_100u_mv [format %.5g [expr {$on100 * 1e3}]]
    dict set figures on_30u_mv [format %.5g [expr {$on30 * 1e3}]]
    dict set figures off_mv [format %.5g [expr {$off * 1e3}]]
    dict set figures d_mv [format %.4g [expr {$d * 1e3}]]
    dict set figures gain [format %.4g [expr {$end / [lindex $curve 1]}]]
    if {$off <= 0} {
        lappend reasons "the OFF envelope is 0"
    }
    if {[llength $reasons] == 0} {
        dict set figures ratio_100u [format %.4f [expr {$on100 / $off}]]
        dict set figures ratio_30u [format %.4f [expr {$on30 / $off}]]
    }
    dict set figures reasons $reasons
    return $figures
}

# Run the bench at signoff's point and print its figures
proc regen::main {} {
    set started [clock milliseconds]
    set point [bench::point]
    set found [bench::predicted [dict get $point corner] [dict get $point temp]]
    set folder [dict get $point dir]
    foreach name {none on_100u on_30u kicked check1 check2 noise} {
        file delete [file join $folder $name.txt]
    }
    puts "regen: [dict get $point corner], [dict get $point temp] C, engine TRIM [dict get $found point trim], SA code [dict get $found point sa_code]"
    set log [bench::run $point regen [deck_lines $point $found]]
    set figures [figures $folder $log $found]
    foreach reason [dict get $figures reasons] {
        puts "regen: $reason, so the ratios print 0"
    }
    foreach name {ratio_100u ratio_30u iavg_ua} {
        bench::figure $name [dict get $figures $name]
    }
    dict for {name value} [dict remove $figures ratio_100u ratio_30u iavg_ua reasons] {
        bench::figure $name $value
    }
    bench::figure seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main regen::main
}
