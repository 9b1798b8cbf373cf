# GDS writer of a drawn cell

set script [file normalize [info script]]
set start [lsearch -exact [lmap word $::argv {file normalize $word}] $script]
set words [lrange $::argv [expr {$start + 1}] end]
if {$start < 0 || [llength $words] != 3} {
    puts stderr "usage: magic -dnull -noconsole -rcfile MAGICRC layout/gds.tcl CELL IN OUT"
    exit 1
}
lassign $words cell in out

# Magic makes an empty cell of any name it cannot read, so look for the file first
if {![file readable [file join $in $cell.mag]]} {
    puts stderr "gds: the cell $cell cannot be read from [file join $in $cell.mag]"
    exit 1
}
if {[catch {
    path search $in
    load $cell -quiet

    # refuse a sub-cell without its file too, which Magic would write empty
    set cells [list $cell]
    for {set index 0} {$index < [llength $cells]} {incr index} {
        lappend cells {*}[cellname list children [lindex $cells $index]]
    }
    foreach name [lsort -unique $cells] {
        if {![file readable [file join $in $name.mag]]} {
            error "its sub-cell $name cannot be read from [file join $in $name.mag]"
        }
    }
    file mkdir [file dirname $out]
    gds write $out
} message]} {
    puts stderr "gds: $cell cannot be written into $out: $message"
    exit 1
}
puts "gds: wrote $out"
exit 0
