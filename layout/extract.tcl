set cell $::env(CELL)
crashbackups stop
drc off
cd build/layout

if {[catch {
    gds read $cell.gds
    if {[cellname list exists $cell] eq 0} { error "$cell is not in $cell.gds" }
    load $cell
    select top cell
    expand

    # Extract the flattened cell, because the hierarchical extraction books
    # every coupling across a cell boundary to the substrate.
    flatten ${cell}_flat
    load ${cell}_flat
    cellname delete $cell
    cellname rename ${cell}_flat $cell
    select top cell

    extract do local
    extract no resistance
    extract do capacitance
    extract do aliases
    extract all

    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $cell.magic.spice
} problem]} {
    puts stderr "extract: $problem"
    exit 1
}
quit -noprompt
