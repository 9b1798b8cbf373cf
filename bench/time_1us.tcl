# Time of one 1 us transient of the whole sro_core netlist at 30 points per RF period

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source bench/bench.tcl
source sizing/netlist.tcl
set scratch [file join $root build timing]
source tests/benches.tcl

# Run one quench period at tt, 27 C: QUENCH for 300 ns, REGEN for its last 100 ns, a kick at QUENCH rise
set folder [file join $scratch tt_27]
file delete -force $folder
file mkdir $folder
set found [bench::predicted tt 27]
set f0 [dict get $found tank f0]
set step [format %.6g [expr {1 / ($f0 * 30)}]]
set lines [list "* one quench period of sro_core" ".include [bench_header $folder tt 27]" ".include [file normalize netlist/sro_core.spice]"]
lappend lines {*}[bench::inputs 1.2 [dict create quench 0 regen 0 pd 0 code [dict get $found point sa_code] trim [dict get $found point trim]] \
    [dict create quench "pulse(0 1.2 10n 0.1n 0.1n 300n 1u)" regen "pulse(0 1.2 210n 0.1n 0.1n 100n 1u)"]]
lappend lines {*}[bench::inductor [dict get $found tank]] [bench::dut] "Ikick tankn tankp pulse(0 100u 12n 0.1n 0.1n 1n 1u)" \
    ".control" "tran $step 1u 0 $step" "meas tran peak max v(tankp)" "print length(time)" ".endc" ".end"
kit::write_file [file join $folder run.sp] [join $lines \n]\n
set start [clock milliseconds]
set log [kit::ngspice $folder [file join $folder run.sp]]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
regexp {length\(time\) = (\S+)} $log -> points
set devices [netlist::devices [kit::read_file netlist/sro_core.spice netlist]]
puts [format "1 us at 30 points per RF period: %.1f s, %d time points, %d devices after merging, %.1f us a device and time point" \
    $seconds [expr {int($points)}] $devices [expr {$seconds / $points / $devices * 1e6}]]
