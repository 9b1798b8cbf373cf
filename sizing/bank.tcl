# Capacitor bank and switch characterisation

namespace eval bank {
    variable here [file dirname [file normalize [info script]]]
    variable defaults [dict create \
        -temps {-40 27 125} \
        -sides {10 20 30} \
        -switches {2 4 8} \
        -vcm 0.7 \
        -frequency 403.5e6 \
        -unit [file join [file dirname $here] layout cells mim_unit.spice]]
    variable limits {
        -temps {-55 150} -sides {2.0 30.0} -switches {0.42 100.0} -frequency {1e6 1e10}
    }
    variable ports {TANKP TANKN EN HOLD VDD VSS}
    variable nfet sky130_fd_pr__nfet_01v8_lvt
    variable pfet sky130_fd_pr__pfet_01v8_lvt
    variable mim sky130_fd_pr__cap_mim_m3_1
    variable pfet_length 0.35
    variable probe_width 10
    variable probe_drop 0.01
    variable pi [expr {acos(-1)}]
}
source [file join $bank::here kit.tcl]

# Check the options against their defaults and ranges
proc bank::options {arguments vdd} {
    variable defaults
    variable limits
    set options [kit::options $defaults $arguments]
    foreach name {-temps -sides -switches} {
        dict set options $name [kit::numbers $name [dict get $options $name] {*}[dict get $limits $name]]
    }
    dict set options -frequency [kit::number -frequency [dict get $options -frequency] {*}[dict get $limits -frequency]]
    dict set options -vcm [kit::number -vcm [dict get $options -vcm] 0 $vdd]
    return $options
}

# Load the models of a corner, refusing lines that miss its passive corner
proc bank::models {corner} {
    set name [dict get $corner name]
    if {[catch {kit::models $corner} lines]} {
        error "corner $name: $lines"
    }

    # kit::models swaps the passive corner only when res is off typical
    set text [join $lines \n]
    foreach key {res cap} {
        set file parameters_${key}_[string map {typ nom} [dict get $corner $key]].spice
        if {![string match "*/$file" $text] && ![string match "*/$file\n*" $text]} {
            error "corner $name asks for $key [dict get $corner $key], but its model lines do not load $file"
        }
    }
    return $lines
}

# Read the bank unit and check that its lines are the drawn ones
proc bank::read_unit {path} {
    variable ports
    variable nfet
    variable pfet
    variable mim
    if {[catch {open $path} channel]} {
        error "cannot read the bank unit: $channel"
    }
    set text [read $channel]
    close $channel

    set devices {}
    set state header
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![string is list $line]} {
            error "$path line $number: cannot read '$line'"
        }
        switch -- $state {
            header {
                if {$line ne ".subckt mim_unit $ports"} {
                    error "$path line $number: '$line' is not '.subckt mim_unit $ports'"
                }
                set state body
            }
            body {
                if {[lindex $line 0] eq ".ends"} {
                    set state end
                    continue
                }
                set model [lsearch -glob $line sky130_fd_pr__*]
                if {![regexp {^X\w+$} [lindex $line 0]] || $model < 0} {
                    error "$path line $number: '$line' is not a kit device"
                }
                set params {}
                foreach word [lrange $line $model+1 end] {
                    if {![regexp {^(\w+)=(\S+)$} $word -> key value] || ![string is double -strict $value]} {
                        error "$path line $number: cannot read '$word'"
                    }
                    dict set params $key $value
                }
                set instance [lindex $line 0]
                if {[dict exists $devices $instance]} {
                    error "$path line $number: $instance comes twice"
                }
                dict set devices $instance [dict create \
                    nodes [lrange $line 1 $model-1] model [lindex $line $model] params $params]
            }
            end {
                error "$path line $number: '$line' follows .ends"
            }
        }
    }
    if {$state ne "end"} {
        error "$path holds no whole mim_unit subcircuit"
    }

    # Check the capacitors and the switch
    foreach {instance nodes model} [list XC1 {A TANKP} $mim XC2 {B TANKN} $mim XM1 {A EN B VSS} $nfet] {
        if {![dict exists $devices $instance]} {
            error "$path has no $instance"
        }
        set device [dict get $devices $instance]
        if {[dict get $device nodes] ne $nodes || [dict get $device model] ne $model} {
            error "$path: $instance is not '$instance $nodes $model'"
        }
        foreach key [expr {$model eq $mim ? {w l} : {w}}] {
            if {![dict exists $device params $key]} {
                error "$path: $instance has no $key"
            }
        }
    }

    # Check the holds to VSS and the pull-ups to VDD of both switch nodes
    foreach node {A B} {
        set held 0
        set reached [list $node]
        set grown 1
        while {$grown} {
            set grown 0
            dict for {instance device} $devices {
                lassign [dict get $device nodes] drain gate source bulk
                set type [dict get $device model]
                if {$type eq $nfet && $gate eq "HOLD" && $bulk eq "VSS"
                        && [lsort [list $drain $source]] eq [lsort [list $node VSS]]} {
                    set held 1
                }
                if {$type eq $pfet && $gate eq "EN" && $bulk eq "VDD"} {
                    foreach {from to} [list $drain $source $source $drain] {
                        if {$from in $reached && $to ni $reached} {
                            lappend reached $to
                            set grown 1
                        }
                    }
                }
            }
        }
        if {!$held} {
            error "$path: node $node has no nfet to VSS with its gate on HOLD"
        }
        if {"VDD" ni $reached} {
            error "$path: node $node has no pfet path to VDD with the gates on EN"
        }
    }
    return $devices
}

# Write the unit as a subcircuit of another MIM side and switch width
proc bank::unit_lines {devices name side switch} {
    variable ports
    set lines [list ".subckt $name $ports"]
    dict for {instance device} $devices {
        set params [dict get $device params]
        switch -- $instance {
            XC1 - XC2 {
                dict set params w $side
                dict set params l $side
            }
            XM1 {
                dict set params w $switch
            }
        }
        set words [list $instance {*}[dict get $device nodes] [dict get $device model]]
        dict for {key value} $params {
            lappend words $key=$value
        }
        lappend lines [join $words]
    }
    lappend lines .ends
    return $lines
}

# List the vectors of the operating point and of the AC run
proc bank::vectors {options} {
    set ac {}
    set sides [llength [dict get $options -sides]]
    set switches [llength [dict get $options -switches]]
    for {set side 1} {$side <= $sides} {incr side} {
        lappend ac i(vmim$side)
    }
    for {set side 1} {$side <= $sides} {incr side} {
        for {set switch 1} {$switch <= $switches} {incr switch} {
            foreach state {on off} {
                lappend ac i(vp${state}_${side}_$switch) i(vn${state}_${side}_$switch)
            }
        }
    }
    lappend ac i(vtie_off) i(vtie_gd) i(vshort_p) i(vshort_n) i(vshort_gd)
    return [list {i(vtie_on) i(vtie_off) i(vshort_on)} $ac]
}

# Write the deck of one corner
proc bank::deck {corner options devices} {
    variable mim
    variable pfet
    variable pfet_length
    variable probe_width
    variable probe_drop
    set vdd [dict get $corner vdd]
    set vcm [dict get $options -vcm]
    set frequency [dict get $options -frequency]
    set sides [dict get $options -sides]
    set switches [dict get $options -switches]
    set probe "$pfet w=$probe_width l=$pfet_length"

    set lines [list "* bank unit, MIM and pfet switch figures at [dict get $corner name]"]
    lappend lines {*}[models $corner] "" "Vdd vdd 0 $vdd"

    lappend lines "" "* one MIM of each side"
    set index 0
    foreach side $sides {
        incr index
        lappend lines "Vmim$index mim$index 0 dc 0 ac 1" "Xmim$index mim$index 0 $mim w=$side l=$side"
    }

    # Drive every unit of each side and switch width differentially about the tank common mode, on and off
    lappend lines "" "* units on (EN and HOLD at VDD) and off (both at VSS)"
    set index 0
    foreach side $sides {
        incr index
        set column 0
        foreach switch $switches {
            incr column
            lappend lines {*}[unit_lines $devices unit_${index}_$column $side $switch]
            foreach state {on off} gate {vdd 0} {
                set tag ${state}_${index}_$column
                lappend lines "Vp$tag p$tag 0 dc $vcm ac 0.5" "Vn$tag n$tag 0 dc $vcm ac 0.5 180"
                lappend lines "Xu$tag p$tag n$tag $gate $gate vdd 0 unit_${index}_$column"
            }
        }
    }

    lappend lines "" "* quench pfet tying a tank pin to VDD"
    lappend lines "Vtie_on tie_on 0 dc [expr {$vdd - $probe_drop}]" "Xtie_on tie_on 0 vdd vdd $probe"
    lappend lines "Vtie_off tie_off 0 dc $vcm ac 1" "Xtie_off tie_off vdd vdd vdd $probe"
    lappend lines "Vtie_gate tie_gate 0 dc $vdd ac 1" "Vtie_gd tie_gd 0 dc $vcm" "Xtie_gd tie_gd tie_gate vdd vdd $probe"

    lappend lines "" "* quench pfet shorting the tank pins"
    lappend lines "Vshort_source short_source 0 dc $vcm" "Vshort_on short_on 0 dc [expr {$vcm - $probe_drop}]"
    lappend lines "Xshort_on short_on 0 short_source vdd $probe"
    lappend lines "Vshort_p short_p 0 dc $vcm ac 0.5" "Vshort_n short_n 0 dc $vcm ac 0.5 180"
    lappend lines "Xshort_off short_p vdd short_n vdd $probe"
    lappend lines "Vshort_gate short_gate 0 dc $vdd ac 1" "Vshort_gd short_gd 0 dc $vcm" "Vshort_gs short_gs 0 dc $vcm"
    lappend lines "Xshort_gd short_gd short_gate short_gs vdd $probe"

    lassign [vectors $options] op ac
    lappend lines "" ".control" "set wr_singlescale" "set wr_vecnames" "set noaskquit"
    lappend lines "foreach celsius [dict get $options -temps]" "  option temp = \$celsius"
    lappend lines "  op" "  wrdata op_{\$celsius}.txt $op" "  destroy all"
    lappend lines "  ac lin 1 $frequency $frequency" "  wrdata ac_{\$celsius}.txt $ac" "  destroy all"
    lappend lines "end" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Read one wrdata file of a single point into a dict of values by vector
proc bank::read_point {path vectors complex} {
    if {[catch {open $path} channel]} {
        error "cannot read the ngspice output: $channel"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != 2} {
        error "$path holds [llength $lines] lines, expected a header and one point"
    }
    lassign $lines header values
    set names {}
    foreach vector $vectors {
        lappend names {*}[lrepeat [expr {$complex ? 2 : 1}] $vector]
    }
    if {![string is list $header] || [lrange $header 1 end] ne $names} {
        error "$path: the header does not list the deck's vectors"
    }
    if {![string is list $values] || [llength $values] != [llength $header]} {
        error "$path: [llength $values] values under [llength $header] names"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$path: '$value' is not a number"
        }
    }
    set found [dict create scale [lindex $values 0]]
    set values [lrange $values 1 end]
    foreach vector $vectors {
        if {$complex} {
            set values [lassign $values real imaginary]
            dict set found $vector [list $real $imaginary]
        } else {
            set values [lassign $values real]
            dict set found $vector $real
        }
    }
    return $found
}

# Return a figure that must be a positive number
proc bank::positive {what value} {
    if {![string is double -strict $value] || $value != $value || $value <= 0 || $value == Inf} {
        error "$what is '$value', expected a positive number"
    }
    return $value
}

# Turn the two outputs of one temperature into its figures
proc bank::figures {folder temp options results_name} {
    upvar $results_name results
    variable pi
    variable probe_width
    variable probe_drop
    lassign [vectors $options] op_vectors ac_vectors
    set op [read_point [file join $folder op_$temp.txt] $op_vectors 0]
    set ac [read_point [file join $folder ac_$temp.txt] $ac_vectors 1]
    set frequency [dict get $options -frequency]
    if {abs([dict get $ac scale] - $frequency) > 1e-9 * $frequency} {
        error "$folder/ac_$temp.txt is at [dict get $ac scale] Hz, not $frequency Hz"
    }
    set omega [expr {2 * $pi * $frequency}]

    set index 0
    foreach side [dict get $options -sides] {
        incr index
        lassign [dict get $ac i(vmim$index)] real imaginary
        dict set results mim $temp $side [positive "MIM of side $side um at $temp C" [expr {-$imaginary / $omega}]]
    }

    # Take the differential admittance as half the difference of the pin currents
    set index 0
    foreach side [dict get $options -sides] {
        incr index
        set column 0
        foreach switch [dict get $options -switches] {
            incr column
            foreach state {on off} {
                lassign [dict get $ac i(vp${state}_${index}_$column)] p_real p_imaginary
                lassign [dict get $ac i(vn${state}_${index}_$column)] n_real n_imaginary
                set c [expr {($n_imaginary - $p_imaginary) / 2 / $omega}]
                set g [expr {($n_real - $p_real) / 2}]
                positive "unit $side um, $switch um $state C at $temp C" $c
                if {$g < 0} {
                    error "unit $side um, $switch um $state at $temp C has a negative conductance $g S"
                }
                dict set results unit $temp $side $switch $state [list c $c g $g]
            }
        }
    }

    set width $probe_width
    lassign [dict get $ac i(vtie_off)] real imaginary
    set tie [dict create \
        ron_w [expr {$probe_drop / [positive "tie switch current at $temp C" [dict get $op i(vtie_on)]] * $width}] \
        coff_w [positive "tie switch off C at $temp C" [expr {-$imaginary / $omega / $width}]] \
        goff_w [expr {-$real / $width}] \
        ioff_w [expr {[dict get $op i(vtie_off)] / $width}] \
        cgd_w [positive "tie switch gate-drain C at $temp C" [expr {[lindex [dict get $ac i(vtie_gd)] 1] / $omega / $width}]]]
    lassign [dict get $ac i(vshort_p)] p_real p_imaginary
    lassign [dict get $ac i(vshort_n)] n_real n_imaginary
    dict set tie short [dict create \
        ron_w [expr {$probe_drop / [positive "short switch current at $temp C" [dict get $op i(vshort_on)]] * $width}] \
        coff_w [positive "short switch off C at $temp C" [expr {($n_imaginary - $p_imaginary) / 2 / $omega / $width}]] \
        cgd_w [positive "short switch gate-drain C at $temp C" [expr {[lindex [dict get $ac i(vshort_gd)] 1] / $omega / $width}]]]
    dict set results pswitch $temp $tie
}

# Refuse results that do not hold every figure of the options
proc bank::check_results {results options} {
    if {![string is list $results] || [llength $results] % 2 != 0} {
        error "the results are not a dictionary"
    }
    set paths {}
    foreach temp [dict get $options -temps] {
        foreach side [dict get $options -sides] {
            lappend paths [list mim $temp $side]
            foreach switch [dict get $options -switches] {
                foreach state {on off} {
                    lappend paths [list unit $temp $side $switch $state c] [list unit $temp $side $switch $state g]
                }
            }
        }
        foreach key {ron_w coff_w goff_w ioff_w cgd_w} {
            lappend paths [list pswitch $temp $key]
        }
        foreach key {ron_w coff_w cgd_w} {
            lappend paths [list pswitch $temp short $key]
        }
    }
    foreach path $paths {
        if {[catch {dict get $results {*}$path} value]} {
            error "the results have no [join $path]"
        }
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "the results hold '$value' at [join $path]"
        }
    }
    foreach key {temps sides switches} {
        if {![dict exists $results $key] || [dict get $results $key] ne [dict get $options -$key]} {
            error "the results are not of the $key asked for"
        }
    }
}

# Return the cached results of a deck, or an empty string
proc bank::cached {folder deck options} {
    set path [file join $folder bank.results]
    if {![file exists $path] || [catch {open $path} channel]} {
        return ""
    }
    set text [read $channel]
    close $channel
    if {[catch {
        if {![string is list $text] || [llength $text] != 4 || [lindex $text 0] ne "deck" || [lindex $text 2] ne "results"} {
            error "it is not a cache file"
        }
        if {[lindex $text 1] ne $deck} {
            error "it holds the results of another deck"
        }
        set results [lindex $text 3]
        check_results $results $options
    } message]} {
        puts "  bank: simulating again, the cache $path is not used because $message"
        return ""
    }
    return $results
}

# Characterise the bank unit, the MIM and the quench switches at one corner
proc bank::characterise {folder corner args} {
    if {$folder eq ""} {
        error "the run folder is an empty name"
    }
    kit::check_corner $corner
    set options [options $args [dict get $corner vdd]]
    set devices [read_unit [dict get $options -unit]]
    set deck [deck $corner $options $devices]
    set name [dict get $corner name]

    file mkdir $folder
    set results [cached $folder $deck $options]
    if {$results ne ""} {
        puts "bank $name: taken from the results in $folder"
        dict set results cached 1
        return $results
    }

    # Clear the old outputs so that none of them can be read as this run's
    set results_path [file join $folder bank.results]
    file delete $results_path
    foreach temp [dict get $options -temps] {
        file delete [file join $folder op_$temp.txt] [file join $folder ac_$temp.txt]
    }
    set path [file join $folder bank.sp]
    kit::write_file $path $deck

    set start [clock milliseconds]
    set log [kit::ngspice $folder $path]
    set loads [regexp -all -line {^Circuit: } $log]
    if {$loads != 1} {
        error "$folder/bank.log shows $loads circuit loads, expected one"
    }
    set results [dict create corner $name]
    foreach key {temps sides switches vcm frequency} {
        dict set results $key [dict get $options -$key]
    }
    foreach temp [dict get $options -temps] {
        figures $folder $temp $options results
    }
    check_results $results $options
    kit::write_file $results_path [list deck $deck results $results]\n
    puts "bank $name: simulated in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    dict set results cached 0
    return $results
}

# Fit sqrt(C) = a (s + dw) to the simulated MIM sides of one temperature
proc bank::mim_fit {corner_data temp} {
    if {[catch {dict get $corner_data mim $temp} caps]} {
        error "the bank data hold no MIM figures at $temp C"
    }
    if {[dict size $caps] < 2} {
        error "the bank data hold [dict size $caps] MIM side at $temp C, the fit needs two"
    }
    set count 0
    set sum_s 0.0
    set sum_r 0.0
    set sum_ss 0.0
    set sum_sr 0.0
    dict for {side c} $caps {
        set root [expr {sqrt([positive "MIM of side $side um" $c])}]
        incr count
        set sum_s [expr {$sum_s + $side}]
        set sum_r [expr {$sum_r + $root}]
        set sum_ss [expr {$sum_ss + $side * $side}]
        set sum_sr [expr {$sum_sr + $side * $root}]
    }
    set slope [expr {($count * $sum_sr - $sum_s * $sum_r) / ($count * $sum_ss - $sum_s * $sum_s)}]
    set offset [expr {($sum_r - $slope * $sum_s) / $count}]
    positive "MIM fit slope at $temp C" $slope

    # Refuse a fit that the simulated sides do not follow
    dict for {side c} $caps {
        set fitted [expr {pow($slope * $side + $offset, 2)}]
        if {abs($fitted - $c) > 1e-3 * $c} {
            error "the MIM of side $side um at $temp C is $c F, off the (s + dw)^2 fit ($fitted F)"
        }
    }
    return [dict create density [expr {$slope * $slope}] dw [expr {$offset / $slope}]]
}

# Return {count side} of equal squares that together give c_target
proc bank::fixed_side {c_target corner_data temp} {
    set target [kit::number c_target $c_target 1e-15 1e-9]
    set fit [mim_fit $corner_data $temp]
    set density [dict get $fit density]
    set dw [dict get $fit dw]
    set sides [lsort -real [dict keys [dict get $corner_data mim $temp]]]
    set smallest [lindex $sides 0]
    set largest [lindex $sides end]
    set low [expr {$density * pow($smallest + $dw, 2)}]
    set high [expr {$density * pow($largest + $dw, 2)}]
    if {$target < $low * (1 - 1e-9)} {
        error "c_target $c_target F lies below one square of the smallest simulated side ($smallest um, $low F)"
    }

    # Split the target evenly over as few squares of the largest side as hold it
    set count [expr {max(1, int(ceil($target / $high * (1 - 1e-9))))}]
    set side [expr {sqrt($target / $count / $density) - $dw}]
    if {$side < $smallest * (1 - 1e-9)} {
        error "c_target $c_target F needs squares of $side um, below the smallest simulated side $smallest um"
    }
    return [list $count [expr {min(max($side, $smallest), $largest)}]]
}
