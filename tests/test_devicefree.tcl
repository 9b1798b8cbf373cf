# Port match of the guard-ring pieces, which signoff's lvs cannot judge

source layout/devicefree.tcl

# Expect the match to fail with a message
proc devicefree_refuses {schematic extracted expect} {
    if {![catch {devicefree::match $schematic $extracted} message]} {
        error "accepted: $message"
    }
    if {![string match "*$expect*" $message]} {
        error "the error '$message' does not say '$expect'"
    }
}

set folder tests/cases/devicefree
case "devicefree matching netlists" [list devicefree::match $folder/schematic.spice $folder/extracted.spice]
foreach {file expect} {
    with_device.spice "elements that the schematic has not"
    no_port.spice "the layout's {}"
    extra_port.spice "the layout's {VSS a_10_20#}"
    other_name.spice "the layout other"
    no_ends.spice "no complete subcircuit"
    two.spice "more than one subcircuit"
    garbled.spice "a line outside the subcircuit"
    missing.spice "cannot be read"
} {
    case "devicefree refuses $file" [list devicefree_refuses $folder/schematic.spice $folder/$file $expect]
}
case "devicefree refuses a schematic with devices" \
    [list devicefree_refuses $folder/schematic_device.spice $folder/extracted.spice "needs the real LVS"]

# Extract the drawn pieces with signoff and match them
set pieces {
    guard_segment layout/cells/guard_segment.spice
    guard_corner layout/cells/guard_corner.spice
    guard_ring layout/guard_ring.spice
}
case "devicefree extraction of the guard pieces" {
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on PATH"
    }
    file delete -force {*}[lmap {cell schematic} $pieces {file join build extracted $cell.spice}]
    exec signoff extract signoff/sro.toml {*}[dict keys $pieces] 2>@1
}
foreach {cell schematic} $pieces {
    case "devicefree $cell" [list devicefree::match $schematic build/extracted/$cell.spice]
}
