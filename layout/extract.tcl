# lna_core C-only extraction

# Work in build/extract, where Magic writes its .ext files
set gds_file [file normalize build/gds/lna_core.gds]
set netlist_file [file normalize build/extract/lna_core_flat.spice]
file mkdir build/extract
cd build/extract
file delete -force lna_core_flat.ext $netlist_file
crashbackups stop
drc off

# Read the core and flatten it
# The cell is flattened first, as signoff does, so that the capacitors match its own extraction.
puts "extract: reading $gds_file"
gds read $gds_file
load lna_core
flatten lna_core_flat
load lna_core_flat
select top cell

# Extract capacitance only, every capacitor kept
puts "extract: extracting lna_core_flat"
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
