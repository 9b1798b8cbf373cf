# Noise-sizing check: source sizing, averages, the log reader and the check at tt, 27 C

source bench/noise_check.tcl
source tests/benches.tcl

set noise_scratch [file join $scratch noise_check]
file mkdir $noise_scratch

# Fail unless a figure lies within a relative tolerance of its hand value, and print both
proc noise_near {what got expected tolerance} {
    if {![string is double -strict $got] || abs($got - $expected) > $tolerance * abs($expected)} {
        error "$what is '$got', by hand $expected, within [expr {100 * $tolerance}] %"
    }
    puts [format "      %-60s %-13.6g by hand %-13.6g" $what $got $expected]
}

# Sizing of the sources

# S = 5.26e-23 A^2/Hz at 403.5 MHz with the bench's samples every h = 1/(3 x 403.5 MHz) = 826.10 ps.
# sinc(pi/3) = 0.866025/1.047198 = 0.826993, so the held trrandom sample needs
# sqrt(S / (2 h 0.683918)) = 215.754 nA and the interpolated trnoise sample
# sqrt(S / (2 h 0.467744)) = 260.889 nA. Near DC both would need sqrt(S / 2h) = 178.427 nA.
# With h = 1/(2 x 403.5 MHz) = 1239.16 ps, sinc(pi/2) = 2/pi = 0.636620 gives
# sqrt(S / (2 h 0.405285)) = 228.841 nA and sqrt(S / (2 h 0.164256)) = 359.463 nA.
set noise_step [expr {1 / (3 * 403.5e6)}]

# Fail unless a sizing procedure, called as a command prefix, gives the hand values
proc noise_rms_by_hand {command} {
    foreach {kind frequency per_period expected} {trrandom 403.5e6 3 215.7537e-9 trnoise 403.5e6 3 260.8893e-9
            trrandom 0 3 178.4269e-9 trnoise 0 3 178.4269e-9 trrandom 403.5e6 2 228.8414e-9 trnoise 403.5e6 2 359.4632e-9} {
        noise_near "$kind rms at [expr {$frequency / 1e6}] MHz, $per_period samples a period, A" \
            [{*}$command $kind 5.26e-23 $frequency [expr {1 / ($per_period * 403.5e6)}]] $expected 1e-5
    }
}

case "noise_check source rms by hand" {
    noise_rms_by_hand noise_check::source_rms
}

case "noise_check held samples give back S" {
    set rms [noise_check::source_rms trrandom 5.26e-23 403.5e6 $noise_step]
    set shape [expr {(sin(acos(-1) / 3) / (acos(-1) / 3)) ** 2}]
    noise_near "2 sigma^2 h sinc^2 at f0, A^2/Hz" [expr {2 * $rms ** 2 * $noise_step * $shape}] 5.26e-23 1e-9
}

# The planted bug sizes each source from the two-sided density sigma^2 h.
case "noise_check planted factor of 2 fails the hand calculation" {
    set tree [bench_tree noise_check [file join $noise_scratch factor_two]]
    if {[catch {exec patch -p1 --fuzz=0 --batch --silent --no-backup-if-mismatch -d $tree \
            -i [file normalize tests/faults/noise_check_rms_factor.patch]} message]} {
        error "noise_check_rms_factor.patch does not apply to bench/noise_check.tcl: $message"
    }
    set child [interp create]
    try {
        $child eval [list source [file join $tree bench noise_check.tcl]]
        set got [$child eval noise_check::source_rms trrandom 5.26e-23 403.5e6 $noise_step]
        puts [format "      patched trrandom rms %.4f nA, %.4f times the hand value" [expr {$got * 1e9}] [expr {$got / 215.7537e-9}]]
        expect_error [list noise_rms_by_hand [list $child eval noise_check::source_rms]] "by hand"
    } finally {
        interp delete $child
    }
}

foreach {name script words} {
    "unknown source"        {noise_check::source_rms trnoize 5.26e-23 403.5e6 1e-9} "unknown noise source 'trnoize'"
    "density not a number"  {noise_check::source_rms trrandom 5e-23A 403.5e6 1e-9} "noise density '5e-23A' is not a finite number"
    "negative density"      {noise_check::source_rms trrandom -5e-23 403.5e6 1e-9} "noise density -5e-23 lies outside"
    "zero step"             {noise_check::source_rms trrandom 5e-23 403.5e6 0} "sample step 0 lies outside"
    "one sample a period"   {noise_check::source_rms trrandom 5e-23 403.5e6 [expr {1 / 403.5e6}]} "puts almost no density"
} {
    case "noise_check sizing fails: $name" [list expect_error $script $words]
}

case "noise_check TRIM code below the kept one" {
    foreach {kept expected} {5 0 7 2 15 10 4 0 0 0} {
        set got [noise_check::trim_code $kept]
        if {$got != $expected} {
            error "kept TRIM $kept gives $got, expected $expected"
        }
    }
    puts "      kept 5, 7, 15, 4 and 0 give 0, 2, 10, 0 and 0"
    expect_error {noise_check::trim_code five} "kept TRIM 'five'"
    expect_error {noise_check::trim_code 16} "kept TRIM '16'"
    expect_error {noise_check::trim_code -1} "kept TRIM '-1'"
}

# Judgement and averages

case "noise_check within 20 % on both sides" {
    foreach {ratio expected} {0.7999 0 0.8001 1 1.0 1 1.1999 1 1.2001 0 0 0 2 0} {
        if {[noise_check::within $ratio 0.2] != $expected} {
            error "ratio $ratio reads as [expr {$expected ? "outside" : "inside"}] 20 %"
        }
    }
    puts "      0.7999 and 1.2001 fail, 0.8001, 1.0 and 1.1999 pass"
    expect_error {noise_check::within NaN 0.2} "ratio 'NaN' is not a finite number"
    expect_error {noise_check::within 1.0 20} "tolerance 20 lies outside"
}

# Samples at 0, 1, 3 and 4 ns of 0, 2, 2 and 0 V: mean 6/4 = 1.5 V, squared deviations
# 2.25, 0.25, 0.25 and 2.25, whose trapezoid 1.25 + 0.5 + 1.25 over 4 ns gives 0.75 V^2.
# From 1 ns on: mean 5/3 V, trapezoid (1/9 + 1/9) + (1/9 + 25/9)/2 = 15/9 over 3 ns gives 5/9 V^2.
case "noise_check variance by hand" {
    foreach {from offset mean variance} [list 0 0 1.5 0.75 0 0.9 2.4 0.75 1e-9 0 [expr {5 / 3.0}] [expr {5 / 9.0}] 0.5e-9 0 [expr {5 / 3.0}] [expr {5 / 9.0}]] {
        set found [noise_check::variance {0 1e-9 3e-9 4e-9} [lmap value {0 2 2 0} {expr {$value + $offset}}] $from]
        noise_near "mean from $from s, offset $offset V" [dict get $found mean] $mean 1e-12
        noise_near "variance from $from s, offset $offset V" [dict get $found variance] $variance 1e-12
    }
}

case "noise_check variance of a sampled sine is half its square" {
    set times {}
    set values {}
    for {set index 0} {$index <= 40 * 25} {incr index} {
        lappend times [expr {$index * 1e-9 / 40}]
        lappend values [expr {0.9 + 3e-5 * sin(2 * acos(-1) * $index / 40)}]
    }
    set found [noise_check::variance $times $values 0]
    noise_near "variance of a 30 uV sine on 0.9 V, V^2" [dict get $found variance] 4.5e-10 1e-9
    noise_near "its mean, V" [dict get $found mean] 0.9 1e-12
}

foreach {name times values from words} {
    "one value short"     {0 1 2} {0 1} 0 "the trace holds 3 times and 2 values"
    "not a number"        {0 1 2} {0 x 0} 0 "trace value 'x' is not a finite number"
    "time going back"     {0 2e-9 1e-9} {0 1 0} 0 "the trace's time 1e-9 does not follow 2e-9"
    "time repeated"       {0 1e-9 1e-9} {0 1 0} 0 "the trace's time 1e-9 does not follow 1e-9"
    "time out of range"   {0 1e-9 2} {0 1 0} 0 "trace time 2 lies outside"
    "too short after the lead-in" {0 1e-9 2e-9} {0 1 0} 1.5e-9 "fewer than 2 samples from 1.5e-9 s on"
    "empty"               {} {} 0 "fewer than 2 samples"
} {
    case "noise_check garbled trace fails: $name" [list expect_error [list noise_check::variance $times $values $from] $words]
}

# Densities 0, 1, 1 and 0 at 1 to 4 Hz square to the same values, whose trapezoid is 2,
# so alpha = 2 x 2 / 1 = 4 /s.
case "noise_check integral by hand" {
    set found [noise_check::integral {1 2 3 4} {0 1 1 0} 1 4]
    noise_near "integral, V^2" [dict get $found variance] 2.0 1e-12
    noise_near "alpha, /s" [dict get $found alpha] 4.0 1e-12
}

case "noise_check peak of unequal densities, both orders" {
    foreach {densities at peak} {{0 0.1 0.2 0} 3 0.04 {0 0.2 0.1 0} 2 0.04} {
        set found [noise_check::integral {1 2 3 4} $densities 1 4]
        if {[dict get $found at] != $at || abs([dict get $found peak] - $peak) > 1e-15} {
            error "densities $densities peak at [dict get $found at] Hz with [dict get $found peak], expected $at Hz with $peak"
        }
    }
    puts "      0 0.1 0.2 0 peaks at 3 Hz, 0 0.2 0.1 0 at 2 Hz"
}

# A resonance of half-width g at half power integrates to 2 g atan(50) over +-50 g, so the
# equivalent width gives alpha = 4 g atan(50) = 6.2032 g against the whole 2 pi g.
case "noise_check alpha of a sampled resonance" {
    set width 2e6
    set frequencies {}
    set densities {}
    for {set index -1000} {$index <= 1000} {incr index} {
        lappend frequencies [expr {403.5e6 + $index * $width / 20}]
        lappend densities [expr {1e-5 / sqrt(1 + ($index / 20.0) ** 2)}]
    }
    set found [noise_check::integral $frequencies $densities [lindex $frequencies 0] [lindex $frequencies end]]
    noise_near "alpha, /s" [dict get $found alpha] [expr {4 * $width * atan(50)}] 1e-3
    noise_near "integral, V^2" [dict get $found variance] [expr {1e-10 * 2 * $width * atan(50)}] 1e-3
}

foreach {name frequencies densities low high words} {
    "band not reached"    {1 2 3 4} {0 1 1 0} 1 5 "the sweep covers 1 to 4 Hz, not the band 1 to 5 Hz"
    "band starts early"   {1 2 3 4} {0 1 1 0} 0.5 4 "not the band 0.5 to 4 Hz"
    "one density short"   {1 2 3 4} {0 1 1} 1 4 "the sweep holds 4 frequencies and 3 densities"
    "negative density"    {1 2 3 4} {0 -1 1 0} 1 4 "sweep density -1 lies outside"
    "garbled density"     {1 2 3 4} {0 1 1e 0} 1 4 "sweep density '1e' is not a finite number"
    "frequency repeated"  {1 2 2 4} {0 1 1 0} 1 4 "the sweep's frequency 2 does not follow 2"
    "silent"              {1 2 3 4} {0 0 0 0} 1 4 "zero everywhere"
} {
    case "noise_check garbled sweep fails: $name" [list expect_error [list noise_check::integral $frequencies $densities $low $high] $words]
}

# The log the deck leaves

set noise_log "noise_check dc_offset 0\nnoise_check s_density 5.26231E-23\nnoise_check trnoise_rms 2.60947E-07\nnoise_check trrandom_rms 2.15805E-07\n"

case "noise_check log read" {
    set found [noise_check::read_log "Circuit: sro_core\n$noise_log\nngspice-45 done\n"]
    noise_near "S from the log, A^2/Hz" [dict get $found s_density] 5.26231e-23 1e-12
    noise_near "trrandom rms from the log, A" [dict get $found trrandom_rms] 2.15805e-07 1e-12
}

foreach {name text words} [list \
    "empty" "" "the log holds no dc_offset line" \
    "no noise line" [string map {"noise_check s_density 5.26231E-23\n" ""} $noise_log] "the log holds no s_density line" \
    "no trrandom line" [string map {"noise_check trrandom_rms 2.15805E-07\n" ""} $noise_log] "the log holds no trrandom_rms line" \
    "noise line twice" "$noise_log\nnoise_check s_density 5.3E-23\n" "the log gives s_density twice" \
    "garbled density" [string map {5.26231E-23 5.26231E-23A} $noise_log] "the log's s_density '5.26231E-23A' is not a finite number" \
    "density left empty" [string map {5.26231E-23 ""} $noise_log] "the log's s_density '' is not a finite number" \
    "zero density" [string map {5.26231E-23 0} $noise_log] "not a positive density" \
] {
    case "noise_check log fails: $name" [list expect_error [list noise_check::read_log $text] $words]
}

case "noise_check sweep file that ngspice did not write fails" {
    expect_error [list kit::read_data [file join $noise_scratch missing noise.txt] {onoise_spectrum inoise_spectrum}] "ngspice wrote no"
}

# Judgement of made-up runs

# Return made-up inputs of judge: a resonance of decay rate alpha around 403.5 MHz
# with an integral of 1e-9 V^2, and a sine on each source whose variance is its ratio
# times that. The sine has four samples a microsecond, which the trapezoid averages exactly.
proc noise_judge_inputs {alpha ratios {lead 0.5e-6}} {
    set width [expr {$alpha / (2 * acos(-1))}]
    set frequencies {}
    set densities {}
    for {set index -1000} {$index <= 1000} {incr index} {
        lappend frequencies [expr {403.5e6 + $index * $width / 20}]
        lappend densities [expr {sqrt(1 + ($index / 20.0) ** 2) ** -1}]
    }
    set sum [dict get [noise_check::integral $frequencies $densities [lindex $frequencies 0] [lindex $frequencies end]] variance]
    set densities [lmap density $densities {expr {$density * sqrt(1e-9 / $sum)}}]
    set sweep [dict create scale $frequencies onoise_spectrum $densities inoise_spectrum [lrepeat [llength $densities] 7.2e-12]]

    set stop [expr {$lead + 10e-6}]
    set runs [dict create]
    foreach kind {trnoise trrandom} ratio $ratios {
        set amplitude [expr {sqrt(2e-9 * $ratio)}]
        set times {}
        set values {}
        for {set index 0} {$index * 0.25e-6 <= $stop + 1e-12} {incr index} {
            lappend times [expr {$index * 0.25e-6}]
            lappend values [expr {0.9 + $amplitude * sin(acos(-1) * $index / 2)}]
        }
        dict set runs $kind [dict create scale $times vd $values]
    }
    set step [expr {1 / (3 * 403.5e6)}]
    set echoed [dict create dc_offset 0 s_density 5.26e-23]
    foreach kind {trnoise trrandom} {
        dict set echoed ${kind}_rms [noise_check::source_rms $kind 5.26e-23 403.5e6 $step]
    }
    set timing [dict create sample $step lead $lead stop $stop low [lindex $frequencies 0] high [lindex $frequencies end]]
    return [list $echoed $sweep $runs $timing]
}

# Each source's verdict follows its own ratio, whichever of the two is off.
foreach {ratios passes} {{1.0 1.0} {1 1} {1.19 0.81} {1 1} {1.21 1.0} {0 1} {1.0 1.21} {1 0} {0.79 1.0} {0 1} {1.0 0.79} {1 0}} {
    case "noise_check judged ratios $ratios" [list apply {{ratios passes} {
        lassign [noise_judge_inputs 1.3e7 $ratios] echoed sweep runs timing
        set figures [noise_check::judge $echoed $sweep $runs $timing 403.5e6]
        foreach kind {trnoise trrandom} ratio $ratios pass $passes {
            noise_near "$kind ratio" [dict get $figures ${kind}_ratio] $ratio 1e-6
            if {[dict get $figures ${kind}_pass] != $pass} {
                error "$kind at ratio $ratio gives pass [dict get $figures ${kind}_pass]"
            }
        }
        puts [format "      alpha %.4g /s, expected error %.2f %%, passes %s" \
            [dict get $figures alpha] [dict get $figures expected_error_pct] $passes]
    }} $ratios $passes]
}

# 1/sqrt(alpha 10 us) passes 10 % at alpha = 1e6 /s, so a tank that slow cannot judge 20 %,
# and a lead-in of 0.2 us holds only 2.6 decay times at 1.3e7 /s.
foreach {name alpha lead} {"a barely damped tank" 0.9e6 0.5e-6 "a short lead-in" 1.3e7 0.2e-6} {
    case "noise_check cannot judge $name" [list apply {{alpha lead} {
        lassign [noise_judge_inputs $alpha {1.0 1.0} $lead] echoed sweep runs timing
        set figures [noise_check::judge $echoed $sweep $runs $timing 403.5e6]
        if {[dict get $figures valid] || [dict get $figures trnoise_pass] || [dict get $figures trrandom_pass]} {
            error "alpha $alpha /s with a $lead s lead-in reads as a valid pass: $figures"
        }
        puts [format "      alpha %.4g /s, expected error %.1f %%, lead-in %.1f decay times: both fail" \
            [dict get $figures alpha] [dict get $figures expected_error_pct] [expr {[dict get $figures alpha] * $lead}]]
    }} $alpha $lead]
}

case "noise_check judge refuses a deck sized off the formula" {
    lassign [noise_judge_inputs 1.3e7 {1.0 1.0}] echoed sweep runs timing
    dict set echoed trrandom_rms [expr {[dict get $echoed trrandom_rms] * sqrt(2)}]
    expect_error {noise_check::judge $echoed $sweep $runs $timing 403.5e6} "the deck sized the trrandom source"
}

# The deck

case "noise_check runs are counts of RF periods, at least 10 us at most 30 points a period" {
    set point [dict create corner tt temp 27 vdd 1.2 dir $noise_scratch header header.spice netlist netlist.spice]
    set predicted [bench::predicted tt 27]
    lassign [noise_check::deck $point $predicted] lines timing trim
    set period [expr {1 / [dict get $predicted tank f0]}]
    set record [expr {[dict get $timing stop] - [dict get $timing lead]}]
    if {$record < 10e-6 || [dict get $timing step] < $period / 30 * (1 - 1e-9)} {
        error "record [expr {$record * 1e6}] us with a step of [expr {$period / [dict get $timing step]}] per period"
    }
    if {$trim != [noise_check::trim_code [dict get $predicted point trim]]} {
        error "the deck runs TRIM $trim"
    }
    set alters [lsearch -all -inline -glob $lines "alter @itr*"]
    if {[llength $alters] != 3 || [llength [lsearch -all -glob $lines "tran *"]] != 2 || [llength [lsearch -all -glob $lines "noise *"]] != 2} {
        error "the deck does not run two noise analyses and one transient per source: [join $alters { / }]"
    }
    puts [format "      record %.3f us after %.3f us, step T/%.0f, samples every T/%.0f, TRIM %d" [expr {$record * 1e6}] \
        [expr {[dict get $timing lead] * 1e6}] [expr {$period / [dict get $timing step]}] [expr {$period / [dict get $timing sample]}] $trim]
}

case "noise_check without a points file fails" {
    set tree [bench_tree noise_check [file join $noise_scratch no_points]]
    file delete [file join $tree netlist sro_core.points]
    expect_error [list bench_run noise_check tt 27 -root $tree -folder [file join $tree run]] "cannot read the points file"
    puts "      exits non-zero, saying 'cannot read the points file'"
}

# The check in ngspice

# Run the check once. Each source is then judged in a case of its own, because the
# trrandom record repeats under the seed while trnoise draws a new one on every run.
case noise_check_run_tt_27 {
    set figures [bench_run noise_check tt 27 -folder [file join $noise_scratch tt_27]]
    puts [format "      S %s A^2/Hz (%s at the peak, %s MHz), integral %s V^2, alpha %s /s, expected error %s %%" \
        [dict get $figures s_density] [dict get $figures s_density_peak] [dict get $figures f_peak_mhz] \
        [dict get $figures noise_variance] [dict get $figures alpha] [dict get $figures expected_error_pct]]
    puts [format "      record %s us, %s points per period, %.1f s" \
        [dict get $figures record_us] [dict get $figures points_per_period] [dict get $figures seconds]]
    set noise_figures $figures
    if {[dict get $figures valid] != 1} {
        error "the record cannot judge 20 %: expected error [dict get $figures expected_error_pct] %"
    }
}

foreach kind {trnoise trrandom} {
    case noise_check_${kind}_tt_27 [list apply {{kind} {
        if {![info exists ::noise_figures]} {
            error "the check did not run at tt, 27 C"
        }
        set figures $::noise_figures
        puts [format "      %s rms %s A, variance %s V^2 against %s V^2, ratio %s" $kind [dict get $figures ${kind}_rms] \
            [dict get $figures ${kind}_variance] [dict get $figures noise_variance] [dict get $figures ${kind}_ratio]]
        if {[dict get $figures ${kind}_pass] != 1} {
            error "the $kind variance lies at [dict get $figures ${kind}_ratio] of the .noise integral, outside 20 %"
        }
    }} $kind]
}
