# Thesis model of the super-regenerative oscillator

# Equation numbers are those of Fu, "Ultra-Low-Power Super Regenerative Receivers
# for Wireless Communication" (MASc thesis, Dalhousie University, 2019), chapter 2
# unless another section is named. Units are SI throughout: H, F, S, s, Hz, V, A.
# doc/sizing.rst lists the printed slips and what is used here instead.

namespace eval theory {
    variable pi [expr {acos(-1)}]
    variable boltzmann 1.380649e-23
    variable kelvin 273.15
}

# Return one input as a finite number, refusing it outside its range
proc theory::number {name value {range any}} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || abs($number) == Inf} {
        error "$name is '$value', not a finite number"
    }
    switch -- $range {
        any {}
        positive {
            if {$number <= 0} {
                error "$name is $value, it must be above 0"
            }
        }
        nonnegative {
            if {$number < 0} {
                error "$name is $value, it must not be negative"
            }
        }
        default {
            error "unknown range '$range' for $name"
        }
    }
    return $number
}

# Refuse anything that theory::tank did not make
proc theory::check_tank {tank} {
    if {![string is list $tank] || [llength $tank] % 2 != 0} {
        error "the tank is not a dictionary"
    }
    foreach key {l q f0 w0 c rs gp} {
        if {![dict exists $tank $key]} {
            error "the tank has no $key, make it with theory::tank"
        }
        number "tank $key" [dict get $tank $key] positive
    }
}

# Tank of the stated inductor (L in series with Rs) and its capacitance at f0
proc theory::tank {inductance quality {frequency 403.5e6}} {
    variable pi
    set l [number "L" $inductance positive]
    set q [number "Q" $quality positive]
    if {$q <= 1} {
        error "Q is $quality, the tank rings at its critical conductance only above 1"
    }
    set f0 [number "f0" $frequency positive]

    # Table I: w0 = 1/sqrt(LC)
    set w0 [expr {2 * $pi * $f0}]
    set c [expr {1 / ($w0 ** 2 * $l)}]

    # section 4.2, eq. 4.3: parallel loss Rs/(w0 L)^2 of the series resistance
    set rs [expr {$w0 * $l / $q}]
    set gp [expr {$rs / ($w0 * $l) ** 2}]
    return [dict create l $l q $q f0 $f0 w0 $w0 c $c rs $rs gp $gp]
}

# Critical conductance: inductor loss plus bank loss plus the quad's output conductance
proc theory::critical {tank {bank 0} {output 0}} {
    check_tank $tank
    set bank [number "bank loss" $bank nonnegative]
    set output [number "output conductance" $output nonnegative]

    # section 4.2.1: G_eff = G_c + G_L - G_m, so the tank holds while G_m < G_c + G_L
    return [expr {[dict get $tank gp] + $bank + $output}]
}

# Differential conductances of the complementary cross-coupled quad
proc theory::quad {gmn gmp gdsn gdsp} {
    foreach name {gmn gmp gdsn gdsp} {
        set $name [number $name [set $name] nonnegative]
    }

    # section 3.3.D, eq. 3.9 rederived: both pairs lie across the tank, so each adds half its gm
    return [dict create gm [expr {($gmn + $gmp) / 2.0}] gds [expr {($gdsn + $gdsp) / 2.0}]]
}

# Damping factor at a quad conductance
proc theory::delta {tank g0 gm} {
    check_tank $tank
    set g0 [number "G0" $g0 positive]
    set gm [number "Gm" $gm]

    # Table I and eqs. 2.34 and 2.43: delta = (G0 - Gm)/(2 w0 C)
    return [expr {($g0 - $gm) / (2 * [dict get $tank w0] * [dict get $tank c])}]
}

# Envelope decay rate w0 delta, in 1/s (negative while the tank grows)
proc theory::rate {tank g0 gm} {
    return [expr {[dict get $tank w0] * [delta $tank $g0 $gm]}]
}

# Quench profiles
#
# A quench is a list of time and Gm pairs, straight between its points and held
# before the first and after the last. Two points at one time make a step.

# Refuse a quench that is not a list of time and Gm pairs in time order
proc theory::check_quench {quench} {
    if {![string is list $quench] || [llength $quench] < 2 || [llength $quench] % 2 != 0} {
        error "the quench '$quench' is not a list of time and Gm pairs"
    }
    set last -Inf
    foreach {time gm} $quench {
        set time [number "quench time" $time]
        number "quench Gm" $gm
        if {$time < $last} {
            error "the quench times are not in order: $time comes after $last"
        }
        set last $time
    }
}

# Return the Gm value and slope of the quench inside one of its pieces
proc theory::piece {quench time} {
    set times {}
    set values {}
    foreach {at gm} $quench {
        lappend times [expr {double($at)}]
        lappend values [expr {double($gm)}]
    }
    if {$time <= [lindex $times 0]} {
        return [list [lindex $values 0] 0.0]
    }
    if {$time >= [lindex $times end]} {
        return [list [lindex $values end] 0.0]
    }
    set index 0
    while {[lindex $times $index+1] <= $time} {
        incr index
    }
    set t1 [lindex $times $index]
    set t2 [lindex $times $index+1]
    set slope [expr {([lindex $values $index+1] - [lindex $values $index]) / ($t2 - $t1)}]
    return [list [expr {[lindex $values $index] + $slope * ($time - $t1)}] $slope]
}

# Return Gm of the quench at one time, taking the value after a step
proc theory::gm_at {quench time} {
    check_quench $quench
    set time [number "time" $time]
    set value [lindex [piece $quench $time] 0]
    foreach {at gm} $quench {
        if {$at == $time} {
            set value $gm
        }
    }
    return $value
}

# Return the pieces between two times, split where the quench bends
proc theory::pieces {quench start end} {
    set times [list $start $end]
    foreach {time gm} $quench {
        if {$time > $start && $time < $end} {
            lappend times [expr {double($time)}]
        }
    }
    return [lsort -real -unique $times]
}

# Return w0 times the integral of delta from one time to another
proc theory::exponent {tank g0 quench start end} {
    check_quench $quench
    set start [number "start time" $start]
    set end [number "end time" $end]
    if {$end < $start} {
        return [expr {-[exponent $tank $g0 $quench $end $start]}]
    }

    # delta is straight inside a piece, so its mean is its value at the middle
    set sum 0.0
    set times [pieces $quench $start $end]
    foreach from [lrange $times 0 end-1] to [lrange $times 1 end] {
        set middle [expr {($from + $to) / 2}]
        set sum [expr {$sum + ($to - $from) * [rate $tank $g0 [lindex [piece $quench $middle] 0]]}]
    }
    return $sum
}

# Sensitivity function g(t), taken from time 0 (eq. 2.21)
proc theory::sensitivity {tank g0 quench time} {
    return [expr {exp([exponent $tank $g0 $quench 0 $time])}]
}

# Super-regenerative gain u(t), taken from time 0 (eqs. 2.22 and 2.37)
proc theory::sr_gain {tank g0 quench time} {
    return [expr {exp(-[exponent $tank $g0 $quench 0 $time])}]
}

# Envelope p(t), 1 at its peak time t2 (eq. 2.23)
proc theory::envelope {tank g0 quench peak time} {
    return [expr {exp(-[exponent $tank $g0 $quench $peak $time])}]
}

# Return the integrals of the sensitivity curve over a window
#
# The curve is scaled to 1 at its largest value in the window, and the scale's
# natural log is returned as peak. Offset is the input's distance from the tank
# in Hz, which turns the plain integral into the curve's Fourier transform (eq. 2.33).
proc theory::integrals {tank g0 quench start end {offset 0}} {
    variable pi
    check_quench $quench
    set start [number "window start" $start]
    set end [number "window end" $end]
    set offset [number "offset" $offset]
    if {$end <= $start} {
        error "the window ends at $end, not after its start $start"
    }
    set omega [expr {2 * $pi * $offset}]

    # sample ln g on Simpson nodes, fine enough for the curve and the offset
    set nodes {}
    set level [exponent $tank $g0 $quench 0 $start]
    set times [pieces $quench $start $end]
    foreach from [lrange $times 0 end-1] to [lrange $times 1 end] {
        set middle [expr {($from + $to) / 2}]
        lassign [piece $quench $middle] value slope
        set first [rate $tank $g0 [expr {$value + $slope * ($from - $middle)}]]
        set last [rate $tank $g0 [expr {$value + $slope * ($to - $middle)}]]
        set span [expr {(max(abs($first), abs($last)) + abs($omega)) * ($to - $from)}]
        set count [expr {2 * int(ceil(10 + 20 * $span))}]
        if {$count > 400000} {
            error "the window needs $count points, the quench is too steep for it"
        }
        set step [expr {($to - $from) / $count}]
        for {set index 0} {$index <= $count} {incr index} {
            set elapsed [expr {$index * $step}]
            set now [expr {$first + ($last - $first) * $index / double($count)}]
            set log [expr {$level + $elapsed * ($first + $now) / 2}]
            set weight [expr {$index == 0 || $index == $count ? 1 : ($index % 2 ? 4 : 2)}]
            lappend nodes [list [expr {$from + $elapsed}] $log [expr {$weight * $step / 3}]]
        }
        set level $log
    }

    # sum each piece's Simpson nodes, its end nodes once per piece
    set peak [tcl::mathfunc::max {*}[lmap node $nodes {lindex $node 1}]]
    set plain 0.0
    set square 0.0
    set real 0.0
    set imaginary 0.0
    foreach node $nodes {
        lassign $node time log weight
        set curve [expr {exp($log - $peak)}]
        set plain [expr {$plain + $weight * $curve}]
        set square [expr {$square + $weight * $curve ** 2}]
        set real [expr {$real + $weight * $curve * cos($omega * $time)}]
        set imaginary [expr {$imaginary + $weight * $curve * sin($omega * $time)}]
    }
    return [dict create peak $peak plain $plain square $square \
        transform [expr {hypot($real, $imaginary)}]]
}

# Regenerative gain Kr over a window, with the sensitivity taken from time 0 (eq. 2.25)
proc theory::regen_gain {tank g0 quench start end} {
    set sums [integrals $tank $g0 $quench $start $end]
    set log [expr {log($g0 / (2 * [dict get $tank c]) * [dict get $sums plain]) + [dict get $sums peak]}]
    if {$log > 700} {
        error "the regenerative gain overflows (ln Kr above 700)"
    }
    return [expr {exp($log)}]
}

# Sensitivity width over a window: the curve's area over its peak
proc theory::width {tank g0 quench start end} {
    return [dict get [integrals $tank $g0 $quench $start $end] plain]
}

# Amplitude response at an offset from the tank, 1 at zero offset (eqs. 2.32 and 2.33)
proc theory::response {tank g0 quench start end offset} {
    set sums [integrals $tank $g0 $quench $start $end $offset]
    set centre [integrals $tank $g0 $quench $start $end]
    return [expr {[dict get $sums transform] / [dict get $centre plain]}]
}

# Full -3 dB bandwidth of the response, in Hz
proc theory::bandwidth {tank g0 quench start end} {
    set limit [expr {sqrt(0.5)}]
    set centre [dict get [integrals $tank $g0 $quench $start $end] plain]
    set high [expr {1 / $centre}]
    while {[dict get [integrals $tank $g0 $quench $start $end $high] transform] > $limit * $centre} {
        set high [expr {2 * $high}]
        if {$high > 1e12} {
            error "no -3 dB point below 1 THz"
        }
    }

    # halve the bracket down to a part in 10^7
    set low 0.0
    while {$high - $low > 1e-7 * $high} {
        set middle [expr {($low + $high) / 2}]
        if {[dict get [integrals $tank $g0 $quench $start $end $middle] transform] > $limit * $centre} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$low + $high}]
}

# Effective window for the noise ratio: |integral of g e^(j w t)|^2 over integral of g^2
proc theory::effective_window {tank g0 quench start end {offset 0}} {
    set sums [integrals $tank $g0 $quench $start $end $offset]
    return [expr {[dict get $sums transform] ** 2 / [dict get $sums square]}]
}

# Step-controlled quench
#
# Gm steps at time 0 from a level below G0 to one above it. In eqs. 2.43 to 2.49
# G0 and G1 are the net conductances before and after the step.

# Return the growth rate after a step, refusing a Gm that does not grow the tank
proc theory::growth {tank g0 after} {
    set rising [expr {-[rate $tank $g0 $after]}]
    if {$rising <= 0} {
        error "Gm after the step ($after S) is not above G0 ($g0 S), so the tank does not grow"
    }
    return $rising
}

# Return the rates before and after a step, refusing a step that does not regenerate
proc theory::step_rates {tank g0 before after} {
    set falling [rate $tank $g0 $before]
    if {$falling <= 0} {
        error "Gm before the step ($before S) is not below G0 ($g0 S), so the tank is not damped"
    }
    return [list $falling [growth $tank $g0 $after]]
}

# Sensitivity width, -3 dB bandwidth and regenerative gain of a step
proc theory::step {tank g0 before after} {
    variable pi
    lassign [step_rates $tank $g0 $before $after] a b

    # eq. 2.44: g(t) = e^(a t) before the step and e^(-b t) after it, with a = G0/2C, b = G1/2C
    set width [expr {1 / $a + 1 / $b}]

    # eq. 2.47 normalised: |H| = a b / sqrt((a^2 + dw^2)(b^2 + dw^2)), set to 1/sqrt(2)
    set sum [expr {$a ** 2 + $b ** 2}]
    set squared [expr {(sqrt($sum ** 2 + 4 * $a ** 2 * $b ** 2) - $sum) / 2}]
    set bandwidth [expr {2 * sqrt($squared) / (2 * $pi)}]

    # eq. 2.25 over the whole curve
    set gain [expr {$g0 / (2 * [dict get $tank c]) * $width}]
    return [dict create width $width bandwidth $bandwidth regen_gain $gain]
}

# Super-regenerative gain a time after the step (eq. 2.49, second)
proc theory::step_gain {tank g0 after time} {
    set time [number "time after the step" $time nonnegative]
    set b [growth $tank $g0 $after]
    return [expr {exp($b * $time)}]
}

# Envelope rise time between two amplitudes after the step (eq. 2.49, second)
proc theory::step_rise {tank g0 after from to} {
    set from [number "lower amplitude" $from positive]
    set to [number "upper amplitude" $to positive]
    if {$to <= $from} {
        error "the rise goes from $from to $to, the second amplitude must be the larger"
    }
    set b [growth $tank $g0 $after]
    return [expr {log($to / $from) / $b}]
}

# Slope-controlled quench
#
# Gm rises through G0 at time 0 at a slope in S/s, so delta = G' t/(2 w0 C) with
# G' = -slope (eq. 2.34). The envelope is least at time 0.

# Return k = -w0 d(delta)/dt, in 1/s^2, refusing a slope that does not regenerate
proc theory::slope_curvature {tank g0 slope} {
    set slope [number "slope" $slope]

    # take delta at 2 G0, which the slope reaches after G0/slope, to keep every digit
    set curvature [expr {-[rate $tank $g0 [expr {2 * $g0}]] * $slope / $g0}]
    if {$curvature <= 0} {
        error "the slope $slope S/s does not raise Gm through G0, so the tank does not regenerate"
    }
    return $curvature
}

# Sensitivity width, sigma, -3 dB bandwidth and regenerative gain of a slope
proc theory::slope {tank g0 slope} {
    variable pi
    set k [slope_curvature $tank $g0 $slope]

    # eqs. 2.35 and 2.41: g(t) = e^(-k t^2/2), so sigma = 1/sqrt(k)
    set sigma [expr {1 / sqrt($k)}]
    set width [expr {sqrt(2 * $pi) * $sigma}]

    # eq. 2.42, the full width
    set bandwidth [expr {sqrt(log(2)) / ($pi * $sigma)}]
    set gain [expr {$g0 / (2 * [dict get $tank c]) * $width}]
    return [dict create sigma $sigma width $width bandwidth $bandwidth regen_gain $gain]
}

# Super-regenerative gain a time from the crossing (eq. 2.37)
proc theory::slope_gain {tank g0 slope time} {
    set time [number "time from the crossing" $time]
    set k [slope_curvature $tank $g0 $slope]
    return [expr {exp($k * $time ** 2 / 2)}]
}

# Envelope rise time between two amplitudes, from the envelope at the crossing (eq. 2.37)
proc theory::slope_rise {tank g0 slope least from to} {
    set least [number "envelope at the crossing" $least positive]
    set from [number "lower amplitude" $from positive]
    set to [number "upper amplitude" $to positive]
    if {$to <= $from} {
        error "the rise goes from $from to $to, the second amplitude must be the larger"
    }
    if {$from < $least} {
        error "the rise starts at $from, below the envelope at the crossing ($least)"
    }
    set k [slope_curvature $tank $g0 $slope]
    return [expr {sqrt(2 * log($to / $least) / $k) - sqrt(2 * log($from / $least) / $k)}]
}

# Noise-limited ON/OFF ratio

# Per-quadrature power SNR of a window: V^2 Gp T/(4 k T F)
proc theory::snr {amplitude gp window temperature noise} {
    variable boltzmann
    variable kelvin
    set amplitude [number "input amplitude" $amplitude positive]
    set gp [number "Gp" $gp positive]
    set window [number "window" $window positive]
    set temperature [number "temperature" $temperature]
    set noise [number "noise factor" $noise positive]
    if {$temperature <= -$kelvin} {
        error "the temperature $temperature C is not above absolute zero"
    }
    if {$noise < 1} {
        error "the noise factor is $noise, it cannot be below 1"
    }
    return [expr {$amplitude ** 2 * $gp * $window / (4 * $boltzmann * ($temperature + $kelvin) * $noise)}]
}

# ON envelope over the RMS OFF envelope: sqrt(SNR/2), the OFF envelope holding both quadratures
proc theory::ratio {amplitude gp window temperature noise} {
    return [expr {sqrt([snr $amplitude $gp $window $temperature $noise] / 2)}]
}

# Signal left by an input off the tank by df over a window T: |sinc(pi df T)|
proc theory::offset_loss {offset window} {
    variable pi
    set offset [number "offset" $offset]
    set window [number "window" $window positive]
    set phase [expr {$pi * $offset * $window}]
    if {$phase == 0} {
        return 1.0
    }
    return [expr {abs(sin($phase) / $phase)}]
}

# Signal and noise weights of a window that is slightly damped (rate above 0) or growing
#
# The signal sums e^(-r (T - t)) over the window and the noise its square, so
# the ratio sees the effective window signal^2/noise in place of T.
proc theory::window {rate window} {
    set rate [number "rate" $rate]
    set window [number "window" $window positive]
    set x [expr {$rate * $window}]
    if {$x < -350} {
        error "the window grows by e^[expr {-$x}], beyond what the weights can hold"
    }

    # take the series near zero, where 1 - e^-x loses its digits
    if {abs($x) < 1e-4} {
        set signal [expr {$window * (1 - $x / 2 + $x ** 2 / 6)}]
        set noise [expr {$window * (1 - $x + 2 * $x ** 2 / 3)}]
    } else {
        set signal [expr {(1 - exp(-$x)) / $rate}]
        set noise [expr {(1 - exp(-2 * $x)) / (2 * $rate)}]
    }
    return [dict create signal $signal noise $noise effective [expr {$signal ** 2 / $noise}]]
}
