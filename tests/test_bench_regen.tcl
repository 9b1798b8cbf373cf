# Regeneration bench: search rule, envelopes, injected current, failing figures and one run at tt, 27 C

source bench/regen.tcl
source sizing/netlist.tcl
source tests/benches.tcl

set regen_scratch [file join $scratch bench_regen]
file mkdir $regen_scratch

# Fail unless a figure lies within a tolerance of its hand value, and print both
proc regen_near {what got expected tolerance} {
    if {![string is double -strict $got] || abs($got - $expected) > $tolerance} {
        error "$what is '$got', by hand $expected, within $tolerance"
    }
    puts [format "      %-48s %-14.6g by hand %-14.6g" $what $got $expected]
}

# Return search cycles from a code and a list of decays (1) and growths (0)
proc regen_cycles {start way outcomes} {
    set cycles {}
    set code $start
    foreach decays $outcomes {
        lappend cycles [list $code 1.0 [expr {$decays ? 0.9 : 1.1}]]
        incr code [expr {$decays ? 1 : -1}]
    }
    return $cycles
}

# Search rule

case regen_search_from_above_critical {
    set got [regen::search_rule [regen_cycles 9 -1 {0 0 1}] 9]
    if {$got ne {7 2}} {
        error "kept and steps are '$got', expected 7 after 2 steps"
    }
    puts "      from 9: 9 and 8 grow, 7 decays, kept 7 after 2 steps"
}

case regen_search_from_below_critical {
    set got [regen::search_rule [regen_cycles 3 1 {1 1 0}] 3]
    if {$got ne {4 2}} {
        error "kept and steps are '$got', expected 4 after 2 steps"
    }
    puts "      from 3: 3 and 4 decay, 5 grows, kept 4 after 2 steps"
}

case regen_search_ends_of_range {
    if {[set got [regen::search_rule [regen_cycles 14 1 {1 1}] 14]] ne {15 1}} {
        error "from 14 with both decaying: '$got', expected 15 after 1 step"
    }
    if {[set got [regen::search_rule [regen_cycles 1 -1 {0 0}] 1]] ne {-1 1}} {
        error "from 1 with both growing: '$got', expected -1 (no code decays) after 1 step"
    }
    puts "      15 kept at the top, none kept when 0 grows"
}

case regen_search_step_limit {
    set outcomes [lrepeat 16 1]
    set got [regen::search_rule [lrange [regen_cycles 0 1 $outcomes] 0 14] 0]
    if {$got ne {14 15}} {
        error "from 0 with every code decaying: '$got', expected 14 after 15 steps"
    }
    puts "      from 0 with every code decaying the search stops after 15 steps at 14"
}

case regen_search_refuses_other_code {
    expect_error {regen::search_rule {{5 1.0 0.9} {5 1.0 0.9}} 5} "where the rule steps to 6"
    expect_error {regen::search_rule {{5 1.0 0.9}} 5} "without a decision"
}

# Envelopes and the gain integral

case regen_envelope_of_sine {
    set values {}
    for {set index 0} {$index < 60} {incr index} {
        lappend values [expr {0.5 + 2e-3 * sin(2 * acos(-1) * ($index + 0.3) / 30)}]
    }
    regen_near "envelope of a 2 mV sine on 0.5 V, mV" [expr {[regen::envelope_of $values 0 30] * 1e3}] 2.0 1e-9
    regen_near "over two periods, mV" [expr {[regen::envelope_of $values 0 60] * 1e3}] 2.0 1e-9
    expect_error {regen::envelope_of {1 2 3} 1 2} "holds 1 samples"
}

case regen_gain_integral_by_hand {
    # a flat curve of 0.5 from 10 to 110 ns: (k end / E)^2 = (2 x 3 / 0.5)^2 = 144 over 100 ns
    set timing [dict create rise 10e-9]
    set curve {}
    for {set index 0} {$index <= 100} {incr index} {
        lappend curve [expr {10e-9 + $index * 1e-9}] 0.5
    }
    regen_near "integral, 1e-6 V^2 s" [expr {[regen::gain_integral $curve $timing 3.0 2.0] * 1e6}] [expr {144 * 100e-9 * 1e6}] 1e-9

    # growth that doubles E halves A: the integral falls below the flat one
    set rising {}
    foreach {time envelope} $curve {
        lappend rising $time [expr {0.5 * (1 + ($time - 10e-9) / 100e-9)}]
    }
    set got [regen::gain_integral $rising $timing 3.0 2.0]
    regen_near "integral of 144/(1+x)^2 over 100 ns, 1e-6 V^2 s" [expr {$got * 1e6}] [expr {144 * 100e-9 / 2 * 1e6}] 0.01
}

case regen_impulse_weight_by_hand {
    set period [expr {1 / 403.5e6}]
    set pulse [regen::pulse 2e-15 100e-9 $period 403.5e6]
    set pi [expr {acos(-1)}]
    set by_hand [expr {sin($pi * 0.06) / ($pi * 0.06) * sin($pi * 0.01) / ($pi * 0.01)}]
    regen_near "weight of a T/20 + T/100 trapezoid at f0" [dict get $pulse weight] $by_hand 1e-12
    regen_near "charge, fC" [expr {[dict get $pulse current] * ([dict get $pulse flat] + [dict get $pulse ramp]) * 1e15}] 2.0 1e-9
    regen_near "centre, ns" [expr {([dict get $pulse start] + [dict get $pulse ramp] + [dict get $pulse flat] / 2) * 1e9}] 100.0 1e-9
}

# Injected current (review case 5)

case regen_input_current_by_hand {
    # 100 uV x Gp, Gp = 1/(Q w0 L) = 1/(40 x 2 pi 403.5 MHz x 5.6 nH) = 1.76087 mS
    set found [bench::predicted tt 27]
    set tank [dict get $found tank]
    if {[dict get $tank l] != 5.6e-9 || [dict get $tank q] != 40 || [dict get $tank f0] != 403.5e6} {
        error "the points file's tank is not the 5.6 nH, Q 40 tank of the hand calculation"
    }
    regen_near "100 uV input, nA" [expr {[regen::input_current $tank 100e-6] * 1e9}] 176.087 0.001
    regen_near "30 uV input, nA" [expr {[regen::input_current $tank 30e-6] * 1e9}] 52.826 0.001
    set set {}
    foreach line [regen::deck_lines {vdd 1.2} $found] {
        if {[regexp {^alter @isig\[sin\] = \[ 0 (\S+) (\S+) 0 \]$} $line -> amplitude frequency] && $amplitude > 0} {
            lappend set [expr {$amplitude * 1e9}] $frequency
        }
    }
    if {[llength $set] != 6} {
        error "the deck sets the input [expr {[llength $set] / 2}] times, expected three times"
    }
    regen_near "deck's input at 100 uV, nA" [lindex $set 0] 176.087 0.001
    regen_near "deck's input at 30 uV, nA" [lindex $set 2] 52.826 0.001
    regen_near "supply run's input, nA" [lindex $set 4] 176.087 0.001
    regen_near "input frequency at 30 points a period, MHz" [expr {[lindex $set 1] / 1e6}] 402.0347 1e-4
}

# Step error (review case R2)

case regen_input_follows_step_error {
    # atan(x)/x with x = pi/30 is 1 - x^2/3 + x^4/5 - x^6/7 = 0.9963684
    set period [expr {1 / 403.5e6}]
    regen_near "403.5 MHz at 30 points a period, MHz" [expr {[regen::stepped_frequency 403.5e6 [expr {$period / 30}]] / 1e6}] \
        [expr {403.5 * 0.9963684}] 1e-4
    regen_near "at 100 points a period, MHz" [expr {[regen::stepped_frequency 403.5e6 [expr {$period / 100}]] / 1e6}] \
        [expr {403.5 * (1 - (acos(-1) / 100) ** 2 / 3)}] 1e-4
    set line [regen::input_line 1e-7 403.5e6 [expr {$period / 30}]]
    if {![regexp {^alter @isig\[sin\] = \[ 0 1\.000000e-07 (\S+) 0 \]$} $line -> frequency] || abs($frequency / 402.0347e6 - 1) > 1e-6} {
        error "the input line is '$line'"
    }
    puts "      $line"
    expect_error {regen::stepped_frequency 403.5e6 0} "step 0 lies outside"
}

# Log and .noise input

case regen_log_refuses_garbled_lines {
    expect_error {regen::read_log "search first 5 0.001"} "cannot read the search line"
    expect_error {regen::read_log "search first 5.5 0.001 0.002"} "not a whole number"
    expect_error {regen::read_log "kept first 7"} "cannot read the kept line"
    expect_error {regen::read_log "ring 7"} "cannot read the ring line"
    expect_error {regen::read_log "search first 5 0.001 nan"} "not a finite number"
}

case regen_noise_density_input {
    set path [file join $regen_scratch noise.txt]
    kit::write_file $path " frequency inoise_spectrum onoise_spectrum\n 4.0e+08 8e-12 1e-9\n 4.1e+08 1.0e-11 1e-9\n"
    regen_near "S at 405 MHz, pA^2/Hz" [expr {[regen::noise_density $path 405e6] * 1e24}] 81.0 1e-9
    expect_error {regen::noise_density $path 420e6} "outside the .noise band"
    expect_error {regen::noise_density [file join $regen_scratch none.txt] 405e6} "ngspice wrote no"
    kit::write_file $path " frequency inoise_spectrum onoise_spectrum\n 4.0e+08 8e-12\n"
    expect_error {regen::noise_density $path 405e6} "fields"
}

# One run at tt, 27 C

set regen_folder [file join $regen_scratch tt_27]
set regen_figures {}
case regen_bench_at_tt_27 {
    set regen_figures [bench_run regen tt 27 -folder $regen_folder]
    foreach name {ratio_100u ratio_30u iavg_ua trim_start trim_kept trim_steps code f_sa_mhz check1_err_pct check2_err_pct seconds} {
        if {![dict exists $regen_figures $name]} {
            error "the bench prints no $name"
        }
    }
    if {[dict get $regen_figures ratio_100u] <= 0} {
        error "the bench prints a failing ratio at tt, 27 C"
    }
    puts "      one point took [dict get $regen_figures seconds] s"
}

# Return the engine's prediction at tt, 27 C and its SA current of a TRIM code
proc regen_engine {} {
    set sizes [netlist::read_sizes build/sizing/sro.dict]
    foreach prediction [dict get $sizes predictions] {
        if {[dict get $prediction corner] eq "tt" && [dict get $prediction temp] == 27} {
            set mirror [dict get $sizes mirror]
            set unit [expr {[dict get $prediction sa_current] / ([dict get $mirror base] + [dict get $prediction code] * [dict get $mirror lsb])}]
            return [dict create critical [dict get $prediction critical] unit $unit base [dict get $mirror base] lsb [dict get $mirror lsb]]
        }
    }
    error "build/sizing/sro.dict holds no prediction at tt, 27 C"
}

# Review case 3: the critical current lies between the kept code's and the next one's
case regen_kept_code_against_engine_critical {
    set engine [regen_engine]
    set kept [dict get $regen_figures trim_kept]
    set low [expr {([dict get $engine base] + $kept * [dict get $engine lsb]) * [dict get $engine unit]}]
    set high [expr {$low + [dict get $engine lsb] * [dict get $engine unit]}]
    set middle [expr {($low + $high) / 2}]
    puts [format "      kept TRIM %d: %.1f to %.1f uA, engine's critical current %.1f uA" $kept \
        [expr {$low * 1e6}] [expr {$high * 1e6}] [expr {[dict get $engine critical] * 1e6}]]
    set error [expr {$middle / [dict get $engine critical] - 1}]
    if {abs($error) > 0.15} {
        error [format "the kept code's middle current lies %.1f %% from the engine's critical current" [expr {100 * $error}]]
    }
    puts [format "      the middle lies %.1f %% from it, within 15 %%" [expr {100 * $error}]]
}

# Search from either side of critical, the search alone in one deck each
case regen_search_from_either_side {
    set found [bench::predicted tt 27]
    set kept [dict get $regen_figures trim_kept]
    set runs {}
    foreach {name start} {above 15 below 0} {
        set folder [file join $regen_scratch search_$name]
        file delete -force $folder
        file mkdir $folder
        set deck [list "* regen search from $start" ".include [bench_header $folder tt 27]" ".include [file normalize netlist/sro_core.spice]" \
            {*}[regen::deck_lines {vdd 1.2} $found [dict create start $start stages search]] ".end"]
        kit::write_file [file join $folder search.sp] [join $deck \n]\n
        dict set runs $name [list $folder [file join $folder search.sp]]
    }
    set logs [kit::ngspice_all $runs 2]
    foreach {name start} {above 15 below 0} {
        set read [regen::read_log [dict get $logs $name]]
        lassign [regen::search_rule [lmap cycle [dict get $read search] {lrange $cycle 1 end}] $start] got steps
        if {$got != [dict get $read kept first code]} {
            error "from $start the deck kept [dict get $read kept first code], the rule $got"
        }
        puts "      from TRIM $start ($name critical): kept $got after $steps steps"
        if {$got != $kept} {
            error "from $start the search keeps $got, from the engine's code $kept"
        }
    }
}

# The kicked run's ringing at 30 points a period, less its step error, against the SA-state resonance at 100
case regen_kicked_ringing_against_sa_resonance {
    set found [bench::predicted tt 27]
    set timing [regen::timing [dict get $found tank f0] [dict get $found cycle]]
    set none [kit::read_data [file join $regen_folder none.txt] vd]
    set kicked [regen::difference [kit::read_data [file join $regen_folder kicked.txt] vd] $none]
    set rise [dict get $timing rise]
    set crossings {}
    foreach time [bank_bench::rising_crossings [dict get $kicked scale] [dict get $kicked vd]] {
        if {$time >= $rise + 80e-9 && $time <= $rise + 190e-9} {
            lappend crossings $time
        }
    }
    set ringing [expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
    set factor [expr {[regen::stepped_frequency 403.5e6 [dict get $timing step]] / 403.5e6}]
    set f_sa [expr {[dict get $regen_figures f_sa_mhz] * 1e6}]
    puts [format "      ringing %.3f MHz over %d periods, %.3f MHz less the step error, SA-state resonance %.3f MHz" \
        [expr {$ringing / 1e6}] [expr {[llength $crossings] - 1}] [expr {$ringing / $factor / 1e6}] [expr {$f_sa / 1e6}]]
    if {abs($ringing / $factor / $f_sa - 1) > 1e-3} {
        error "the kicked run rings [format %.3f [expr {100 * ($ringing / $factor / $f_sa - 1)}]] % from the SA-state resonance"
    }
}

# The supply current at the bench's coarse step against a run at 30 points a period, in one deck
case regen_supply_step_against_fine_run {
    set found [bench::predicted tt 27]
    set tank [dict get $found tank]
    set f0 [dict get $tank f0]
    set timing [regen::timing $f0 [dict get $found cycle]]
    set folder [file join $regen_scratch supply]
    file delete -force $folder
    file mkdir $folder
    set lines [list "* regen supply at two steps" ".include [bench_header $folder tt 27]" ".include [file normalize netlist/sro_core.spice]" \
        {*}[regen::sources 1.2 $tank $timing [dict get $regen_figures trim_kept] [dict get $regen_figures code]] \
        ".control" "set noaskquit" [regen::save_line] "setplot new" "set store = \$curplot" "let supply = 0" \
        {*}[regen::periodic_lines 1.2] {*}[regen::supply_lines $timing $tank $f0 30] \
        {*}[regen::supply_lines $timing $tank $f0 $regen::supply_points] "quit" ".endc" ".end"]
    kit::write_file [file join $folder supply.sp] [join $lines \n]\n
    set log [kit::ngspice $folder [file join $folder supply.sp]]
    set values [regexp -all -inline -line {^supply (\S+)$} $log]
    if {[llength $values] != 4} {
        error "the deck gives [expr {[llength $values] / 2}] supply lines"
    }
    set fine [expr {-1e6 * [lindex $values 1]}]
    set coarse [expr {-1e6 * [lindex $values 3]}]
    regen_near "supply at $regen::supply_points points a period, uA" $coarse $fine [expr {0.005 * $fine}]
    regen_near "bench's iavg_ua against the coarse run, uA" [dict get $regen_figures iavg_ua] $coarse 0.01
}

# Failing figures

# Copy the tt, 27 C run folder and return the copy's path
proc regen_copy {name} {
    global regen_folder regen_scratch
    set folder [file join $regen_scratch $name]
    file delete -force $folder
    file copy $regen_folder $folder
    return $folder
}

# Return the figures of a run folder, its log read from the folder
proc regen_figures_of {folder} {
    return [regen::figures $folder [kit::read_file [file join $folder regen.log] log] [bench::predicted tt 27]]
}

case regen_missing_noise_fails {
    set folder [regen_copy no_noise]
    file delete [file join $folder noise.txt]
    set figures [regen_figures_of $folder]
    if {[dict get $figures ratio_100u] != 0 || [dict get $figures ratio_30u] != 0} {
        error "without the .noise output the ratios are [dict get $figures ratio_100u] and [dict get $figures ratio_30u]"
    }
    puts "      ratios 0: [dict get $figures reasons]"
}

case regen_garbled_envelope_line_fails {
    set folder [regen_copy garbled]
    set log [kit::read_file [file join $folder regen.log] log]
    if {![regexp -line {^search first \S+ (\S+) \S+$} $log line early]} {
        error "the run's log holds no search line"
    }
    set index [string first $line $log]
    set log [string replace $log $index [expr {$index + [string length $line] - 1}] [string map [list $early "${early}x"] $line]]
    kit::write_file [file join $folder regen.log] $log
    set figures [regen_figures_of $folder]
    if {[dict get $figures ratio_100u] != 0} {
        error "with a garbled envelope line the ratio is [dict get $figures ratio_100u]"
    }
    puts "      ratios 0: [dict get $figures reasons]"
}

# Scale the first impulse run's response, the no-input run kept
proc regen_scaled_check {name scale} {
    set folder [regen_copy $name]
    set none [kit::read_data [file join $folder none.txt] vd]
    set check [kit::read_data [file join $folder check1.txt] vd]
    set lines [list " time vd"]
    foreach time [dict get $check scale] value [dict get $check vd] base [lrange [dict get $none vd] 0 [llength [dict get $check vd]]-1] {
        lappend lines [format " %.10e %.10e" $time [expr {$base + $scale * ($value - $base)}]]
    }
    kit::write_file [file join $folder check1.txt] [join $lines \n]\n
    return [regen_figures_of $folder]
}

case regen_impulse_check_limit {
    set error [expr {[dict get $regen_figures check1_err_pct] / 100.0}]

    # Scale the response to land 2 % inside and 2 % outside the 10 % limit
    set inside [regen_scaled_check check_inside [expr {1.08 / (1 + $error)}]]
    set outside [regen_scaled_check check_outside [expr {1.12 / (1 + $error)}]]
    puts "      check 1 at +[dict get $inside check1_err_pct] %: ratio [dict get $inside ratio_100u]; at +[dict get $outside check1_err_pct] %: ratio [dict get $outside ratio_100u]"
    if {[dict get $inside ratio_100u] <= 0} {
        error "a check 8 % off fails the ratio"
    }
    if {[dict get $outside ratio_100u] != 0} {
        error "a check 12 % off leaves the ratio at [dict get $outside ratio_100u]"
    }
    set low [regen_scaled_check check_low [expr {0.88 / (1 + $error)}]]
    if {[dict get $low ratio_100u] != 0} {
        error "a check 12 % low leaves the ratio at [dict get $low ratio_100u]"
    }
}

case regen_missing_supply_fails {
    expect_error {regen::figures $regen_folder "begin first 5" [bench::predicted tt 27]} "no supply current"
}
