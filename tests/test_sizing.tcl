# Sizing engine: picks, limits, refusals and checks against ngspice

source sizing/sro.tcl

set sizing_scratch [file join $scratch sizing]
file mkdir $sizing_scratch

# Fail unless a figure lies within a relative tolerance of its reference, and print both
proc sizing_near {what value reference source tolerance {unit ""} {scale 1}} {
    if {![string is double -strict $value] || abs($value - $reference) > $tolerance * abs($reference)} {
        error "$what is $value, $source $reference, apart by more than [expr {$tolerance * 100}] %"
    }
    puts [format "      %-34s engine %-12.6g %-10s %-12.6g %s" $what \
        [expr {$value * $scale}] $source [expr {$reference * $scale}] $unit]
}

# Picks in both orders

case "sizing closest code, both orders" {
    foreach {frequencies code} {
        {404.0e6 402.0e6 400.0e6} 0
        {400.0e6 402.0e6 404.0e6} 2
        {403.4e6 403.7e6} 0
        {403.7e6 403.4e6} 1
    } {
        set found [sro::closest_code $frequencies 403.5e6]
        if {$found != $code} {
            error "closest code of $frequencies is $found, expected $code"
        }
    }
}

case "sizing closest code, a tie keeps the lower code" {
    if {[sro::closest_code {403.6e6 403.4e6} 403.5e6] != 0} {
        error "a tie did not keep code 0"
    }
}

case "sizing half step takes the wider neighbour, both orders" {
    foreach {frequencies code half} {
        {410e6 406e6 404e6} 1 2e6
        {404e6 406e6 410e6} 1 2e6
        {410e6 406e6 404e6} 0 2e6
        {404e6 406e6 410e6} 2 2e6
    } {
        set found [sro::half_step $frequencies $code]
        if {abs($found - $half) > 1} {
            error "half step of $frequencies at $code is $found, expected $half"
        }
    }
}

case "sizing largest and least, both orders" {
    set small {name a value 1.0}
    set big {name b value 2.0}
    foreach order [list [list $small $big] [list $big $small]] {
        if {[dict get [sro::largest $order value] name] ne "b"} {
            error "largest of $order is not b"
        }
        if {[dict get [sro::least $order value] name] ne "a"} {
            error "least of $order is not a"
        }
    }
}

case "sizing largest of nothing fails" {
    expect_error {sro::largest {} value} "nothing to pick the largest value from"
}

# Return a candidate for the pick tests
proc sizing_candidate {name feasible merit current margin {fits 1}} {
    return [dict create type $name fingers 8 feasible $feasible merit $merit current $current margin $margin fits $fits]
}

case "sizing quad pick, both orders" {
    set limit [dict get $sro::limits current]
    set good [sizing_candidate good 1 3.0 [expr {0.9 * $limit}] 0.1]
    set better [sizing_candidate better 1 3.5 [expr {0.95 * $limit}] 0.1]
    set over [sizing_candidate over 1 5.0 [expr {1.01 * $limit}] 0.1]
    set close [sizing_candidate close 0 2.0 [expr {0.5 * $limit}] -0.10]
    set near [sizing_candidate near 0 3.0 [expr {0.5 * $limit}] -0.129]
    set far [sizing_candidate far 0 9.0 [expr {0.5 * $limit}] -0.131]
    set lowest [sizing_candidate lowest 0 1.0 [expr {1.001 * $limit}] 0.1]
    set higher [sizing_candidate higher 1 2.0 [expr {1.2 * $limit}] 0.1]
    set large [sizing_candidate large 1 4.0 [expr {0.9 * $limit}] 0.1 0]
    foreach {candidates expected} [list \
        [list $good $better $over $close] better [list $close $over $better $good] better \
        [list $good $large] good [list $large $good] good \
        [list $close $near $far $over] near [list $over $far $near $close] near \
        [list $close $far] close [list $far $close] close \
        [list $higher $lowest] lowest [list $lowest $higher] lowest] {
        set picked [dict get [sro::pick $candidates] type]
        if {$picked ne $expected} {
            error "picked $picked from [lmap item $candidates {dict get $item type}], expected $expected"
        }
    }
}

# Return a mirror-unit trial for the unit pick tests
proc sizing_unit {name worst area} {
    return [dict create unit $name sa $worst sr $worst worst $worst area $area]
}

case "sizing mirror-unit pick, both orders and each limit" {
    set limit [dict get $sro::limits area]
    set small [sizing_unit small 0.021 [expr {0.90 * $limit}]]
    set large [sizing_unit large 0.050 [expr {0.99 * $limit}]]
    set short [sizing_unit short 0.019 [expr {0.80 * $limit}]]
    set wide [sizing_unit wide 0.030 [expr {1.001 * $limit}]]
    set worse [sizing_unit worse -0.2 [expr {0.70 * $limit}]]
    set better [sizing_unit better -0.1 [expr {0.95 * $limit}]]
    set wider [sizing_unit wider 0.030 [expr {1.2 * $limit}]]
    set failed [dict create unit failed failure "no design"]
    foreach {trials expected} [list \
        [list $small $large] small [list $large $small] small \
        [list $short $large] large [list $large $short] large \
        [list $wide $small] small [list $small $wide] small \
        [list $worse $better] better [list $better $worse] better \
        [list $wide $wider] wide [list $wider $wide] wide \
        [list $failed $short] short [list $short $failed] short] {
        set picked [dict get [sro::pick_unit $trials] unit]
        if {$picked ne $expected} {
            error "picked $picked from [lmap item $trials {dict get $item unit}], expected $expected"
        }
    }
    expect_error {sro::pick_unit [list $failed]} "no mirror unit gives a design"
}

case "sizing worst tail margins, both orders" {
    foreach order {{a b} {b a}} {
        set margins {}
        foreach key $order {
            dict set margins [list $key 27] [dict get {a {sa 0.05 sr -0.02} b {sa -0.01 sr 0.03}} $key]
        }
        set worst [sro::worst_margins $margins]
        if {[dict get $worst sa] != -0.01 || [dict get $worst sa_at] ne {b 27}
                || [dict get $worst sr] != -0.02 || [dict get $worst sr_at] ne {a 27}} {
            error "in the order $order the worst margins are $worst"
        }
    }
}

case "sizing loop allowance by hand" {
    set tank [theory::tank 5.6e-9 40 403.5e6]
    set hand [expr {$sro::loop_resistance / (2 * acos(-1) * 403.5e6 * 5.6e-9) ** 2}]
    set engine [sro::loop_conductance $tank]
    puts [format "      loop conductance at 5.6 nH       engine %-12.6g hand %-12.6g uS" [expr {$engine * 1e6}] [expr {$hand * 1e6}]]
    if {abs($engine / $hand - 1) > 1e-3} {
        error "the engine adds $engine S, r / (w0 L)^2 gives $hand S"
    }
}

# The chosen design's tail must stand 20 mV above the drawn mirror unit's headroom at the SA and SR currents
case sizing_tail_headroom {
    set text [kit::read_file build/sizing/sro.dict "sizes file"]
    set worst {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "predictions"} {
            continue
        }
        foreach prediction [lindex $line 1] {
            foreach state {sa sr} {
                set margin [expr {[dict get $prediction tail_$state] - [dict get $prediction headroom]}]
                if {$worst eq "" || $margin < [lindex $worst 0]} {
                    set worst [list $margin $state "[dict get $prediction corner], [dict get $prediction temp] C"]
                }
            }
        }
    }
    if {$worst eq ""} {
        error "build/sizing/sro.dict holds no predictions"
    }
    lassign $worst margin state point
    puts [format "      least margin %.0f mV at the %s current, %s" [expr {$margin * 1e3}] [string toupper $state] $point]
    if {$margin < $sro::headroom_margin} {
        error [format "the tail sits %.0f mV %s the mirror unit's headroom at the %s current at %s, and 20 mV above it are wanted" \
            [expr {abs($margin) * 1e3}] [expr {$margin < 0 ? "below" : "above"}] [string toupper $state] $point]
    }
}

# Return a prediction for the summary tests
proc sizing_prediction {corner temp ratio worst current release error} {
    return [dict create corner $corner temp $temp ratio_100u $ratio worst_100u $worst \
        average $current release $release error_pct $error]
}

case "sizing summary takes each worst, both orders" {
    set first [sizing_prediction tt 27 12.0 9.0 100e-6 80e-9 0.2]
    set second [sizing_prediction fs 125 8.0 10.0 120e-6 70e-9 0.5]
    foreach order [list [list $first $second] [list $second $first]] {
        set summary [sro::summary $order {total 1000}]
        foreach {key value at} {ratio 8.0 {fs 125} worst 9.0 {tt 27} current 120e-6 {fs 125} release 80e-9 {tt 27} error_pct 0.5 {fs 125}} {
            if {[dict get $summary $key] != $value || [dict get $summary ${key}_at] ne $at} {
                error "summary $key is [dict get $summary $key] at [dict get $summary ${key}_at], expected $value at $at"
            }
        }
    }
}

case "sizing summary counts a point with no decaying code as a ratio of 0" {
    set dead [dict create corner ss temp -40 code -1 decays 0 ratio_100u 0 ratio_30u 0]
    set live [sizing_prediction tt 27 12.0 11.0 100e-6 80e-9 0.2]
    set summary [sro::summary [list $live $dead] {total 1000}]
    if {[dict get $summary ratio] != 0 || [dict get $summary ratio_at] ne "ss -40"} {
        error "the dead point did not set the worst ratio: $summary"
    }
}

# Return a summary just inside every limit
proc sizing_summary {} {
    return [dict create ratio 10.0 worst 10.0 current 150e-6 release 150e-9 error_pct 1.0 area 40000]
}

case "sizing limits: just inside meets every row" {
    set missed [sro::misses [sizing_summary]]
    if {$missed ne ""} {
        error "a summary at every limit misses $missed"
    }
}

case "sizing limits: just past each limit misses that row alone" {
    foreach {key value row} {ratio 9.999 sensitivity current 150.01e-6 current release 150.01e-9 release \
            error_pct 1.0001 frequency area 40000.1 area} {
        set summary [sizing_summary]
        dict set summary $key $value
        set missed [sro::misses $summary]
        if {$missed ne $row} {
            error "$key at $value misses '$missed', expected '$row'"
        }
    }
}

# Return a study entry for the inductance pick
proc sizing_entry {inductance ratio worst misses} {
    return [dict create l $inductance summary [dict create ratio $ratio worst $worst] misses $misses]
}

case "sizing inductance pick, both orders" {
    set meets [sizing_entry 6.8e-9 4.6 4.0 {sensitivity}]
    set better [sizing_entry 5.6e-9 4.5 4.2 {sensitivity}]
    set over [sizing_entry 3.3e-9 6.0 5.5 {current sensitivity}]
    set none [dict create l 2.7e-9 failure "no bank"]
    foreach {entries expected} [list [list $meets $better $over $none] 5.6e-9 [list $none $over $better $meets] 5.6e-9 \
            [list $over $none] 3.3e-9 [list $none $over] 3.3e-9] {
        set picked [dict get [sro::choose_inductance $entries] l]
        if {$picked != $expected} {
            error "picked $picked, expected $expected"
        }
    }
    expect_error {sro::choose_inductance [list $none]} "no inductance gave a design"
}

case "sizing kept TRIM code sits one step below critical" {
    set trim {base 10 lsb 2 bits 4}
    foreach {critical code} {9.5e-6 -1 10.5e-6 0 12.0e-6 0 12.01e-6 1 41e-6 15 100e-6 15} {
        set found [sro::kept_code $trim 1e-6 $critical]
        if {$found != $code} {
            error "kept code at $critical A is $found, expected $code"
        }
    }
}

case "sizing TRIM weights cover the spread and report the bits a 5 % step needs" {
    set criticals {}
    set data [dict create bias {tt {27 {iref 1e-6 ivdd 1e-6}} ss {27 {iref 1e-6 ivdd 1e-6}}} \
        mirror {tt {27 {1e-7 {headroom 0.1 knee 0.1} 1e-5 {headroom 0.1 knee 0.1}}} ss {27 {1e-7 {headroom 0.1 knee 0.1} 1e-5 {headroom 0.1 knee 0.1}}}}]
    dict set criticals {tt 27} {current 100e-6}
    dict set criticals {ss 27} {current 220e-6}
    set trim [sro::size_trim $data $criticals]
    set top [expr {[dict get $trim base] + 15 * [dict get $trim lsb]}]
    if {[dict get $trim base] > 95 || $top < 231} {
        error "TRIM from [dict get $trim base] to $top units does not cover 95 to 231"
    }
    if {[dict get $trim bits_for_step] != 5} {
        error "a 2.2 to 1 spread with a 5 % step needs 5 bits, the engine says [dict get $trim bits_for_step]"
    }
}

# Interpolation and critical current on a made-up curve

case "sizing critical current interpolates in log current" {
    set currents {1e-6 1e-5 1e-4}
    set gm {1e-5 1e-4 1e-3}

    # 4 fingers reach 120 uS where one finger reaches 30 uS, a third of the way up the first decade
    sizing_near "critical current, 4 fingers" [sro::current_for $currents $gm 4 120e-6] \
        [expr {4 * 1e-6 * 10 ** (20.0 / 90)}] hand 1e-9 uA 1e6
    if {[sro::current_for $currents $gm 1 2e-3] != Inf} {
        error "a conductance beyond the sweep did not give Inf"
    }
}

case "sizing curve lookup refuses a current outside the sweep" {
    expect_error {sro::at_current {1e-6 1e-5} {1 2} 2e-5} "lies outside the characterised"
    expect_error {sro::at_current {1e-6 1e-5} {1 2} 0} "lies outside the characterised"
}

# Hand figures of the tank and the switches

case "sizing resonance of L, Rs and C by hand" {
    set tank [theory::tank 6.8e-9 40]
    set capacitance 22.5e-12
    set l 6.8e-9
    set rs [expr {2 * acos(-1) * 403.5e6 * $l / 40}]

    # 1/(LC) - Rs^2/L^2 is the ringing frequency squared at the critical conductance Rs C / L
    set hand [expr {sqrt(1 / ($l * $capacitance) - ($rs / $l) ** 2) / (2 * acos(-1))}]
    sizing_near "ringing frequency" [sro::resonance $tank $capacitance] $hand hand 1e-9 MHz 1e-6
    sizing_near "capacitance for 403.5 MHz" [sro::resonance $tank [sro::capacitance_for $tank 403.5e6]] 403.5e6 target 1e-9 MHz 1e-6
}

case "sizing decay rate of an underdamped and an overdamped tank by hand" {
    set tank [theory::tank 4.7e-9 40]
    set c 33e-12
    set g 5e-3
    set rs [dict get $tank rs]
    sizing_near "underdamped rate" [sro::decay_rate $tank $c $g] [expr {($g / $c + $rs / 4.7e-9) / 2}] hand 1e-9 1/us 1e-6
    set g 1.0
    set a [expr {4.7e-9 * $c}]
    set b [expr {4.7e-9 * $g + $rs * $c}]
    set root [expr {($b - sqrt($b ** 2 - 4 * $a * (1 + $g * $rs))) / (2 * $a)}]
    sizing_near "overdamped rate" [sro::decay_rate $tank $c $g] $root hand 1e-9 1/us 1e-6

    # strongly overdamped, the inductor's current decays through 1/G and Rs
    sizing_near "overdamped rate against (R + Rs)/L" [sro::decay_rate $tank $c $g] [expr {(1 / $g + $rs) / 4.7e-9}] hand 0.05 1/us 1e-6
}

case "sizing release picks the slowest point, both orders" {
    set tank [theory::tank 4.7e-9 40]
    set data [dict create bank {tt {pswitch {27 {ron_w 6000} 125 {ron_w 8000}}}}]
    foreach order {{{tt 27} {tt 125}} {{tt 125} {tt 27}}} {
        set capacitances {}
        foreach point $order {
            dict set capacitances $point 33e-12
        }
        lassign [sro::release_time_all $data $tank $capacitances 20] time point
        if {$point ne {tt 125}} {
            error "the slowest release of $order is at $point, not tt 125"
        }
    }
}

case "sizing switch conductance and off-state load by hand" {
    # short of 20 um and two side switches of 5 um at 6000 ohm um: 20/6000 + 5/(2 6000)
    sizing_near "switch conductance" [sro::switch_conductance 6000 20] [expr {20.0 / 6000 + 5.0 / 12000}] hand 1e-9 mS 1e3
    set data [dict create bank {tt {pswitch {27 {coff_w 0.2e-15 short {coff_w 0.1e-15}}}}}]
    set off [sro::switch_off $data {short 20 side 5} tt 27 0.7]
    sizing_near "off-state capacitance" [dict get $off c] [expr {0.1e-15 * 20 + 0.2e-15 * 5 / 2}] hand 1e-9 fF 1e15
    lassign [sro::pfet_off tt 27 0.5] id_w gds_w
    sizing_near "off-state loss" [dict get $off g] [expr {$gds_w * (20 + 5 / 2.0)}] hand 1e-9 uS 1e6
}

case "sizing nearest simulated side, both orders" {
    foreach sides {{8 12 16} {16 12 8}} {
        set data [dict create bank [dict create tt [dict create mim [dict create 27 [dict create {*}[concat {*}[lmap side $sides {list $side 1e-13}]]]]]]]
        foreach {side nearest} {9 8 11 12 14.5 16 13.9 12} {
            if {[sro::nearest_side $data $side] != $nearest} {
                error "nearest of $sides to $side is [sro::nearest_side $data $side], expected $nearest"
            }
        }
    }
}

# Refusals before any run, each leaving no output

# Fail unless the engine refuses arguments with the words given, writing nothing
proc sizing_refuses {arguments words} {
    global sizing_scratch
    set out [file join $sizing_scratch refused]
    file delete -force $out
    expect_error [list sro::main [concat [list -out $out -page [file join $sizing_scratch page.rst]] $arguments]] $words
    if {[file exists [file join $out sro.dict]] || [file exists [file join $out sizing.rst]]} {
        error "the refused run wrote into $out"
    }
}

case "sizing refuses an inductance below the study" {
    sizing_refuses {-inductors {2.6e-9}} "lies outside the study's 2.7 to 12 nH"
}

case "sizing refuses an inductance above the study" {
    sizing_refuses {-inductors {12.5e-9}} "lies outside the study's 2.7 to 12 nH"
}

case "sizing refuses a garbled inductance" {
    sizing_refuses {-inductors {4.7n}} "lies outside the study's 2.7 to 12 nH"
}

case "sizing refuses the kit nokit" {
    sizing_refuses {-kit nokit} "kit 'nokit' is not supported"
}

case "sizing refuses an unknown option" {
    sizing_refuses {-corner tt} "unknown option '-corner'"
}

case "sizing refuses a missing table" {
    file mkdir [file join $sizing_scratch tables]
    file copy -force tables/pfet_01v8_lvt.tcl [file join $sizing_scratch tables]
    file delete -force [file join $sizing_scratch tables nfet_01v8_lvt.tcl]
    sizing_refuses [list -tables [file join $sizing_scratch tables]] "nfet_01v8_lvt.tcl is missing"
}

case "sizing refuses a garbled table" {
    set channel [open [file join $sizing_scratch tables nfet_01v8_lvt.tcl] w]
    puts $channel "this is not a table \{"
    close $channel
    sizing_refuses [list -tables [file join $sizing_scratch tables]] "nfet_01v8_lvt.tcl line 1: not a list of words"
}

# Write a copy of the limits file with some text replaced and more appended, and return its path
proc sizing_limits {name changes {appended ""}} {
    set channel [open signoff/sro.limits.toml]
    set text [string map $changes [read $channel]]
    close $channel
    set path [file join $::sizing_scratch $name.limits.toml]
    set channel [open $path w]
    puts $channel $text$appended
    close $channel
    return $path
}

case "sizing refuses a limits file without tt" {
    sizing_refuses [list -limits [sizing_limits no_tt {{name = "tt"} {name = "typical"}}]] "holds no tt corner at 27 C"
    sro::read_limits signoff/sro.limits.toml
}

case "sizing refuses a limits file without the area row" {
    sizing_refuses [list -limits [sizing_limits no_area {{name = "area"} {name = "footprint"}}]] "has no area row"
    sro::read_limits signoff/sro.limits.toml
}

case "sizing refuses an unknown corner" {
    set limits [sizing_limits unknown {} "\n\[\[corner\]\]\nname = \"xx\"\nprocess = \"nokit\"\nvdd = 1.2\ntemp = 27"]
    sizing_refuses [list -limits $limits] "no section 'nokit'"
}

# Thermal bound: the area row's Gp cap and the binding row

# Return a study entry with an area, or one that gave no design
proc sizing_fit {nh area} {
    set entry [dict create l [expr {$nh * 1e-9}]]
    if {$area eq "none"} {
        return [dict set entry failure "no bank"]
    }
    return [dict merge $entry [dict create summary {} area [dict create total $area]]]
}

# Return Gp = 1/(Q w0 L) by hand
proc sizing_gp {nh} {
    return [expr {1 / (40 * 2 * acos(-1) * 403.5e6 * $nh * 1e-9)}]
}

case "sizing area cap takes the lowest inductance that fits, both orders" {
    set study [list [sizing_fit 2.7 none] [sizing_fit 4.7 51546] [sizing_fit 5.6 39722] [sizing_fit 6.8 40450] [sizing_fit 10 38234]]
    foreach order [list $study [lreverse $study]] {
        set cap [sro::area_cap $order]
        puts "      order [lmap entry $order {format %.1f [expr {[dict get $entry l] * 1e9}]}] nH: cap at [format %.1f [expr {[dict get $cap l] * 1e9}]] nH"
        if {abs([dict get $cap l] - 5.6e-9) > 1e-15} {
            error "the cap comes from [dict get $cap l] H, expected 5.6 nH"
        }
        sizing_near "Gp cap at 5.6 nH" [dict get $cap gp] [sizing_gp 5.6] hand 1e-9 mS 1e3
    }
}

case "sizing area cap moves to the next fitting inductance just past the limit from the limits file" {
    set study [list [sizing_fit 5.6 39722] [sizing_fit 6.8 40450] [sizing_fit 10 38234]]
    foreach {limit nh} {39722 5.6 39721.9 10} {
        sro::read_limits [sizing_limits area_$limit [list {max = 40000} "max = $limit"]]
        set cap [sro::area_cap $study]
        sro::read_limits signoff/sro.limits.toml
        puts [format "      area limit %-8s um2: cap at %.1f nH" $limit [expr {[dict get $cap l] * 1e9}]]
        if {abs([dict get $cap l] - $nh * 1e-9) > 1e-15} {
            error "with an area limit of $limit um2 the cap comes from [dict get $cap l] H, expected $nh nH"
        }
        sizing_near "Gp cap at $nh nH" [dict get $cap gp] [sizing_gp $nh] hand 1e-9 mS 1e3
    }
}

case "sizing area cap refuses a study with no fitting design or a garbled area" {
    expect_error {sro::area_cap [list [sizing_fit 4.7 51546] [sizing_fit 2.7 none]]} "no design of the study fits the area row"
    expect_error {sro::area_cap {}} "no design of the study fits the area row"
    expect_error {sro::area_cap [list [sizing_fit 5.6 39722] [sizing_fit 10 lots]]} "the area of the design at 10.0 nH is 'lots'"
    expect_error {sro::area_cap [list [dict create l 5.6e-9 summary {}]]} "the design at 5.6 nH has no area"
    expect_error {sro::area_cap [list [dict create l 5.6n summary {} area {total 39722}]]} "an inductance of the study is '5.6n'"
}

# Return a made-up quad of one finger whose Gm per ampere is 10/V at each grid current
proc sizing_bound_quad {} {
    set curves [dict create g {1e-5 1e-4 1e-3 1e-2} c {1e-13 1e-13 1e-13 1e-13} noise {1e-25 1e-24 1e-23 1e-22} \
        tail {0.3 0.3 0.3 0.3} cm {0.7 0.7 0.7 0.7}]
    return [dict create quad [dict create currents {1e-6 1e-5 1e-4 1e-3} curves [dict create tt [dict create 27 [dict create made $curves]]]]]
}

# Return the bound of theory::ratio by hand from Gp, the window, the temperature and the noise factor
proc sizing_ratio_hand {input gp window temp noise} {
    return [expr {sqrt($input ** 2 * $gp * $window / (4 * 1.380649e-23 * ($temp + 273.15) * $noise) / 2)}]
}

# Return the noise factor by hand from the quad's noise density, its Gm and Gp
proc sizing_noise_hand {density gm gp temp} {
    set thermal [expr {4 * 1.380649e-23 * ($temp + 273.15)}]
    return [expr {($density + $thermal * $gm) / ($thermal * $gp)}]
}

# In one order the budget's Gp lies above the cap and the area row binds, in
# the other the cap lies above it and the current row binds. Each lands on
# 100 uA, 1 mS of Gm and 0.9 mS of Gp, so both give one bound.
case "sizing thermal bound takes the binding row, both orders" {
    set data [sizing_bound_quad]
    set hand [sizing_ratio_hand 100e-6 0.9e-3 300e-9 27 [sizing_noise_hand 1e-23 1e-3 0.9e-3 27]]
    foreach {budget cap_gp row} {1e-3 0.9e-3 area 1e-4 9.9e-3 current} {
        set result [sro::bound $data made 1 tt 27 $budget 1e-4 [dict create l 5.6e-9 gp $cap_gp]]
        set inputs [dict get $result inputs]
        puts [format "      budget %6.1f uA, cap %.2f mS: %-7s row at %.1f uA, Gp %.3f mS, F %.3f, bound %.4f" \
            [expr {$budget * 1e6}] [expr {$cap_gp * 1e3}] [dict get $inputs row] [expr {[dict get $inputs current] * 1e6}] \
            [expr {[dict get $inputs gp] * 1e3}] [dict get $inputs noise] [dict get $result bound]]
        if {[dict get $inputs row] ne $row} {
            error "with a budget of $budget A and a cap of $cap_gp S the [dict get $inputs row] row binds, expected the $row row"
        }
        sizing_near "SA current of the bound" [dict get $inputs current] 1e-4 hand 1e-9 uA 1e6
        sizing_near "Gp of the bound" [dict get $inputs gp] 0.9e-3 hand 1e-9 mS 1e3
        sizing_near "bound, $row row" [dict get $result bound] $hand hand 1e-6
    }
}

case "sizing thermal bound just past the cap lets the area row bind" {
    set data [sizing_bound_quad]
    set cap_gp [expr {0.9e-3 * (1 - 1e-6)}]
    set inputs [dict get [sro::bound $data made 1 tt 27 1e-4 1e-4 [dict create l 5.6e-9 gp $cap_gp]] inputs]
    puts [format "      cap 1 ppm below the budget's Gp: %s row at %.6f uA" [dict get $inputs row] [expr {[dict get $inputs current] * 1e6}]]
    if {[dict get $inputs row] ne "area" || [dict get $inputs current] >= 1e-4} {
        error "a cap 1 ppm below the budget's Gp gives the [dict get $inputs row] row at [dict get $inputs current] A"
    }
}

case "sizing thermal bound refuses a garbled budget, loss or cap" {
    expect_error {sro::bound [sizing_bound_quad] made 1 tt 27 400u 1e-4 {l 5.6e-9 gp 1e-3}} "the SA budget is '400u'"
    expect_error {sro::bound [sizing_bound_quad] made 1 tt 27 1e-4 -1e-4 {l 5.6e-9 gp 1e-3}} "the other loss is -1e-4"
    expect_error {sro::bound [sizing_bound_quad] made 1 tt 27 1e-4 1e-4 {l 5.6e-9}} "has no gp"
    expect_error {sro::bound [sizing_bound_quad] made 1 tt 27 1e-4 1e-4 "l \{5.6e-9"} "has no gp"
    expect_error {sro::bound [sizing_bound_quad] made 1 tt 27 1e-4 1e-4 {l 5.6e-9 gp 0}} "the Gp cap is 0"
}

case "sizing thermal bound table refuses a prediction without the bound" {
    set entry [dict create predictions [list [dict create corner tt temp 27 decays 1]]]
    expect_error {sro::bound_table $entry} "the prediction at tt, 27 C has no thermal bound"
}

# Checks against ngspice at tt, 27 C on one design

set sizing_data [sro::gather build/sizing signoff/sro.limits.toml tables 5]
set sizing_design [sro::design $sizing_data 6.8e-9 80e-9]
set sizing_point {tt 27}
set sizing_prediction [sro::predict_point $sizing_data $sizing_design $sizing_point]
set sizing_tank [dict get $sizing_design tank]
set sizing_corner [dict get $sizing_data corners tt]

# Return the lines of the engine's quad at one tail current, its nodes suffixed
proc sizing_quad {design suffix current} {
    lassign [lsearch -inline -index 0 [quad::types] [dict get $design quad type]] name length ratio
    set pfets [dict get $design quad fingers]
    set nfets [expr {round($pfets * $ratio * 4 / 2)}]
    return [list \
        "XP1$suffix p$suffix n$suffix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=$pfets" \
        "XP2$suffix n$suffix p$suffix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=$pfets" \
        "XN1$suffix p$suffix n$suffix t$suffix 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=$length m=$nfets" \
        "XN2$suffix n$suffix p$suffix t$suffix 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=$length m=$nfets" \
        "Itail$suffix t$suffix 0 dc $current"]
}

# Return the lines of the stated inductor with its series loss
proc sizing_inductor {tank suffix} {
    return [list "L$suffix p$suffix x$suffix [dict get $tank l]" "R$suffix x$suffix n$suffix [dict get $tank rs]"]
}

# Write a deck into its own run folder, run it and return the log
proc sizing_run {name lines} {
    set folder [file join $::sizing_scratch $name]
    file mkdir $folder
    set channel [open [file join $folder $name.sp] w]
    puts $channel [join $lines \n]
    close $channel
    return [kit::ngspice $folder $name.sp]
}

# Critical current: the tail current at which a kicked tank neither grows nor decays
#
# Three copies of the quad on the tank run at 0.85, 1 and 1.15 times the
# engine's critical current, with the other capacitance and loss of the design
# as ideal parts, and the envelope's growth is read over 120 ns.
case sizing_critical_tt27 {
    set state [dict get $sizing_design criticals $sizing_point]
    set critical [dict get $state current]
    set g0 [dict get $sizing_design g0s $sizing_point]
    set gp [dict get $sizing_tank gp]
    set other [expr {[sro::capacitance_for $sizing_tank 403.5e6] - [dict get $state cap]}]
    set lines [list "* critical current of the engine's quad" {*}[kit::models $sizing_corner] ".temp 27" "Vdd vdd 0 1.2"]
    set scales {0.85 1.0 1.15}
    foreach scale $scales suffix {a b c} {
        lappend lines {*}[sizing_quad $sizing_design $suffix [expr {$scale * $critical}]]
        lappend lines {*}[sizing_inductor $sizing_tank $suffix]
        lappend lines "C$suffix p$suffix n$suffix $other" "Rloss$suffix p$suffix n$suffix [expr {1 / ($g0 - $gp)}]"
        lappend lines "Ikick$suffix n$suffix p$suffix dc 0 pulse(0 100u 1n 0.1n 0.1n 1n 1)"
    }
    lappend lines ".control" "tran 25p 260n 0 25p"
    foreach suffix {a b c} {
        lappend lines "let d$suffix = v(p$suffix) - v(n$suffix)"
        lappend lines "meas tran early$suffix max d$suffix from=100n to=130n"
        lappend lines "meas tran late$suffix max d$suffix from=220n to=250n"
        lappend lines "echo \"growth $suffix \$&early$suffix \$&late$suffix\""
    }
    lappend lines "quit" ".endc" ".end"
    set log [sizing_run critical $lines]
    set rates {}
    foreach suffix {a b c} {
        if {![regexp -line "^growth $suffix (\\S+) (\\S+)$" $log -> early late] || $early <= 0 || $late <= 0} {
            error "no envelope of copy $suffix in the log"
        }
        lappend rates [expr {log($late / $early) / 120e-9}]
    }
    puts "      growth rates at 0.85, 1 and 1.15 times the engine's current: [lmap rate $rates {format %.3g $rate}] 1/s"

    # the zero crossing between the two copies that bracket it
    set found ""
    foreach low [lrange $scales 0 end-1] high [lrange $scales 1 end] first [lrange $rates 0 end-1] second [lrange $rates 1 end] {
        if {$first < 0 && $second >= 0} {
            set found [expr {$critical * ($low + ($high - $low) * (-$first) / ($second - $first))}]
        }
    }
    if {$found eq ""} {
        error "the growth rates [join $rates {, }] do not change sign between 0.85 and 1.15 times the engine's current"
    }
    sizing_near "critical current" $critical $found ngspice 0.15 uA 1e6
}

# Run the tank of the chosen code as built: L and Rs, fixed MIM, bank units, switches, quad at the SA current
proc sizing_tank_deck {name title analysis {gate vdd} {current {}} {source "dc 0 ac 1"}} {
    global sizing_data sizing_design sizing_prediction sizing_tank sizing_corner
    if {$current eq ""} {
        set current [dict get $sizing_prediction sa_current]
    }
    set bank [dict get $sizing_design bank]
    set switches [dict get $sizing_design switches]
    lassign [bank::fixed_side [dict get $bank fixed] [dict get $sizing_data bank tt] 27] count side
    set lines [list "* $title" {*}[kit::models $sizing_corner] ".temp 27" "Vdd vdd 0 1.2"]
    lappend lines {*}[sizing_quad $sizing_design "" $current]
    lappend lines {*}[sizing_inductor $sizing_tank ""]
    lappend lines "XF p n sky130_fd_pr__cap_mim_m3_1 w=$side l=$side m=$count"
    lappend lines {*}[bank::unit_lines [bank::read_unit layout/cells/mim_unit.spice] unit [dict get $bank side] [dict get $bank switch]]
    set code [dict get $sizing_prediction bank_code]
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? 1.2 : 0}]
        lappend lines "Ven$bit en$bit 0 $level" "XB$bit p n en$bit en$bit vdd 0 unit m=[expr {1 << $bit}]"
    }
    lappend lines "XS1 p $gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=[dict get $switches side] l=0.35"
    lappend lines "XS2 n $gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=[dict get $switches side] l=0.35"
    lappend lines "XS3 p $gate n vdd sky130_fd_pr__pfet_01v8_lvt w=[dict get $switches short] l=0.35"
    lappend lines "Iin n p $source" ".control" {*}$analysis "quit" ".endc" ".end"
    return [sizing_run $name $lines]
}

case sizing_resonance_tt27 {
    set code [dict get $sizing_prediction bank_code]
    set engine [lindex [dict get $sizing_prediction sa_freq] $code]
    set low [expr {$engine * 0.99}]
    set high [expr {$engine * 1.01}]
    set log [sizing_tank_deck resonance "SA-state resonance of code $code" [list \
        "ac lin 2001 $low $high" "let b = imag(1/v(p,n))" \
        "meas ac zero when b=0 cross=1" "echo \"zero \$&zero\""]]
    if {![regexp -line {^zero (\S+)$} $log -> found] || ![string is double -strict $found]} {
        error "the tank's susceptance does not cross zero between $low and $high Hz"
    }
    sizing_near "SA-state resonance, code $code" $engine $found ngspice 0.002 MHz 1e-6
}

case sizing_noise_tt27 {
    set frequency [lindex [dict get $sizing_prediction sa_freq] [dict get $sizing_prediction bank_code]]
    set log [sizing_tank_deck noise "noise of the tank at the SA current" [list \
        "noise v(p,n) iin lin 1 $frequency $frequency" "let s = inoise_spectrum^2" "echo \"density \$&s\""]]
    if {![regexp -line {^density (\S+)$} $log -> density] || ![string is double -strict $density]} {
        error "no noise density in the log"
    }
    set thermal [expr {4 * $theory::boltzmann * (27 + $theory::kelvin) * [dict get $sizing_tank gp]}]
    sizing_near "noise factor" [dict get $sizing_prediction noise] [expr {$density / $thermal}] ngspice 0.05
}

case "sizing quench-off short is the narrowest whole finger that releases in time" {
    set switches [dict get $sizing_design switches]
    set capacitances {}
    foreach point [sro::points [dict get $sizing_data corners]] {
        dict set capacitances $point [dict get $sizing_tank c]
    }
    set time [lindex [sro::release_time_all $sizing_data $sizing_tank $capacitances [dict get $switches short]] 0]
    set less [lindex [sro::release_time_all $sizing_data $sizing_tank $capacitances [expr {[dict get $switches short] - 4}]] 0]
    if {$time > $sro::release_target || $less <= $sro::release_target} {
        error "a short of [dict get $switches short] um releases in $time s and one finger less in $less s, against $sro::release_target s"
    }
}

case "sizing bank switch pick does not depend on the order of the widths" {
    set others [dict get $sizing_design others]
    set saved $sro::bank_switches
    set picks {}
    foreach order [list $saved [lreverse $saved]] {
        set sro::bank_switches $order
        lappend picks [dict get [sro::choose_bank $sizing_data $sizing_tank $others] switch]
    }
    set sro::bank_switches $saved
    if {[lindex $picks 0] != [lindex $picks 1]} {
        error "the bank switch is [lindex $picks 0] um in one order and [lindex $picks 1] um in the other"
    }
}

# The 2.7 nH cap lies above the Gp of 300 uA, so the current row binds, and the 12 nH cap below it
case "sizing thermal bound by hand at tt, 27 C" {
    set quad [dict get $sizing_design quad]
    set budget 300e-6
    set other [expr {[dict get $sizing_design g0s $sizing_point] - [dict get $sizing_tank gp]}]
    set state [sro::quad_state [dict get $sizing_data quad] tt 27 [dict get $quad type] [dict get $quad fingers] $budget]
    set gp [expr {[dict get $state gm] - $other}]
    set hand [sizing_ratio_hand 100e-6 $gp 300e-9 27 [sizing_noise_hand [dict get $state noise] [dict get $state gm] $gp 27]]
    set cap [dict create l 2.7e-9 gp [sizing_gp 2.7]]
    set result [sro::bound $sizing_data [dict get $quad type] [dict get $quad fingers] tt 27 $budget $other $cap]
    if {[dict get $result inputs row] ne "current"} {
        error "the cap of 2.7 nH lets the [dict get $result inputs row] row bind at 300 uA"
    }
    sizing_near "thermal bound at 300 uA" [dict get $result bound] $hand hand 1e-6

    set cap [dict create l 12e-9 gp [sizing_gp 12]]
    set result [sro::bound $sizing_data [dict get $quad type] [dict get $quad fingers] tt 27 $budget $other $cap]
    set inputs [dict get $result inputs]
    if {[dict get $inputs row] ne "area" || [dict get $inputs current] >= $budget} {
        error "the cap of 12 nH lets the [dict get $inputs row] row bind at [dict get $inputs current] A"
    }
    set state [sro::quad_state [dict get $sizing_data quad] tt 27 [dict get $quad type] [dict get $quad fingers] [dict get $inputs current]]
    sizing_near "Gm at the 12 nH cap" [dict get $state gm] [expr {[sizing_gp 12] + $other}] "Gp + other" 1e-6 mS 1e3
    set hand [sizing_ratio_hand 100e-6 [sizing_gp 12] 300e-9 27 [sizing_noise_hand [dict get $state noise] [dict get $state gm] [sizing_gp 12] 27]]
    sizing_near "thermal bound under the 12 nH cap" [dict get $result bound] $hand hand 1e-6
}

# Return the sizes file's cycle, tank and the bound with its inputs at one point
proc sizing_printed_bound {path corner temp} {
    set sizes {}
    foreach line [split [kit::read_file $path "sizes file"] \n] {
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![string is list $line] || [llength $line] != 2} {
            error "$path holds a garbled line '[string range $line 0 40]'"
        }
        dict set sizes {*}$line
    }
    foreach key {predictions cycle q f0} {
        if {![dict exists $sizes $key]} {
            error "$path has no $key"
        }
    }
    foreach prediction [dict get $sizes predictions] {
        if {[dict get $prediction corner] eq $corner && [dict get $prediction temp] == $temp} {
            foreach key {bound bound_inputs} {
                if {![dict exists $prediction $key]} {
                    error "$path gives no $key at $corner, $temp C"
                }
            }
            return [dict create cycle [dict get $sizes cycle] q [dict get $sizes q] f0 [dict get $sizes f0] \
                bound [dict get $prediction bound] inputs [dict get $prediction bound_inputs]]
        }
    }
    error "$path has no prediction at $corner, $temp C"
}

# The chosen design's printed bound at tt, 27 C against theory::ratio's formula from its printed inputs
case "sizing printed thermal bound at tt, 27 C by hand from its inputs" {
    set printed [sizing_printed_bound build/sizing/sro.dict tt 27]
    set inputs [dict get $printed inputs]
    dict for {key value} $inputs {
        if {$key ni {type corner row}} {
            theory::number "the printed $key" $value
        }
    }
    puts "      printed: [dict get $inputs row] row, budget [format %.1f [expr {[dict get $inputs budget] * 1e6}]] uA,\
        current [format %.1f [expr {[dict get $inputs current] * 1e6}]] uA, cap [format %.3f [expr {[dict get $inputs cap_gp] * 1e3}]] mS\
        at [format %.1f [expr {[dict get $inputs cap_l] * 1e9}]] nH, other [format %.1f [expr {[dict get $inputs other] * 1e6}]] uS"
    if {[dict get $inputs temp] != 27 || [dict get $inputs corner] ne "tt"} {
        error "the bound at tt, 27 C was taken at [dict get $inputs corner], [dict get $inputs temp] C"
    }
    if {[dict get $inputs window] != [dict get $printed cycle on_time] || [dict get $inputs input] != 100e-6} {
        error "the bound takes a window of [dict get $inputs window] s and an input of [dict get $inputs input] V"
    }
    set cap_gp [expr {1 / ([dict get $printed q] * 2 * acos(-1) * [dict get $printed f0] * [dict get $inputs cap_l])}]
    sizing_near "Gp cap" [dict get $inputs cap_gp] $cap_gp "1/(Q w0 L)" 1e-9 mS 1e3

    # the row by hand from the quad's Gm at the budget
    set quad [sro::quad_state [dict get $sizing_data quad] tt 27 [dict get $inputs type] [dict get $inputs fingers] [dict get $inputs budget]]
    set row [expr {[dict get $quad gm] - [dict get $inputs other] > $cap_gp ? "area" : "current"}]
    puts [format "      Gm at the budget less the other loss %.3f mS against the cap %.3f mS: %s row" \
        [expr {([dict get $quad gm] - [dict get $inputs other]) * 1e3}] [expr {$cap_gp * 1e3}] $row]
    if {[dict get $inputs row] ne $row} {
        error "the printed row is [dict get $inputs row], by hand the $row row binds"
    }
    if {$row eq "area"} {
        set gp $cap_gp
        if {[dict get $inputs current] >= [dict get $inputs budget]} {
            error "the area row binds at [dict get $inputs current] A, not below the budget of [dict get $inputs budget] A"
        }
    } else {
        set gp [expr {[dict get $inputs gm] - [dict get $inputs other]}]
        sizing_near "SA current of the bound" [dict get $inputs current] [dict get $inputs budget] budget 1e-9 uA 1e6
    }
    sizing_near "Gp of the bound" [dict get $inputs gp] $gp hand 1e-6 mS 1e3

    # Gm and F of the quad at the printed current
    set state [sro::quad_state [dict get $sizing_data quad] tt 27 [dict get $inputs type] [dict get $inputs fingers] [dict get $inputs current]]
    sizing_near "Gm at the bound's current" [dict get $inputs gm] [dict get $state gm] tables 1e-9 mS 1e3
    if {$row eq "area"} {
        sizing_near "Gm against Gp cap + other" [dict get $inputs gm] [expr {$cap_gp + [dict get $inputs other]}] hand 1e-6 mS 1e3
    }
    set noise [sizing_noise_hand [dict get $state noise] [dict get $state gm] $gp 27]
    sizing_near "noise factor of the bound" [dict get $inputs noise] $noise hand 1e-6
    set hand [sizing_ratio_hand [dict get $inputs input] $gp [dict get $inputs window] 27 $noise]
    sizing_near "printed thermal bound" [dict get $printed bound] $hand hand 1e-6
}

case "sizing printed thermal bound refuses a sizes file without its inputs" {
    set text [kit::read_file build/sizing/sro.dict "sizes file"]
    set lines {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "predictions"} {
            set predictions [lmap prediction [lindex $line 1] {
                expr {[dict get $prediction corner] eq "tt" && [dict get $prediction temp] == 27 ? [dict remove $prediction bound_inputs] : $prediction}
            }]
            set line [list predictions $predictions]
        }
        lappend lines $line
    }
    set path [file join $sizing_scratch no_inputs.dict]
    kit::write_file $path [join $lines \n]
    expect_error {sizing_printed_bound $path tt 27} "gives no bound_inputs at tt, 27 C"
    kit::write_file $path "predictions \{"
    expect_error {sizing_printed_bound $path tt 27} "holds a garbled line 'predictions \{'"
}

# Release: the tank kicked to about 0.3 V with the quench-off switches on and the tail off
#
# The envelope's decay rate between 100 and 1 mV is set against the engine's
# slowest root, which its release time divides into ln(1.2 V / 1 mV).
case sizing_release_tt27 {
    set log [sizing_tank_deck release "release with the quench-off switches on" [list \
        "tran 10p 300n 0 10p" "let d = abs(v(p) - v(n))" \
        "meas tran high when d=0.1 cross=LAST" "meas tran low when d=1m cross=LAST" \
        "echo \"release \$&high \$&low\""] 0 0 "pulse(0 6m 1n 0.1n 0.1n 1n 1)"]
    if {![regexp -line {^release (\S+) (\S+)$} $log -> high low] || $low <= $high} {
        error "no decay from 100 mV to 1 mV in the log"
    }
    set engine [expr {log($sro::release_from / $sro::release_to) / [dict get $sizing_prediction release]}]
    sizing_near "release decay rate" $engine [expr {log(100) / ($low - $high)}] ngspice 0.15 1/us 1e-6
}

case sizing_code_by_hand {
    set bank [dict get $sizing_design bank]
    set code 5
    set unit [sro::unit $sizing_data tt 27 [dict get $bank side] [dict get $bank switch]]

    # code 5 is bits 0 and 2 on: 5 units on and 10 off
    set capacitance [expr {[dict get $bank fixed] + 5 * [dict get $unit on c] + 10 * [dict get $unit off c]
        + [dict get $sizing_prediction cap] + [dict get $sizing_design offs $sizing_point c]}]
    set l [dict get $sizing_tank l]
    set rs [dict get $sizing_tank rs]
    set hand [expr {sqrt(1 / ($l * $capacitance) - ($rs / $l) ** 2) / (2 * acos(-1))}]
    sizing_near "SA-state resonance, code 5" [lindex [dict get $sizing_prediction sa_freq] $code] $hand hand 1e-6 MHz 1e-6
}

# Common-mode fall at QUENCH rise with the whole bank on, against two cycles in ngspice
#
# The tail is mirror units enabled by QUENCH, the switches and the bank are as
# sized, and every bank unit is on with its holds gated by QUENCH (copy g) or
# held on throughout (copy s). The second QUENCH rise is measured, so the gated
# switch nodes and the tail start from where a whole off-time left them. Held on, the weak holds
# cannot follow the fall and the switch nodes dip below VSS, which the log shows.
case sizing_settle_tt27 {
    set switches [dict get $sizing_design switches]
    set bank [dict get $sizing_design bank]
    set current [dict get $sizing_prediction sa_current]
    set unit [dict get $sizing_data bias tt 27 iref]
    set units [expr {max(1, round($current / $unit))}]
    lassign [bank::fixed_side [dict get $bank fixed] [dict get $sizing_data bank tt] 27] count side
    set lines [list "* common-mode fall at QUENCH rise" {*}[kit::models $sizing_corner] ".temp 27" "Vdd vdd 0 1.2"]
    lappend lines "Vq q 0 pulse(0 1.2 50n 0.1n 0.1n 300n 1u)" "Von on 0 1.2" "Iref vdd g $unit" "Xref g on g 0 0 mirror_unit"
    lappend lines {*}[split [quad::mirror_lines] \n]
    lappend lines {*}[bank::unit_lines [bank::read_unit layout/cells/mim_unit.spice] unit [dict get $bank side] [dict get $bank switch]]
    foreach copy {g s} hold {q on} {
        lappend lines {*}[lrange [sizing_quad $sizing_design $copy $current] 0 end-1]
        lappend lines "Xtail$copy t$copy q g 0 0 mirror_unit m=$units"
        lappend lines {*}[sizing_inductor $sizing_tank $copy]
        lappend lines "XF$copy p$copy n$copy sky130_fd_pr__cap_mim_m3_1 w=$side l=$side m=$count"
        lappend lines "XB$copy p$copy n$copy on $hold vdd 0 unit m=15"
        lappend lines "XS1$copy p$copy q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=[dict get $switches side] l=0.35"
        lappend lines "XS2$copy n$copy q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=[dict get $switches side] l=0.35"
        lappend lines "XS3$copy p$copy q n$copy vdd sky130_fd_pr__pfet_01v8_lvt w=[dict get $switches short] l=0.35"
    }
    lappend lines ".control" "tran 20p 1.1u 0 20p"
    foreach copy {g s} {
        lappend lines "let cm$copy = (v(p$copy) + v(n$copy)) / 2" \
            "meas tran final$copy avg cm$copy from=1080n to=1100n" "let band$copy = final$copy + 0.01" \
            "meas tran cross$copy when cm$copy=\$&band$copy fall=1 td=1000n" \
            "meas tran node$copy min v(xb$copy.a) from=1000n to=1100n" \
            "echo \"settle $copy \$&final$copy \$&cross$copy \$&node$copy\""
    }
    lappend lines "quit" ".endc" ".end"
    set log [sizing_run settle $lines]
    foreach copy {g s} {
        if {![regexp -line "^settle $copy (\\S+) (\\S+) (\\S+)$" $log -> final($copy) cross($copy) node($copy)]} {
            error "no settling of copy $copy in the log"
        }
    }
    set rise [expr {1050e-9 + 0.05e-9}]
    puts "      gated holds: settled in [format %.1f [expr {($cross(g) - $rise) * 1e9}]] ns, switch node down to [format %.3f $node(g)] V"
    puts "      stiff holds: settled in [format %.1f [expr {($cross(s) - $rise) * 1e9}]] ns, switch node down to [format %.3f $node(s)] V"
    sizing_near "common-mode level" [dict get $sizing_prediction cm] $final(g) ngspice 0.05 V
    if {$node(g) < -0.1} {
        error "with gated holds the switch node falls to $node(g) V, which forward-biases its junctions"
    }
    sizing_near "settling, gated holds" [dict get $sizing_prediction settle] [expr {$cross(g) - $rise}] ngspice 0.3 ns 1e9
}

case "sizing limits are the specification's" {
    foreach {key value} {ratio 10 current 150e-6 release 150e-9 area 40000 error_pct 1.0} {
        if {abs([dict get $sro::limits $key] - $value) > 1e-12 * $value} {
            error "the engine's $key limit is [dict get $sro::limits $key], the specification's $value"
        }
    }
}

case "sizing refuses a limits file that gives the current in mA" {
    set limits [sizing_limits milliamps {{unit = "uA"} {unit = "mA"}}]
    set saved $sro::limits
    expect_error {sro::read_limits $limits} "gives the current row in 'mA'"
    set sro::limits $saved
}
