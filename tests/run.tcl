# Project test runner

# Keep the counts and the project's root apart from the globals that test scripts set
namespace eval runner {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable passed 0
    variable failed 0
    variable unlisted 0
    variable misses {}
    variable globals {}
}
cd $runner::root

# Read the failing cases that signoff/pending lists as misses
if {[catch {open signoff/pending} channel]} {
    puts "FAIL  signoff/pending cannot be read: $channel"
    puts "0 passed, 1 failed"
    exit 1
}
foreach line [split [read $channel] \n] {
    if {[regexp {^miss:(\S+)\s} $line -> name]} {
        dict set runner::misses $name 0
    }
}
close $channel

# Run one case and record its outcome
proc case {name script} {
    namespace upvar runner passed passed failed failed unlisted unlisted misses misses
    set listed [dict exists $misses $name]
    if {$listed} {
        dict set misses $name 1
    }
    if {[catch {uplevel #0 $script} message]} {
        incr failed
        if {$listed} {
            puts "miss  $name: $message"
        } else {
            incr unlisted
            puts "FAIL  $name: $message"
        }
    } elseif {$listed} {
        incr failed
        incr unlisted
        puts "FAIL  $name passes but signoff/pending lists it as miss:$name"
    } else {
        incr passed
        puts "pass  $name"
    }
}

# Fail unless a script fails with a message that holds some words
proc expect_error {script words} {
    if {![catch {uplevel #0 $script} message]} {
        error "no error, expected one saying '$words'"
    }
    if {[string first $words $message] < 0} {
        error "the error '$message' does not say '$words'"
    }
}

# Take every test file, or those named on the command line
set pattern [expr {$argc > 0 ? [lindex $argv 0] : "test_*"}]
set tests [lsort [glob -nocomplain -directory tests $pattern.tcl]]
if {$tests eq ""} {
    puts "FAIL  no test file matches tests/$pattern.tcl"
    puts "0 passed, 1 failed"
    exit 1
}

# Count a test file that stops with an error as one failure and go on with the next
#
# Each file gets its own scratch folder, emptied before it runs, so that runs of
# other files at the same time keep theirs. The globals that a file sets are
# removed after it, because its cases run at global level and the next file's
# could read them.
foreach test $tests {
    puts "== $test"
    cd $runner::root
    set scratch [file join $runner::root build tests [file rootname [file tail $test]]]
    file delete -force $scratch
    file mkdir $scratch
    set runner::globals [info globals]
    if {[catch {source $test} message]} {
        incr runner::failed
        incr runner::unlisted
        puts "FAIL  $test stopped: [lindex [split $message \n] 0]"
    }
    foreach name [info globals] {
        if {$name ni $runner::globals} {
            unset -nocomplain ::$name
        }
    }
}

dict for {name seen} $runner::misses {
    if {!$seen && $argc == 0} {
        incr runner::failed
        incr runner::unlisted
        puts "FAIL  signoff/pending lists miss:$name, which no test runs"
    }
}
puts "$runner::passed passed, $runner::failed failed"
exit [expr {$runner::unlisted > 0}]
