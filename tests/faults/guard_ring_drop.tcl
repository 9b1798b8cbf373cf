# Guard-ring side dropped
#
# Deliberate test bug for signoff's fault guard_ring_drop: it deletes the bottom side segment
# (sro_core_quad_ring_x at the lowest y) from the drawn build/mag/sro_core_quad.mag, which opens the ring.

set path build/mag/sro_core_quad.mag
set side sro_core_quad_ring_x

# Read the drawn quad
if {[catch {open $path} channel]} {
    puts stderr "guard_ring_drop: $path cannot be read: $channel"
    exit 1
}
set lines [split [read $channel] \n]
close $channel

# Find the use blocks of the side cell, from the use line to the box line, with their lowest y
set blocks {}
set start -1
set index 0
foreach line $lines {
    if {[regexp "^use $side\\s" $line]} {
        set start $index
        set transform {0 1 0}
    } elseif {$start >= 0 && [regexp {^transform\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b c d e f]} {
        set transform [list $d $e $f]
    } elseif {$start >= 0 && [regexp {^box\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> x1 y1 x2 y2]} {
        lassign $transform d e f
        set low [expr {$f + min($d * $x1, $d * $x2) + min($e * $y1, $e * $y2)}]
        lappend blocks [list $low $start $index]
        set start -1
    }
    incr index
}
if {![llength $blocks]} {
    puts stderr "guard_ring_drop: $path holds no use of $side, so there is no side segment to drop"
    exit 1
}

# Drop the lowest block and write the quad back
lassign [lindex [lsort -integer -index 0 $blocks] 0] low first last
set channel [open $path w]
puts -nonewline $channel [join [lreplace $lines $first $last] \n]
close $channel
puts "guard_ring_drop: dropped the $side use at y $low from $path"
