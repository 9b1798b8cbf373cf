# Confirmation run of the regeneration bench

source [file join [file dirname [file normalize [info script]]] regen.tcl]
source [file join $bench::here noise_check.tcl]

namespace eval confirm {
    variable off_cycles 50
    variable on_cycles 10

    # standard errors of the ratio in the bound
    variable spread 3

    # The noiseless ON run, its source moved past the run's end, must repeat the bench's ON within this fraction.
    variable deck_limit 1e-3

    # shunt across the pins with QUENCH low, read by .ac at this frequency
    variable shunt_frequency 1e6
}

# Inputs

# Return what the confirmation takes from the regeneration bench's printed figures
proc confirm::inputs {figures} {
    foreach name {ratio_100u trim_kept code f_sa_mhz s_pa2_hz on_100u_mv off_mv d_mv gain} {
        if {![dict exists $figures $name]} {
            error "the regeneration bench printed no $name"
        }
    }
    set ratio [kit::number "the bench's ratio_100u" [dict get $figures ratio_100u] 0 1e6]
    if {$ratio <= 0} {
        error "the regeneration bench printed a ratio of 0, so there is no computed ratio to confirm"
    }
    foreach {what name} {"kept TRIM" trim_kept "bank code" code} {
        set value [dict get $figures $name]
        if {![string is integer -strict $value] || $value < 0 || $value > 15} {
            error "the bench's $what is '$value', not a whole number from 0 to 15"
        }
    }
    return [dict create computed $ratio computed_text [dict get $figures ratio_100u] \
        trim [dict get $figures trim_kept] code [dict get $figures code] \
        f_sa [expr {1e6 * [kit::number "the bench's f_sa_mhz" [dict get $figures f_sa_mhz] 1 1e5]}] \
        density [expr {1e-24 * [kit::number "the bench's s_pa2_hz" [dict get $figures s_pa2_hz] 1e-6 1e9]}] \
        on [expr {1e-3 * [kit::number "the bench's on_100u_mv" [dict get $figures on_100u_mv] 0 1e4]}] \
        off [expr {1e-3 * [kit::number "the bench's off_mv" [dict get $figures off_mv] 1e-9 1e4]}] \
        d [expr {1e-3 * [kit::number "the bench's d_mv" [dict get $figures d_mv] 0 1e4]}] \
        gain [kit::number "the bench's gain" [dict get $figures gain] 0 1e9]]
}

# Deck

# Return the names of one kind of cycle, off or on
proc confirm::cycle_names {kind} {
    variable off_cycles
    variable on_cycles
    set count [dict get [dict create off $off_cycles on $on_cycles] $kind]
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names [format "%s_%02d" $kind $index]
    }
    return $names
}

# Return every run that the deck writes
proc confirm::run_names {} {
    return [concat [cycle_names off] [cycle_names on] on_silent on_clean]
}

# Return the deck's lines after the title, header and netlist, the timing and the source's rms
#
# The source is a Gaussian trrandom current across the tank, sampled as the
# noise-sizing check samples it and sized from S at the SA resonance, where the
# tank responds. Every sample is a breakpoint that costs the run a few short
# steps, so a source sampled at every bench step would take about four times
# as long.
# Each cycle is one tran from the operating point, and each tran continues the
# source's sequence, so every cycle draws new noise.
proc confirm::deck_lines {point found inputs} {
    variable shunt_frequency
    set vdd [dict get $point vdd]
    set tank [dict get $found tank]
    set f0 [dict get $tank f0]
    set timing [regen::timing $f0 [dict get $found cycle]]
    set step [expr {[dict get $timing period] / $noise_check::samples_per_period}]
    set fall [dict get $timing fall]
    set rms [noise_check::source_rms trrandom [dict get $inputs density] [dict get $inputs f_sa] $step]
    set current [regen::input_current $tank [lindex $regen::inputs 0]]

    set lines [regen::sources $vdd $tank $timing [dict get $inputs trim] [dict get $inputs code]]
    lappend lines [format "Irandom tankn tankp dc 0 trrandom(2 %.10g 0 %.10g 0)" $step $rms] \
        ".control" "set noaskquit" "set wr_singlescale" "set wr_vecnames" [regen::save_line] \
        "setplot new" "set store = \$curplot" {*}[regen::periodic_lines $vdd]

    # Run the OFF cycles, then the ON cycles with the input
    lappend lines [regen::input_line 0 $f0 [dict get $timing step]]
    foreach name [cycle_names off] {
        lappend lines {*}[regen::run_lines $name $timing $fall]
    }
    lappend lines [regen::input_line $current $f0 [dict get $timing step]]
    foreach name [cycle_names on] {
        lappend lines {*}[regen::run_lines $name $timing $fall]
    }

    # Silence the source with its breakpoints kept, then move them past the run
    #
    # The step is cut after every breakpoint, so the silent run shows what the
    # sampling alone does to the ON envelope, and the clean run must repeat the
    # bench's.
    lappend lines "" [format "alter @irandom\[trrandom\] = \[ 2 %.10g 0 0 0 \]" $step] \
        {*}[regen::run_lines on_silent $timing $fall] \
        "alter @irandom\[trrandom\] = \[ 2 1 0 0 0 \]" {*}[regen::run_lines on_clean $timing $fall]

    # Read the shunt across the pins with QUENCH low and the inductor opened
    lappend lines "" "alter vquench dc = 0" "alter rt = 1e9" "op" \
        [format "ac lin 1 %.6e %.6e" $shunt_frequency $shunt_frequency] \
        "let shunt = real(1 / (v(tankp) - v(tankn)))" "echo \"shunt \$&shunt\"" "quit" ".endc"
    return [list $lines $timing $rms]
}

# Runs

# Read one run's file, failing unless it holds finite values on the run's grid from 0 to the fall of QUENCH
proc confirm::read_run {path timing} {
    set run [kit::read_data $path vd]
    set times [dict get $run scale]
    set step [dict get $timing step]
    set count [llength $times]
    set expected [expr {[dict get $timing fall] / $step + 1}]
    if {abs($count - $expected) > 1} {
        error [format "%s holds %d rows, the run %.1f" $path $count $expected]
    }
    set previous [expr {-$step}]
    foreach time $times value [dict get $run vd] {
        if {abs($time - $previous - $step) > 1e-3 * $step} {
            error "$path steps from $previous s to $time s, off the run's grid of $step s"
        }
        kit::number "$path value at $time s" $value -10 10
        set previous $time
    }
    return $run
}

# Return the end envelope of every run in a folder, as a dict of off and on lists and the single runs
proc confirm::envelopes {folder timing} {
    set found [dict create off {} on {}]
    set rows ""
    foreach name [run_names] {
        set path [file join $folder $name.txt]
        set run [read_run $path $timing]
        set count [llength [dict get $run scale]]
        if {$rows eq ""} {
            set rows $count
        } elseif {$count != $rows} {
            error "$path holds $count rows, the first run $rows"
        }
        set envelope [regen::end_envelope $run $timing]
        if {[regexp {^(off|on)_\d+$} $name -> kind]} {
            dict lappend found $kind $envelope
        } else {
            dict set found $name $envelope
        }
    }
    return $found
}

# Estimate

# Return the mean and the sample variance of a list
proc confirm::moments {values} {
    set count [llength $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {$squares / ($count - 1)}]]
}

# Return the brute-force ratio and its bound from the OFF and ON cycles' envelopes and D
#
# OFF^2 is the mean of the OFF cycles' envelope^2. ON^2 is the mean of the ON
# cycles' envelope^2 less the noise part of OFF^2, which is OFF^2 - D^2, since
# the bench's ON holds D's waveform too. The bound is `spread` standard errors
# of the ratio, taken from both samples' own variances by the delta method. For
# Gaussian narrowband noise each OFF envelope^2 is exponential, so 50 cycles
# leave about 14 % of standard error on OFF^2.
proc confirm::estimate {off on d} {
    variable spread
    foreach {what values} [list OFF $off ON $on] {
        if {[llength $values] < 2} {
            error "the $what sample holds [llength $values] cycles, too few for a variance"
        }
        foreach value $values {
            kit::number "an $what envelope" $value 0 10
        }
    }
    kit::number "D" $d 0 10
    lassign [moments [lmap value $off {expr {$value ** 2}}]] off_mean off_variance
    lassign [moments [lmap value $on {expr {$value ** 2}}]] on_mean on_variance
    if {$off_mean <= 0} {
        error "every OFF envelope is 0"
    }
    set on_square [expr {$on_mean - $off_mean + $d ** 2}]
    if {$on_square <= 0} {
        error "the ON cycles carry no more than the OFF cycles' noise"
    }

    # Take the ratio's variance through its square, r^2 = (mean ON^2 + D^2) / mean OFF^2 - 1
    set square [expr {$on_square / $off_mean}]
    set ratio [expr {sqrt($square)}]
    set variance [expr {$on_variance / [llength $on] / $off_mean ** 2
        + ($on_mean + $d ** 2) ** 2 / $off_mean ** 4 * $off_variance / [llength $off]}]
    set error [expr {sqrt($variance) / (2 * $ratio)}]
    return [dict create ratio $ratio error $error bound [expr {$spread * $error}] \
        off [expr {sqrt($off_mean)}] on [expr {sqrt($on_square)}] \
        off_error [expr {sqrt($off_variance / [llength $off]) / $off_mean}] off_cycles [llength $off] on_cycles [llength $on]]
}

# Return whether a ratio lies within a bound of the computed one
proc confirm::agrees {ratio computed bound} {
    kit::number "ratio" $ratio 0 1e6
    kit::number "computed ratio" $computed 0 1e6
    kit::number "bound" $bound 0 1e6
    return [expr {abs($ratio - $computed) <= $bound}]
}

# Return the share of OFF^2 that the source adds before QUENCH rises, at most
#
# With QUENCH low the switches' conductance G and the inductor's own loss Gp
# damp the tank, so by QUENCH rise the source has left at most the settled
# envelope^2 S/(2 (G + Gp) C), half in the capacitor and half in the inductor.
# The on-time multiplies it by the bench's gain^2.
proc confirm::lead_share {inputs shunt gp capacitance} {
    kit::number "shunt conductance" $shunt 1e-9 1e6
    set square [expr {[dict get $inputs gain] ** 2 * [dict get $inputs density] / (2 * ($shunt + $gp) * $capacitance)}]
    return [expr {$square / [dict get $inputs off] ** 2}]
}

# Return a number in fixed point, a rounded zero without its sign
proc confirm::fixed {value digits} {
    set scale [expr {10 ** $digits}]
    return [format %.${digits}f [expr {round($value * $scale) / double($scale)}]]
}

# Figures

# Return the printed figures of one run from its folder and log
proc confirm::figures {folder log found timing inputs rms} {
    set found_envelopes [envelopes $folder $timing]
    set estimate [estimate [dict get $found_envelopes off] [dict get $found_envelopes on] [dict get $inputs d]]
    if {![regexp -line {^shunt (\S+)$} $log -> shunt]} {
        error "the log holds no shunt line"
    }
    set tank [dict get $found tank]
    set capacitance [expr {1 / ((2 * acos(-1) * [dict get $inputs f_sa]) ** 2 * [dict get $tank l])}]
    set lead [lead_share $inputs $shunt [dict get $tank gp] $capacitance]
    set on_bench [dict get $inputs on]
    dict with estimate {}
    return [dict create \
        ratio [fixed $ratio 4] computed [dict get $inputs computed_text] bound [fixed $bound 4] \
        within [agrees $ratio [dict get $inputs computed] $bound] \
        off_cycles $off_cycles on_cycles $on_cycles \
        off_mv [format %.5g [expr {$off * 1e3}]] on_mv [format %.5g [expr {$on * 1e3}]] \
        off_bench_mv [format %.5g [expr {[dict get $inputs off] * 1e3}]] on_bench_mv [format %.5g [expr {$on_bench * 1e3}]] \
        ratio_error_pct [fixed [expr {100 * $error / $ratio}] 2] off2_error_pct [fixed [expr {100 * $off_error}] 2] \
        on_clean_mv [format %.5g [expr {[dict get $found_envelopes on_clean] * 1e3}]] \
        on_silent_mv [format %.5g [expr {[dict get $found_envelopes on_silent] * 1e3}]] \
        silent_shift_pct [fixed [expr {100 * ([dict get $found_envelopes on_silent] / $on_bench - 1)}] 3] \
        clean_shift_pct [fixed [expr {100 * ([dict get $found_envelopes on_clean] / $on_bench - 1)}] 3] \
        rms_na [format %.5g [expr {$rms * 1e9}]] sample_ps [fixed [expr {[dict get $timing period] / $noise_check::samples_per_period * 1e12}] 3] \
        shunt_ohm [format %.4g [expr {1 / $shunt}]] lead_pct [fixed [expr {100 * $lead}] 3]]
}

# Run the deck in each folder side by side and return each folder's figures
proc confirm::run {point found inputs folders} {
    lassign [deck_lines $point $found $inputs] lines timing rms
    set runs [dict create]
    foreach folder $folders {
        file mkdir $folder
        foreach name [run_names] {
            file delete [file join $folder $name.txt]
        }
        dict set runs $folder [list $folder [bench::write_deck $point confirm "confirmation of the regeneration bench" $lines $folder]]
    }
    set logs [kit::ngspice_all $runs 2]
    return [lmap folder $folders {figures $folder [dict get $logs $folder] $found $timing $inputs $rms}]
}

# Print figures as name = value lines
proc confirm::print {figures {indent ""}} {
    dict for {name value} $figures {
        puts "$indent$name = $value"
    }
}
