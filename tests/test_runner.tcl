# Test runner: a test file that stops counts as a failure, the run goes on, and the next file does not see its globals

case "runner goes on after a file that stops" {
    set tree [file join $scratch runner]
    file delete -force $tree
    file mkdir $tree
    file copy tests/cases/runner/tests tests/cases/runner/signoff $tree
    file copy tests/run.tcl [file join $tree tests run.tcl]
    set failed [catch {exec tclsh [file join $tree tests run.tcl] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    puts [join [lmap line [split $output \n] {string cat "      | " $line}] \n]
    if {!$failed} {
        error "the runner exited 0 after a file that stops"
    }
    foreach line {
        "pass  runner first case"
        "FAIL  tests/test_a_stops.tcl stopped: this file stops here"
        "pass  runner case after the stop"
    } {
        if {[string first $line $output] < 0} {
            error "the runner did not print '$line'"
        }
    }
    if {[lindex [split [string trimright $output] \n] end] ne "2 passed, 1 failed"} {
        error "the last line is not '2 passed, 1 failed'"
    }
}
