# Quad bench: pin capacitances and Gnet of the extracted quad against the schematic

source bench/quad.tcl

set quad_cases tests/cases/quad
set quad_extracted build/extracted/sro_core_quad.spice
set quad_tolerance_pct 2.0

# Fail unless a value lies within a tolerance in per cent of a second one, and print both
proc quad_near {what got expected tolerance_pct} {
    if {![string is double -strict $got] || ![string is double -strict $expected]
            || abs($got - $expected) > $tolerance_pct / 100.0 * abs($expected)} {
        error "$what is '$got', expected $expected within $tolerance_pct %"
    }
    puts [format "      %-40s %-14.8g against %-14.8g" $what $got $expected]
}

# Run the bench in a folder of the scratch and return its output, failing with the output's last lines
proc quad_bench {folder args} {
    global scratch
    set folder [file join $scratch $folder]
    file delete -force $folder
    set start [clock milliseconds]
    set failed [catch {exec -ignorestderr tclsh bench/quad.tcl -dir $folder {*}$args 2>@1} output]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$failed} {
        error "the bench failed after $seconds s: [join [lrange [split $output \n] end-2 end] { / }]"
    }
    puts [format "      the bench took %.1f s" $seconds]
    return $output
}

# Return the figures of a bench's output as a dict
proc quad_figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Comparison at the limit

case "quad limit is 3 %" {
    if {$quad::limit_pct != 3.0} {
        error "the limit is $quad::limit_pct %"
    }
}
foreach {ratio verdict words} {
    1.029 passes ""
    1.031 fails "3.100 % above the schematic's"
    0.971 passes ""
    0.969 fails "3.100 % below the schematic's"
} {
    case "quad comparison at $ratio of the schematic's Gnet $verdict" [list apply {{ratio verdict words} {
        set schematic 2.0e-3
        set extracted [expr {$schematic * $ratio}]
        if {$verdict eq "passes"} {
            set got [quad::compare $schematic $extracted $quad::limit_pct]
            quad_near "ratio" $got $ratio 1e-9
        } else {
            expect_error [list quad::compare $schematic $extracted $quad::limit_pct] $words
            puts "      refused: [catch {quad::compare $schematic $extracted $quad::limit_pct} message; set message]"
        }
    }} $ratio $verdict $words]
}
case "quad comparison refuses a schematic without negative conductance" {
    expect_error {quad::compare -1e-4 2e-3 $quad::limit_pct} "not a negative conductance"
    expect_error {quad::compare 0 2e-3 $quad::limit_pct} "not a negative conductance"
}
case "quad comparison refuses a garbled Gnet" {
    expect_error {quad::compare 2e-3 nan $quad::limit_pct} "not a finite number"
    expect_error {quad::compare {} 2e-3 $quad::limit_pct} "not a finite number"
}

# Capacitance sums on a netlist by hand

case "quad pin capacitances by hand" {
    set pairs [quad::caps $quad_cases/extracted.spice]
    set caps [quad::pin_caps $pairs]
    foreach {key by_hand} {
        TANKP.VSS 13.75 TANKN.VSS 11.5 TANKP.VDD 3 TANKN.VDD 2 TANKP.TAIL 6 TANKN.TAIL 5.5
    } {
        quad_near "$key, fF" [expr {[dict get $caps $key] * 1e15}] $by_hand 1e-9
    }
    quad_near "TANKP.VSS less TANKN.VSS, fF" [expr {([dict get $caps TANKP.VSS] - [dict get $caps TANKN.VSS]) * 1e15}] 2.25 1e-9
    foreach {pair lines by_hand} {{TANKN TANKP} 1 20 {TAIL VSS} 1 40 {VDD VSS} 1 30 {TANKP VSS} 3 13.75} {
        if {[dict get $pairs $pair count] != $lines} {
            error "$pair holds [dict get $pairs $pair count] C lines, by hand $lines"
        }
        quad_near "[join $pair -], fF" [expr {[dict get $pairs $pair sum] * 1e15}] $by_hand 1e-9
    }
    if {[dict exists $pairs {TANKP TANKP}]} {
        error "a capacitor within TANKP was counted"
    }
}

foreach {file words} {
    missing.spice "cannot read the extracted netlist"
    empty.spice "holds no subcircuit sro_core_quad"
    garbled.spice "line 19: cannot parse 'L2 TANKP"
    garbled_value.spice "line 21: capacitance '4.5e-15x' is not a number"
    no_ends.spice "the subcircuit has no .ends"
    other_ports.spice "expected '.subckt sro_core_quad TANKP TANKN TAIL VDD VSS'"
    no_pin_cap.spice "no C line joins TANKN to VSS"
} {
    case "quad refuses $file" [list expect_error "quad::pin_caps \[quad::caps $quad_cases/$file\]" $words]
}

# Inputs that stop the bench before a figure

foreach {what options words} {
    "a missing extraction" {-extracted tests/cases/quad/missing.spice} "cannot read the extracted netlist"
    "a pin without a C line" {-extracted tests/cases/quad/no_pin_cap.spice} "no C line joins TANKN to VSS"
    "a missing netlist" {-extracted tests/cases/quad/extracted.spice -netlist tests/cases/quad/missing.spice} "cannot read the netlist"
    "a netlist without the quad" {-extracted tests/cases/quad/extracted.spice -netlist tests/cases/quad/no_quad.spice} "defines no subcircuit sro_core_quad"
    "sizes without the point" {-extracted tests/cases/quad/extracted.spice -netlist tests/cases/quad/nokit.spice
        -sizes tests/cases/quad/sizes_no_point.dict} "has no critical current at tt, 27 C"
    "an ngspice error" {-extracted tests/cases/quad/extracted.spice -netlist tests/cases/quad/nokit.spice
        -sizes tests/cases/quad/sizes.dict} "ngspice failed on"
} {
    case "quad bench fails on $what" [list apply {{options words} {
        global scratch
        set folder [file join $scratch refused]
        file delete -force $folder
        expect_error [list exec -ignorestderr tclsh bench/quad.tcl -dir $folder {*}$options 2>@1] $words
        if {[file exists [file join $folder quad.txt]]} {
            error "the bench wrote quad.txt"
        }
        puts "      exit 1 with '$words'"
    }} $options $words]
}

# The bench on the drawn quad

case "quad bench on the drawn quad" {
    set start [clock milliseconds]
    if {[catch {exec make build/extracted/sro_core_quad.spice 2>@1} output]} {
        error "make could not build the extraction: [join [lrange [split $output \n] end-2 end] { / }]"
    }
    puts [format "      make build/extracted/sro_core_quad.spice took %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    set quad_output [quad_bench bench]
    set quad_figures [quad_figures $quad_output]
    foreach name {tail_ua cap_tankp_vss_ff cap_tankn_vss_ff cap_diff_vss_ff cap_tankp_vdd_ff cap_tankn_vdd_ff
            cap_tankp_tail_ff cap_tankn_tail_ff cm_schematic_v cm_extracted_v gnet_schematic_ms gnet_extracted_ms
            gnet_ratio gnet_limit_pct} {
        if {![dict exists $quad_figures $name]} {
            error "the bench printed no $name"
        }
    }
    puts "      [join [lmap {name value} $quad_figures {string cat $name " " $value}] {, }]"
    set written [quad_figures [kit::read_file [file join $scratch bench quad.txt] "bench report"]]
    if {$written ne $quad_figures} {
        error "quad.txt does not hold the printed figures"
    }
}

# Every port but one driven by its own copy of one AC source, so that a pin's
# source carries only the current of the pin's capacitance to the port held at 0
case "quad pin capacitances against an .ac run of the extracted R and C" {
    if {![info exists quad_figures]} {
        error "the bench on the drawn quad gave no figures"
    }
    set folder [file join $scratch caps]
    file mkdir $folder

    # Drop the devices of the extraction
    set kept {}
    set device 0
    foreach line [split [kit::read_file $quad_extracted "extracted netlist"] \n] {
        if {[string index $line 0] eq "+" && $device} {
            continue
        }
        set device [expr {[string toupper [string index $line 0]] eq "X"}]
        if {!$device} {
            lappend kept $line
        }
    }
    kit::write_file [file join $folder passive.spice] [join $kept \n]\n

    # One copy of the quad for each port held at 0
    set frequency 10e6
    set lines [list "* sro_core_quad R and C at $frequency Hz" ".include passive.spice"]
    set vectors {}
    foreach held {VSS VDD TAIL} {
        set nodes {}
        foreach port $quad::ports {
            if {$port eq $held} {
                lappend nodes 0
            } else {
                lappend nodes [string tolower $held$port]
                lappend lines "V[string tolower $held$port] [string tolower $held$port] 0 dc 0 ac 1"
            }
        }
        lappend lines "X[string tolower $held] [join $nodes] sro_core_quad"
    }
    lappend lines ".option rshunt=1e12 klu" ".control" "set wr_singlescale" "set wr_vecnames" "set noaskquit" \
        "ac lin 1 $frequency $frequency"
    foreach held {VSS VDD TAIL} {
        foreach pin $quad::pins {
            set name [string tolower $pin$held]
            lappend lines "let $name = -imag(v[string tolower $held$pin]#branch) / (2 * pi * real(frequency)) * 1e15"
            lappend vectors $name
        }
    }
    lappend lines "wrdata caps.txt [join $vectors]" "quit" ".endc" ".end"
    set deck [file join $folder caps.sp]
    kit::write_file $deck [join $lines \n]\n
    set start [clock milliseconds]
    kit::ngspice $folder $deck
    puts [format "      the .ac run took %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    set columns [kit::read_data [file join $folder caps.txt] $vectors 1]

    foreach held {VSS VDD TAIL} {
        foreach pin $quad::pins {
            set figure [string tolower cap_${pin}_${held}_ff]
            quad_near "$figure, .ac against the bench" [dict get $columns [string tolower $pin$held]] \
                [dict get $quad_figures $figure] $quad_tolerance_pct
        }
    }
}

# The same deck as the bench's, linearised at vd = 0
case "quad Gnet against a small-signal .ac of the same deck" {
    if {![info exists quad_figures]} {
        error "the bench on the drawn quad gave no figures"
    }
    set folder [file join $scratch gnet]
    file mkdir $folder
    set tail [quad::critical build/sizing/sro.dict $quad::corner $quad::temp]
    quad_near "tail current, uA" [expr {$tail * 1e6}] [dict get $quad_figures tail_ua] 1e-3
    set vdd [dict get [kit::corners signoff/sro.limits.toml] $quad::corner vdd]
    set point [dict create corner $quad::corner temp $quad::temp vdd $vdd dir [file normalize $folder] \
        header [quad::header $folder $quad::corner $quad::temp $vdd]]
    set control {".control" "set wr_singlescale" "set wr_vecnames" "set noaskquit" "ac lin 1 1e3 1e3"
        "let gnet = real(vp#branch) * 1e3" "wrdata gnet.txt gnet" "quit" ".endc"}
    foreach {name netlist} [list schematic netlist/sro_core.spice extracted $quad_extracted] {
        dict set point netlist [file normalize $netlist]
        file delete [file join $folder gnet.txt]
        set start [clock milliseconds]
        bench::run $point $name [concat [quad::circuit $tail $vdd] $control]
        puts [format "      the %s .ac run took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
        set gnet [lindex [dict get [kit::read_data [file join $folder gnet.txt] gnet 1] gnet] 0]
        quad_near "gnet_${name}_ms, .ac against the bench" $gnet [dict get $quad_figures gnet_${name}_ms] $quad_tolerance_pct
    }
}

# A 5 kohm resistor across the schematic's pins takes 0.2 mS from its Gnet
case "quad bench fails past the limit on a loaded schematic" {
    if {![info exists quad_figures]} {
        error "the bench on the drawn quad gave no figures"
    }
    set folder [file join $scratch loaded]
    file mkdir $folder
    set text [kit::read_file netlist/sro_core.spice "netlist"]
    set header ".subckt sro_core_quad TANKP TANKN TAIL VDD VSS\n"
    if {[string first $header $text] < 0} {
        error "netlist/sro_core.spice has no line '[string trim $header]'"
    }
    set loaded [file join $folder sro_core.spice]
    kit::write_file $loaded [string map [list $header "${header}Rload TANKP TANKN 5k\n"] $text]
    set bench [file join $scratch loaded bench]
    expect_error [list exec -ignorestderr tclsh bench/quad.tcl -dir $bench -netlist $loaded 2>@1] "above the schematic's"
    set figures [quad_figures [kit::read_file [file join $bench quad.txt] "bench report"]]
    quad_near "gnet_schematic_ms, loaded" [dict get $figures gnet_schematic_ms] \
        [expr {[dict get $quad_figures gnet_schematic_ms] - 0.2}] 1.0
    puts "      exit 1 at a ratio of [dict get $figures gnet_ratio]"
}
