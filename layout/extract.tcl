# Parasitic netlists of the stage and of the opamp alone, flat, with their
# coupling capacitances, from the layout as saved in build/mag.
file mkdir build/extract
addpath build/mag
foreach cell {ag2_opamp ag2_stage} {
    load $cell
    select top cell
    extract path build/extract
    extract all
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -p build/extract -o build/extract/$cell.magic.spice $cell
}
exit 0
