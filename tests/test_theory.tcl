# Thesis model: hand figures, the envelope equation and a behavioural tank

source sizing/kit.tcl
source sizing/theory.tcl

set theory_scratch [file join $scratch theory]
file mkdir $theory_scratch

# Fail unless a model figure lies within a relative tolerance of its reference, and print both
proc theory_near {what model reference source tolerance {unit ""} {scale 1}} {
    if {![string is double -strict $model] || abs($model - $reference) > $tolerance * abs($reference)} {
        error "$what is $model, $source $reference, apart by more than [expr {$tolerance * 100}] %"
    }
    puts [format "      %-30s model %-12.6g %-10s %-12.6g %s" $what \
        [expr {$model * $scale}] $source [expr {$reference * $scale}] $unit]
}

set theory_tank [theory::tank 4.7e-9 40]
set theory_g0 [theory::critical $theory_tank]

# Refusals just past each limit, garbled and missing inputs
set channel [open tests/cases/theory_inputs.tcl]
set theory_cases [join [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s*(#|$)}] \n]
close $channel
foreach {command expect} $theory_cases {
    if {$expect eq "ok"} {
        case "theory input $command" $command
    } else {
        case "theory input $command" [list expect_error $command $expect]
    }
}

# Hand figures at 4.7 nH, Q = 40, 403.5 MHz
#
# w0 = 2 pi 403.5 MHz = 2.5352653e9 rad/s and w0 L = 11.915747 ohm.
# C = 1/(w0 w0 L) = 33.102083 pF, Rs = w0 L/Q = 0.29789367 ohm and
# Gp = 1/(Q w0 L) = 1/476.62987 ohm = 2.0980641 mS.
case "theory hand tank C" {
    theory_near "C" [dict get $theory_tank c] 33.102083e-12 hand 1e-3 pF 1e12
}
case "theory hand tank Rs" {
    theory_near "Rs" [dict get $theory_tank rs] 0.29789367 hand 1e-3 ohm
}
case "theory hand tank Gp" {
    theory_near "Gp" [dict get $theory_tank gp] 2.0980641e-3 hand 1e-3 mS 1e3
}

# Step from 1.8 mS to 3.0 mS of Gm: a = (2.0980641 - 1.8) mS/2C = 4.5021948e6 /s
# and b = (3.0 - 2.0980641) mS/2C = 1.3623553e7 /s. From 1 mV to 100 mV takes
# ln(100)/b = 4.6051702/1.3623553e7 = 338.03005 ns. The width is
# 1/a + 1/b = 222.11389 + 73.40229 = 295.51618 ns. With a^2 + b^2 = 2.0587094e14
# and a b = 6.1335888e13, dw^2 = (sqrt(2.0587094e14^2 + 4 (6.1335888e13)^2) - 2.0587094e14)/2
# gives the full bandwidth sqrt(dw^2)/pi = 1.3081172 MHz.
case "theory hand step rise time" {
    theory_near "step rise 1 to 100 mV" [theory::step_rise $theory_tank $theory_g0 3.0e-3 1e-3 0.1] 338.03005e-9 hand 1e-3 ns 1e9
}
case "theory hand step sensitivity width" {
    theory_near "step width" [dict get [theory::step $theory_tank $theory_g0 1.8e-3 3.0e-3] width] 295.51618e-9 hand 1e-3 ns 1e9
}
case "theory hand step bandwidth" {
    theory_near "step -3 dB bandwidth" [dict get [theory::step $theory_tank $theory_g0 1.8e-3 3.0e-3] bandwidth] 1.3081172e6 hand 1e-3 MHz 1e-6
}

# Slope of 2e4 S/s: k = 2e4/2C = 3.0209579e14 /s^2 and sigma = 1/sqrt(k) = 57.53441 ns.
# From a least envelope of 1 mV, 10 mV comes sqrt(2 ln 10/k) = 123.46689 ns and
# 100 mV sqrt(2 ln 100/k) = 174.60855 ns after the crossing: 51.14166 ns apart.
# The width is sqrt(2 pi) sigma = 144.21738 ns and the bandwidth
# sqrt(ln 2)/(pi sigma) = 4.6061194 MHz.
case "theory hand slope rise time" {
    theory_near "slope rise 10 to 100 mV" [theory::slope_rise $theory_tank $theory_g0 2e4 1e-3 1e-2 0.1] 51.14166e-9 hand 1e-3 ns 1e9
}
case "theory hand slope sensitivity width" {
    theory_near "slope width" [dict get [theory::slope $theory_tank $theory_g0 2e4] width] 144.21738e-9 hand 1e-3 ns 1e9
}
case "theory hand slope bandwidth" {
    theory_near "slope -3 dB bandwidth" [dict get [theory::slope $theory_tank $theory_g0 2e4] bandwidth] 4.6061194e6 hand 1e-3 MHz 1e-6
}

# 100 uV on Gp over 250 ns at 27 C with F = 2.1:
# SNR = 1e-8 x 2.0980641e-3 x 250e-9/(4 x 1.380649e-23 x 300.15 x 2.1) = 150.68077,
# ratio = sqrt(150.68077/2) = 8.679884. At 1.6 MHz off, sinc(0.4 pi) = 0.9510565/1.2566371 = 0.7568267.
case "theory hand ratio" {
    theory_near "ratio at 100 uV" [theory::ratio 100e-6 [dict get $theory_tank gp] 250e-9 27 2.1] 8.679884 hand 1e-3
}
case "theory hand offset loss" {
    theory_near "offset loss at 1.6 MHz" [theory::offset_loss 1.6e6 250e-9] 0.7568267 hand 1e-3
}

# Quad conductances (eq. 3.9 rederived): 2 and 1 mS of gm, 0.2 and 0.4 mS of gds
case "theory hand quad conductances" {
    set quad [theory::quad 2e-3 1e-3 0.2e-3 0.4e-3]
    theory_near "quad Gm" [dict get $quad gm] 1.5e-3 hand 1e-12 mS 1e3
    theory_near "quad output conductance" [dict get $quad gds] 0.3e-3 hand 1e-12 mS 1e3
}

# Quench values on a ramp, at a step and outside the points
case "theory quench values" {
    set quench {0 1e-3 100e-9 2e-3 100e-9 3e-3}
    theory_near "Gm halfway up the ramp" [theory::gm_at $quench 50e-9] 1.5e-3 hand 1e-12 mS 1e3
    theory_near "Gm at the step" [theory::gm_at $quench 100e-9] 3e-3 hand 1e-12 mS 1e3
    theory_near "Gm before the first point" [theory::gm_at $quench -1e-9] 1e-3 hand 1e-12 mS 1e3
    theory_near "Gm after the last point" [theory::gm_at $quench 1e-6] 3e-3 hand 1e-12 mS 1e3
}

# Flat 250 ns window 6 MHz off: abs(sin(1.5 pi)/(1.5 pi)) = 1/4.712389 = 0.2122066, a sidelobe
case "theory hand response at a sidelobe" {
    theory_near "response at 6 MHz" [theory::response $theory_tank $theory_g0 [list 0 $theory_g0] 0 250e-9 6e6] 0.2122066 hand 1e-3
}

# Integrate A' = -w0 delta(t) A (plus I/2C when driven) with fourth-order Runge-Kutta
#
# Gm is a command prefix that takes the time. The step count is fixed, and the
# returned list holds time, envelope pairs.
proc theory_runge_kutta {tank g0 gm start end count kick {drive 0}} {
    set c [dict get $tank c]
    set h [expr {($end - $start) / double($count)}]
    set slope [list apply {{c g0 gm drive time level} {
        expr {-($g0 - [{*}$gm $time]) / (2 * $c) * $level + $drive / (2 * $c)}
    }} $c $g0 $gm $drive]
    set level $kick
    set points [list $start $level]
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$start + $index * $h}]
        set k1 [{*}$slope $time $level]
        set k2 [{*}$slope [expr {$time + $h / 2}] [expr {$level + $h / 2 * $k1}]]
        set k3 [{*}$slope [expr {$time + $h / 2}] [expr {$level + $h / 2 * $k2}]]
        set k4 [{*}$slope [expr {$time + $h}] [expr {$level + $h * $k3}]]
        set level [expr {$level + $h / 6 * ($k1 + 2 * $k2 + 2 * $k3 + $k4)}]
        lappend points [expr {$start + ($index + 1) * $h}] $level
    }
    return $points
}

# Return the first time an integrated envelope rises through a level, interpolated in ln A
proc theory_crossing {points level} {
    set last_time {}
    foreach {time value} $points {
        if {$last_time ne "" && $last_value < $level && $value >= $level} {
            set part [expr {log($level / $last_value) / log($value / $last_value)}]
            return [expr {$last_time + $part * ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    error "the envelope never rises through $level"
}

# Gm of the step and of the ramp, written apart from the model's quench lists
proc theory_step_gm {before after at time} {
    expr {$time < $at ? $before : $after}
}
proc theory_ramp_gm {start slope time} {
    expr {$start + $slope * $time}
}

# Step at 100 ns from 1.8 to 3.0 mS, kicked to 1 mV at time 0; 0.05 ns steps land on the step
case "theory step rise time against the envelope equation" {
    set points [theory_runge_kutta $theory_tank $theory_g0 {theory_step_gm 1.8e-3 3.0e-3 100e-9} 0 600e-9 12000 1e-3]
    set integrated [expr {[theory_crossing $points 0.2] - [theory_crossing $points 2e-3]}]
    theory_near "step rise 2 to 200 mV" [theory::step_rise $theory_tank $theory_g0 3.0e-3 2e-3 0.2] $integrated integrated 1e-3 ns 1e9
}
case "theory step decay against the envelope equation" {
    set points [theory_runge_kutta $theory_tank $theory_g0 {theory_step_gm 1.8e-3 3.0e-3 1.0} 0 100e-9 2000 1e-3]
    set integrated [expr {log([lindex $points end] / 1e-3)}]
    set quench {100e-9 1.8e-3 100e-9 3.0e-3}
    theory_near "ln decay over 100 ns" [expr {-[theory::exponent $theory_tank $theory_g0 $quench 0 100e-9]}] $integrated integrated 1e-3
}

# Ramp of 2e4 S/s from 1 mS, kicked to 1 mV at time 0; the model takes the least envelope from eq. 2.37
case "theory slope rise time against the envelope equation" {
    set points [theory_runge_kutta $theory_tank $theory_g0 {theory_ramp_gm 1.0e-3 2e4} 0 400e-9 8000 1e-3]
    set integrated [expr {[theory_crossing $points 0.2] - [theory_crossing $points 2e-3]}]
    set crossing [expr {($theory_g0 - 1.0e-3) / 2e4}]
    set least [expr {1e-3 / [theory::slope_gain $theory_tank $theory_g0 2e4 -$crossing]}]
    theory_near "slope rise 2 to 200 mV" [theory::slope_rise $theory_tank $theory_g0 2e4 $least 2e-3 0.2] $integrated integrated 1e-3 ns 1e9
}

# A window just below critical, then regeneration, driven by 100 uV x Gp from rest
case "theory regenerative gain against the driven envelope equation" {
    set sa [expr {0.98 * $theory_g0}]
    set drive [expr {100e-6 * [dict get $theory_tank gp]}]
    set points [theory_runge_kutta $theory_tank $theory_g0 [list theory_step_gm $sa 3.0e-3 250e-9] 0 300e-9 6000 0 $drive]
    set quench [list 250e-9 $sa 250e-9 3.0e-3]
    set gain [theory::regen_gain $theory_tank $theory_g0 $quench 0 300e-9]
    set model [expr {$drive / $theory_g0 * $gain * [theory::sr_gain $theory_tank $theory_g0 $quench 300e-9]}]
    theory_near "driven envelope at 300 ns" $model [lindex $points end] integrated 1e-3 mV 1e3
}

# The numerical integrals of the model against its closed forms
case "theory step width and bandwidth, closed against numerical" {
    set quench {0 1.8e-3 0 3.0e-3}
    set closed [theory::step $theory_tank $theory_g0 1.8e-3 3.0e-3]
    theory_near "step width" [dict get $closed width] [theory::width $theory_tank $theory_g0 $quench -4e-6 1e-6] numerical 1e-4 ns 1e9
    theory_near "step -3 dB bandwidth" [dict get $closed bandwidth] [theory::bandwidth $theory_tank $theory_g0 $quench -4e-6 1e-6] numerical 1e-4 MHz 1e-6
}
case "theory slope width and bandwidth, closed against numerical" {
    set quench [list -400e-9 [expr {$theory_g0 - 2e4 * 400e-9}] 400e-9 [expr {$theory_g0 + 2e4 * 400e-9}]]
    set closed [theory::slope $theory_tank $theory_g0 2e4]
    theory_near "slope width" [dict get $closed width] [theory::width $theory_tank $theory_g0 $quench -400e-9 400e-9] numerical 1e-4 ns 1e9
    theory_near "slope -3 dB bandwidth" [dict get $closed bandwidth] [theory::bandwidth $theory_tank $theory_g0 $quench -400e-9 400e-9] numerical 1e-4 MHz 1e-6
}
case "theory sensitivity, gain and envelope of a slope against eqs. 2.35 to 2.37" {
    set quench [list -400e-9 [expr {$theory_g0 - 2e4 * 400e-9}] 400e-9 [expr {$theory_g0 + 2e4 * 400e-9}]]
    set k [expr {2e4 / (2 * [dict get $theory_tank c])}]
    theory_near "g at 100 ns" [theory::sensitivity $theory_tank $theory_g0 $quench 100e-9] [expr {exp(-$k * 100e-9 ** 2 / 2)}] "eq. 2.35" 1e-9
    theory_near "u at -100 ns" [theory::sr_gain $theory_tank $theory_g0 $quench -100e-9] [expr {exp($k * 100e-9 ** 2 / 2)}] "eq. 2.37" 1e-9
    theory_near "p at 100 ns, peak at 300 ns" [theory::envelope $theory_tank $theory_g0 $quench 300e-9 100e-9] [expr {exp($k * (100e-9 ** 2 - 300e-9 ** 2) / 2)}] "eq. 2.36" 1e-9
    theory_near "p at its peak" [theory::envelope $theory_tank $theory_g0 $quench 300e-9 300e-9] 1.0 "eq. 2.36" 1e-12
}
case "theory regenerative gain of a step, closed against numerical" {
    set quench {0 1.8e-3 0 3.0e-3}
    set closed [dict get [theory::step $theory_tank $theory_g0 1.8e-3 3.0e-3] regen_gain]
    theory_near "step Kr" $closed [theory::regen_gain $theory_tank $theory_g0 $quench -4e-6 1e-6] numerical 1e-4
}

# Damped and growing windows in both orders, and the offset loss, against the effective window
foreach {name rate} {damped 2e6 growing -2e6 "at critical" 0} {
    case "theory effective window $name" [list apply {{tank g0 rate} {
        set gm [expr {$g0 - 2 * [dict get $tank c] * $rate}]
        set numerical [theory::effective_window $tank $g0 [list 0 $gm] 0 250e-9]
        theory_near "effective window" [dict get [theory::window $rate 250e-9] effective] $numerical numerical 1e-4 ns 1e9
    }} $theory_tank $theory_g0 $rate]
}
case "theory damped and growing windows weigh alike, both under their length" {
    set damped [dict get [theory::window 2e6 250e-9] effective]
    set growing [dict get [theory::window -2e6 250e-9] effective]
    if {abs($damped - $growing) > 1e-9 * $damped || $damped >= 250e-9} {
        error "the weighted windows are $damped s damped and $growing s growing, for 250 ns"
    }
}
case "theory offset loss against the effective window at critical" {
    set quench [list 0 $theory_g0]
    set numerical [expr {sqrt([theory::effective_window $theory_tank $theory_g0 $quench 0 250e-9 1.6e6] / 250e-9)}]
    theory_near "offset loss at 1.6 MHz" [theory::offset_loss 1.6e6 250e-9] $numerical numerical 1e-4
}

# Behavioural tank in ngspice: L, Rs, C and a B-source conductance that steps or ramps
proc theory_deck_parameters {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach {-> name value} [regexp -all -inline -line {^\.param (\w+) = ([-+0-9.eE]+)$} $text] {
        dict set found $name $value
    }
    foreach name {l q f0 kick step_before step_after step_time ramp_start ramp_slope} {
        if {![dict exists $found $name]} {
            error "$path sets no number $name"
        }
    }
    return $found
}

proc theory_bench {deck folder} {
    file mkdir $folder
    file copy -force $deck $folder
    set log [kit::ngspice $folder [file join $folder [file tail $deck]]]
    set figures {}
    foreach name {step_level step_rise ramp_least ramp_least_at ramp_rise} {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $log]
        if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
            error "the bench printed no single figure $name"
        }
        dict set figures $name [lindex $found 1]
    }
    return $figures
}

set theory_bench_figures {}
set theory_bench_parameters {}
case "theory behavioural tank runs" {
    set theory_bench_parameters [theory_deck_parameters bench/envelope_tank.sp]
    set theory_bench_figures [theory_bench bench/envelope_tank.sp [file join $theory_scratch envelope_tank]]
}

# Model figures for the bench's own parameters
proc theory_bench_model {parameters} {
    dict with parameters {}
    set tank [theory::tank $l $q $f0]
    set g0 [theory::critical $tank]
    set decay [expr {-[theory::exponent $tank $g0 [list $step_time $step_before $step_time $step_after] 0 $step_time]}]
    set crossing [expr {($g0 - $ramp_start) / $ramp_slope}]
    set least [expr {$kick / [theory::slope_gain $tank $g0 $ramp_slope -$crossing]}]
    return [dict create \
        step_decay $decay \
        step_rise [theory::step_rise $tank $g0 $step_after 2e-3 0.2] \
        ramp_decay [expr {log($least / $kick)}] \
        ramp_least_at $crossing \
        ramp_rise [theory::slope_rise $tank $g0 $ramp_slope $least 2e-3 0.2]]
}

case "theory behavioural step decays while delta is above 0" {
    set model [theory_bench_model $theory_bench_parameters]
    set bench [expr {log([dict get $theory_bench_figures step_level] / [dict get $theory_bench_parameters kick])}]
    if {$bench >= 0 || [dict get $model step_decay] >= 0} {
        error "ln decay over the damped part is $bench in the bench and [dict get $model step_decay] in the model"
    }
    theory_near "ln step decay" [dict get $model step_decay] $bench bench 0.05
}
case "theory behavioural step rise time" {
    set model [theory_bench_model $theory_bench_parameters]
    theory_near "step rise 2 to 200 mV" [dict get $model step_rise] [dict get $theory_bench_figures step_rise] bench 0.05 ns 1e9
}
case "theory behavioural ramp decays to its crossing, then grows" {
    set model [theory_bench_model $theory_bench_parameters]
    set bench [expr {log([dict get $theory_bench_figures ramp_least] / [dict get $theory_bench_parameters kick])}]
    if {$bench >= 0} {
        error "the ramp tank never fell below its kick"
    }
    theory_near "ln least envelope" [dict get $model ramp_decay] $bench bench 0.05
    theory_near "time of least envelope" [dict get $model ramp_least_at] [dict get $theory_bench_figures ramp_least_at] bench 0.05 ns 1e9
}
case "theory behavioural ramp rise time" {
    set model [theory_bench_model $theory_bench_parameters]
    theory_near "ramp rise 2 to 200 mV" [dict get $model ramp_rise] [dict get $theory_bench_figures ramp_rise] bench 0.05 ns 1e9
}

# Ratios of the review's cases 8, 9 and P2, printed for doc/design_review.rst
case "theory review figures" {
    foreach {inductance temperature noise} {4.7e-9 27 1.7 3.3e-9 125 2.3 4.7e-9 125 2.3} {
        set tank [theory::tank $inductance 40]
        set ratio [theory::ratio 100e-6 [dict get $tank gp] 250e-9 $temperature $noise]
        set worst [expr {$ratio * [theory::offset_loss 1.6e6 250e-9]}]
        puts [format "      L %.1f nH, %d C, F %.1f: Gp %.4f mS, ratio %.2f, %.2f at 1.6 MHz off" \
            [expr {$inductance * 1e9}] $temperature $noise [expr {[dict get $tank gp] * 1e3}] $ratio $worst]
        if {$ratio < 5 || $ratio > 12} {
            error "ratio $ratio is far from the review's 7 to 10"
        }
    }

    # 250 ns at 0.99 G0, then 50 ns at 2 G0, at 4.7 nH
    set quench [list 250e-9 [expr {0.99 * $theory_g0}] 250e-9 [expr {2 * $theory_g0}]]
    set centred [theory::effective_window $theory_tank $theory_g0 $quench 0 300e-9]
    set offset [theory::effective_window $theory_tank $theory_g0 $quench 0 300e-9 1.6e6]
    puts [format "      two-step quench: effective window %.1f ns, %.1f ns at 1.6 MHz off, amplitude %.3f" \
        [expr {$centred * 1e9}] [expr {$offset * 1e9}] [expr {sqrt($offset / $centred)}]]
    if {$offset >= $centred} {
        error "the offset does not shorten the effective window"
    }
}
