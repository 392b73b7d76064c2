# Merged hierarchical extraction of a drawn cell
# Run from the project's root by `make extracted`: build/layout/CELL.gds to build/pex/CELL.magic.spice.

set cell [lindex $argv end]
set gds [file normalize build/layout/$cell.gds]
if {![file exists $gds]} {
    puts stderr "pex: no layout at $gds"
    exit 1
}
# Each cell in its own folder: the drawn cells share names of generated devices, and two
# extractions side by side (make -j) would overwrite each other's .ext files
file mkdir build/pex/$cell
cd build/pex/$cell

# Read the GDS with the instances' names
gds readonly false
gds read $gds
load $cell
select top cell

# Extract capacitance to substrate and between nets, no resistance
extract do capacitance
extract do coupling
extract no resistance
extract all

# Write each cell as a subcircuit, with parallel devices merged
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice merge conservative
ext2spice hierarchy on
ext2spice subcircuit top on
ext2spice -o ../$cell.magic.spice
quit -noprompt
