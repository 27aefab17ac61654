# C-only extraction of a drawn cell

# Take the cell from EXTRACT_CELL, lna_core by default
set cell [expr {[info exists ::env(EXTRACT_CELL)] ? $::env(EXTRACT_CELL) : "lna_core"}]

# Work in build/extract, where Magic writes its .ext files
set gds_file [file normalize build/gds/$cell.gds]
set netlist_file [file normalize build/extract/${cell}_flat.spice]
file mkdir build/extract
cd build/extract
file delete -force ${cell}_flat.ext $netlist_file
crashbackups stop
drc off

# Read the cell and flatten it
# The cell is flattened first, as signoff does, so that the capacitors match its own extraction.
puts "extract: reading $gds_file"
gds read $gds_file
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

# Extract capacitance only, every capacitor kept
puts "extract: extracting ${cell}_flat"
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o $netlist_file
puts "extract: wrote $netlist_file"
quit -noprompt
