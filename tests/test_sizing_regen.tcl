# Sizing engine's SR time: the option and its refusals, the least ON envelope, the quad's room and the tail at the SR current

source sizing/sro.tcl
source bench/bench.tcl
source tests/benches.tcl

set regen_scratch [file join $scratch sizing_regen]
file mkdir $regen_scratch

# Fail unless a figure lies within a tolerance of its reference, and print both
proc regen_near {what value reference source tolerance {relative 1}} {
    set allowed [expr {$relative ? $tolerance * abs($reference) : $tolerance}]
    if {![string is double -strict $value] || abs($value - $reference) > $allowed} {
        error "$what is $value, $source $reference, apart by more than $allowed"
    }
    puts [format "      %-44s engine %-12.6g %-10s %.6g" $what $value $source $reference]
}

# The option

case "sizing SR times: each refusal just past its limit, and the values just inside" {
    foreach {values words} {
        0 "must be above 0"
        -1e-15 "must be above 0"
        300e-9 "leaves no SA window in the 300 ns on-time"
        3.001e-7 "leaves no SA window"
        60n "'60n' is not a time in s"
        Inf "'Inf' is not a time in s"
        {60e-9 abc} "'abc' is not a time in s"
        {} "are not a list of times in s"
        "60e-9 \{1" "are not a list of times in s"
    } {
        expect_error [list sro::check_regen_times $values] $words
    }
    set kept [sro::check_regen_times {1e-15 299.999e-9}]
    if {[llength $kept] != 2 || [lindex $kept 0] != 1e-15 || [lindex $kept 1] != 299.999e-9} {
        error "the SR times just inside the limits came back as '$kept'"
    }
}

case "sizing refuses SR times on the command line before it simulates, writing nothing" {
    set out [file join $regen_scratch refused]
    foreach {values words} {0 "must be above 0" 300e-9 "leaves no SA window" abc "is not a time in s"} {
        file delete -force $out
        expect_error [list sro::main [list -out $out -page [file join $regen_scratch page.rst] -regen_times $values]] $words
        if {[file exists $out]} {
            error "the run refused for '$values' wrote into $out"
        }
    }
}

# The settling against the SA window

set regen_data [sro::gather build/sizing signoff/sro.limits.toml tables 5]
set regen_design [sro::design $regen_data 5.6e-9 100e-9]

case "sizing SR leg refuses an SR time just past the slowest settling, and sizes one just inside" {
    set settle 0
    dict for {key point} [dict get $regen_design sa] {
        set settle [expr {max($settle, [dict get $point settle])}]
    }
    set limit [expr {$sro::on_time - $settle}]
    puts [format "      slowest settling %.3f ns, so REGEN may come at most %.3f ns before QUENCH falls" \
        [expr {$settle * 1e9}] [expr {$limit * 1e9}]]
    set arguments [list $regen_data [dict get $regen_design tank] [dict get $regen_design quad] \
        [dict get $regen_design g0s] [dict get $regen_design sa]]
    expect_error [list sro::size_regen {*}$arguments [expr {$limit + 0.01e-9}]] "the common mode settles after"
    set units [sro::size_regen {*}$arguments [expr {$limit - 0.01e-9}]]
    if {![string is integer -strict $units] || $units < 0} {
        error "the SR leg just inside the settling is '$units' units"
    }
}

case "sizing refuses an SR time that leaves no design time to settle at any inductance" {
    set study [sro::study $regen_data {5.6e-9} {299.9e-9}]
    expect_error [list sro::check_settling $study {299.9e-9}] \
        "the SR time 299.9 ns leaves less SA window than the common mode needs to settle at every inductance"
}

# Return a study entry of synthetic trials for the settling check, a design or a failure each
proc regen_entry {inductance trials} {
    set found {}
    foreach {time failure} $trials {
        set trial [dict create l $inductance regen_time $time]
        if {$failure ne ""} {
            dict set trial failure $failure
        }
        lappend found $trial
    }
    return [dict create l $inductance trials $found]
}

case "sizing settling check keeps an SR time that one inductance can use, in both orders" {
    set settles "the common mode settles after 5.0 ns at ss, -40 C, past REGEN at 1.0 ns"
    set failed [regen_entry 4.7e-9 [list 299e-9 $settles]]
    set fits [regen_entry 5.6e-9 [list 299e-9 ""]]
    foreach study [list [list $failed $fits] [list $fits $failed]] {
        sro::check_settling $study {299e-9}
    }
    expect_error [list sro::check_settling [list $failed $failed] {299e-9}] "leaves less SA window"

    # a study that fails for another reason is not refused as a settling
    sro::check_settling [list [regen_entry 4.7e-9 {299e-9 "no bank switch width covers every point"}]] {299e-9}
}

# The least ON envelope

case "sizing a design that cannot regenerate prints a miss, never a ratio (4.7 nH, SR time 5 ns)" {
    set entry [sro::trial $regen_data 4.7e-9 5e-9]
    if {[dict exists $entry failure]} {
        error "the trial gave no design: [dict get $entry failure]"
    }
    set envelopes {}
    foreach prediction [dict get $entry predictions] {
        lappend envelopes [dict get $prediction envelope]
        if {[dict get $prediction regenerates] || [dict get $prediction ratio_100u] != 0 || [dict get $prediction worst_30u] != 0} {
            error "[sro::point_name [dict get $prediction corner] [dict get $prediction temp]] gives a ratio with an ON envelope of [dict get $prediction envelope] V"
        }
    }
    puts [format "      ON envelopes %.2f to %.2f mV against the least %.0f mV" [expr {[tcl::mathfunc::min {*}$envelopes] * 1e3}] \
        [expr {[tcl::mathfunc::max {*}$envelopes] * 1e3}] [expr {$sro::envelope_least * 1e3}]]
    set summary [dict get $entry summary]
    if {[dict get $summary flat] != 15 || [dict get $summary ratio] != 0 || "sensitivity" ni [dict get $entry misses]} {
        error "the summary counts [dict get $summary flat] points without regeneration, ratio [dict get $summary ratio], misses [dict get $entry misses]"
    }
    dict set entry predictions [lmap prediction [dict get $entry predictions] {dict set prediction bound 0}]
    foreach {what text words} [list \
            "prediction table" [sro::prediction_table $entry] "miss: ON envelope" \
            "study table" [sro::study_table [list $entry]] "ON envelope below 2 mV at 15 points"] {
        if {[string first $words $text] < 0} {
            error "the $what does not say '$words'"
        }
    }
}

case "sizing least ON envelope just past it on either side (tt, 27 C)" {
    set point {tt 27}
    set envelope [dict get [sro::predict_point $regen_data $regen_design $point] envelope]
    set saved $sro::envelope_least
    try {
        foreach {scale regenerates} {1.000001 0 0.999999 1} {
            set sro::envelope_least [expr {$envelope * $scale}]
            set prediction [sro::predict_point $regen_data $regen_design $point]
            if {[dict get $prediction regenerates] != $regenerates || ([dict get $prediction ratio_100u] > 0) != $regenerates} {
                error "with the least envelope $scale times the ON envelope, regenerates is [dict get $prediction regenerates] and the ratio [dict get $prediction ratio_100u]"
            }
        }
    } finally {
        set sro::envelope_least $saved
    }
}

# Return a prediction for the summary and cell tests
proc regen_prediction {corner ratio regenerates linear} {
    return [dict create corner $corner temp 27 ratio_100u $ratio worst_100u $ratio ratio_30u $ratio worst_30u $ratio \
        average 1e-4 release 5e-8 error_pct 0.1 regenerates $regenerates linear $linear envelope 1.5e-3]
}

case "sizing summary counts the points without regeneration and the linear ones, in both orders" {
    set flat [regen_prediction ss 0 0 0]
    set linear [regen_prediction ff 5 1 1]
    set plain [regen_prediction tt 6 1 0]
    foreach order [list [list $flat $linear $plain] [list $plain $linear $flat]] {
        set summary [sro::summary $order {total 1}]
        if {[dict get $summary flat] != 1 || [dict get $summary linear] != 1 || [dict get $summary ratio_at] ne "ss 27"} {
            error "the summary of [lmap item $order {dict get $item corner}] counts flat [dict get $summary flat], linear [dict get $summary linear], worst at [dict get $summary ratio_at]"
        }
    }
    if {[sro::ratio_cell $flat 100u] ne "miss: ON envelope 1.50 mV"
            || [sro::ratio_cell $linear 100u] ne "5.00 / 5.00 (linear model)" || [sro::ratio_cell $plain 30u] ne "6.00 / 6.00"} {
        error "the ratio cells read '[sro::ratio_cell $flat 100u]', '[sro::ratio_cell $linear 100u]', '[sro::ratio_cell $plain 30u]'"
    }
}

# Return a trial for the SR-time pick
proc regen_trial {time misses linear worst} {
    return [dict create regen_time $time misses $misses summary [dict create linear $linear worst $worst]]
}

case "sizing SR-time pick: rows, then linear points, then the half-step ratio, in both orders" {
    foreach {first second chosen} [list \
            [regen_trial 60e-9 {sensitivity} 9 4.07] [regen_trial 100e-9 {sensitivity} 8 4.01] 100e-9 \
            [regen_trial 60e-9 {sensitivity} 8 4.07] [regen_trial 100e-9 {sensitivity} 8 4.01] 60e-9 \
            [regen_trial 60e-9 {sensitivity} 2 5.00] [regen_trial 100e-9 {sensitivity area} 0 6.00] 60e-9] {
        foreach order [list [list $first $second] [list $second $first]] {
            set picked [dict get [sro::choose_regen_time $order] regen_time]
            if {$picked != $chosen} {
                error "the pick of [lmap item $order {dict get $item regen_time}] took $picked, not $chosen"
            }
        }
    }
    expect_error {sro::choose_regen_time [list [dict create regen_time 1e-7 failure "no design"]]} "no SR time gave a design"
}

# The quad's room

case "sizing room of the 5.6 nH design against a hand count" {
    set parts [sro::area $regen_data $regen_design]
    lassign [sro::leaf_size mirror_unit] width height
    set cell [expr {$width * $height}]
    set trim [dict get $regen_design trim]
    set units [expr {[dict get $trim base] + 15 * [dict get $trim lsb] + [dict get $regen_design regen]}]
    regen_near "mirror part, um2" [dict get $parts mirror] [expr {($units + 1) * $cell}] "hand" 1e-9
    set others [expr {[dict get $parts bank] + [dict get $parts fixed] + [dict get $parts switches] + [dict get $parts bias]
        + [dict get $parts logic] + $cell}]
    set room [expr {40000 - 1.3 * $others}]
    regen_near "room for the quad and its legs, um2" [sro::room $regen_data $regen_design] $room "hand" 1e-9
    set taken [expr {[dict get $parts quad] + 1.3 * $units * $cell}]
    puts [format "      drawn quad %.0f um2 and %d leg units of %.2f um2 take %.0f of %.0f um2; the area is %.0f um2" \
        [dict get $parts quad] $units $cell $taken $room [dict get $parts total]]
    if {($taken <= $room) != ([dict get $parts total] <= 40000)} {
        error "the room says the quad [expr {$taken <= $room ? "fits" : "does not fit"}], the area row says [dict get $parts total] um2"
    }
    regen_near "area, um2" [dict get $parts total] [expr {1.3 * ($units * $cell + $others) + [dict get $parts quad]}] "hand" 1e-9

    # the room that an SR leg as large as the SA leg would have left
    set sa [expr {[dict get $trim base] + 15 * [dict get $trim lsb]}]
    puts [format "      an SR leg of %d units in place of %d would leave %.0f um2" $sa [dict get $regen_design regen] \
        [expr {$room - ($sa - [dict get $regen_design regen]) * $cell}]]
}

# The tail at the SR current, against the block's own mirror

# Return one key of build/sizing/sro.dict, which holds a comment line and then a key and its value a line
proc regen_sizes {key} {
    foreach line [split [kit::read_file build/sizing/sro.dict "sizes file"] \n] {
        if {[string index $line 0] ne "#" && [string is list $line] && [lindex $line 0] eq $key} {
            return [lindex $line 1]
        }
    }
    error "build/sizing/sro.dict holds no $key"
}

# Return the prediction of the chosen design with the greatest or least SR margin
proc regen_margin_point {predictions pick} {
    set best {}
    foreach prediction $predictions {
        if {$best eq "" || ($pick eq "greatest" && [dict get $prediction sr_margin] > [dict get $best sr_margin])
                || ($pick eq "least" && [dict get $prediction sr_margin] < [dict get $best sr_margin])} {
            set best $prediction
        }
    }
    return $best
}

# Run the netlist's block at the SR state of a prediction in one .op, and return the tail voltage and current
#
# The inductor holds both pins at one DC level, QUENCH and REGEN are high and
# TRIM and CODE are those of the prediction, so the quad's current is the
# mirror's SA and SR legs', which the tail switch carries to them.
proc regen_tail_op {prediction} {
    set corner [dict get $prediction corner]
    set temp [dict get $prediction temp]
    set folder [file join $::regen_scratch op_${corner}_$temp]
    file mkdir $folder
    set vdd [dict get [kit::corners signoff/sro.limits.toml] $corner vdd]
    set lines [list "* sro_core at its SR state, $corner, $temp C" ".include [bench_header $folder $corner $temp]" \
        ".include [file normalize build/netlist/sro_core.spice]" \
        "Xdut vdd 0 tankp tankn quench regen pd code3 code2 code1 code0 trim3 trim2 trim1 trim0 sro_core" \
        "L1 tankp tankn 5.6n" \
        {*}[bench::inputs $vdd [dict create quench 1 regen 1 pd 0 code [dict get $prediction bank_code] trim [dict get $prediction code]]] \
        ".control" "set num_threads=1" "op" \
        "echo \"tail \$&v(xdut.tail) \$&@m.xdut.xts.msky130_fd_pr__nfet_01v8_lvt\[id\]\"" "quit" ".endc" ".end"]
    kit::write_file [file join $folder op.sp] [join $lines \n]\n
    set log [kit::ngspice $folder op.sp]
    if {![regexp -line {^tail (\S+) (\S+)$} $log -> tail current] || ![string is double -strict $tail] || ![string is double -strict $current]} {
        error "no tail voltage and current in [file join $folder op.log]"
    }
    return [list $tail $current]
}

case "sizing SR margin against a schematic .op of the tail with the block's own mirror" {
    set predictions [regen_sizes predictions]
    set high [regen_margin_point $predictions greatest]
    set low [regen_margin_point $predictions least]

    # where the margin holds, the mirror carries the engine's current and the tail sits where the engine puts it
    lassign [regen_tail_op $high] tail current
    set want [expr {[dict get $high sa_current] + [dict get $high sr_current]}]
    puts "      [sro::point_name [dict get $high corner] [dict get $high temp]], SR margin [format %.0f [expr {[dict get $high sr_margin] * 1e3}]] mV:"
    regen_near "SA and SR current, uA" [expr {$current * 1e6}] [expr {$want * 1e6}] ".op" 0.05
    regen_near "SR margin, mV" [expr {[dict get $high sr_margin] * 1e3}] [expr {($tail - [dict get $high headroom]) * 1e3}] ".op" 20 0

    # where it does not, the mirror falls short of the current that the prediction assumes
    lassign [regen_tail_op $low] tail current
    set want [expr {[dict get $low sa_current] + [dict get $low sr_current]}]
    puts [format "      %s, SR margin %.0f mV: the .op carries %.1f of the engine's %.1f uA (%.1f %%)" \
        [sro::point_name [dict get $low corner] [dict get $low temp]] [expr {[dict get $low sr_margin] * 1e3}] \
        [expr {$current * 1e6}] [expr {$want * 1e6}] [expr {100 * $current / $want}]]
    if {[dict get $low sr_margin] >= 0} {
        error "no point of the chosen design has a negative SR margin to hold against the .op"
    }
    if {$current >= 0.95 * $want} {
        error "the tail [format %.0f [expr {abs([dict get $low sr_margin]) * 1e3}]] mV below the headroom still carries [format %.1f [expr {100 * $current / $want}]] % of the SR current"
    }
}
