# Leaf-cell drawing helpers

namespace eval leaf {
    variable kit sky130A

    # diffusion, gate and contact types of each device and tap kind
    variable layers {
        nfet {ndiffusion nfetlvt ndcontact}
        pfet {pdiffusion pfetlvt pdcontact}
        psub {psubstratepdiff {} psubstratepcontact}
        nsub {nsubstratendiff {} nsubstratencontact}
    }

    # diffusion beyond the gate: licon 170, gate spacing 55, enclosure 40
    variable sd 265
}

# Read -name value pairs over the defaults
proc leaf::options {cell defaults words} {
    if {[llength $words] % 2} {
        error "$cell: parameters come as -name value pairs, got '$words'"
    }
    set values $defaults
    foreach {key value} $words {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            error "$cell: unknown parameter '$key', known are -[join [dict keys $defaults] { -}]"
        }
        dict set values $name $value
    }
    return $values
}

# Check a length in um and return it in nm
proc leaf::length {cell name value least most} {
    if {![regexp {^[0-9]+(\.[0-9]+)?$} $value]} {
        error "$cell: -$name '$value' is not a length in um"
    }
    set nm [expr {round($value * 1000.0)}]
    if {abs($nm - $value * 1000.0) > 1e-6 || $nm % 5} {
        error "$cell: -$name $value um is off the 5 nm grid"
    }
    if {$least == $most && $nm != round($least * 1000.0)} {
        error "$cell: -$name $value um is not allowed, it must be exactly $least um"
    }
    if {$nm < round($least * 1000.0) || $nm > round($most * 1000.0)} {
        error "$cell: -$name $value um lies outside $least to $most um"
    }
    return $nm
}

# Check a whole count
proc leaf::count {cell name value least most} {
    if {![regexp {^[0-9]+$} $value]} {
        error "$cell: -$name '$value' is not a whole number"
    }
    set value [scan $value %d]
    if {$value < $least || $value > $most} {
        error "$cell: -$name $value lies outside $least to $most"
    }
    return $value
}

# Refuse any kit but the one Magic has loaded
proc leaf::kit {cell kit} {
    if {$kit ne $leaf::kit} {
        error "$cell: kit '$kit' is not drawn by these scripts, only $leaf::kit"
    }
    if {[::magic::tech name] ne $kit} {
        error "$cell: Magic has the technology '[::magic::tech name]' loaded, not $kit"
    }
}

# Snap a length in nm down to the 5 nm grid
proc leaf::grid {nm} {
    return [expr {$nm - ($nm % 5)}]
}

# Start an empty cell
proc leaf::begin {name} {
    if {$name in [::magic::cellname list allcells]} {
        error "$name: a cell of this name is already drawn in this Magic session"
    }
    ::magic::load $name -quiet
    ::magic::units internal
}

# Paint one rectangle given in nm
proc leaf::rect {layer x1 y1 x2 y2} {
    set box {}
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % 5} {
            error "[::magic::cellname list self]: $value nm is off the 5 nm grid ($layer)"
        }
        lappend box [expr {$value / 5}]
    }
    ::magic::box values {*}$box
    ::magic::paint $layer
}

# Draw gates in series on one diffusion strip, lower left at (x0, y0)
proc leaf::stack {kind w lengths x0 y0} {
    variable sd
    lassign [dict get $leaf::layers $kind] diffusion gate contact
    set top [expr {$y0 + $w}]

    # neighbouring gates keep their contact pads apart in poly, li and metal1
    set x [expr {$x0 + $sd}]
    set gates {}
    set last {}
    foreach l $lengths {
        set half [leaf::grid [expr {$l / 2}]]
        if {$last ne ""} {
            lassign $last before lbefore
            set gap 210
            foreach {pad space} {135 210 165 170 145 140} {
                set left [expr {max(0, $pad - ($lbefore - $before))}]
                set right [expr {max(0, $pad - $half)}]
                set gap [expr {max($gap, $space + $left + $right)}]
            }
            set x [expr {$x + $lbefore + $gap}]
        }
        lappend gates $x $l
        set last [list $half $l]
    }
    set right [expr {$x + [lindex $last 1] + $sd}]
    leaf::rect $diffusion $x0 $y0 $right $top

    # source and drain contacts
    set result [dict create box [list $x0 [expr {$y0 - 130}] $right [expr {$top + 495}]]]
    foreach {side x1} [list s [expr {$x0 + 40}] d [expr {$right - 210}]] {
        set x2 [expr {$x1 + 170}]
        leaf::rect $contact $x1 [expr {$y0 + 60}] $x2 [expr {$top - 60}]
        leaf::rect locali $x1 [expr {$y0 - 20}] $x2 [expr {$top + 20}]
        leaf::rect viali $x1 [expr {$y0 + 60}] $x2 [expr {$top - 60}]
        dict set result $side [list [expr {$x1 - 30}] $y0 [expr {$x2 + 30}] $top]
        leaf::rect metal1 {*}[dict get $result $side]
    }

    # gates with their contacts above the diffusion
    set index 0
    foreach {x l} $gates {
        set centre [expr {$x + [leaf::grid [expr {$l / 2}]]}]
        leaf::rect polysilicon $x [expr {$y0 - 130}] [expr {$x + $l}] [expr {$top + 485}]
        leaf::rect polysilicon [expr {min($x, $centre - 135)}] [expr {$top + 155}] \
            [expr {max($x + $l, $centre + 135)}] [expr {$top + 485}]
        leaf::rect $gate $x $y0 [expr {$x + $l}] $top
        leaf::rect pcontact [expr {$centre - 85}] [expr {$top + 235}] [expr {$centre + 85}] [expr {$top + 405}]
        leaf::rect locali [expr {$centre - 165}] [expr {$top + 235}] [expr {$centre + 165}] [expr {$top + 415}]
        leaf::rect viali [expr {$centre - 85}] [expr {$top + 235}] [expr {$centre + 85}] [expr {$top + 405}]
        dict set result g[incr index] [list [expr {$centre - 145}] [expr {$top + 205}] [expr {$centre + 145}] [expr {$top + 495}]]
        leaf::rect metal1 {*}[dict get $result g$index]
    }
    return $result
}

# Draw a tap strip from x1 to x2 whose top edge is at top
proc leaf::tap {kind x1 x2 top} {
    lassign [dict get $leaf::layers $kind] diffusion - contact
    set bottom [expr {$top - 340}]
    leaf::rect $diffusion $x1 $bottom $x2 $top
    leaf::rect $contact [expr {$x1 + 120}] [expr {$bottom + 85}] [expr {$x2 - 120}] [expr {$top - 85}]
    leaf::rect locali [expr {$x1 + 40}] [expr {$bottom + 85}] [expr {$x2 - 40}] [expr {$top - 85}]
    leaf::rect viali [expr {$x1 + 120}] [expr {$bottom + 85}] [expr {$x2 - 120}] [expr {$top - 85}]
    set strap [list [expr {$x1 + 60}] [expr {$bottom + 55}] [expr {$x2 - 60}] [expr {$top - 55}]]
    leaf::rect metal1 {*}$strap
    return $strap
}

# Draw a stack with its own tap gap nm below it, and an n-well around a pfet stack
proc leaf::finger {kind w lengths gap ports} {
    set device [leaf::stack $kind $w $lengths 0 0]
    set right [lindex [dict get $device box] 2]
    if {$kind eq "pfet"} {
        dict set device b [leaf::tap nsub 0 $right -$gap]
        leaf::rect nwell -180 [expr {-$gap - 340 - 180}] [expr {$right + 180}] [expr {$w + 180}]
    } else {
        dict set device b [leaf::tap psub 0 $right -$gap]
    }

    # ports as name, part of the stack and use
    set index 0
    foreach {name part use} $ports {
        leaf::pin $name metal1 [incr index] $use {*}[dict get $device $part]
    }
}

# Label a port on one rectangle
proc leaf::pin {name layer index use x1 y1 x2 y2} {
    leaf::rect $layer $x1 $y1 $x2 $y2
    ::magic::label $name c $layer
    ::magic::port $name make $index
    ::magic::port $name class inout
    ::magic::port $name use $use
}

# Write the cell and every cell under it into OUT
proc leaf::save {name out} {
    file mkdir $out
    foreach child [::magic::cellname list children $name] {
        leaf::save $child $out
    }
    ::magic::cellname filepath $name [file normalize $out]
    ::magic::writeall force $name
}

# Draw from the command line when this script is the one Magic was started with
proc leaf::main {cell script} {
    set script [file normalize $script]
    set words {}
    set found 0
    foreach word $::argv {
        if {$found} {
            lappend words $word
        } elseif {[file normalize $word] eq $script} {
            set found 1
        }
    }
    if {!$found} {
        return
    }
    if {[catch {
        if {[llength $words] % 2} {
            error "$cell: parameters come as -name value pairs, got '$words'"
        }
        set name $cell
        set out build/mag
        set sizes {}
        foreach {key value} $words {
            switch -- $key {
                -name { set name $value }
                -out { set out $value }
                default { lappend sizes $key $value }
            }
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "$cell: -name '$name' is not a cell name"
        }
        ${cell}::draw $name {*}$sizes
        leaf::save $name $out
        puts "$cell: wrote [file join $out $name.mag]"
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    exit 0
}
