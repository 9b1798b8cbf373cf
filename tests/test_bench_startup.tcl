# Startup bench: window averages, ready times, the start-up fault and schematic checks

source tests/benches.tcl
source bench/startup.tcl

set startup_scratch [file join $scratch bench_startup]
file mkdir $startup_scratch
set startup_corners [kit::corners signoff/sro.limits.toml]

# Fail unless two numbers agree within an absolute tolerance
proc startup_equal {what got expected {tolerance 1e-9}} {
    if {![string is double -strict $got] || abs($got - $expected) > $tolerance} {
        error "$what is $got, expected $expected"
    }
}

# Return a point as bench::point gives it, with signoff's header in a scratch folder
proc startup_point {corner temp} {
    set folder [file join $::startup_scratch ${corner}_$temp]
    file mkdir $folder
    return [dict create corner $corner temp $temp vdd [dict get $::startup_corners $corner vdd] dir $folder \
        header [bench_header $folder $corner $temp] netlist [file normalize netlist/sro_core.spice]]
}

# Return made-up results as simulate gives them, each run a step from zero to its level after its delay
proc startup_results {op held pd_level pd_delay vdd_level vdd_delay} {
    set timing [startup::timing 400e6]
    set period [dict get $timing period]
    set results [dict create timing $timing code 0 op [dict create i(vdd) [expr {-$op}]] held [dict create i(vdd) [expr {-$held}]]]
    foreach name {pd vdd} level [list $pd_level $vdd_level] delay [list $pd_delay $vdd_delay] {
        set times {}
        set values {}
        for {set k 0} {$k <= 2 * [dict get $timing count]} {incr k} {
            set time [expr {$k * $period / 2}]
            lappend times $time
            lappend values [expr {$time < $delay ? 0.0 : -$level}]
        }
        dict set results $name [dict create scale $times i(vdd) $values]
    }
    return $results
}

# Run the bench by hand with signoff's variables, and return its exit status and output
proc startup_exec {point} {
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_CORNER [dict get $point corner] SIGNOFF_TEMP [dict get $point temp] \
        SIGNOFF_VDD [dict get $point vdd] SIGNOFF_DIR [dict get $point dir] \
        SIGNOFF_HEADER [dict get $point header] SIGNOFF_NETLIST [dict get $point netlist]]
    set failed [catch {exec -ignorestderr tclsh bench/startup.tcl 2>@1} output]
    foreach key [array names ::env SIGNOFF_*] {
        unset ::env($key)
    }
    array set ::env $saved
    return [list $failed $output]
}

# Window averages and ready times on made-up traces

# Windows of 1 ns over 0 0.5 1.5 2 3 ns with values 0 1 1 2 2 uA, worked by hand
case "startup averages of a made-up trace" {
    set times {0 0.5e-9 1.5e-9 2e-9 3e-9}
    set values {0 1e-6 1e-6 2e-6 2e-6}
    foreach {start count expected} {0 3 {0.75e-6 1.25e-6 2e-6} 0.25e-9 2 {0.9375e-6 1.5e-6}} {
        set found [startup::averages $times $values $start 1e-9 $count]
        foreach got $found want $expected {
            startup_equal "window from $start s" $got $want 1e-15
        }
        puts "      from $start s: [lmap value $found {format %.4f [expr {$value * 1e6}]}] uA"
    }
}

case "startup averages of whole RF periods drop the ripple" {
    set period 2.5e-9
    set times {}
    set values {}
    for {set k 0} {$k <= 10 * 37} {incr k} {
        set time [expr {$k * $period / 37}]
        lappend times $time
        lappend values [expr {1e-4 + 5e-5 * sin(2 * acos(-1) * $time / $period)}]
    }
    foreach average [startup::averages $times $values 0 $period 10] {
        startup_equal "window average" $average 1e-4 1e-8
    }
    puts "      10 windows of a 50 % ripple at the RF period average to 100 uA within 0.01 %"
}

case "startup ready time of made-up averages" {
    set averages {50 90 98.9 99.5 101.2 100.5 99.8}
    startup_equal "ready time" [startup::ready $averages 100 1e-9] 5e-9 1e-18
    startup_equal "ready time of a settled trace" [startup::ready {99.5 100.5} 100 1e-9] 0.0
}

case "startup ready time just inside and just past 1 %" {
    foreach {value expected} {100.99 0 101.01 2e-9 99.01 0 98.99 2e-9} {
        set got [startup::ready [list 100 $value 100] 100 1e-9]
        startup_equal "ready time with a window at $value of 100" $got $expected 1e-18
    }
}

case "startup larger of two times, both orders" {
    foreach {first second} {1.2e-6 0.8e-6 0.8e-6 1.2e-6} {
        startup_equal "larger of $first and $second" [startup::larger $first $second] 1.2e-6 1e-18
    }
    foreach {pd vdd late} {0.8e-6 1.2e-6 vdd 1.2e-6 0.8e-6 pd} {
        set figures [startup::evaluate [startup_results 100e-6 5e-6 100e-6 $pd 100e-6 $vdd]]
        startup_equal "t_ready_us with PD at $pd s and VDD at $vdd s" [dict get $figures t_ready_us] \
            [dict get $figures t_${late}_us] 0
        startup_equal "t_${late}_us" [dict get $figures t_${late}_us] 1.2 0.003
        puts [format "      PD %.3f us, VDD %.3f us: t_ready %.3f us" [dict get $figures t_pd_us] \
            [dict get $figures t_vdd_us] [dict get $figures t_ready_us]]
    }
}

case "startup settled current just inside and just past 5 %" {
    foreach {settled expected} {104.9e-6 1 105.1e-6 0 95.1e-6 1 94.9e-6 0} {
        if {[startup::started $settled 100e-6] != $expected} {
            error "a settled current of $settled A against 100 uA gives started [startup::started $settled 100e-6]"
        }
    }
}

case "startup conducting op just inside and just past half the current in the SA leg" {
    foreach {held expected} {49.9e-6 1 50.1e-6 0} {
        if {[startup::conducting 100e-6 $held] != $expected} {
            error "100 uA with $held A left at QUENCH low gives conducting [startup::conducting 100e-6 $held]"
        }
    }
}

# A run stuck at the zero-current state, an op that is not conducting, or a run still moving at its end fails
case "startup failing times" {
    foreach {what results} [list \
        "PD run stuck" [startup_results 100e-6 5e-6 0.2e-6 1e-7 100e-6 1e-6] \
        "VDD run stuck" [startup_results 100e-6 5e-6 100e-6 1e-6 0.2e-6 1e-7] \
        "op without the SA leg" [startup_results 100e-6 60e-6 100e-6 1e-6 100e-6 1e-6] \
        "VDD run 2 % off" [startup_results 100e-6 5e-6 100e-6 1e-6 102e-6 1e-6]] {
        set figures [startup::evaluate $results]
        if {[dict get $figures t_ready_us] <= 2} {
            error "$what gives t_ready_us [dict get $figures t_ready_us]"
        }
        puts [format "      %-22s t_ready %.4g us, started %d %d, conducting %d" $what [dict get $figures t_ready_us] \
            [dict get $figures started_pd] [dict get $figures started_vdd] [dict get $figures conducting]]
    }
}

foreach {name script words} {
    "empty trace"          {startup::averages {} {} 0 1e-9 1}                           "holds 0 samples"
    "unequal lengths"      {startup::averages {0 1e-9} {1} 0 1e-9 1}                    "holds 2 times and 1 values"
    "value not a number"   {startup::averages {0 1e-9 2e-9} {1 abc 1} 0 1e-9 1}         "'abc' is not a finite number"
    "time going back"      {startup::averages {0 2e-9 1e-9} {1 1 1} 0 1e-9 1}           "comes after"
    "trace too short"      {startup::averages {0 1e-9 2e-9} {1 1 1} 0 1e-9 3}           "not the windows"
    "no averages"          {startup::ready {} 100 1e-9}                                 "no window averages"
    "garbled average"      {startup::ready {100 x} 100 1e-9}                            "'x' is not a finite number"
    "final value zero"     {startup::ready {1 2} 0 1e-9}                                "final value is 0"
    "too few to settle"    {startup::settled {1 2} 3}                                   "fewer than the 3"
    "garbled time"         {startup::larger 1e-6 {}}                                    "is not a finite number"
} {
    case "startup refused: $name" [list expect_error $script $words]
}

# Schematic runs

# The VDD current must settle no earlier than the mirror gate (review cases 6 and S2)
case "startup VDD current settles no earlier than GATE at tt, 27 C" {
    set point [startup_point tt 27]
    set start [clock milliseconds]
    set results [startup::simulate $point v(xdut.gate)]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set figures [startup::evaluate $results]
    set period [dict get $results timing period]
    set count [dict get $results timing count]
    set final [dict get $results op v(xdut.gate)]
    foreach name {pd vdd} {
        set trace [dict get $results $name]
        set gate [startup::ready [startup::averages [dict get $trace scale] [dict get $trace v(xdut.gate)] 0 $period $count] \
            $final $period]
        set current [expr {[dict get $figures t_${name}_us] * 1e-6}]
        puts [format "      %-3s run: GATE within 1 %% of %.4f V after %.4f us, VDD current within 1 %% of %.3f uA after %.4f us" \
            $name $final [expr {$gate * 1e6}] [dict get $figures i_op_ua] [expr {$current * 1e6}]]
        if {$current < $gate} {
            error "in the $name run the VDD current settles at $current s, before GATE at $gate s"
        }
    }
    puts [format "      one point in %.1f s" $seconds]
}

# With QUENCH low the tank sits at VDD and the quad is cut off (review case 1). Each device must carry
# under 1 % of its own SA-state current: the off-time is 70 % of the quench period, so the whole quad then
# adds under 0.7 % of the SA current to the average, and the SA leg is about 70 % of the 150 uA row.
set startup_quad_share 0.01
foreach {corner temp} {tt 27 fs 125 ff 125} {
    case "startup quad off with QUENCH low at $corner, $temp C" [list apply {{corner temp} {
        set point [startup_point $corner $temp]
        set vdd [dict get $point vdd]
        set predicted [bench::predicted $corner $temp]
        set levels [dict create quench 1 regen 0 pd 0 code [dict get $predicted point sa_code] trim [dict get $predicted point trim]]
        set devices {}
        foreach device {xqn1 xqn2} {
            lappend devices "@m.xdut.xquad.$device.xm1.msky130_fd_pr__nfet_01v8_lvt\[id\]"
        }
        foreach device {xqp1 xqp2} {
            lappend devices "@m.xdut.xquad.$device.xm1.msky130_fd_pr__pfet_01v8_lvt\[id\]"
        }
        set vectors [concat v(tankp) v(tankn) $devices]
        foreach name {sa held} {
            file delete [file join [dict get $point dir] quad_$name.txt]
        }
        set lines [list [bench::dut] {*}[bench::inductor [dict get $predicted tank]] {*}[bench::inputs $vdd $levels] \
            ".control" "set wr_singlescale" "set wr_vecnames" "save $vectors" "op" "wrdata quad_sa.txt $vectors" \
            "alter vquench dc = 0" "op" "wrdata quad_held.txt $vectors" "quit" ".endc"]
        bench::run $point quad $lines
        set sa [kit::read_data [file join [dict get $point dir] quad_sa.txt] $vectors 1]
        set held [kit::read_data [file join [dict get $point dir] quad_held.txt] $vectors 1]

        foreach pin {v(tankp) v(tankn)} {
            set level [lindex [dict get $held $pin] 0]
            if {abs($level - $vdd) > 0.01 * $vdd} {
                error "$pin sits at $level V with QUENCH low, not at VDD"
            }
        }
        set worst 0.0
        foreach device $devices {
            set on [expr {abs([lindex [dict get $sa $device] 0])}]
            set off [expr {abs([lindex [dict get $held $device] 0])}]
            regexp {xdut\.(\w+)\.} $device -> name
            puts [format "      %s: %.4g nA with QUENCH low, %.2f uA at TRIM %d, share %.3g %%" $name \
                [expr {$off * 1e9}] [expr {$on * 1e6}] [dict get $levels trim] [expr {100 * $off / $on}]]
            if {$on <= 0 || $off > $::startup_quad_share * $on} {
                error "$name carries $off A with QUENCH low against $on A in the SA state"
            }
        }
        puts [format "      tank at %.4f and %.4f V with QUENCH low" [lindex [dict get $held v(tankp)] 0] [lindex [dict get $held v(tankn)] 0]]
    }} $corner $temp]
}

# The start-up fault: the injector cut from P must fail the row at ss, -40 C, where the intact block passes (review case R1)
case "startup intact at ss, -40 C" {
    set startup_intact [bench_run startup ss -40 -folder [file join $startup_scratch intact]]
    if {[dict get $startup_intact t_ready_us] > 2} {
        error "the intact block prints t_ready_us [dict get $startup_intact t_ready_us]"
    }
}

case "startup leg weakened fails at ss, -40 C" {
    set folder [file join $startup_scratch fault]
    set netlist [bench_patched tests/faults/startup_leg_weak.patch [file join $folder tree]]
    set fault [bench_run startup ss -40 -netlist $netlist -folder [file join $folder run]]
    if {[dict get $fault t_ready_us] <= 2} {
        error "the weakened leg prints t_ready_us [dict get $fault t_ready_us]"
    }
}

# Refusals of the command bench

# Fail unless the bench fails in a tree with a message that holds some words, and print the message
proc startup_refused {tree words} {
    if {![catch {bench_run startup tt 27 -root $tree -folder [file join $tree run]} message]} {
        error "the bench ran, expected it to say '$words'"
    }
    if {[string first $words $message] < 0} {
        error "the bench said '$message', not '$words'"
    }
    puts "      [string range [lindex [split $message \n] 0] 0 160]"
}

# Copy the files that the bench reads into a tree of its own
proc startup_tree {name} {
    return [bench_tree startup [file join $::startup_scratch $name]]
}

case "startup refused: missing points file" {
    set tree [startup_tree points_missing]
    file delete [file join $tree netlist sro_core.points]
    startup_refused $tree "cannot read the points file"
}

case "startup refused: garbled points file" {
    set tree [startup_tree points_garbled]
    set path [file join $tree netlist sro_core.points]
    set text [regsub {point tt 27 \{trim \S+} [kit::read_file $path "points file"] "point tt 27 \{trim five"]
    kit::write_file $path $text
    startup_refused $tree "point trim in"
}

case "startup refused: points file without the point" {
    set tree [startup_tree points_short]
    set path [file join $tree netlist sro_core.points]
    kit::write_file $path [regsub -line {^point tt 27 .*$} [kit::read_file $path "points file"] ""]
    startup_refused $tree "holds no point tt, 27 C"
}

case "startup refused: missing header" {
    set point [startup_point tt 27]
    dict set point header [file join [dict get $point dir] absent.spice]
    lassign [startup_exec $point] failed output
    if {!$failed || ![string match "*cannot read the header file*" $output]} {
        error "the bench exited with failed $failed and said: $output"
    }
    puts "      $output"
}

case "startup refused: garbled header" {
    set point [startup_point tt 27]
    set header [file join [dict get $point dir] garbled.spice]
    kit::write_file $header [join [lrange [split [kit::read_file [dict get $point header] "header"] \n] 0 7] \n]\n
    dict set point header $header
    lassign [startup_exec $point] failed output
    if {!$failed || ![string match "*ngspice failed*" $output]} {
        error "the bench exited with failed $failed and said: $output"
    }
    puts "      [string range $output 0 160]"
}
