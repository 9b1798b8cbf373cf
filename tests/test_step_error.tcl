# Frequency error of trapezoidal integration against the hand formula

# Run the deck and return its figures
proc step_error_run {folder} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file mkdir $folder
    set deck [file normalize bench/step_error.sp]
    set here [pwd]
    cd $folder
    set failed [catch {exec -ignorestderr ngspice -b $deck >run.txt 2>@1} result]
    cd $here
    if {$failed} {
        error "ngspice failed: $result"
    }
    set channel [open [file join $folder run.txt]]
    set text [read $channel]
    close $channel
    set figures {}
    foreach points {30 100} {
        set found [regexp -all -inline -line "^step_error_pct_$points = (\\S+)\$" $text]
        if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
            error "no single figure step_error_pct_$points in the run"
        }
        dict set figures $points [lindex $found 1]
    }
    return $figures
}

# Compare one figure with -(w h)^2/12 for h = T/points
proc step_error_check {figures points} {
    set expected [expr {-((2 * acos(-1) / $points) ** 2) / 12.0 * 100}]
    set got [dict get $figures $points]
    if {abs($got - $expected) > 0.1 * abs($expected)} {
        error "step_error_pct_$points = $got, the hand formula gives $expected"
    }
}

set step_figures {}
case "step_error ngspice run" {
    set step_figures [step_error_run [file join $scratch step_error]]
}
case "step_error 30 points per period" {step_error_check $step_figures 30}
case "step_error 100 points per period" {step_error_check $step_figures 100}
case "step_error 100 points stay inside 0.05 %" {
    if {abs([dict get $step_figures 100]) >= 0.05} {
        error "[dict get $step_figures 100] % at 100 points per period"
    }
}
