# Project test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0
set unlisted 0

# Read the failing cases that signoff/pending lists as misses
set misses {}
if {[catch {open signoff/pending} channel]} {
    puts "FAIL  signoff/pending cannot be read: $channel"
    exit 1
}
foreach line [split [read $channel] \n] {
    if {[regexp {^miss:(\S+)\s} $line -> name]} {
        dict set misses $name 0
    }
}
close $channel

# Run one case and record its outcome
proc case {name script} {
    global passed failed unlisted misses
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
    exit 1
}

# Give each test file its own scratch folder
set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch

foreach test $tests {
    puts "== $test"
    source $test
}

dict for {name seen} $misses {
    if {!$seen && $argc == 0} {
        incr failed
        incr unlisted
        puts "FAIL  signoff/pending lists miss:$name, which no test runs"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
