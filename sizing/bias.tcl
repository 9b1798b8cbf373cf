# Mirror units and bias reference

namespace eval bias {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable temps {-40 27 125}
    variable currents {5e-07 7e-07 1e-06 1.5e-06 2e-06 3e-06 5e-06 7e-06 1e-05 1.5e-05 2e-05}
    variable unit [file join $root layout cells mirror_unit.spice]
    variable limits [file join $root signoff sro.limits.toml]
    variable nfet sky130_fd_pr__nfet_01v8_lvt
    variable pfet sky130_fd_pr__pfet_01v8_lvt
    variable pfet_length 0.35
    variable ports {VDD VSS PD G}

    # mirror sweep
    variable enable 1.2
    variable drain 0.6
    variable sweep_step 0.01
    variable sweep_stop 1.0
    variable fraction 0.95

    # reference search and checks
    variable target 2e-6
    variable lengths {0.5 0.7 1 1.4 2 2.8 4 5.6 8 11.2 16}
    variable core_gmid 22
    variable mirror_gmid 7
    variable ramp 100e-9
    variable step 3e-9
    variable stop 3e-6
    variable settle 0.01
    variable conducting 0.05
    variable off_current 10e-9
    variable off_gate 0.01
}
source [file join $bias::here kit.tcl]
source [file join $bias::here gmid.tcl]

# Input checks

# Read the mirror unit's subcircuit, which the decks carry inline
proc bias::read_unit {path} {
    if {![file isfile $path]} {
        error "no mirror unit file at '$path'"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+mirror_unit\s+(.*)$} $line -> ports]} {
            if {[string toupper [string trim $ports]] ne "D EN G S B"} {
                error "$path: mirror_unit has ports '$ports', expected D EN G S B"
            }
            set inside 1
        }
        if {$inside} {
            lappend lines $line
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            return [join $lines \n]
        }
    }
    if {$inside} {
        error "$path: mirror_unit has no .ends"
    }
    error "$path holds no .subckt mirror_unit"
}

# Deck files

# Read a whole text file, or return nothing if it is not there
proc bias::slurp {path} {
    if {![file isfile $path]} {
        return ""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Return the header lines that every deck starts with
proc bias::header {title corner} {
    return [concat [list "* $title"] [kit::models $corner] [list ".temp 27" ""]]
}

# Return the control lines that set up wrdata
proc bias::control {} {
    return [list ".control" "set wr_singlescale" "set wr_vecnames" "set noaskquit"]
}

# Name the ngspice vector of one operating-point parameter of a bias device
proc bias::vector {instance device parameter} {
    variable nfet
    variable pfet
    set model [expr {$device eq "pfet" ? $pfet : $nfet}]
    return "@m.[string tolower $instance].m$model\[$parameter\]"
}

# Return the stored results of a deck, or nothing unless its folder holds the same deck and results that pass the checks
proc bias::stored {folder name deck checker} {
    set path [file join $folder $name.sp]
    set store [file join $folder $name.results]
    set sum [zlib crc32 [encoding convertto utf-8 $deck]]
    if {[slurp $path] ne $deck || ![file isfile $store]} {
        return ""
    }
    set stored [slurp $store]
    if {[catch {
        if {![string is list $stored] || [llength $stored] != 4
                || [lindex $stored 0] ne "deck" || [lindex $stored 1] ne $sum
                || [lindex $stored 2] ne "results"} {
            error "not a results file of this deck"
        }
        {*}$checker [lindex $stored 3]
    } problem]} {
        puts "bias $name: stored results refused ($problem), running again"
        return ""
    }
    return [list [lindex $stored 3]]
}

# Write a deck into its folder for a fresh run and return its path
#
# The old data files go first, because a file that ngspice fails to write must
# not be read from the last run.
proc bias::prepare {folder name deck} {
    file mkdir $folder
    file delete [file join $folder $name.results] {*}[glob -nocomplain -directory $folder $name.txt ${name}_*.txt]
    set path [file join $folder $name.sp]
    kit::write_file $path $deck
    return $path
}

# Read, check and store the results of a deck that has run
proc bias::finish {folder name deck reader checker} {
    set results [{*}$reader $folder]
    {*}$checker $results
    kit::write_file [file join $folder $name.results] [list deck [zlib crc32 [encoding convertto utf-8 $deck]] results $results]
    return $results
}

# Run a deck unless its folder holds the same deck and the parsed results of a run of it
proc bias::run {folder name deck reader checker} {
    file mkdir $folder
    set stored [stored $folder $name $deck $checker]
    if {$stored ne ""} {
        return [list [lindex $stored 0] 1 0.0]
    }
    set path [prepare $folder $name $deck]
    set start [clock milliseconds]
    kit::ngspice $folder $path
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return [list [finish $folder $name $deck $reader $checker] 0 $seconds]
}

# Print one run's progress line
proc bias::report {corner what cached seconds} {
    if {$cached} {
        puts "bias $corner: $what taken from the stored run"
    } else {
        puts "bias $corner: $what simulated in [format %.1f $seconds] s"
    }
}

# Fail unless a dict holds every key as a finite number
proc bias::check_numbers {where values keys} {
    if {![string is list $values] || [llength $values] % 2 != 0} {
        error "$where is not a dict"
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$where has no $key"
        }
        set value [dict get $values $key]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$where has $key '$value'"
        }
    }
}

# Linear interpolation

# Return y at x on a rising x grid
proc bias::at {xs ys x} {
    set index [lsearch -real -sorted -increasing -bisect $xs $x]
    set index [expr {min(max($index, 0), [llength $xs] - 2)}]
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    if {$x < $x0 - 1e-9 || $x > $x1 + 1e-9} {
        error "$x lies outside the sweep [lindex $xs 0] to [lindex $xs end]"
    }
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Mirror units

# Write the mirror deck of one corner: one diode reference unit and one output unit, swept per current
proc bias::mirror_deck {corner currents unit temps} {
    variable enable
    variable sweep_step
    variable sweep_stop
    set name [dict get $corner name]
    set lines [header "mirror units at $name" $corner]
    lappend lines $unit "" "Ven en 0 $enable" "Vd d 0 0" \
        "Iref 0 g [lindex $currents 0]" "Xr g en g 0 0 mirror_unit" \
        "Vo d o 0" "Xo o en g 0 0 mirror_unit"

    # Give each current its own sweep, because several copies in one sweep fall back to gmin stepping at every point
    set vectors {v(g) i(vo)}
    lappend lines "" {*}[control] "save $vectors" "foreach celsius $temps" "  option temp = \$celsius" \
        "  foreach current $currents" "    alter iref dc = \$current" "    dc vd 0 $sweep_stop $sweep_step" \
        "    wrdata mirror_${name}_{\$celsius}_{\$current}.txt $vectors" "    destroy all" "  end" \
        "  echo \"swept \$celsius C\"" "end" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Read the mirror sweeps into a dict keyed by temperature and unit current
proc bias::mirror_read {name currents temps folder} {
    variable drain
    variable fraction
    variable sweep_step
    variable sweep_stop
    set rows [expr {round($sweep_stop / $sweep_step) + 1}]
    set results {}
    foreach temp $temps {
        foreach current $currents {
            set where "mirror at $name, $temp C, [format %.3g [expr {$current * 1e6}]] uA"
            set columns [kit::read_data [file join $folder mirror_${name}_${temp}_$current.txt] {v(g) i(vo)} $rows]
            set drains [dict get $columns scale]
            set gates [dict get $columns v(g)]
            set outputs [dict get $columns i(vo)]
            set gate [lindex $gates 0]
            if {[tcl::mathfunc::max {*}$gates] - [tcl::mathfunc::min {*}$gates] > 1e-4} {
                error "$where: the reference gate moves with the output drain"
            }
            set full [at $drains $outputs $drain]
            if {$full <= 0} {
                error "$where: the output unit carries $full A at $drain V"
            }

            # Take 95 % of the current at 0.6 V, because a stricter fraction would land on the slope of the
            # saturated unit rather than on its knee. Below a few uA the slope alone moves the current by more
            # than 5 %, and there the figure rises again as the current falls.
            set level [expr {$fraction * $full}]
            if {[lindex $outputs 0] >= $level} {
                error "$where: the output unit carries [lindex $outputs 0] A at 0 V"
            }
            set headroom [crossing $drains $outputs $level]
            if {$headroom eq "" || $headroom > $drain} {
                error "$where: the output unit never reaches [expr {$fraction * 100}] % of its current"
            }
            set conductance [expr {([at $drains $outputs [expr {$drain + $sweep_step}]]
                - [at $drains $outputs [expr {$drain - $sweep_step}]]) / (2 * $sweep_step)}]

            # The knee is taken against the current at the reference unit's own drain voltage, where the copy
            # is exact, so that the output conductance above the gate voltage does not move it.
            set matched [at $drains $outputs $gate]
            set knee [crossing $drains $outputs [expr {$fraction * $matched}]]
            if {$knee eq "" || $knee > $gate} {
                error "$where: the output unit never reaches [expr {$fraction * 100}] % of its current at VDS = VG"
            }
            dict set results $temp $current [dict create vg $gate headroom $headroom gout $conductance iout $full \
                knee $knee imatch $matched]
        }
    }
    return $results
}

# Return the first drain voltage at which a rising output reaches a level, or nothing
proc bias::crossing {drains outputs level} {
    for {set point 1} {$point < [llength $drains]} {incr point} {
        set high [lindex $outputs $point]
        if {$high >= $level} {
            set low [lindex $outputs $point-1]
            set x0 [lindex $drains $point-1]
            set x1 [lindex $drains $point]
            return [expr {$x0 + ($x1 - $x0) * ($level - $low) / ($high - $low)}]
        }
    }
    return ""
}

# Check a mirror result before it is stored or taken from the store
proc bias::mirror_check {currents temps results} {
    foreach temp $temps {
        foreach current $currents {
            if {![dict exists $results $temp $current]} {
                error "the mirror results have no $temp C, $current A"
            }
            set values [dict get $results $temp $current]
            check_numbers "mirror at $temp C, $current A" $values {vg headroom gout iout knee imatch}
            if {[dict get $values headroom] <= 0 || [dict get $values iout] <= 0 || [dict get $values knee] <= 0} {
                error "the mirror result at $temp C, $current A is not physical"
            }
        }
    }
    if {[dict size $results] != [llength $temps]} {
        error "the mirror results hold [dict size $results] temperatures, expected [llength $temps]"
    }
}

# Characterise the mirror unit at one corner: gate voltage, headroom and output conductance per unit current
proc bias::mirror {folder corner args} {
    return [dict get [mirrors [list [list one $folder $corner {*}$args]] 1] one]
}

# Characterise mirror units side by side, each request a key, a folder, a corner and the options of bias::mirror
#
# Stored runs are taken as they are, and the rest run at most jobs at a time.
proc bias::mirrors {requests jobs} {
    variable temps
    variable currents
    variable unit
    set runs {}
    set found {}
    set pending {}
    foreach request $requests {
        set arguments [lassign $request key folder corner]
        set options [kit::options [dict create -temps $temps -currents $currents -unit $unit] $arguments]
        set name [kit::check_corner $corner]
        set grid [kit::numbers "unit current" [dict get $options -currents] 1e-8 1e-4]
        set points [kit::numbers "temperature" [dict get $options -temps] -55 150]
        set deck [mirror_deck $corner $grid [read_unit [dict get $options -unit]] $points]
        set checker [list bias::mirror_check $grid $points]
        set stored [stored $folder mirror_$name $deck $checker]
        if {$stored ne ""} {
            report $name mirror 1 0.0
            dict set found $key [dict merge [dict create cached 1] [lindex $stored 0]]
            continue
        }
        dict set runs $key [list $folder [prepare $folder mirror_$name $deck]]
        dict set pending $key [list $folder mirror_$name $deck [list bias::mirror_read $name $grid $points] $checker]
    }
    if {[dict size $runs] > 0} {
        set start [clock milliseconds]
        kit::ngspice_all $runs $jobs
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        dict for {key run} $pending {
            dict set found $key [dict merge [dict create cached 0] [finish {*}$run]]
        }
        puts "bias: mirror sweeps simulated in [format %.1f $seconds] s ([dict size $runs], at most $jobs at a time)"
    }
    return $found
}

# Bias reference circuit

# Return the default sizes before the resistor is set
proc bias::default_sizes {} {
    return [dict create \
        k 4 core_w 8 core_l 1 mirror_w 1.2 mirror_count 3 \
        res_w 0.42 res_l 2 res_count 1 \
        start_w 0.42 start_count 8 inject_w 0.42 inject_l 0.5 \
        switch_w 2 switch_count 2 off_w 0.42 off_l 0.5 footer_w 2 footer_l 0.5 inverter_count 16]
}

# Refuse a sizes dict that bias::size did not make
proc bias::check_sizes {sizes} {
    check_numbers "the bias sizes" $sizes [dict keys [default_sizes]]
    foreach key {k mirror_count switch_count res_count start_count inverter_count} {
        set value [dict get $sizes $key]
        if {![string is integer -strict $value] || $value < 1 || $value > 16} {
            error "the bias size $key is $value, not a whole number from 1 to 16"
        }
    }
    foreach key {core_w mirror_w res_w start_w inject_w switch_w off_w footer_w} {
        kit::number "the bias size $key" [dict get $sizes $key] 0.42 10.0
    }
    foreach key {core_l res_l inject_l off_l footer_l} {
        kit::number "the bias size $key" [dict get $sizes $key] 0.15 4.0
    }
}

# Return one device as a dict of name, type, nodes and size, its bulk on the rail of its type
proc bias::device {name type d g s w l} {
    return [dict create name $name type $type d $d g $g s $s \
        b [expr {$type eq "pfet" ? "VDD" : "VSS"}] w $w l $l]
}

# Return a series stack of devices from top to bottom, on one gate
proc bias::stack {prefix type count top gate bottom w l} {
    set found {}
    for {set index 1} {$index <= $count} {incr index} {
        set node [expr {$index == $count ? $bottom : "[string range $prefix 1 end]_$index"}]
        if {$type eq "pfet"} {
            lappend found [device ${prefix}_$index $type $node $gate $top $w $l]
        } else {
            lappend found [device ${prefix}_$index $type $top $gate $node $w $l]
        }
        set top $node
    }
    return $found
}

# List the devices of the reference
proc bias::devices {sizes} {
    variable pfet_length
    check_sizes $sizes
    dict with sizes {}

    # PD inverter, whose pull-up is a long stack so that its leakage stays small with PD high
    set found [stack XPI pfet $inverter_count VDD PD PDB $off_w $pfet_length]
    lappend found [device XNI nfet PDB PD VSS $off_w $off_l]

    # Footer that cuts the core and the start-up leg with PD high
    lappend found [device XNF nfet VSSL PDB VSS $footer_w $footer_l]

    # Beta multiplier, its pfets stacked to hold their currents against the drain voltage
    lappend found {*}[stack XP1 pfet $mirror_count VDD P N1 $mirror_w $pfet_length]
    lappend found {*}[stack XP2 pfet $mirror_count VDD P P $mirror_w $pfet_length]
    lappend found [device XN1 nfet N1 N1 VSSL $core_w $core_l]
    for {set index 1} {$index <= $k} {incr index} {
        lappend found [device XN2_$index nfet P N1 S2 $core_w $core_l]
    }
    lappend found {*}[stack XR nfet $res_count S2 VDD VSSL $res_w $res_l]

    # Output branch into the reference units, cut by a pfet stack with PD high. An lvt pfet hardly turns
    # off at 125 C on fast pfets, and this branch then leaks tens of nA into the G clamp.
    lappend found {*}[stack XP3 pfet $mirror_count VDD P O $mirror_w $pfet_length]
    lappend found {*}[stack XPC pfet $switch_count O PD G $switch_w $pfet_length]
    lappend found [device XNC nfet G PD VSS $off_w $off_l]

    # Start-up leg, whose X stays high and injects from P into N1 until the core conducts. Its pull-up
    # stack is gated by N1 and weakens once the core runs, which lets XNS hold X low.
    lappend found {*}[stack XPS pfet $start_count VDD N1 X $start_w $pfet_length]
    lappend found [device XNS nfet X N1 VSSL $core_w $core_l]
    lappend found [device XNJ nfet P X N1 $inject_w $inject_l]
    return $found
}

# Return the reference as a subcircuit with ports VDD VSS PD G
proc bias::subckt {sizes {cell bias_reference}} {
    variable nfet
    variable pfet
    variable ports
    set lines [list ".subckt $cell $ports"]
    foreach device [devices $sizes] {
        dict with device {}
        lappend lines "$name $d $g $s $b [expr {$type eq "pfet" ? $pfet : $nfet}] w=$w l=$l"
    }
    lappend lines ".ends $cell"
    return [join $lines \n]
}

# Return the gate area in um2 and the device count of the reference
proc bias::area {sizes} {
    set area 0.0
    set count 0
    foreach device [devices $sizes] {
        set area [expr {$area + [dict get $device w] * [dict get $device l]}]
        incr count
    }
    return [list [expr {round($area * 1000) / 1000.0}] $count]
}

# Resistor search

# Split a resistor length into fingers of at most 4 um
proc bias::resistor {sizes length} {
    set count [expr {int(ceil($length / 4.0 - 1e-9))}]
    dict set sizes res_count $count
    dict set sizes res_l [format %.2f [expr {$length / $count}]]
    return $sizes
}

# Write a deck that holds one reference and its own reference unit per sizes dict
proc bias::search_deck {corner unit candidates run} {
    set lines [header "bias reference search at [dict get $corner name], 27 C" $corner]
    lappend lines $unit
    set index 0
    foreach sizes $candidates {
        incr index
        lappend lines [subckt $sizes bias$index]
    }
    lappend lines "" "Vdd vdd 0 [dict get $corner vdd]" "Vpd pd 0 0"
    set vectors {}
    set index 0
    foreach sizes $candidates {
        incr index
        lappend lines "Xb$index vdd 0 pd g$index bias$index" "Vref$index g$index d$index 0" \
            "Xu$index d$index vdd g$index 0 0 mirror_unit"
        lappend vectors i(vref$index)
    }
    lappend lines "" {*}[control] "option temp = 27" "save $vectors" "op" \
        "wrdata $run.txt $vectors" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Read the delivered current of every candidate
proc bias::search_read {run count folder} {
    set vectors {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend vectors i(vref$index)
    }
    set columns [kit::read_data [file join $folder $run.txt] $vectors 1]
    return [lmap vector $vectors {dict get $columns $vector}]
}

# Check the candidates' currents
proc bias::search_check {count currents} {
    if {![string is list $currents] || [llength $currents] != $count} {
        error "the search results hold no $count currents"
    }
    foreach current $currents {
        if {![string is double -strict $current] || $current <= 0 || $current != $current} {
            error "the search results hold '$current'"
        }
    }
}

# Simulate candidate resistor lengths at 27 C and return their delivered currents
proc bias::search {folder corner unit sizes lengths label} {
    set candidates [lmap length $lengths {resistor $sizes $length}]
    set name [dict get $corner name]
    set run search_${name}_$label
    set deck [search_deck $corner $unit $candidates $run]
    lassign [run $folder $run $deck [list bias::search_read $run [llength $candidates]] \
        [list bias::search_check [llength $candidates]]] currents cached seconds
    report $name "resistor $label" $cached $seconds
    return [list $currents $cached]
}

# Size the reference for a delivered current at tt, 27 C
#
# The sizing is coarse. K is 4, the core nfets are 1 um long, the pfets are stacks of
# three, and the start-up, switch and power-down devices keep their default sizes. The
# widths come from gm/ID targets in the tt tables, and only the resistor length is
# searched in ngspice, to 2 % of the target.
proc bias::size {folder args} {
    variable target
    variable unit
    variable limits
    variable lengths
    variable core_gmid
    variable mirror_gmid
    variable pfet_length
    set options [kit::options [dict create -target $target -unit $unit -limits $limits] $args]
    set wanted [kit::number "target current" [dict get $options -target] 0.5e-6 5e-6]
    set text [read_unit [dict get $options -unit]]
    set corners [kit::corners [dict get $options -limits]]
    if {![dict exists $corners tt]} {
        error "[dict get $options -limits] has no tt corner to size the reference at"
    }
    set corner [dict get $corners tt]

    # Size the core nfets for weak inversion and the stacked pfets for strong inversion, from the tt tables
    set sizes [default_sizes]
    set density [gmid::lookup nfet_01v8_lvt id_w -corner tt -temp 27 -l [dict get $sizes core_l] -vds 0.6 -vsb 0 -gmid $core_gmid]
    dict set sizes core_w [format %.2f [expr {min(max($wanted * 1e6 / $density, 0.42), 10.0)}]]
    set density [gmid::lookup pfet_01v8_lvt id_w -corner tt -temp 27 -l $pfet_length -vds 0.6 -vsb 0 -gmid $mirror_gmid]
    set count [dict get $sizes mirror_count]
    dict set sizes mirror_w [format %.2f [expr {min(max($count * $wanted * 1e6 / $density, 0.42), 10.0)}]]

    # Bracket the target on a grid of resistor lengths, the only size that is searched
    set currents [lindex [search $folder $corner $text $sizes $lengths grid] 0]
    set pairs [lsort -real -index 1 [lmap length $lengths current $currents {list $length $current}]]
    if {$wanted < [lindex $pairs 0 1] || $wanted > [lindex $pairs end 1]} {
        error "target current $wanted A lies outside the [format %.3g [lindex $pairs 0 1]] to [format %.3g [lindex $pairs end 1]] A that resistor lengths [lindex $lengths 0] to [lindex $lengths end] um give"
    }

    # Interpolate log current over log length, then refine on fresh runs
    for {set pass 1} {$pass <= 3} {incr pass} {
        set index [lsearch -real -sorted -increasing -bisect -index 1 $pairs $wanted]
        set index [expr {min($index, [llength $pairs] - 2)}]
        lassign [lindex $pairs $index] l0 i0
        lassign [lindex $pairs $index+1] l1 i1
        if {$i1 == $i0 || $l1 == $l0} {
            error "the resistor search cannot bracket $wanted A between $l0 and $l1 um"
        }
        set length [expr {exp(log($l0) + (log($wanted) - log($i0)) * (log($l1) - log($l0)) / (log($i1) - log($i0)))}]
        set length [format %.2f $length]
        set found [lindex [search $folder $corner $text $sizes [list $length] check$pass] 0 0]
        if {abs($found / $wanted - 1) <= 0.02} {
            break
        }
        set pairs [lsort -real -index 1 [concat $pairs [list [list $length $found]]]]
    }
    if {abs($found / $wanted - 1) > 0.05} {
        error "the resistor search ends [format %.1f [expr {($found / $wanted - 1) * 100}]] % off the target $wanted A"
    }
    set sizes [resistor $sizes $length]
    puts "bias tt: resistor [dict get $sizes res_count] x [dict get $sizes res_l] um delivers [format %.3f [expr {$found * 1e6}]] uA at 27 C"
    return $sizes
}

# Reference at one corner

# Return the operating-point vectors of the core, the start-up leg and the supply
proc bias::op_vectors {sizes} {
    set vectors {v(g) i(vdd) i(vref) v(xb.s2) v(xb.vssl) v(xb.n1) v(xb.p) v(xb.x) v(xb.o)}
    foreach parameter {id gm vgs vth} {
        lappend vectors [vector xb.xn1 nfet $parameter] [vector xb.xn2_1 nfet $parameter]
    }
    lappend vectors [vector xb.xr_1 nfet id] [vector xb.xps_1 pfet id] [vector xb.xnj nfet id]
    return $vectors
}

# Write the reference deck of one corner: operating points with PD low and high, then the power-up
proc bias::reference_deck {corner unit sizes temps loads} {
    variable ramp
    variable step
    variable stop
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set lines [header "bias reference at $name" $corner]
    lappend lines $unit [subckt $sizes] "" \
        "Vdd vdd 0 dc $vdd pwl(0 0 $ramp $vdd)" "Vpd pd 0 0" \
        "Xb vdd 0 pd g bias_reference" \
        "* one reference unit, D tied to G through the current probe" \
        "Vref g d 0" "Xu d vdd g 0 0 mirror_unit"

    # Load G with output units whose drains sit on their own source, so that VDD carries the bias alone
    if {$loads > 0} {
        lappend lines "* $loads output units on G" "Vload load 0 0.3"
        for {set index 1} {$index <= $loads} {incr index} {
            lappend lines "Xl$index load vdd g 0 0 mirror_unit"
        }
    }
    set vectors [op_vectors $sizes]
    set probes {v(g) i(vdd)}
    lappend lines "" {*}[control] "foreach celsius $temps" "  option temp = \$celsius" \
        "  save $vectors" "  op" "  wrdata reference_${name}_op_{\$celsius}.txt $vectors" "  destroy all" \
        "  alter vpd dc = $vdd" "  save $probes" "  op" "  wrdata reference_${name}_off_{\$celsius}.txt $probes" "  destroy all" \
        "  alter vpd dc = 0" "  save $probes" "  tran $step $stop 0 $step" "  linearize $probes" \
        "  wrdata reference_${name}_rise_{\$celsius}.txt $probes" "  destroy all" \
        "  echo \"simulated \$celsius C\"" "end" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Read the reference runs into a dict keyed by temperature
proc bias::reference_read {name sizes temps folder} {
    variable step
    variable stop
    variable conducting
    variable off_current
    variable off_gate
    set vectors [op_vectors $sizes]
    set k [dict get $sizes k]
    set results {}
    foreach temp $temps {
        set where "reference at $name, $temp C"

        # Operating point with PD low
        set op [kit::read_data [file join $folder reference_${name}_op_$temp.txt] $vectors 1]
        set ivdd [expr {-[first $op i(vdd)]}]
        set iref [first $op i(vref)]
        if {$iref <= 0 || $ivdd <= 0} {
            error "$where: the operating point carries no current (iref $iref A, VDD $ivdd A)"
        }
        set core [dict create k $k \
            i1 [first $op [vector xb.xn1 nfet id]] \
            i2 [expr {$k * [first $op [vector xb.xn2_1 nfet id]]}] \
            r [expr {([first $op v(xb.s2)] - [first $op v(xb.vssl)]) / [first $op [vector xb.xr_1 nfet id]]}] \
            start [expr {abs([first $op [vector xb.xps_1 pfet id]])}] \
            inject [first $op [vector xb.xnj nfet id]] \
            x [first $op v(xb.x)] o [first $op v(xb.o)] n1 [first $op v(xb.n1)] p [first $op v(xb.p)]]
        foreach parameter {gm vgs vth} {
            dict set core ${parameter}1 [first $op [vector xb.xn1 nfet $parameter]]
            dict set core ${parameter}2 [first $op [vector xb.xn2_1 nfet $parameter]]
        }
        dict set core gm2 [expr {$k * [dict get $core gm2]}]

        # Operating point with PD high
        set off [kit::read_data [file join $folder reference_${name}_off_$temp.txt] {v(g) i(vdd)} 1]
        set off_ivdd [expr {-[first $off i(vdd)]}]
        set off_vg [first $off v(g)]
        set off_ok [expr {$off_ivdd < $off_current && abs($off_vg) < $off_gate}]

        # Power-up: the last time the VDD current lies outside 1 % of its end value
        set rows [expr {round($stop / $step) + 1}]
        set rise [kit::read_data [file join $folder reference_${name}_rise_$temp.txt] {v(g) i(vdd)} $rows]
        set times [dict get $rise scale]
        set supply [lmap current [dict get $rise i(vdd)] {expr {-$current}}]
        set final [lindex $supply end]
        set ready [settled $times $supply]
        if {$ready eq ""} {
            error "$where: the VDD current never leaves 1 % of its end value, so the power-up is not in the run"
        }

        # G settles later than the VDD current when many units load it, since the output pfet stays saturated while G charges
        set gate [settled $times [dict get $rise v(g)]]
        if {$gate eq ""} {
            error "$where: G never leaves 1 % of its end value, so the power-up is not in the run"
        }

        # Give a run that settles away from the conducting state the run length, because it has not started
        set started [expr {abs($final - $ivdd) <= $conducting * $ivdd}]
        if {!$started} {
            set ready $stop
            set gate $stop
        }
        dict set results $temp [dict create iref $iref ivdd $ivdd vg [first $op v(g)] \
            off [dict create ivdd $off_ivdd vg $off_vg ok $off_ok] \
            t_ready $ready t_gate $gate ivdd_end $final started $started core $core]
    }
    return $results
}

# Return the time after which a trace stays within 1 % of its end value, or nothing if it never leaves
proc bias::settled {times values} {
    variable settle
    set final [lindex $values end]
    for {set point [expr {[llength $values] - 1}]} {$point >= 0} {incr point -1} {
        if {abs([lindex $values $point] - $final) > $settle * abs($final)} {
            return [lindex $times [expr {min($point + 1, [llength $values] - 1)}]]
        }
    }
    return ""
}

# Return the first row of one column
proc bias::first {columns vector} {
    return [lindex [dict get $columns $vector] 0]
}

# Check a reference result before it is stored or taken from the store
proc bias::reference_check {temps results} {
    if {![string is list $results] || [llength $results] % 2 != 0 || [dict size $results] != [llength $temps]} {
        error "the reference results do not hold [llength $temps] temperatures"
    }
    foreach temp $temps {
        if {![dict exists $results $temp]} {
            error "the reference results have no $temp C"
        }
        set values [dict get $results $temp]
        check_numbers "reference at $temp C" $values {iref ivdd vg t_ready t_gate ivdd_end started}
        check_numbers "reference at $temp C with PD high" [dict get $values off] {ivdd vg ok}
        check_numbers "reference core at $temp C" [dict get $values core] {k i1 i2 r start inject x gm1 gm2 vgs1 vgs2 vth1 vth2}
        if {[dict get $values iref] <= 0 || [dict get $values ivdd] <= 0 || [dict get $values t_ready] <= 0
                || [dict get $values t_gate] <= 0} {
            error "the reference result at $temp C is not physical"
        }
    }
}

# Simulate the reference at one corner over its temperatures
proc bias::reference {folder corner args} {
    variable temps
    variable unit
    variable target
    variable limits
    set options [kit::options [dict create -temps $temps -unit $unit -sizes "" -target $target -limits $limits -loads 0] $args]
    set name [kit::check_corner $corner]
    set points [kit::numbers "temperature" [dict get $options -temps] -55 150]
    set loads [dict get $options -loads]
    if {![string is integer -strict $loads] || $loads < 0 || $loads > 1000} {
        error "-loads '$loads' is not a whole number of output units from 0 to 1000"
    }
    set text [read_unit [dict get $options -unit]]
    set sizes [dict get $options -sizes]
    if {$sizes eq ""} {
        set sizes [size $folder -target [dict get $options -target] -unit [dict get $options -unit] -limits [dict get $options -limits]]
    }
    check_sizes $sizes
    set deck [reference_deck $corner $text $sizes $points $loads]
    lassign [run $folder reference_$name $deck [list bias::reference_read $name $sizes $points] \
        [list bias::reference_check $points]] results cached seconds
    report $name reference $cached $seconds
    lassign [area $sizes] gate count
    return [dict merge [dict create cached $cached sizes $sizes subckt [subckt $sizes] \
        devices [devices $sizes] area $gate count $count] $results]
}
