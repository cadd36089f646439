# extract_own.tcl: the project's own extraction of a drawn block, for simulation.
#
# Run from the project's root (the Makefile's build/extracted-own/CELL.spice does):
#   EXT_GDS=build/layout/ra.gds EXT_CELL=ra EXT_OUT=build/extracted-own/ra \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/extract_own.tcl
# It reads the block's GDS, flattened by scripts/flatten_gds.py (Magic builds a device from the layers
# of one cell, and ra's rhigh marks lie in the top cell over its device cells), extracts devices and every
# wiring capacitance (cthresh 0, no resistance) and writes $EXT_OUT/CELL.magic.spice: one device a
# drawn finger. scripts/merge_fingers.py then merges the parallel fingers into one device each.
crashbackups stop
set gds  $::env(EXT_GDS)
set cell $::env(EXT_CELL)
set out  $::env(EXT_OUT)
if {[catch {
    drc off
    gds read $gds
    if {[cellname list exists $cell] eq 0} { error "cell $cell was not read from $gds" }
    load $cell
    select top cell
    expand
    file mkdir $out
    cd $out
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o ${cell}.magic.spice
} problem]} {
    puts "Error: $problem"
    quit -noprompt
}
puts "EXTRACTED $out/${cell}.magic.spice"
quit -noprompt
