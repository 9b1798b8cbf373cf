# Confirmation of the regeneration bench by noise injection at tt, 27 C

source bench/confirm.tcl
source tests/benches.tcl

set confirm_found [bench::predicted tt 27]
set confirm_timing [regen::timing [dict get $confirm_found tank f0] [dict get $confirm_found cycle]]

# Fail unless a figure lies within a tolerance of its hand value, and print both
proc confirm_near {what got expected tolerance} {
    if {![string is double -strict $got] || abs($got - $expected) > $tolerance} {
        error "$what is '$got', by hand $expected, within $tolerance"
    }
    puts [format "      %-40s %-12.6g by hand %-12.6g" $what $got $expected]
}

# Estimator on made-up envelopes

# OFF envelope^2 of 1 and 3, ON envelope^2 of 26 and 30, all in mV^2 and D = 0:
# OFF^2 = 2, ON^2 = 28 - 2 = 26, ratio sqrt(13). Through r^2 = mean ON^2 / mean OFF^2 - 1,
# var(r^2) = 8/2/2^2 + 28^2/2^4 * 2/2 = 50, so the ratio's error is sqrt(50)/(2 sqrt(13)).
set confirm_off [list 1e-3 [expr {sqrt(3) * 1e-3}]]
set confirm_on [list [expr {sqrt(26) * 1e-3}] [expr {sqrt(30) * 1e-3}]]
case "confirm estimator by hand" {
    set found [confirm::estimate $confirm_off $confirm_on 0]
    confirm_near "ratio" [dict get $found ratio] [expr {sqrt(13)}] 1e-9
    confirm_near "standard error" [dict get $found error] [expr {sqrt(50) / (2 * sqrt(13))}] 1e-9
    confirm_near "bound" [dict get $found bound] [expr {3 * sqrt(50) / (2 * sqrt(13))}] 1e-9
    confirm_near "OFF, mV" [expr {[dict get $found off] * 1e3}] [expr {sqrt(2)}] 1e-9
    confirm_near "ON, mV" [expr {[dict get $found on] * 1e3}] [expr {sqrt(26)}] 1e-9
    confirm_near "OFF^2 standard error" [dict get $found off_error] 0.5 1e-9
}

# With D = 1 mV, ON^2 = 27 and var(r^2) = 1 + 29^2/2^4 = 53.5625.
case "confirm estimator with D by hand" {
    set found [confirm::estimate $confirm_off $confirm_on 1e-3]
    confirm_near "ratio" [dict get $found ratio] [expr {sqrt(13.5)}] 1e-9
    confirm_near "standard error" [dict get $found error] [expr {sqrt(53.5625) / (2 * sqrt(13.5))}] 1e-9
}

case "confirm estimator, cycles in both orders" {
    set forward [confirm::estimate $confirm_off $confirm_on 0]
    set backward [confirm::estimate [lreverse $confirm_off] [lreverse $confirm_on] 0]
    foreach name {ratio error off on} {
        if {abs([dict get $forward $name] - [dict get $backward $name]) > 1e-12 * abs([dict get $forward $name])} {
            error "$name is [dict get $forward $name] forward and [dict get $backward $name] backward"
        }
    }
    puts [format "      ratio %.6f and bound %.6f in both orders" [dict get $forward ratio] [dict get $forward bound]]
}

case "confirm bound just inside and just outside, both sides" {
    set found [confirm::estimate $confirm_off $confirm_on 0]
    set ratio [dict get $found ratio]
    set bound [dict get $found bound]
    foreach {fraction side expected} {0.999 1 1 1.001 1 0 0.999 -1 1 1.001 -1 0} {
        set computed [expr {$ratio + $side * $fraction * $bound}]
        if {[confirm::agrees $ratio $computed $bound] != $expected} {
            error "a computed ratio $fraction bounds [expr {$side > 0 ? "above" : "below"}] gives agreement [expr {!$expected}]"
        }
        puts [format "      computed %.6f, %.3f bounds %s: %s" $computed $fraction \
            [expr {$side > 0 ? "above" : "below"}] [expr {$expected ? "agrees" : "misses"}]]
    }
}

foreach {name off on d words} [list \
    "one OFF cycle"      [lrange $confirm_off 0 0] $confirm_on 0 "the OFF sample holds 1 cycles" \
    "one ON cycle"       $confirm_off [lrange $confirm_on 0 0] 0 "the ON sample holds 1 cycles" \
    "ON below OFF"       $confirm_on $confirm_off 0 "the ON cycles carry no more than the OFF cycles' noise" \
    "OFF all zero"       {0 0} $confirm_on 0 "every OFF envelope is 0" \
    "envelope not a number" [list 1e-3 abc] $confirm_on 0 "an OFF envelope 'abc' is not a finite number" \
    "envelope NaN"       $confirm_off [list NaN 1e-3] 0 "an ON envelope 'NaN' is not a finite number" \
    "negative D"         $confirm_off $confirm_on -1e-3 "D -1e-3 lies outside" \
] {
    case "confirm estimator refuses: $name" [list expect_error [list confirm::estimate $off $on $d] $words]
}

# Bench figures

set confirm_printed {ratio_100u 5.4986 ratio_30u 1.6546 trim_kept 4 code 7 f_sa_mhz 403.1830 s_pa2_hz 63.26
    on_100u_mv 15.494 off_mv 2.8179 d_mv 1.07e-09 gain 8.671}
case "confirm bench figures read" {
    set inputs [confirm::inputs $confirm_printed]
    confirm_near "S, A^2/Hz" [dict get $inputs density] 63.26e-24 1e-30
    confirm_near "SA resonance, Hz" [dict get $inputs f_sa] 403.183e6 1e-3
    if {[dict get $inputs trim] != 4 || [dict get $inputs code] != 7 || [dict get $inputs computed_text] ne "5.4986"} {
        error "read $inputs"
    }
}

foreach {name change words} {
    "no S"                 {dict unset printed s_pa2_hz} "printed no s_pa2_hz"
    "failing ratio"        {dict set printed ratio_100u 0} "printed a ratio of 0"
    "ratio not a number"   {dict set printed ratio_100u nan} "ratio_100u 'nan' is not a finite number"
    "no TRIM code decays"  {dict set printed trim_kept -1} "kept TRIM is '-1'"
    "code past the bank"   {dict set printed code 16} "bank code is '16'"
    "garbled frequency"    {dict set printed f_sa_mhz 403.18MHz} "f_sa_mhz '403.18MHz' is not a finite number"
} {
    case "confirm bench figures refused: $name" [list apply {{change words} {
        set printed $::confirm_printed
        eval $change
        expect_error [list confirm::inputs $printed] $words
    }} $change $words]
}

# Deck

case "confirm source sized from S at the SA resonance" {
    set inputs [confirm::inputs $confirm_printed]
    set point {corner tt temp 27 vdd 1.2 header header.spice netlist cells.spice}
    lassign [confirm::deck_lines $point $confirm_found $inputs] lines timing rms
    # three samples a period, as the noise-sizing check takes them
    set step [expr {[dict get $timing period] / 3}]
    set x [expr {acos(-1) * 403.183e6 * $step}]
    set by_hand [expr {sqrt(63.26e-24 / (2 * $step * (sin($x) / $x) ** 2))}]
    confirm_near "source rms, nA" [expr {$rms * 1e9}] [expr {$by_hand * 1e9}] 1e-9
    set line [lsearch -inline -glob $lines "Irandom *"]
    if {![regexp {trrandom\(2 (\S+) 0 (\S+) 0\)} $line -> sample sigma]
            || abs($sample / $step - 1) > 1e-9 || abs($sigma / $rms - 1) > 1e-9} {
        error "the source line is '$line'"
    }
    set runs [llength [lsearch -all -glob $lines "tran *"]]
    if {$runs != $confirm::off_cycles + $confirm::on_cycles + 2} {
        error "the deck holds $runs transient runs"
    }
    puts [format "      %s, %d transient runs" $line $runs]
}

# Per-cycle files

# Write a made-up run on the bench's grid: a sine at f0 of some amplitude, which
# the end window of five periods at 30 points each reads back exactly
proc confirm_file {path amplitude} {
    set step [dict get $::confirm_timing step]
    set count [expr {int([dict get $::confirm_timing fall] / $step + 1.5)}]
    set text " time vd\n"
    for {set index 0} {$index < $count} {incr index} {
        append text [format " %.10e %.10e\n" [expr {$index * $step}] [expr {$amplitude * sin(2 * acos(-1) * $index / 30.0)}]]
    }
    kit::write_file $path $text
}

# OFF envelopes alternate between 1 and sqrt(3) mV and ON between sqrt(26) and sqrt(30) mV.
# With 25 of each OFF and 5 of each ON: var(r^2) = (40/9)/10/4 + 784/16 * (50/49)/50 = 1/9 + 1,
# so the ratio's error is sqrt(10/9)/(2 sqrt(13)).
set confirm_made [file join $scratch made]
set index 0
foreach name [confirm::cycle_names off] {
    confirm_file [file join $confirm_made $name.txt] [expr {[incr index] % 2 ? 1e-3 : sqrt(3) * 1e-3}]
}
foreach name [confirm::cycle_names on] {
    confirm_file [file join $confirm_made $name.txt] [expr {[incr index] % 2 ? sqrt(26) * 1e-3 : sqrt(30) * 1e-3}]
}
confirm_file [file join $confirm_made on_silent.txt] 15e-3
confirm_file [file join $confirm_made on_clean.txt] 15.494e-3

case "confirm per-cycle files by hand" {
    set found [confirm::envelopes $confirm_made $confirm_timing]
    set off [lsort -unique -real [lmap value [dict get $found off] {format %.9f [expr {$value * 1e3}]}]]
    set on [lsort -unique -real [lmap value [dict get $found on] {format %.9f [expr {$value * 1e3}]}]]
    if {[llength [dict get $found off]] != 50 || [llength [dict get $found on]] != 10} {
        error "read [llength [dict get $found off]] OFF and [llength [dict get $found on]] ON cycles"
    }
    confirm_near "lower OFF envelope, mV" [lindex $off 0] 1 1e-8
    confirm_near "upper OFF envelope, mV" [lindex $off 1] [expr {sqrt(3)}] 1e-8
    confirm_near "lower ON envelope, mV" [lindex $on 0] [expr {sqrt(26)}] 1e-8
    confirm_near "upper ON envelope, mV" [lindex $on 1] [expr {sqrt(30)}] 1e-8
    confirm_near "silent ON envelope, mV" [expr {[dict get $found on_silent] * 1e3}] 15 1e-8
    if {[llength $off] != 2 || [llength $on] != 2} {
        error "the envelopes take values $off and $on"
    }
}

case "confirm figures of made-up files by hand" {
    set inputs [confirm::inputs $confirm_printed]
    set figures [confirm::figures $confirm_made "shunt 0.004" $confirm_found $confirm_timing $inputs 1e-6]
    confirm_near "ratio" [dict get $figures ratio] [format %.4f [expr {sqrt(13)}]] 0
    confirm_near "bound" [dict get $figures bound] [format %.4f [expr {3 * sqrt(10.0 / 9) / (2 * sqrt(13))}]] 0
    confirm_near "OFF, mV" [dict get $figures off_mv] [format %.5g [expr {sqrt(2)}]] 0
    confirm_near "clean shift, %" [dict get $figures clean_shift_pct] 0.000 0
    if {[dict get $figures within]} {
        error "a ratio of [dict get $figures ratio] agrees with 5.4986 within [dict get $figures bound]"
    }

    # The lead-in share is gain^2 S / (2 (G + Gp) C) over OFF^2, C = 1/(w^2 L) at the SA resonance, Gp = 1/(Q w0 L)
    set pi [expr {acos(-1)}]
    set capacitance [expr {1 / ((2 * $pi * 403.183e6) ** 2 * 5.6e-9)}]
    set gp [expr {1 / (40 * 2 * $pi * 403.5e6 * 5.6e-9)}]
    set by_hand [expr {100 * 8.671 ** 2 * 63.26e-24 / (2 * (0.004 + $gp) * $capacitance) / 2.8179e-3 ** 2}]
    confirm_near "lead-in share, %" [dict get $figures lead_pct] [format %.3f $by_hand] 0
    confirm::print $figures "      "
}

foreach {name log words} {
    "no shunt line"  "op\nac"      "the log holds no shunt line"
    "garbled shunt"  "shunt 4e-3S" "shunt conductance '4e-3S' is not a finite number"
} {
    case "confirm log refused: $name" [list expect_error [list confirm::figures $confirm_made $log $confirm_found \
        $confirm_timing [confirm::inputs $confirm_printed] 1e-6] $words]
}

# Copy the made-up runs, garble one file with a script on its lines and return the copy
proc confirm_garbled {name script} {
    set folder [file join $::scratch garbled [string map {" " _} $name]]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy $::confirm_made $folder
    set path [file join $folder on_05.txt]
    set lines [split [string trimright [kit::read_file $path "made-up run"] \n] \n]
    set lines [apply [list lines $script] $lines]
    if {$lines eq "-"} {
        file delete $path
    } else {
        kit::write_file $path [join $lines \n]\n
    }
    return $folder
}

foreach {name script words} {
    "file missing"         {return -}                                   "ngspice wrote no"
    "header garbled"       {lreplace $lines 0 0 " time vx"}             "the header does not list the deck's vectors"
    "value not a number"   {lreplace $lines 100 100 " 8.2e-09 abc"}     "'abc' is not a number"
    "value NaN"            {lreplace $lines 100 100 " 8.1784875e-09 NaN"} "is not a finite number"
    "field missing"        {lreplace $lines 100 100 " 8.1784875e-09"}   "1 fields, expected 2"
    "row missing"          {lreplace $lines 100 100}                    "off the run's grid"
    "last row missing"     {lrange $lines 0 end-1}                      "the first run"
    "cut short"            {lrange $lines 0 end-200}                    "rows, the run"
} {
    case "confirm garbled per-cycle file fails: $name" [list apply {{name script words} {
        set folder [confirm_garbled $name $script]
        expect_error [list confirm::envelopes $folder $::confirm_timing] $words
        puts "      fails, saying '$words'"
    }} $name $script $words]
}

# The confirmation in ngspice

set confirm_bench [file join $scratch regen]
case "confirm regeneration bench at tt, 27 C" {
    set confirm_regen [bench_run regen tt 27 -folder $confirm_bench]
    set confirm_inputs [confirm::inputs $confirm_regen]
}

case "confirm run and its repeat at tt, 27 C" {
    if {![info exists confirm_inputs]} {
        error "the regeneration bench gave nothing to confirm"
    }
    set point [dict create corner tt temp 27 vdd [dict get [kit::corners signoff/sro.limits.toml] tt vdd] \
        header [file join $confirm_bench header.spice] netlist [file join $confirm_bench cells.spice]]
    puts [format "      %d OFF and %d ON cycles at TRIM %s, code %s, S %s pA^2/Hz, run twice side by side" \
        $confirm::off_cycles $confirm::on_cycles [dict get $confirm_inputs trim] [dict get $confirm_inputs code] \
        [dict get $confirm_regen s_pa2_hz]]
    set started [clock milliseconds]
    set confirm_runs [confirm::run $point $confirm_found $confirm_inputs [list [file join $scratch run] [file join $scratch repeat]]]
    puts [format "      both runs took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    confirm::print [lindex $confirm_runs 0] "      "
}

case regen_confirm_deck {
    if {![info exists confirm_runs]} {
        error "the confirmation did not run"
    }
    set figures [lindex $confirm_runs 0]
    set shift [expr {[dict get $figures clean_shift_pct] / 100}]
    if {abs($shift) > $confirm::deck_limit} {
        error "the noiseless ON run gives [dict get $figures on_clean_mv] mV against the bench's [dict get $figures on_bench_mv] mV"
    }
    puts [format "      noiseless ON %s mV against the bench's %s mV; with the silent source's breakpoints %s mV (%s %%)" \
        [dict get $figures on_clean_mv] [dict get $figures on_bench_mv] [dict get $figures on_silent_mv] \
        [dict get $figures silent_shift_pct]]
}

case regen_confirm_ratio {
    if {![info exists confirm_runs]} {
        error "the confirmation did not run"
    }
    set figures [lindex $confirm_runs 0]
    set message [format "brute-force ratio %s against the computed %s, bound %s (OFF %s mV against %s, ON %s mV against %s)" \
        [dict get $figures ratio] [dict get $figures computed] [dict get $figures bound] [dict get $figures off_mv] \
        [dict get $figures off_bench_mv] [dict get $figures on_mv] [dict get $figures on_bench_mv]]
    if {![dict get $figures within]} {
        error $message
    }
    puts "      $message"
}

case regen_confirm_repeat {
    if {![info exists confirm_runs]} {
        error "the confirmation did not run"
    }
    lassign $confirm_runs first second
    dict for {name value} $first {
        if {[dict get $second $name] ne $value} {
            error "the repeat prints $name = [dict get $second $name], the run $value"
        }
    }
    puts "      the repeat prints the same [dict size $first] figures"
}
