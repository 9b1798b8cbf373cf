# Release bench: envelope procedures, the engine's decay rate and planted faults

source sizing/sro.tcl
source bench/release.tcl
source tests/benches.tcl

set release_scratch [file join $scratch bench_release]
file mkdir $release_scratch
set release_faults [file join tests faults]
set release_limit [dict get [kit::specs signoff/sro.limits.toml] release max]

# Return a made-up run: a sine of one period whose amplitude a script gives at each time t
#
# Forty points a period put every peak of the sine on a sample.
proc release_wave {period stop amplitude {quench {}}} {
    set step [expr {$period / 40.0}]
    set run [dict create scale {} vd {}]
    for {set index 0} {$index * $step <= $stop * (1 + 1e-12)} {incr index} {
        set t [expr {$index * $step}]
        dict lappend run scale $t
        dict lappend run vd [expr {[apply [list t $amplitude] $t] * sin(2 * acos(-1) * $index / 40.0)}]
        if {$quench ne ""} {
            dict lappend run v(quench) [apply [list t $quench] $t]
        }
    }
    return $run
}

# Fail unless a figure lies within a tolerance of its hand value, and print both
proc release_near {what got expected tolerance} {
    if {![string is double -strict $got] || abs($got - $expected) > $tolerance} {
        error "$what is '$got', by hand $expected, within $tolerance"
    }
    puts [format "      %-44s %-12.6g by hand %-12.6g" $what $got $expected]
}

# Crossing of the envelope on made-up waveforms

# peaks of 8, 4, 2, 0.5 and 0.25 mV at 0.5, 1.5, 2.5, 3.5 and 4.5 ns cross 1 mV at 2.5 + ln 2 / ln 4 = 3.0 ns
case "release crossing by hand" {
    set times {}
    set values {}
    foreach t {0 0.5 1 1.5 2 2.5 3 3.5 4 4.5 5} v {0 8 0 -4 0 2 0 -0.5 0 0.25 0} {
        lappend times [expr {$t * 1e-9}]
        lappend values [expr {$v * 1e-3}]
    }
    release_near "crossing, ns" [expr {[release::last_crossing $times $values 1e-3] * 1e9}] 3.0 1e-9
}

# A 10 mV tank decaying with tau = 10 ns crosses 1 mV at tau ln 10 = 23.03 ns.
set release_tau 10e-9
set release_period 2.5e-9
set release_by_hand [expr {$release_tau * log(10)}]
set release_decay [list apply {{tau t} {expr {10e-3 * exp(-$t / $tau)}}} $release_tau]

# The first peak under 1 mV lies at 23.125 ns, a quarter period past a zero.
case "release crossing just before the end" {
    set run [release_wave $release_period 23.2e-9 "$release_decay \$t"]
    set got [release::last_crossing [dict get $run scale] [dict get $run vd] 1e-3]
    release_near "crossing, ns" [expr {$got * 1e9}] [expr {$release_by_hand * 1e9}] 0.05
}

case "release crossing just after the end reads as still above" {
    set run [release_wave $release_period 22.9e-9 "$release_decay \$t"]
    set got [release::last_crossing [dict get $run scale] [dict get $run vd] 1e-3]
    if {$got ne ""} {
        error "a run that ends before the crossing gave $got"
    }
    puts "      a run ending at 22.9 ns, before the crossing at [format %.2f [expr {$release_by_hand * 1e9}]] ns, reads as still above"
}

# Between the crossing and the next peak the procedure cannot see the crossing yet.
case "release crossing before the next peak reads as still above" {
    set run [release_wave $release_period 23.1e-9 "$release_decay \$t"]
    if {[set got [release::last_crossing [dict get $run scale] [dict get $run vd] 1e-3]] ne ""} {
        error "a run that ends before the first peak under the level gave $got"
    }
}

case "release last sample above the level reads as still above" {
    set run [release_wave $release_period 40e-9 {expr {$t < 39.5e-9 ? 10e-3 * exp(-$t / 10e-9) : 2e-3}}]
    if {[set got [release::last_crossing [dict get $run scale] [dict get $run vd] 1e-3]] ne ""} {
        error "a run whose last sample exceeds the level gave $got"
    }
}

# An envelope that rises again takes its last peak above the level, whichever peak is greater.
case "release crossing after a second rise, both orders" {
    foreach {first second by_hand} [list 5 3 [expr {2.5 + log(3) / log(6)}] 3 5 [expr {2.5 + log(5) / log(10)}]] {
        set times {}
        set values {}
        foreach t {0 0.5 1 1.5 2 2.5 3 3.5 4} v [list 0 $first 0 -0.5 0 $second 0 -0.5 0] {
            lappend times [expr {$t * 1e-9}]
            lappend values [expr {$v * 1e-3}]
        }
        release_near "crossing after peaks $first and $second mV, ns" \
            [expr {[release::last_crossing $times $values 1e-3] * 1e9}] $by_hand 1e-9
    }
}

# a single peak just over 1 mV crosses 1 mV a hair after it, one just under never exceeds it
case "release peak just above and just below the level" {
    set times {0 0.5e-9 1e-9 1.5e-9 2e-9}
    set by_hand [expr {0.5 + log(1.001) / log(1.001 / 0.5)}]
    release_near "crossing after a 1.001 mV peak, ns" \
        [expr {[release::last_crossing $times {0 1.001e-3 0 -0.5e-3 0} 1e-3] * 1e9}] $by_hand 1e-9
    expect_error {release::last_crossing $times {0 0.999e-3 0 -0.5e-3 0} 1e-3} "the envelope never exceeds 1e-3"
}

case "release span, unequal peaks in both orders" {
    foreach peaks {{{1e-9 1.0} {2e-9 0.9}} {{1e-9 0.9} {2e-9 1.0}}} {
        set found [release::span $peaks 0 3e-9]
        if {[dict get $found greatest] != 1.0 || [dict get $found high] != 1.0 || [dict get $found low] != 0.9
                || [dict get $found last] != [lindex $peaks end 1]} {
            error "span of $peaks is $found"
        }
        set outside [release::span [concat {{0.5e-9 1.2}} $peaks] 0.8e-9 3e-9]
        if {[dict get $outside greatest] != 1.2 || [dict get $outside high] != 1.0} {
            error "a peak outside the span was taken inside it: $outside"
        }
    }
}

case "release parabola refines a peak between samples" {
    set period 2.5e-9
    set times {}
    set values {}
    for {set index 0} {$index <= 30} {incr index} {
        lappend times [expr {$index * $period / 30}]
        lappend values [expr {sin(2 * acos(-1) * ($index / 30.0 - 0.01))}]
    }
    lassign [lindex [release::peaks $times $values] 0] time peak
    release_near "peak of a unit sine 30 points a period" $peak 1.0 2e-3
    release_near "its time, ns" [expr {$time * 1e9}] [expr {(0.25 + 0.01) * $period * 1e9}] 0.01
}

foreach {name times values words} {
    "empty"             {} {} "the waveform holds 0 samples"
    "one value short"   {0 1e-9 2e-9} {0 1} "the waveform holds 3 times and 2 values"
    "not a number"      {0 1e-9 2e-9} {0 abc 0} "waveform value 'abc' is not a finite number"
    "NaN"               {0 1e-9 2e-9} {0 NaN 0} "waveform value 'NaN' is not a finite number"
    "time going back"   {0 2e-9 1e-9} {0 1 0} "the waveform's time 1e-9 does not follow 2e-9"
    "time repeated"     {0 1e-9 1e-9} {0 1 0} "the waveform's time 1e-9 does not follow 1e-9"
} {
    case "release garbled waveform fails: $name" [list expect_error [list release::last_crossing $times $values 1e-3] $words]
}
case "release garbled level fails" {
    expect_error {release::last_crossing {0 1e-9 2e-9} {0 1 0} 1mV} "level '1mV' is not a finite number"
}

case "release QUENCH edge by hand" {
    release_near "50 % point, ns" [expr {[release::falling_edge {0 1e-9 2e-9 3e-9} {1.2 1.2 0 0} 0.6] * 1e9}] 1.5 1e-9
    release_near "50 % point of a late edge, ns" [expr {[release::falling_edge {0 1e-9 2e-9 3e-9} {1.2 1.2 1.2 0.3} 0.6] * 1e9}] 2.6667 1e-3
    expect_error {release::falling_edge {0 1e-9 2e-9} {1.2 1.2 1.2} 0.6} "QUENCH never falls through 0.6 V"
    expect_error {release::falling_edge {0 1e-9} {1.2} 0.6} "the QUENCH waveform holds 2 times and 1 values"
}

# Judgement of made-up runs

# Return the figures of a made-up pair of runs: growth at one amplitude, then the
# release run at another until the fall at 50 ns and decaying with tau = 10 ns after it
proc release_judged {grown held {tau 10e-9} {stop 150e-9} {last ""}} {
    set period 2.5e-9
    set fall 50e-9
    set step [expr {$period / 40}]
    if {$last eq ""} {
        set last $grown
    }
    set timing [dict create period $period]
    set grow [release_wave $period 100e-9 [list expr "\$t < 87.5e-9 ? $grown : $last"]]
    set release [release_wave $period $stop [list expr "\$t < $fall ? $held : $held * exp(-(\$t - $fall) / $tau)"] \
        [list expr "\$t <= $fall ? 1.2 : (\$t >= $fall + $step ? 0 : 1.2 * (1 - (\$t - $fall) / $step))"]]
    return [release::judge $grow $release 1.2 $timing]
}

set release_half [expr {50e-9 + 2.5e-9 / 80}]
case "release judged run by hand" {
    set figures [release_judged 0.5 0.5]
    release_near "t_1mv_ns" [dict get $figures t_1mv_ns] [expr {(50e-9 + 10e-9 * log(500) - $release_half) * 1e9}] 0.05
    release_near "peak_mv" [dict get $figures peak_mv] 500 1e-6
}

case "release judged run still above at the end" {
    set figures [release_judged 0.5 0.5 100e-9]
    release_near "t_1mv_ns, the end of the run" [dict get $figures t_1mv_ns] [expr {(150e-9 - $release_half) * 1e9}] 1e-6
}

# Each limit just past and just inside, with the figure that results
foreach {name grown held last failing} {
    "dead level just under"            0.0999 0.0999 "" 1
    "dead level just over"             0.1001 0.1001 "" 0
    "amplitude at the fall 3.01 % low" 0.5 0.48495 "" 1
    "amplitude at the fall 2.99 % low" 0.5 0.48505 "" 0
    "growth 3.01 % over the last periods" 0.48495 0.5 0.5 1
    "growth 2.99 % over the last periods" 0.48505 0.5 0.5 0
} {
    case "release judged: $name" [list apply {{grown held last failing} {
        set figures [release_judged $grown $held 10e-9 150e-9 $last]
        set time [dict get $figures t_1mv_ns]
        if {$failing != ($time == $release::no_release_ns)} {
            error "t_1mv_ns is $time with growth [format %.3f [dict get $figures growth_pct]] % and droop [format %.3f [dict get $figures droop_pct]] %"
        }
        puts [format "      t_1mv_ns %-8.2f growth %.3f %%, droop %.3f %%" $time [dict get $figures growth_pct] [dict get $figures droop_pct]]
    }} $grown $held $last $failing]
}

case "release judged run without QUENCH fails" {
    set grow [release_wave 2.5e-9 100e-9 {expr 0.5}]
    expect_error {release::judge $grow $grow 1.2 {period 2.5e-9}} "v(quench)"
}

# The release run must outlast the limit at every point, so that a release still going at its end fails
case "release run ends past the limit at every point" {
    set text [kit::read_file netlist/sro_core.points "points file"]
    set shortest Inf
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "point"} {
            lassign $line - corner temp
            set timing [release::timing [dict get [bench::predicted $corner $temp] point f_sa]]
            set shortest [expr {min($shortest, [dict get $timing release] * 1e9)}]
        }
    }
    if {$shortest == Inf || !($shortest > $release_limit)} {
        error "the shortest release run is $shortest ns against the $release_limit ns limit"
    }
    if {!($release::no_release_ns > $release_limit)} {
        error "the stated failing time $release::no_release_ns ns does not fail the $release_limit ns limit"
    }
    puts [format "      shortest release run %.1f ns, stated failing time %s ns, limit %s ns" \
        $shortest $release::no_release_ns $release_limit]
}

# The bench in ngspice

# Copy the netlist into a tree, apply one deliberate test bug to it and return the copy's path
proc release_planted {folder patch} {
    return [bench_patched $patch $folder]
}

case "release at tt, 27 C against the engine's decay rate" {
    set figures [bench_run release tt 27 -folder [file join $release_scratch tt_27]]
    set engine [dict get [bench::predicted tt 27] point release]
    set rate [expr {log($sro::release_from / $sro::release_to) / $engine}]
    set peak [expr {[dict get $figures peak_mv] * 1e-3}]
    set expected [expr {log($peak / $sro::release_to) / $rate * 1e9}]
    set got [dict get $figures t_1mv_ns]
    puts [format "      engine: %.2f ns from %.1f V, a decay rate of %.4g /s, so %.2f ns from %.1f mV" \
        [expr {$engine * 1e9}] $sro::release_from $rate $expected [expr {$peak * 1e3}]]
    puts [format "      bench:  %.2f ns from %.1f mV (growth %s %%, droop %s %%), %.1f s" \
        $got [expr {$peak * 1e3}] [dict get $figures growth_pct] [dict get $figures droop_pct] [dict get $figures seconds]]
    if {abs($got - $expected) > 0.15 * $expected} {
        error "the bench's $got ns lies more than 15 % from the engine's $expected ns"
    }
}

case "release tank that never oscillates prints a failing time" {
    set netlist [release_planted [file join $release_scratch no_quad] [file join $release_faults release_bench_no_quad.patch]]
    set figures [bench_run release tt 27 -netlist $netlist -folder [file join $release_scratch no_quad run]]
    if {!([dict get $figures t_1mv_ns] > $release_limit)} {
        error "t_1mv_ns is [dict get $figures t_1mv_ns] without the quad"
    }
    if {[dict get $figures peak_mv] >= $release::dead_level * 1e3} {
        error "the tank reached [dict get $figures peak_mv] mV without the quad"
    }
}

case "release without the quench-off switches is slow" {
    set netlist [release_planted [file join $release_scratch no_switches] [file join $release_faults release_bench_no_switches.patch]]
    set figures [bench_run release tt 27 -netlist $netlist -folder [file join $release_scratch no_switches run]]
    set time [dict get $figures t_1mv_ns]
    if {!($time > $release_limit) || $time == $release::no_release_ns} {
        error "t_1mv_ns is $time without the quench-off switches, expected a release slower than $release_limit ns"
    }
}

# Return a copy of the parts the bench runs on, with a points file of some text or none
proc release_root {folder text} {
    bench_tree release $folder
    file delete [file join $folder netlist sro_core.points]
    if {$text ne ""} {
        kit::write_file [file join $folder netlist sro_core.points] $text
    }
    return $folder
}

set release_points [kit::read_file netlist/sro_core.points "points file"]
foreach {name text words} [list \
    "missing" "" "cannot read the points file" \
    "cut short" [string range $release_points 0 [string first "\npoint tt 27" $release_points]] "holds no point tt, 27 C" \
    "not a list" [string map {"point tt 27 \{" "point tt 27 \{\{"} $release_points] "cannot read 'point tt 27" \
    "no sa_code" [regsub {(point tt 27 \{[^\}]*) sa_code \d+} $release_points {\1}] "point has no sa_code" \
    "sa_code not a number" [regsub {(point tt 27 \{[^\}]*sa_code) \d+} $release_points {\1 seven}] "point sa_code in" \
    "sa_code past the bank" [regsub {(point tt 27 \{[^\}]*sa_code) \d+} $release_points {\1 16}] "code is '16', not a whole number from 0 to 15" \
] {
    case "release points file $name fails" [list apply {{name text words} {
        if {$name ne "missing" && $text eq $::release_points} {
            error "the garbling left the points file unchanged"
        }
        set root [release_root [file join $::release_scratch points [string map {" " _} $name]] $text]
        expect_error [list bench_run release tt 27 -root $root -folder [file join $root run]] $words
        puts "      exits non-zero, saying '$words'"
    }} $name $text $words]
}
