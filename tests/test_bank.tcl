# Capacitor bank and quench switch characterisation

source sizing/bank.tcl

set bank_scratch [file join $scratch bank]
file mkdir $bank_scratch
set bank_corners [kit::corners signoff/sro.limits.toml]
set bank_tt [dict get $bank_corners tt]
set bank_omega [expr {2 * acos(-1) * 403.5e6}]

# Fail unless a number lies within a relative tolerance of another, and print both
proc bank_near {what got expected tolerance} {
    if {![string is double -strict $got] || abs($got - $expected) > $tolerance * abs($expected)} {
        error "$what is $got, expected $expected within [expr {$tolerance * 100}] %"
    }
    puts [format "      %-36s %-14.6g hand %-14.6g" $what $got $expected]
}

# Return the value of one print line of an ngspice log
proc bank_printed {text name} {
    set found [regexp -all -inline -line "^[string map {( \\( ) \\) . \\.} $name] = (\\S+)\$" $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "no single value of $name in the log"
    }
    return [lindex $found 1]
}

# Fail unless a refused call left no deck and no results behind
proc bank_refused {script words} {
    set folder [file join $::bank_scratch refused]
    file delete -force $folder
    expect_error $script $words
    foreach file {bank.sp bank.results} {
        if {[file exists [file join $folder $file]]} {
            error "a refused call wrote $file"
        }
    }
}

# Characterise tt at the default sides and switches
case "bank tt characterised" {
    set bank_start [clock milliseconds]
    set bank_result [bank::characterise [file join $bank_scratch tt] $bank_tt]
    puts "      tt took [expr {[clock milliseconds] - $bank_start}] ms"
    if {[dict get $bank_result cached] != 0} {
        error "the first run reads as cached"
    }
    foreach temp {-40 27 125} {
        foreach side {10 20 30} {
            foreach switch {2 4 8} {
                dict get $bank_result unit $temp $side $switch on c
                dict get $bank_result unit $temp $side $switch off g
            }
        }
    }
}

# Measure the nfet switch and the quench pfet apart from the bank deck
case "bank switch check run" {
    set folder [file join $bank_scratch check]
    file mkdir $folder
    set lines [list "* switch checks at tt, 27 C"]
    lappend lines {*}[kit::models $bank_tt] ".temp 27"
    lappend lines "Vdd vdd 0 1.2" "Vgn gn 0 1.2" "Vdn dn 0 0.01" "XN1 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15"
    lappend lines "Vdp dp 0 1.2" "XP1 dp 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35"
    lappend lines ".control" "set wr_singlescale" "op" "print i(vdn)" "dc vdp 1.18 1.2 0.002" "wrdata sweep.txt i(vdp)" ".endc" ".end"
    set channel [open [file join $folder check.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set text [kit::ngspice $folder [file join $folder check.sp]]

    # Take the drain current as it leaves the source, so it reads negative
    set bank_ron_nfet [expr {-0.01 / [bank_printed $text i(vdn)]}]
    if {$bank_ron_nfet <= 0} {
        error "the nfet switch conducts the wrong way: $bank_ron_nfet ohm"
    }

    # Fit the slope of the pfet's drain current over the last 20 mV
    set channel [open [file join $folder sweep.txt]]
    set points [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $points] != 11} {
        error "the sweep holds [llength $points] points, expected 11"
    }
    set count 0
    set sum_v 0.0
    set sum_i 0.0
    set sum_vv 0.0
    set sum_vi 0.0
    foreach point $points {
        lassign $point voltage current
        incr count
        set sum_v [expr {$sum_v + $voltage}]
        set sum_i [expr {$sum_i + $current}]
        set sum_vv [expr {$sum_vv + $voltage * $voltage}]
        set sum_vi [expr {$sum_vi + $voltage * $current}]
    }
    set slope [expr {($count * $sum_vi - $sum_v * $sum_i) / ($count * $sum_vv - $sum_v * $sum_v)}]
    set bank_ron_pfet_w [expr {10 / abs($slope)}]
    puts "      nfet switch 4 um: [format %.1f $bank_ron_nfet] ohm, pfet sweep: [format %.0f $bank_ron_pfet_w] ohm um"
}

# Two MIMs in series through the switch: Y = 1/(Ron + 2/(j w C))
case "bank unit on-state C against two MIMs and the switch" {
    set c [dict get $bank_result mim 27 20]
    set reactance [expr {2 / ($bank_omega * $c)}]
    set magnitude [expr {$bank_ron_nfet ** 2 + $reactance ** 2}]
    set bank_hand_c [expr {$reactance / $magnitude / $bank_omega}]
    set bank_hand_g [expr {$bank_ron_nfet / $magnitude}]
    bank_near "unit 20 um, 4 um on C (F)" [dict get $bank_result unit 27 20 4 on c] $bank_hand_c 0.03
}
case "bank unit on-state g against the switch resistance" {
    bank_near "unit 20 um, 4 um on g (S)" [dict get $bank_result unit 27 20 4 on g] $bank_hand_g 0.3
}
case "bank unit off-state C below on-state C" {
    foreach temp {-40 27 125} {
        foreach side {10 20 30} {
            foreach switch {2 4 8} {
                set on [dict get $bank_result unit $temp $side $switch on c]
                set off [dict get $bank_result unit $temp $side $switch off c]
                if {$off >= $on} {
                    error "unit $side um, $switch um at $temp C: off C $off F, on C $on F"
                }
            }
        }
    }
}
case "bank pfet ron_w against a DC sweep" {
    bank_near "pfet ron_w at tt, 27 C (ohm um)" [dict get $bank_result pswitch 27 ron_w] $bank_ron_pfet_w 0.05
}

# Take the MIM at every cap corner on the tt transistors
case "bank MIM of 20 um at cap high, nominal and low" {
    foreach cap {high low} {
        set corner [dict merge $bank_tt [list name tt_$cap res $cap cap $cap]]
        set bank_mim($cap) [dict get [bank::characterise [file join $bank_scratch $cap] $corner -sides 20 -switches 4] mim 27 20]
    }
    set bank_mim(nom) [dict get $bank_result mim 27 20]
    puts "      high $bank_mim(high) F, nominal $bank_mim(nom) F, low $bank_mim(low) F"
    foreach {upper lower} {high nom nom low high low} {
        if {$bank_mim($upper) <= $bank_mim($lower)} {
            error "cap $upper gives $bank_mim($upper) F, not above cap $lower at $bank_mim($lower) F"
        }
    }
}

# Take the same numbers from the cache
case "bank second call is cached" {
    set again [bank::characterise [file join $bank_scratch tt] $bank_tt]
    if {[dict get $again cached] != 1} {
        error "the second call ran ngspice again"
    }
    foreach key {mim unit pswitch} {
        if {[dict get $again $key] ne [dict get $bank_result $key]} {
            error "the cached $key differs"
        }
    }
}
case "bank garbled cache is simulated again" {
    set folder [file join $bank_scratch high]
    set corner [dict merge $bank_tt {name tt_high res high cap high}]
    foreach garble {truncate number} {
        set path [file join $folder bank.results]
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {$garble eq "truncate"} {
            set text [string range $text 0 [expr {[string length $text] / 2}]]
        } else {
            set text [string map [list [dict get [lindex $text 3] mim 27 20] abc] $text]
        }
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        set again [bank::characterise $folder $corner -sides 20 -switches 4]
        if {[dict get $again cached] != 0 || [dict get $again mim 27 20] != $bank_mim(high)} {
            error "$garble: cached [dict get $again cached], MIM [dict get $again mim 27 20] F"
        }
    }
}

# Refuse a bad corner or option before any deck is written
case "bank refuses a made-up kit corner" {
    bank_refused {bank::characterise [file join $bank_scratch refused] [dict replace $bank_tt process nokit]} "no section 'nokit'"
}
case "bank refuses a corner without cap" {
    bank_refused {bank::characterise [file join $bank_scratch refused] [dict remove $bank_tt cap]} "the corner has no cap"
}
case "bank refuses cap high on typical resistors" {
    bank_refused {bank::characterise [file join $bank_scratch refused] [dict replace $bank_tt cap high]} "the kit pairs a typical passive only with the other typical"
}
foreach {words message} {
    {-sides 0}          "-sides 0 lies outside"
    {-sides -5}         "-sides -5 lies outside"
    {-sides abc}        "-sides 'abc' is not a finite number"
    {-sides {20 20.0}}  "-sides holds 20.0 twice"
    {-switches {}}      "-switches is empty"
    {-switches 120}     "-switches 120 lies outside"
    {-temps {}}         "-temps is empty"
    {-vcm 1.5}          "-vcm 1.5 lies outside"
    {-frequency abc}    "-frequency 'abc' is not a finite number"
    {-width 4}          "unknown option '-width'"
    {-sides}            "options come as -name value pairs"
} {
    case "bank refuses $words" [list bank_refused [list bank::characterise [file join $bank_scratch refused] $bank_tt {*}$words] $message]
}

# Refuse a unit file that is not the drawn one
set bank_unit_text [split [string trim [exec cat layout/cells/mim_unit.spice]] \n]
foreach {device message} {
    XC2  "has no XC2"
    XM1  "has no XM1"
    XM3  "node B has no nfet to VSS"
    XM6  "node A has no pfet path to VDD"
    .ends "holds no whole mim_unit subcircuit"
} {
    case "bank refuses a unit without $device" [list apply {{device message} {
        set path [file join $::bank_scratch unit_without_$device.spice]
        set channel [open $path w]
        puts $channel [join [lsearch -all -inline -not -regexp $::bank_unit_text "^[string map {. \\.} $device](\\s|$)"] \n]
        close $channel
        bank_refused [list bank::characterise [file join $::bank_scratch refused] $::bank_tt -unit $path] $message
    }} $device $message]
}
case "bank refuses a missing unit file" {
    bank_refused {bank::characterise [file join $bank_scratch refused] $bank_tt -unit [file join $bank_scratch absent.spice]} "cannot read the bank unit"
}

# Size the fixed array from the simulated MIMs
case "bank fixed side at a simulated side" {
    lassign [bank::fixed_side [dict get $bank_result mim 27 20] $bank_result 27] count side
    if {$count != 1} {
        error "$count squares"
    }
    bank_near "fixed side at the 20 um C (um)" $side 20 1e-6
}
case "bank fixed side over three squares" {
    set c20 [dict get $bank_result mim 27 20]
    set c30 [dict get $bank_result mim 27 30]
    lassign [bank::fixed_side [expr {2.5 * $c30}] $bank_result 27] count side
    if {$count != 3} {
        error "$count squares, expected 3"
    }
    set expected [expr {20 + 10 * (sqrt(2.5 * $c30 / 3) - sqrt($c20)) / (sqrt($c30) - sqrt($c20))}]
    bank_near "fixed side of 2.5 x C(30 um) (um)" $side $expected 1e-6
}
case "bank MIM fit density and edge" {
    set fit [bank::mim_fit $bank_result 27]
    puts "      density [dict get $fit density] F/um2, dw [dict get $fit dw] um"
    set c10 [dict get $bank_result mim 27 10]
    set c30 [dict get $bank_result mim 27 30]
    bank_near "MIM dw (um)" [dict get $fit dw] [expr {(30 * sqrt($c10) - 10 * sqrt($c30)) / (sqrt($c30) - sqrt($c10))}] 1e-6
}
case "bank fixed side refuses less than the smallest square" {
    expect_error {bank::fixed_side [expr {0.5 * [dict get $bank_result mim 27 10]}] $bank_result 27} "lies below one square"
}
case "bank fixed side refuses a non-number" {
    expect_error {bank::fixed_side abc $bank_result 27} "c_target 'abc' is not a finite number"
}
case "bank fixed side refuses an unsimulated temperature" {
    expect_error {bank::fixed_side 1e-12 $bank_result 85} "no MIM figures at 85 C"
}
case "bank fixed side refuses a single side" {
    expect_error {bank::fixed_side 1e-12 [dict replace $bank_result mim {27 {20 8e-13}}] 27} "the fit needs two"
}
