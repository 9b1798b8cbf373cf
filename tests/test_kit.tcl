# Kit model header, corners of the limits file and the ngspice log scan

source sizing/kit.tcl

set kit_scratch [file join $scratch kit]
file mkdir $kit_scratch

# Write a limits file and return its path
proc kit_limits {name text} {
    set path [file join $::kit_scratch $name.toml]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Read the corners of the specification
case "kit corners of sro.limits.toml" {
    set corners [kit::corners signoff/sro.limits.toml]
    if {[dict keys $corners] ne {tt ss ff sf fs}} {
        error "corners [dict keys $corners]"
    }
    foreach {name res cap} {tt typ typ ss high high ff low low sf low low fs high high} {
        if {[dict get $corners $name res] ne $res || [dict get $corners $name cap] ne $cap} {
            error "$name has res [dict get $corners $name res], cap [dict get $corners $name cap]"
        }
    }
}
set kit_corner_cases {
    "unread line"  "\[\[corner\]\]\nname = \"tt\"\nprocess = tt\nvdd = 1.2\ntemp = 27"     "cannot read 'process = tt' in a corner"
    "no vdd"       "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27"          "a corner has no vdd"
    "res mid"      "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\nres = \"mid\"\ncap = \"high\"" "corner tt has res 'mid'"
    "no corner"    "\[\[spec\]\]\nname = \"area\""                                       "holds no corner"
}
foreach {name text words} $kit_corner_cases {
    case "kit corners refused: $name" [list expect_error [list kit::corners [kit_limits [string map {" " _} $name] [subst -nocommands -novariables $text]]] $words]
}
case "kit corners refused: missing file" {
    expect_error {kit::corners [file join $kit_scratch absent.toml]} "cannot read the limits file"
}
case "kit corners: a spec table after a corner is passed over" {
    set path [kit_limits spec_after "\[\[corner\]\]\nname = \"ss\"\nprocess = \"ss\"\nvdd = 1.2\ntemp = 27\nres = \"high\"\ncap = \"high\"\n\n\[\[spec\]\]\nname = \"area\"\nat = {temp = \[-40, 27\]}"]
    if {[dict keys [kit::corners $path]] ne "ss"} {
        error "corners [dict keys [kit::corners $path]]"
    }
}

# Build the model lines as signoff's header does
case "kit models at ff carry res and cap low" {
    set folder [file join [kit::folder] libs.tech combined]
    set expected [list \
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file {parameters_fet_ff parameters_res_low parameters_cap_low models_global models_fet models_bjt models_diodes models_resistors models_capacitors} {
        lappend expected ".include [file join $folder continuous $file.spice]"
    }
    lappend expected ".include [file join $folder corners ff.spice]" ".include [file join $folder corners ff specialized_cells.spice]"
    lappend expected ".include [file join $folder rescap res_low__cap_low.spice]" ".include [file join $folder rescap res_low__cap_low__lin.spice]"
    set got [kit::models [dict get [kit::corners signoff/sro.limits.toml] ff]]
    set lines [lsearch -all -inline -not -glob $got "\\**"]
    if {$lines ne $expected} {
        error "got\n[join $got \n]"
    }

    # one stamp of size and time for every included file
    foreach line [lsearch -all -inline -glob $expected ".include *"] {
        set path [lindex $line 1]
        set stamp "* $path [file size $path] [file mtime $path]"
        if {$stamp ni $got} {
            error "no stamp '$stamp' among\n[join $got \n]"
        }
    }
}
case "kit models at tt keep the typical passives" {
    set got [kit::models [dict get [kit::corners signoff/sro.limits.toml] tt]]
    if {![string match "*rescap/res_typical__cap_typical.spice*" $got] || ![string match "*parameters_res_nom.spice*" $got]} {
        error "typical passives missing from [join $got \n]"
    }
}
case "kit section refused: unknown section" {
    expect_error {kit::section [file join [kit::folder] libs.tech combined sky130.lib.spice] xx} "has no section 'xx'"
}
case "kit refused: nokit" {
    expect_error {kit::folder nokit} "kit 'nokit' is not supported, only sky130A"
}
case "kit refused: no PDK_ROOT" {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set refused [catch {kit::folder} message]
    set env(PDK_ROOT) $saved
    if {!$refused || $message ne "PDK_ROOT is not set"} {
        error "got '$message'"
    }
}

# Find the lines that void a run, and pass over figures
set kit_log_cases {
    "Error: unknown subckt: xm1"                           1
    "ERROR: fatal error in ngspice, exit(1)"               1
    "error: measure tdelay failed"                         1
    "Warning from checkvalid: vector g is not available"   1
    "doAnalyses: TRAN:  Timestep too small"                1
    "Error = 0.2"                                          0
    "error_pct = 0.3"                                      0
    "No. of Data Rows : 183"                               0
    "Note: No compatibility mode selected!"                1
    "Note: Compatibility modes selected: hs a"             0
}
foreach {line count} $kit_log_cases {
    case "kit log scan: $line" [list apply {{line count} {
        set found [llength [kit::log_errors "Circuit: * run\n$line\nswept"]]
        if {$found != $count} {
            error "$found error lines, expected $count"
        }
    }} $line $count]
}
case "kit ngspice fails on a missing deck" {
    expect_error {kit::ngspice $kit_scratch [file join $kit_scratch absent.sp]} "ngspice failed on"
}

case "kit models refused: typical resistors with cap high" {
    expect_error {kit::models {name odd process tt vdd 1.2 temp 27 res typ cap high}} \
        "the kit pairs a typical passive only with the other typical"
}

# Write a small deck into its own run folder and return the run's entry
proc kit_deck {name text} {
    set folder [file join $::kit_scratch parallel $name]
    file mkdir $folder
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    return [list $folder $name.sp]
}

case "kit ngspice_all returns each run's log, apart" {
    set runs {}
    foreach name {one two three} value {1 2 3} {
        dict set runs $name [kit_deck $name "* $name\nV1 a 0 $value\nR1 a 0 1k\n.control\nop\necho \"level \$&v(a)\"\nquit\n.endc\n.end"]
    }
    set logs [kit::ngspice_all $runs 2]
    foreach name {one two three} value {1 2 3} {
        if {![regexp -line {^level (\S+)$} [dict get $logs $name] -> level] || abs($level - $value) > 1e-9} {
            error "run $name logged the level '[dict get $logs $name]', expected $value"
        }
    }
}

case "kit ngspice_all runs two decks of one folder with the start-up file" {
    set folder [file join $::kit_scratch parallel shared]
    file mkdir $folder
    set runs {}
    foreach name {first second third fourth} {
        set channel [open [file join $folder $name.sp] w]
        puts $channel "* $name\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nquit\n.endc\n.end"
        close $channel
        dict set runs $name [list $folder $name.sp]
    }
    dict for {name text} [kit::ngspice_all $runs 4] {
        if {![string match "*Compatibility modes selected: hs a*" $text]} {
            error "run $name did not read the start-up file"
        }
    }
}

case "kit ngspice_all fails on a run with an error" {
    set runs [dict create good [kit_deck good "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nquit\n.endc\n.end"] \
        bad [kit_deck bad "* bad\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = nosuchvector\nquit\n.endc\n.end"]]
    expect_error {kit::ngspice_all $runs 2} "ngspice failed on bad"
}

case "kit ngspice_all refuses a limit of 0" {
    expect_error {kit::ngspice_all {} 0} "is not a whole number of at least 1"
}

case "kit specs of sro.limits.toml" {
    set specs [kit::specs signoff/sro.limits.toml]
    foreach {name sense limit} {frequency max 1.0 current max 150 sensitivity min 10 release max 150 area max 40000} {
        if {[dict get $specs $name sense] ne $sense || [dict get $specs $name limit] != $limit} {
            error "$name reads [dict get $specs $name sense] [dict get $specs $name limit], expected $sense $limit"
        }
    }
    if {[dict get $specs current temps] ne {-40 27 125}} {
        error "the current row is at [dict get $specs current temps] C"
    }
}

case "kit specs refused: a row with both min and max" {
    set path [kit_limits both "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\nmin = 1\nmax = 2"]
    expect_error {kit::specs $path} "needs exactly one of min and max"
}

case "kit specs refused: a row with no limit" {
    set path [kit_limits none "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\""]
    expect_error {kit::specs $path} "needs exactly one of min and max"
}

case "kit specs refused: a garbled limit" {
    set path [kit_limits garbled "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\nmax = 1e-"]
    expect_error {kit::specs $path} "cannot read the limit"
}

case "kit specs refused: no spec at all" {
    set path [kit_limits empty "\[\[corner\]\]\nname = \"tt\""]
    expect_error {kit::specs $path} "holds no spec"
}
