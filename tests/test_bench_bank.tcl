# Bank bench: picks, window counts, engine frequencies and failing runs

source bench/bank.tcl
source sizing/netlist.tcl
source tests/benches.tcl

set bank_bench_scratch [file join $scratch bench_bank]
file mkdir $bank_bench_scratch
set bank_bench_f0 403.5e6

# Fail unless a value equals what is expected, and print both
proc bank_bench_same {what got expected} {
    if {$got != $expected} {
        error "$what is $got, expected $expected"
    }
    puts [format "      %-44s %s" $what $got]
}

# Fail unless a figure lies within a relative tolerance of its reference, and print both with the difference
proc bank_bench_near {what got expected source tolerance {unit ""} {scale 1}} {
    if {![string is double -strict $got] || abs($got - $expected) > $tolerance * abs($expected)} {
        error "$what is $got, $source $expected, apart by more than [expr {$tolerance * 100}] %"
    }
    puts [format "      %-34s bench %-12.7g %-8s %-12.7g %s, apart by %+.4f %%" $what [expr {$got * $scale}] \
        $source [expr {$expected * $scale}] $unit [expr {100 * ($got - $expected) / $expected}]]
}

# Nearest codes on each side of f0

case "bench_bank nearest codes, both orders" {
    foreach {screen below above} {
        {0 410e6 1 405e6 2 401e6 3 397e6} 2 1
        {0 397e6 1 401e6 2 405e6 3 410e6} 1 2
        {3 397e6 1 405e6 2 401e6 0 410e6} 2 1
    } {
        set pick [bank_bench::nearest_codes $screen $bank_bench_f0]
        if {[dict get $pick below] != $below || [dict get $pick above] != $above} {
            error "the pick of $screen is $pick, expected below $below and above $above"
        }
        puts "      $screen: below [dict get $pick below], above [dict get $pick above]"
    }
}

case "bench_bank nearest codes, a tie keeps the lower code" {
    foreach screen {
        {3 402e6 5 402e6 4 404e6 6 404e6}
        {6 404e6 4 404e6 5 402e6 3 402e6}
    } {
        set pick [bank_bench::nearest_codes $screen $bank_bench_f0]
        if {[dict get $pick below] != 3 || [dict get $pick above] != 4} {
            error "the pick of $screen is $pick, expected below 3 and above 4"
        }
    }
}

case "bench_bank nearest codes, a code at f0 counts as above" {
    set pick [bank_bench::nearest_codes {7 403.5e6 8 400e6} $bank_bench_f0]
    if {[dict get $pick above] != 7 || [dict get $pick below] != 8} {
        error "the pick is $pick, expected above 7 and below 8"
    }
}

case "bench_bank nearest codes, one side or none" {
    foreach {screen below above} {
        {0 420e6 1 410e6} -1 1
        {14 390e6 15 380e6} 14 -1
        {} -1 -1
    } {
        set pick [bank_bench::nearest_codes $screen $bank_bench_f0]
        if {[dict get $pick below] != $below || [dict get $pick above] != $above} {
            error "the pick of '$screen' is $pick, expected below $below and above $above"
        }
    }
}

# The control script's pick, run in ngspice on the same screens
case "bench_bank deck pick agrees with nearest_codes" {
    set screens [list {0 410e6 1 405e6 2 401e6 3 397e6} {0 397e6 1 401e6 2 405e6 3 410e6} \
        {3 402e6 5 402e6 4 404e6 6 404e6} {7 403.5e6 8 400e6} {0 420e6 1 410e6} {14 390e6 15 380e6} {}]
    set descending {}
    for {set code 0} {$code < 16} {incr code} {
        lappend descending $code [expr {427.1e6 - 3.2e6 * $code}]
    }
    lappend screens $descending
    set lines [list "* pick check" "R1 a 0 1" ".control"]
    foreach screen $screens {
        lappend lines "let sr_screen = vector(16) * 0"
        dict for {code frequency} $screen {
            lappend lines "let sr_screen\[$code\] = $frequency"
        }
        lappend lines {*}[bank_bench::pick_lines sr $bank_bench_f0]
    }
    lappend lines "quit" ".endc" ".end"
    set folder [file join $bank_bench_scratch pick]
    kit::write_file [file join $folder pick.sp] [join $lines \n]\n
    set picks [regexp -all -inline -line {^pick sr (\S+) (\S+)$} [kit::ngspice $folder [file join $folder pick.sp]]]
    if {[llength $picks] != 3 * [llength $screens]} {
        error "ngspice echoed [expr {[llength $picks] / 3}] picks for [llength $screens] screens"
    }
    foreach screen $screens {match below above} $picks {
        set expected [bank_bench::nearest_codes $screen $bank_bench_f0]
        if {$below != [dict get $expected below] || $above != [dict get $expected above]} {
            error "the deck picks $below and $above from '$screen', nearest_codes $expected"
        }
        puts "      '$screen': below $below, above $above"
    }
}

foreach {name screen f0 words} {
    "code 16"         {16 400e6}       403.5e6 "holds code '16', not a whole number from 0 to 15"
    "code -1"         {-1 400e6}       403.5e6 "holds code '-1'"
    "code 2.5"        {2.5 400e6}      403.5e6 "holds code '2.5'"
    "frequency abc"   {3 abc}          403.5e6 "frequency of code 3 'abc' is not a finite number"
    "frequency 0"     {3 0}            403.5e6 "frequency of code 3 0 lies outside"
    "frequency -4e8"  {3 -4e8}         403.5e6 "lies outside"
    "odd list"        {3 400e6 4}      403.5e6 "is not a dict of code and frequency"
    "unbalanced"      "3 \{400e6"      403.5e6 "is not a dict of code and frequency"
    "f0 missing"      {3 400e6}        ""      "f0 '' is not a finite number"
    "f0 garbled"      {3 400e6}        403.5x6 "f0 '403.5x6' is not a finite number"
} {
    case "bench_bank nearest codes refused: $name" [list expect_error [list bank_bench::nearest_codes $screen $f0] $words]
    case "bench_bank closest code refused: $name" [list expect_error [list bank_bench::closest_code $screen $f0] $words]
}

# Closest measured code

case "bench_bank closest code, both orders" {
    foreach {measured code} {
        {7 402.3e6 6 405.5e6} 7
        {7 405.5e6 6 402.3e6} 6
        {6 402.3e6 7 405.5e6} 6
        {1 401.6e6 0 405.1e6} 0
        {0 401.6e6 1 405.1e6} 1
    } {
        set found [bank_bench::closest_code $measured $bank_bench_f0]
        if {$found != $code} {
            error "the closest code of $measured is $found, expected $code"
        }
        puts "      $measured: code $found"
    }
}

case "bench_bank closest code, a tie keeps the lower code" {
    foreach measured {{4 403.0e6 9 404.0e6} {9 403.0e6 4 404.0e6} {9 404.0e6 4 403.0e6}} {
        if {[bank_bench::closest_code $measured $bank_bench_f0] != 4} {
            error "the closest code of $measured is not 4"
        }
    }
}

case "bench_bank closest code, nothing measured" {
    bank_bench_same "closest code of nothing" [bank_bench::closest_code {} $bank_bench_f0] -1
}

# Window on a sampled waveform

# Return a sampled growing sine at the bench's step and length, as a dict of times and values
proc bank_bench_sine {frequency rate amplitude} {
    set period [expr {1.0 / $::bank_bench_f0}]
    set step [expr {$period / $bank_bench::points_per_period / (1 + $bank_bench::band)}]
    set stop [expr {($bank_bench::skip_periods + $bank_bench::window_periods + $bank_bench::spare_periods) * $period}]
    set times {}
    set values {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {$amplitude * exp($rate * $time) * sin(2 * acos(-1) * $frequency * ($time - 0.3e-9))}]
    }
    return [dict create times $times values $values]
}

# A growing sine at 402 MHz, sampled as the bench samples: the window holds
# window_periods periods of 402 MHz at points_per_period x (1 + band) points per
# period of f0. The first envelope is the negative peak 3/4 of a period after the
# window opens and the last the negative peak 1/4 of a period before it closes.
case "bench_bank window of a sampled sine by hand" {
    set frequency 402e6
    set rate 2e7
    set sine [bank_bench_sine $frequency $rate 1e-3]
    set run [bank_bench::measure [dict get $sine times] [dict get $sine values] $bank_bench_f0]
    bank_bench_near "frequency" [dict get $run frequency] $frequency hand 1e-6 MHz 1e-6
    bank_bench_same "periods" [dict get $run periods] $bank_bench::window_periods
    set hand [expr {$bank_bench::window_periods * $bank_bench::points_per_period * (1 + $bank_bench::band) * $bank_bench_f0 / $frequency}]
    bank_bench_near "points in the window" [dict get $run points] $hand hand [expr {2.0 / $hand}]
    bank_bench_near "envelope growth over the window" [expr {[dict get $run last] / [dict get $run first]}] \
        [expr {exp($rate * ($bank_bench::window_periods - 1) / $frequency)}] hand 0.01
}

case "bench_bank window of a short or dead run gives no frequency" {
    set sine [bank_bench_sine 402e6 0 1e-3]
    set count [expr {round([llength [dict get $sine times]] * 0.6)}]
    set short [bank_bench::measure [lrange [dict get $sine times] 0 $count] [lrange [dict get $sine values] 0 $count] $bank_bench_f0]
    set dead [bank_bench::measure [dict get $sine times] [lmap value [dict get $sine values] {expr {0.0}}] $bank_bench_f0]
    foreach {name run} [list short $short dead $dead] {
        if {[dict get $run frequency] ne "" || [dict get $run periods] != 0} {
            error "the $name run gives [dict get $run frequency] Hz over [dict get $run periods] periods"
        }
    }
    bank_bench_same "envelope at the end of the dead run" [dict get $dead last] 0.0
}

case "bench_bank window refused: unequal lists" {
    expect_error {bank_bench::measure {0 1e-12 2e-12} {0 1} $bank_bench_f0} "holds 3 times and 2 values"
}

# Log of the control script

# Return a log as the control script echoes it, with a screen of 16 codes per state
proc bank_bench_log {pick {skip ""}} {
    set lines {}
    foreach state {sr sa} {
        for {set code 0} {$code < 16} {incr code} {
            if {"$state $code" ne $skip} {
                lappend lines [format "screen_%s_%d = %.9e" $state $code [expr {427e6 - 3.2e6 * $code}]]
            }
        }
        lappend lines "pick $state $pick"
    }
    return [join $lines \n]
}

case "bench_bank log read" {
    set found [bank_bench::read_log [bank_bench_log "7 -1"]]
    bank_bench_same "screened sr codes" [dict size [dict get $found sr screen]] 16
    bank_bench_same "sa screen of code 7" [dict get $found sa screen 7] 404.6e6
}

case "bench_bank log refused: a screen line missing" {
    expect_error {bank_bench::read_log [bank_bench_log "7 -1" "sa 12"]} "does not screen all 16 codes in the sa state"
}

case "bench_bank log refused: a garbled screen value" {
    expect_error {bank_bench::read_log [string map {"screen_sr_3 = 4.1740" "screen_sr_3 = x4.1740"} [bank_bench_log "7 -1"]]} \
        "the sr screen of code 3 'x4.1740"
}

case "bench_bank log refused: the deck's pick differs from nearest_codes" {
    set found [bank_bench::read_log [bank_bench_log "6 -1"]]
    expect_error {bank_bench::state_runs $bank_bench_scratch sr $found $bank_bench_f0} "the deck picked sr code 6 below f0, nearest_codes picks 8"
}

# Bench at tt, 27 C against the engine

set bank_bench_figures {}
case "bench_bank run at tt, 27 C" {
    set bank_bench_figures [bench_run bank tt 27 -folder [file join $bank_bench_scratch tt_27]]
    foreach name {error_pct code f_mhz sa_code f_sa_mhz window_periods window_points points_per_period} {
        if {![dict exists $bank_bench_figures $name]} {
            error "the bench printed no $name"
        }
    }
}

# Return the engine's prediction at tt, 27 C, refusing one that the points file does not follow
proc bank_bench_prediction {} {
    set sizes [netlist::read_sizes build/sizing/sro.dict]
    set found {}
    foreach prediction [dict get $sizes predictions] {
        if {[dict get $prediction corner] eq "tt" && [dict get $prediction temp] == 27} {
            set found $prediction
        }
    }
    if {$found eq ""} {
        error "build/sizing/sro.dict holds no prediction at tt, 27 C"
    }
    set point [dict get [bench::predicted tt 27] point]
    set code [dict get $found bank_code]
    if {[dict get $point trim] != [dict get $found code] || [dict get $point sa_code] != $code
            || abs([dict get $point f_sa] - [lindex [dict get $found sa_freq] $code]) > 1e-6 * [dict get $point f_sa]} {
        error "netlist/sro_core.points does not follow build/sizing/sro.dict at tt, 27 C (make netlist)"
    }
    return $found
}

case "bench_bank free-running frequency against the engine at tt, 27 C" {
    set code [dict get $bank_bench_figures code]
    set prediction [bank_bench_prediction]
    bank_bench_near "free-running, code $code" [expr {[dict get $bank_bench_figures f_mhz] * 1e6}] \
        [lindex [dict get $prediction free] $code] engine 0.002 MHz 1e-6
}

case "bench_bank SA-state frequency against the engine at tt, 27 C" {
    set code [dict get $bank_bench_figures sa_code]
    set prediction [bank_bench_prediction]
    bank_bench_near "SA state, code $code" [expr {[dict get $bank_bench_figures f_sa_mhz] * 1e6}] \
        [lindex [dict get $prediction sa_freq] $code] engine 0.002 MHz 1e-6
}

case "bench_bank error_pct follows f_mhz at tt, 27 C" {
    set frequency [expr {[dict get $bank_bench_figures f_mhz] * 1e6}]
    bank_bench_near "error_pct" [dict get $bank_bench_figures error_pct] \
        [expr {100 * abs($frequency - $bank_bench_f0) / $bank_bench_f0}] hand 1e-3 %
}

# The window's time points by hand: window_periods periods of f_mhz at a step of
# 1/(points_per_period x (1 + band) x f0); half the points or half the periods
# would be off by a factor of 2
case "bench_bank window count by hand at tt, 27 C" {
    set frequency [expr {[dict get $bank_bench_figures f_mhz] * 1e6}]
    set hand [expr {$bank_bench::window_periods * $bank_bench::points_per_period * (1 + $bank_bench::band) * $bank_bench_f0 / $frequency}]
    bank_bench_same "window periods" [dict get $bank_bench_figures window_periods] $bank_bench::window_periods
    bank_bench_near "window time points" [dict get $bank_bench_figures window_points] $hand hand 0.02
    if {[dict get $bank_bench_figures points_per_period] < 100} {
        error "the window holds [dict get $bank_bench_figures points_per_period] points per RF period, under 100"
    }
}

# Tanks that do not oscillate

# Return a copy of the netlist with a test patch applied
proc bank_bench_patched {name} {
    return [bench_patched tests/faults/bank_bench_$name.patch [file join $::bank_bench_scratch $name]]
}

# The joined unit and the tail at VDD leave a resonance for the screen and fail the
# growth check, while merged pins leave the screen empty
foreach {name path} {
    bank_unit_joined {^sr candidate code \d+ .* not counted$}
    tail_at_vdd      {^sr candidate code \d+ .* not counted$}
    tank_pins_merged {^sr: no candidate to run$}
} {
    case "bench_bank $name prints error_pct 100" [list apply {{name path} {
        set folder [file join $::bank_bench_scratch $name run]
        set figures [bench_run bank tt 27 -netlist [bank_bench_patched $name] -folder $folder]
        bank_bench_same "error_pct" [dict get $figures error_pct] 100
        bank_bench_same "code" [dict get $figures code] -1
        set lines [regexp -all -inline -line $path [kit::read_file [file join $folder output.txt] "bench output"]]
        if {[llength $lines] == 0} {
            error "the bench output holds no line like '$path'"
        }
        puts "      [lindex $lines 0]"
    }} $name $path]
}

# Missing and garbled inputs

# Return a copy of the files that the bench reads, to run it with -root
proc bank_bench_root {name} {
    return [bench_tree bank [file join $::bank_bench_scratch $name]]
}

case "bench_bank refused: points file missing" {
    set root [bank_bench_root points_missing]
    file delete [file join $root netlist sro_core.points]
    expect_error {bench_run bank tt 27 -root $root -folder [file join $root run]} "cannot read the points file"
}

foreach {name from to words} {
    "trim not a number" {(point tt 27 .)trim [0-9]+} {\1trim five}  "point trim in"
    "trim not whole"    {(point tt 27 .)trim [0-9]+} {\1trim 2.5}   "gives TRIM '2.5', not a whole number"
    "point missing"     {point tt 27 }             {point tt 28 }          "holds no point tt, 27 C"
    "f0 garbled"        {f0 403.5e6}               {f0 4o3.5e6}            "tank f0 in"
    "line cut short"    {(point tt 27 .*)\}$}      {\1}                    "cannot read"
} {
    case "bench_bank refused: points file with $name" [list apply {{name from to words} {
        set root [bank_bench_root points_[string map {" " _} $name]]
        set path [file join $root netlist sro_core.points]
        set text [kit::read_file $path "points file"]
        set changed [regsub -line $from $text $to]
        if {$changed eq $text} {
            error "the points file holds no '$from' to change"
        }
        kit::write_file $path $changed
        expect_error [list bench_run bank tt 27 -root $root -folder [file join $root run]] $words
    }} $name $from $to $words]
}

# Run the bench with bench_run on a header of the test's own
proc bank_bench_with_header {header words} {
    rename bench_header bank_bench_signoff_header
    proc bench_header {folder corner temp} [list return $header]
    try {
        expect_error {bench_run bank tt 27 -folder [file join $::bank_bench_scratch header run]} $words
    } finally {
        rename bench_header {}
        rename bank_bench_signoff_header bench_header
    }
}

case "bench_bank refused: header missing" {
    bank_bench_with_header [file join $bank_bench_scratch header absent.spice] "cannot read the header file"
}

# The header ends inside its first model path
case "bench_bank refused: header cut short" {
    set folder [file join $bank_bench_scratch header]
    file mkdir $folder
    set text [kit::read_file [bench_header $folder tt 27] "header"]
    set start [string first ".include " $text]
    if {$start < 0} {
        error "the header includes no model file"
    }
    set cut [file join $folder cut.spice]
    kit::write_file $cut [string range $text 0 [expr {$start + 20}]]\n
    bank_bench_with_header $cut "Could not find include file"
}
