# Mirror units and bias reference in ngspice

source sizing/bias.tcl

set bias_scratch [file join $scratch bias]
file mkdir $bias_scratch
set bias_tt [dict get [kit::corners signoff/sro.limits.toml] tt]

# Fail unless a figure lies within a relative tolerance of its reference, and print both
proc bias_near {what got expected tolerance {unit ""} {scale 1}} {
    if {![string is double -strict $got] || abs($got - $expected) > $tolerance * abs($expected)} {
        error "$what is $got, expected $expected within [expr {$tolerance * 100}] %"
    }
    puts [format "      %-34s %-10.4g against %-10.4g %s" $what [expr {$got * $scale}] [expr {$expected * $scale}] $unit]
}

# Mirror unit at tt, 27 C
set bias_low [kit::key 2e-6]
set bias_high [kit::key 1e-5]
set bias_top [kit::key 2e-5]
case "bias mirror at tt, 27 C" {
    set bias_mirror [bias::mirror $bias_scratch $bias_tt -temps 27 -currents [list 5e-7 $bias_low $bias_high $bias_top]]
    foreach current [list 5e-07 $bias_low $bias_high $bias_top] {
        set values [dict get $bias_mirror 27 $current]
        puts [format "      %5.1f uA per unit: vg %.3f V, headroom %.3f V, gout %.3g S" \
            [expr {$current * 1e6}] [dict get $values vg] [dict get $values headroom] [dict get $values gout]]
    }
}

case "bias mirror stored run" {
    set again [bias::mirror $bias_scratch $bias_tt -temps 27 -currents [list 5e-7 $bias_low $bias_high $bias_top]]
    if {[dict get $again cached] != 1} {
        error "the same deck ran again"
    }
    if {[dict remove $again cached] ne [dict remove $bias_mirror cached]} {
        error "the stored results differ from the run"
    }
}

# The knee is taken against the current at VDS = VG, so it lies below the gate
case "bias mirror knee below the gate at the matched current" {
    foreach current [list 5e-07 $bias_low $bias_high $bias_top] {
        set values [dict get $bias_mirror 27 $current]
        puts [format "      %5.1f uA per unit: knee %.3f V, gate %.3f V, %.4g A at VDS = VG" \
            [expr {$current * 1e6}] [dict get $values knee] [dict get $values vg] [dict get $values imatch]]
        if {[dict get $values knee] >= [dict get $values vg]} {
            error "the knee [dict get $values knee] V lies above the gate [dict get $values vg] V at $current A"
        }
        if {abs([dict get $values imatch] / $current - 1) > 0.02} {
            error "the unit copies [dict get $values imatch] A of $current A at VDS = VG"
        }
    }
}

# A saturated unit's knee rises with its current
case bias_mirror_knee_rises {
    set previous 0
    foreach current [list 5e-07 $bias_low $bias_high $bias_top] {
        set knee [dict get $bias_mirror 27 $current knee]
        if {$knee <= $previous} {
            error [format "the knee falls from %.3f V to %.3f V at %.1f uA" $previous $knee [expr {$current * 1e6}]]
        }
        set previous $knee
    }
}

case "bias crossing of a level by hand" {
    set drains {0 0.1 0.2 0.3}
    set outputs {0 1.0 1.8 2.0}
    foreach {level expected} {0.5 0.05 1.4 0.15 1.9 0.25 2.0 0.3} {
        set found [bias::crossing $drains $outputs $level]
        if {abs($found - $expected) > 1e-12} {
            error "the level $level is crossed at $found V, by hand at $expected V"
        }
    }
    if {[bias::crossing $drains $outputs 2.1] ne ""} {
        error "a level above the sweep gave a crossing"
    }
}

# Above about 7 uA the saturation voltage sets the headroom, so it falls with the current
case "bias mirror headroom falls with the unit current above its least value" {
    foreach order [list [list $bias_high $bias_top] [list $bias_top $bias_high]] {
        set found [bias::mirror [file join $bias_scratch order] $bias_tt -temps 27 -currents $order]
        set high [dict get $found 27 $bias_top headroom]
        set low [dict get $found 27 $bias_high headroom]
        if {!($low < $high) || !($high > $low)} {
            error "with the currents in order $order the headroom is $low V at 10 uA and $high V at 20 uA"
        }
        if {abs($low - [dict get $bias_mirror 27 $bias_high headroom]) > 1e-4
                || abs($high - [dict get $bias_mirror 27 $bias_top headroom]) > 1e-4} {
            error "the order $order changes the headroom"
        }
    }
    puts [format "      headroom %.3f V at 10 uA, %.3f V at 20 uA, in both orders" $low $high]
}

# Below it the unit's output conductance moves its current by more than 5 % above the knee, so the headroom rises again
case "bias mirror headroom rises again at low current" {
    set low [dict get $bias_mirror 27 5e-07 headroom]
    set high [dict get $bias_mirror 27 $bias_low headroom]
    if {$low <= $high} {
        error "the headroom is $low V at 0.5 uA and $high V at 2 uA"
    }
    puts [format "      headroom %.3f V at 0.5 uA, %.3f V at 2 uA" $low $high]
}

# The gate voltage at 2 uA gives the table's current within 30 %, which a factor of 2 would miss
case "bias mirror vg at 2 uA against the gm/ID table" {
    set vg [dict get $bias_mirror 27 $bias_low vg]
    set density [gmid::lookup nfet_01v8_lvt id_w -corner tt -temp 27 -l 1.0 -vds $vg -vsb 0 -vgs $vg]
    bias_near "table current at vg [format %.3f $vg] V" [expr {$density * 2e-6}] 2e-6 0.3 uA 1e6
}

# A garbled store is run again, never returned
foreach {name text} {
    "cut short"     "deck 1 results \{27"
    "other deck"    "deck 1 results \{\}"
    "not a number"  ""
} {
    case "bias mirror garbled store: $name" [list apply {{name text} {
        set store [file join $::bias_scratch mirror_tt.results]
        if {$text eq ""} {
            set channel [open $store]
            set text [regsub {vg \S+} [read $channel] {vg abc}]
            close $channel
        }
        set channel [open $store w]
        puts -nonewline $channel $text
        close $channel
        set again [bias::mirror $::bias_scratch $::bias_tt -temps 27 -currents [list 5e-7 $::bias_low $::bias_high $::bias_top]]
        if {[dict get $again cached] != 0} {
            error "the garbled store was taken"
        }
        if {[dict remove $again cached] ne [dict remove $::bias_mirror cached]} {
            error "the rerun differs from the first run"
        }
    }} $name $text]
}

# Refusals
case "bias refused: corner nokit" {
    expect_error {bias::mirror $bias_scratch nokit} "corner 'nokit' is not a corner of kit::corners"
}
case "bias refused: corner with process nokit" {
    expect_error {bias::mirror $bias_scratch [dict replace $bias_tt name nokit process nokit]} "has no section 'nokit'"
}
foreach {current words} {0 "unit current 0 lies outside" -1 "unit current -1 lies outside" abc "unit current 'abc' is not a finite number"} {
    case "bias refused: unit current $current" [list expect_error [list bias::mirror $bias_scratch $bias_tt -currents [list 2e-6 $current]] $words]
}
case "bias refused: missing mirror_unit.spice" {
    expect_error {bias::mirror $bias_scratch $bias_tt -unit [file join $bias_scratch absent mirror_unit.spice]} "no mirror unit file at"
}
case "bias refused: unknown option" {
    expect_error {bias::mirror $bias_scratch $bias_tt -current 2e-6} "unknown option '-current'"
}
case "bias refused: sizes with no core" {
    expect_error {bias::subckt [dict replace [bias::default_sizes] k 0]} "the bias size k is 0"
}
case "bias refused: target current out of range" {
    expect_error {bias::size $bias_scratch -target 50e-6} "target current 50e-6 lies outside"
}

# Reference sized and simulated at tt
case "bias reference at tt" {
    set bias_reference [bias::reference $bias_scratch $bias_tt]
    foreach temp {-40 27 125} {
        set values [dict get $bias_reference $temp]
        puts [format "      %4d C: iref %.3f uA, VDD %.3f uA, vg %.3f V, PD high %.3g nA, ready %.3f us" $temp \
            [expr {[dict get $values iref] * 1e6}] [expr {[dict get $values ivdd] * 1e6}] [dict get $values vg] \
            [expr {[dict get $values off ivdd] * 1e9}] [expr {[dict get $values t_ready] * 1e6}]]
    }
    puts "      [dict get $bias_reference count] devices, [format %.1f [dict get $bias_reference area]] um2 of gate"
}
case "bias reference iref at 27 C within 10 % of 2 uA" {
    bias_near "iref at 27 C" [dict get $bias_reference 27 iref] 2e-6 0.1 uA 1e6
}

# Take the hand formula of the region that the operating point shows
case "bias reference core against the hand formula" {
    set core [dict get $bias_reference 27 core]
    set overdrive [expr {[dict get $core vgs1] - [dict get $core vth1]}]
    set resistance [dict get $core r]
    if {$overdrive < 0} {
        # Take n Vt as the mean ID/gm of the two devices, whose densities bound the step in VGS
        set slope [expr {([dict get $core i1] / [dict get $core gm1] + [dict get $core i2] / [dict get $core gm2]) / 2}]
        set hand [expr {$slope * log([dict get $core k]) / $resistance}]
        set region weak
    } else {
        set beta [expr {[dict get $core gm1] ** 2 / (2 * [dict get $core i1])}]
        set hand [expr {2 / ($beta * $resistance ** 2) * (1 - 1 / sqrt([dict get $core k])) ** 2}]
        set region strong
    }
    puts [format "      %s inversion, VGS - VTH %.3f V, R %.1f kohm" $region $overdrive [expr {$resistance / 1e3}]]
    bias_near "core current against $region hand" [dict get $core i2] $hand 0.3 uA 1e6
}
case "bias reference PD high at 27 C" {
    set off [dict get $bias_reference 27 off]
    if {[dict get $off ivdd] >= 10e-9 || abs([dict get $off vg]) >= 0.01 || ![dict get $off ok]} {
        error "PD high leaves [dict get $off ivdd] A and G at [dict get $off vg] V"
    }
}
case "bias reference starts within 2 us at 27 C" {
    set values [dict get $bias_reference 27]
    if {![dict get $values started] || [dict get $values t_ready] >= 2e-6} {
        error "started [dict get $values started], ready after [dict get $values t_ready] s"
    }
}
case "bias reference VDD current within 15 uA at tt" {
    foreach temp {-40 27 125} {
        if {[dict get $bias_reference $temp ivdd] > 15e-6} {
            error "the bias draws [dict get $bias_reference $temp ivdd] A at $temp C"
        }
    }
}
case "bias reference subcircuit" {
    set lines [split [dict get $bias_reference subckt] \n]
    if {[lindex $lines 0] ne ".subckt bias_reference VDD VSS PD G" || [lindex $lines end] ne ".ends bias_reference"} {
        error "the subcircuit opens with '[lindex $lines 0]' and ends with '[lindex $lines end]'"
    }
    foreach line [lrange $lines 1 end-1] {
        if {[lindex $line 5] ni {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}} {
            error "'$line' is not a kit lvt device"
        }
        if {[lindex $line 5] eq "sky130_fd_pr__pfet_01v8_lvt" && [lindex $line 7] ne "l=0.35"} {
            error "'$line' is a pfet of another length than 0.35 um"
        }
    }
    if {[llength $lines] - 2 != [dict get $bias_reference count]} {
        error "[expr {[llength $lines] - 2}] device lines for a count of [dict get $bias_reference count]"
    }
}

# A power-up that settles away from the conducting state gets the run length (review case R1)
case "bias reference stuck power-up fails its time" {
    set folder [file join $bias_scratch stuck]
    file mkdir $folder
    foreach kind {op off} {
        file copy -force [file join $bias_scratch reference_tt_${kind}_27.txt] $folder
    }
    set channel [open [file join $folder reference_tt_rise_27.txt] w]
    puts $channel "time v(g) i(vdd)"
    for {set point 0} {$point <= 1000} {incr point} {
        set ramp [expr {min($point / 33.3, 1.0)}]
        puts $channel [format "%.10e %.10e %.10e" [expr {$point * 3e-9}] [expr {0.01 * $ramp}] [expr {-2e-9 * $ramp}]]
    }
    close $channel
    set stuck [bias::reference_read tt [dict get $bias_reference sizes] 27 $folder]
    if {[dict get $stuck 27 started] || [dict get $stuck 27 t_ready] != 3e-6} {
        error "started [dict get $stuck 27 started], ready after [dict get $stuck 27 t_ready] s"
    }
}
