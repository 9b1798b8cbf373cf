# Drawing-parameter checks of the leaf-cell scripts

set magicrc [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}] sky130A libs.tech magic sky130A.magicrc]

# Draw one cell into its own folder and judge the outcome
proc leaf_case {script words expect folder} {
    set cell [file tail $script]
    global magicrc
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    if {![file readable $magicrc]} {
        error "no Magic start-up file at '$magicrc' (is PDK_ROOT set?)"
    }
    file mkdir $folder
    set failed [catch {
        exec -ignorestderr magic -dnull -noconsole -rcfile $magicrc layout/$script.tcl \
            -out $folder {*}$words << "" >$folder/stdout.txt 2>$folder/stderr.txt
    } result options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "magic did not run: $result"
        }
        set status [lindex $code 2]
    }
    set errors [exec cat $folder/stderr.txt]
    set written [glob -nocomplain -directory $folder *.mag]

    if {$expect eq "ok"} {
        if {$status != 0} {
            error "exit status $status: $errors"
        }
        set mag [file join $folder $cell.mag]
        if {$mag ni $written} {
            error "no $cell.mag among '$written'"
        }
        set channel [open $mag]
        set text [read $channel]
        close $channel
        if {![string match "*<< end >>*" $text]} {
            error "$cell.mag has no end line"
        }
        return
    }
    if {$status != 1} {
        error "exit status $status, expected 1"
    }
    if {![string match -nocase "*error: *$expect*" $errors]} {
        error "the error '[string trim $errors]' does not say '$expect'"
    }
    if {$written ne ""} {
        error "a refused size still wrote '$written'"
    }
}

set channel [open tests/cases/leaf_params.tcl]
set cases [read $channel]
close $channel
set serial 0
foreach {script words expect} $cases {
    set folder [file join $scratch leaf_params [incr serial]]
    case "leaf_params [file tail $script] $words" [list leaf_case $script $words $expect $folder]
}
