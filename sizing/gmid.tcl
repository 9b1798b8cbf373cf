# gm/ID lookup on the generated tables

namespace eval gmid {
    variable folder [file join [file dirname [file dirname [file normalize [info script]]]] tables]
    variable files {}
    variable tables {}
    variable cache
    array set cache {}
    variable quantities {id_w gm_id gds_id cgg_w vth}
    variable units {id_w uA/um gm_id 1/V gds_id 1/V cgg_w fF/um vth V}
    variable header_keys {device kit width corners temp l vds vsb vgs units}
}

# Read one table file, refusing anything that is not a whole table
proc gmid::load_file {path} {
    variable quantities
    variable units
    variable header_keys
    if {[catch {open $path} channel]} {
        error "cannot read the gm/ID table: $channel"
    }
    set text [read $channel]
    close $channel

    set header {}
    set curves {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        if {![string is list $line]} {
            error "$path line $number: not a list of words"
        }
        switch -- [lindex $line 0] {
            table {
                if {[llength $line] != 3} {
                    error "$path line $number: a table line holds a key and a value"
                }
                lassign $line -> key value
                if {$key ni $header_keys} {
                    error "$path line $number: unknown table key '$key'"
                }
                if {[dict exists $header $key]} {
                    error "$path line $number: table key '$key' comes twice"
                }
                dict set header $key $value
            }
            sweep {
                if {[llength $line] != 8} {
                    error "$path line $number: a sweep line holds corner, temp, l, vds, vsb, quantity and values"
                }
                foreach key $header_keys {
                    if {![dict exists $header $key]} {
                        error "$path line $number: a sweep comes before the table key '$key'"
                    }
                }
                lassign $line -> corner temp length drain bulk quantity values
                if {$corner ni [dict get $header corners]} {
                    error "$path line $number: corner '$corner' is not in the table's list"
                }
                set key [list $corner]
                foreach axis {temp l vds vsb} value [list $temp $length $drain $bulk] {
                    if {[catch {grid_index [dict get $header $axis] $value} index]} {
                        error "$path line $number: $axis '$value' is not on the table's grid"
                    }
                    lappend key [lindex [dict get $header $axis] $index]
                }
                if {$quantity ni $quantities} {
                    error "$path line $number: unknown quantity '$quantity'"
                }
                lappend key $quantity
                if {[llength $values] != [llength [dict get $header vgs]]} {
                    error "$path line $number: [llength $values] values for [llength [dict get $header vgs]] gate voltages"
                }
                foreach value $values {
                    if {![string is double -strict $value]} {
                        error "$path line $number: '$value' is not a number"
                    }
                    if {$quantity eq "id_w" && $value <= 0} {
                        error "$path line $number: ID/W of $value is not positive"
                    }
                }
                if {[dict exists $curves $key]} {
                    error "$path line $number: the sweep $key comes twice"
                }
                dict set curves $key $values
            }
            default {
                error "$path line $number: unknown line '[string range $line 0 40]'"
            }
        }
    }

    # Check the header and that every sweep is there
    foreach key $header_keys {
        if {![dict exists $header $key]} {
            error "$path has no table key '$key'"
        }
    }
    if {[dict get $header kit] ne "sky130A"} {
        error "$path was generated for kit '[dict get $header kit]', not sky130A"
    }
    if {[dict get $header units] ne $units} {
        error "$path gives units '[dict get $header units]', expected '$units'"
    }
    foreach axis {temp l vds vsb vgs} {
        set grid [dict get $header $axis]
        if {[llength $grid] == 0} {
            error "$path: the $axis grid is empty"
        }
        foreach value $grid {
            if {![string is double -strict $value]} {
                error "$path: the $axis grid holds '$value'"
            }
        }
        foreach low [lrange $grid 0 end-1] high [lrange $grid 1 end] {
            if {$high <= $low} {
                error "$path: the $axis grid does not rise at $low, $high"
            }
        }
    }
    if {[llength [dict get $header vgs]] < 2} {
        error "$path: the vgs grid needs two points at least"
    }
    foreach corner [dict get $header corners] {
        foreach temp [dict get $header temp] {
            foreach length [dict get $header l] {
                foreach drain [dict get $header vds] {
                    foreach bulk [dict get $header vsb] {
                        foreach quantity $quantities {
                            if {![dict exists $curves [list $corner $temp $length $drain $bulk $quantity]]} {
                                error "$path has no sweep of $quantity at $corner, $temp C, L $length, VDS $drain, VSB $bulk"
                            }
                        }
                    }
                }
            }
        }
    }
    return [dict create header $header curves $curves]
}

# Find a value on a grid, to 1e-9
proc gmid::grid_index {grid value} {
    if {![string is double -strict $value]} {
        error "'$value' is not a number"
    }
    set index 0
    foreach entry $grid {
        if {abs($entry - $value) <= 1e-9} {
            return $index
        }
        incr index
    }
    error "$value is not on the grid"
}

# Take a device's table from a given file from now on
proc gmid::use {device path} {
    variable files
    variable tables
    variable cache
    dict set files $device $path
    dict unset tables $device
    array unset cache [list $device *]
}

# Return the loaded table of a device
proc gmid::table {device} {
    variable files
    variable tables
    variable folder
    if {[dict exists $tables $device]} {
        return [dict get $tables $device]
    }
    if {[dict exists $files $device]} {
        set path [dict get $files $device]
    } elseif {$device in {nfet_01v8_lvt pfet_01v8_lvt}} {
        set path [file join $folder $device.tcl]
    } else {
        error "no gm/ID table for device '$device' (nfet_01v8_lvt, pfet_01v8_lvt)"
    }
    set table [load_file $path]
    if {[dict get $table header device] ne $device} {
        error "$path holds the table of [dict get $table header device], not $device"
    }
    dict set tables $device $table
    return $table
}

# Return the slopes of a monotone cubic through every grid point (Fritsch and Carlson)
proc gmid::slopes {xs ys} {
    set count [llength $xs]
    if {$count == 1} {
        return 0.0
    }
    set steps {}
    set secants {}
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        lappend steps [expr {$x1 - $x0}]
        lappend secants [expr {($y1 - $y0) / ($x1 - $x0)}]
    }
    if {$count == 2} {
        return [list [lindex $secants 0] [lindex $secants 0]]
    }

    set result [list [end_slope {*}[lrange $steps 0 1] {*}[lrange $secants 0 1]]]
    foreach h0 [lrange $steps 0 end-1] h1 [lrange $steps 1 end] d0 [lrange $secants 0 end-1] d1 [lrange $secants 1 end] {
        if {$d0 * $d1 <= 0} {
            lappend result 0.0
        } else {
            set w0 [expr {2*$h1 + $h0}]
            set w1 [expr {$h1 + 2*$h0}]
            lappend result [expr {($w0 + $w1) / ($w0 / $d0 + $w1 / $d1)}]
        }
    }
    lappend result [end_slope [lindex $steps end] [lindex $steps end-1] [lindex $secants end] [lindex $secants end-1]]
    return $result
}

# Return the three-point slope at one end, held to the shape of the data
proc gmid::end_slope {h0 h1 d0 d1} {
    set slope [expr {((2*$h0 + $h1) * $d0 - $h0 * $d1) / ($h0 + $h1)}]
    if {$slope * $d0 <= 0} {
        return 0.0
    }
    if {$d0 * $d1 <= 0 && abs($slope) > 3 * abs($d0)} {
        return [expr {3 * $d0}]
    }
    return $slope
}

# Return the grid interval of x and the weights of the cubic's two end values and two end slopes
proc gmid::bracket {xs x} {
    set low [lsearch -real -sorted -increasing -bisect $xs $x]
    set low [expr {min(max($low, 0), [llength $xs] - 2)}]
    set step [expr {[lindex $xs $low+1] - [lindex $xs $low]}]
    set t [expr {($x - [lindex $xs $low]) / $step}]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    return [list $low [expr {2*$t3 - 3*$t2 + 1}] [expr {-2*$t3 + 3*$t2}] \
        [expr {($t3 - 2*$t2 + $t) * $step}] [expr {($t3 - $t2) * $step}]]
}

# Evaluate the cubic through given values and slopes at one x
proc gmid::cubic {xs ys slopes x} {
    if {[llength $xs] == 1} {
        return [lindex $ys 0]
    }
    lassign [bracket $xs $x] low w0 w1 m0 m1
    return [expr {$w0 * [lindex $ys $low] + $w1 * [lindex $ys $low+1]
                  + $m0 * [lindex $slopes $low] + $m1 * [lindex $slopes $low+1]}]
}

# Interpolate many curves at once, where column k holds the curve at xs(k), and return the curve at x
proc gmid::across {xs columns x} {
    if {[llength $xs] == 1} {
        return [lindex $columns 0]
    }
    set result {}
    foreach index [lsearch -all [lindex $columns 0] *] {
        set ys [lmap column $columns {lindex $column $index}]
        lappend result [cubic $xs $ys [slopes $xs $ys] $x]
    }
    return $result
}

# Check that a value lies on an axis's range
proc gmid::within {name value grid} {
    if {![string is double -strict $value]} {
        error "$name '$value' is not a number"
    }
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        error "$name $value V lies outside the table's $low to $high V"
    }
    return [expr {min(max(double($value), $low), $high)}]
}

# Map a stored value to the form that is interpolated: log ID/W, and ID/gds, which rises about linearly with VDS
proc gmid::forward {quantity value} {
    switch -- $quantity {
        id_w {return [expr {log($value)}]}
        gds_id {return [expr {1.0 / $value}]}
        default {return $value}
    }
}

# Map an interpolated value back to the stored form
proc gmid::inverse {quantity value} {
    switch -- $quantity {
        id_w {return [expr {exp($value)}]}
        gds_id {return [expr {1.0 / $value}]}
        default {return $value}
    }
}

# Return one quantity's curve over VGS at one swept VSB, interpolated across VDS, with its slopes
proc gmid::drain_curve {device corner temp length drain bulk quantity} {
    variable cache
    set key [list $device drain $corner $temp $length $drain $bulk $quantity]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    set table [table $device]
    set curves [dict get $table curves]
    set vds_grid [dict get $table header vds]
    set swept [lmap point $vds_grid {
        lmap value [dict get $curves [list $corner $temp $length $point $bulk $quantity]] {forward $quantity $value}
    }]
    set values [across $vds_grid $swept $drain]
    set cache($key) [list $values [slopes [dict get $table header vgs] $values]]
    return $cache($key)
}

# Return one quantity's curve over VGS at a drain and bulk bias with its slopes, interpolated between the swept ones
proc gmid::curve_slopes {device corner temp length drain bulk quantity} {
    variable cache
    set key [list $device bias $corner $temp $length $drain $bulk $quantity]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    set table [table $device]
    set vgs_grid [dict get $table header vgs]
    set vsb_grid [dict get $table header vsb]

    # Interpolate VSB on sqrt(0.8 V + VSB), the shape of the body effect
    set vsb_axis [lmap value $vsb_grid {expr {sqrt(0.8 + $value)}}]
    set bulk_axis [expr {sqrt(0.8 + $bulk)}]
    set thresholds [lmap point $vsb_grid {lindex [drain_curve $device $corner $temp $length $drain $point vth] 0}]
    if {$quantity eq "vth"} {
        set values [across $vsb_axis $thresholds $bulk_axis]
    } else {
        # Compare the swept VSB curves at equal overdrive, since the body effect mostly shifts the threshold
        set threshold [lindex [curve_slopes $device $corner $temp $length $drain $bulk vth] 0]
        set shifted {}
        foreach point $vsb_grid curve $thresholds {
            lassign [drain_curve $device $corner $temp $length $drain $point $quantity] ys slopes
            lappend shifted [lmap gate $vgs_grid own $curve target $threshold {
                cubic $vgs_grid $ys $slopes [expr {$gate - $target + $own}]
            }]
        }
        set values [across $vsb_axis $shifted $bulk_axis]
    }
    set cache($key) [list $values [slopes $vgs_grid $values]]
    return $cache($key)
}

# Return one quantity's curve over VGS at a drain and bulk bias
proc gmid::curve {device corner temp length drain bulk quantity} {
    return [lindex [curve_slopes $device $corner $temp $length $drain $bulk $quantity] 0]
}

# Find the VGS at which gm/ID takes a value, on the falling side of its peak
proc gmid::solve_vgs {vgs_grid curve slopes target} {
    set peak 0
    set index 0
    foreach value $curve {
        if {$value > [lindex $curve $peak]} {
            set peak $index
        }
        incr index
    }
    set top [lindex $curve $peak]
    set bottom [::tcl::mathfunc::min {*}[lrange $curve $peak end]]
    if {$target > $top || $target < $bottom} {
        error "gm/ID $target 1/V lies outside the table's [format %.4g $bottom] to [format %.4g $top] 1/V"
    }
    for {set index $peak} {$index < [llength $curve] - 1} {incr index} {
        if {[lindex $curve $index] >= $target && [lindex $curve $index+1] <= $target} {
            break
        }
    }
    if {$index >= [llength $curve] - 1} {
        return [lindex $vgs_grid end]
    }

    # Bisect the interpolated curve inside the bracket
    set low [lindex $vgs_grid $index]
    set high [lindex $vgs_grid $index+1]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[cubic $vgs_grid $curve $slopes $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Return every quantity at one bias, given -gmid or -vgs
proc gmid::point {device args} {
    variable quantities
    set table [table $device]
    set header [dict get $table header]
    if {[llength $args] % 2 != 0} {
        error "arguments come as -name value pairs"
    }
    set options {}
    foreach {key value} $args {
        if {$key ni {-corner -temp -l -vds -vsb -gmid -vgs}} {
            error "unknown option '$key' (-corner -temp -l -vds -vsb and -gmid or -vgs)"
        }
        dict set options $key $value
    }
    foreach key {-corner -temp -l -vds -vsb} {
        if {![dict exists $options $key]} {
            error "$key is missing"
        }
    }
    if {[dict exists $options -gmid] == [dict exists $options -vgs]} {
        error "give exactly one of -gmid and -vgs"
    }

    # Take corner, temperature and length as stored
    set corner [dict get $options -corner]
    if {$corner ni [dict get $header corners]} {
        error "corner '$corner' is not in the $device table ([dict get $header corners])"
    }
    foreach {key axis unit} {-temp temp C -l l um} {
        set value [dict get $options $key]
        if {![string is double -strict $value]} {
            error "$key '$value' is not a number"
        }
        if {[catch {grid_index [dict get $header $axis] $value} index]} {
            error "$key $value $unit is not in the $device table ([dict get $header $axis])"
        }
        set $axis [lindex [dict get $header $axis] $index]
    }
    set drain [within VDS [dict get $options -vds] [dict get $header vds]]
    set bulk [within VSB [dict get $options -vsb] [dict get $header vsb]]

    set vgs_grid [dict get $header vgs]
    if {[dict exists $options -vgs]} {
        set gate [within VGS [dict get $options -vgs] $vgs_grid]
    } else {
        set target [dict get $options -gmid]
        if {![string is double -strict $target]} {
            error "-gmid '$target' is not a number"
        }
        set gate [solve_vgs $vgs_grid {*}[curve_slopes $device $corner $temp $l $drain $bulk gm_id] $target]
    }

    set result [dict create vgs $gate]
    foreach quantity $quantities {
        set value [cubic $vgs_grid {*}[curve_slopes $device $corner $temp $l $drain $bulk $quantity] $gate]
        dict set result $quantity [inverse $quantity $value]
    }
    return $result
}

# Return one quantity (vgs, id_w, gm_id, gds_id, cgg_w or vth) at one bias
proc gmid::lookup {device quantity args} {
    variable quantities
    if {$quantity ni [concat vgs $quantities]} {
        error "unknown quantity '$quantity' (vgs $quantities)"
    }
    return [dict get [point $device {*}$args] $quantity]
}
