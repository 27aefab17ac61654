# synth.tcl -- Yosys synthesis of wake_seq to sky130_fd_sc_hd, and the
# transistor-level view of the result.
#
# Run:  yosys -c logic/synth.tcl      (any working directory; needs PDK_ROOT)
# In:   logic/wake_seq.sv
# Out:  build/logic/wake_seq_cells.v      gate-level Verilog (kit cells)
#       build/logic/wake_seq_cells.spice  .subckt wake_seq_cells
#                                         clk en pok ready VPWR VGND
#       build/logic/wake_seq_stat.txt     cell count and area
#
# Why Tcl and not a plain .ys script: write_spice orders each cell's nodes
# by the port order of the cell's (blackbox) module, and the kit SPICE
# subcircuits have their own pin order with the four supply pins. So the
# script reads that order from the kit SPICE file, and ties every cell's
# VPWR/VPB to VPWR and VGND/VNB to VGND, which needs a loop over the cells.

yosys -import

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set out   [file join $root build logic]
file mkdir $out

if {![info exists ::env(PDK_ROOT)]} {
    error "synth.tcl: PDK_ROOT is not set"
}
set sc     $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set lib    $sc/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cspice $sc/spice/sky130_fd_sc_hd.spice
foreach f [list $lib $cspice] {
    if {![file readable $f]} { error "synth.tcl: cannot read $f" }
}

# Cells kept out of the mapping: low-power/isolation cells (extra supply
# pins, not for plain logic) and probe/diode/tap/fill cells.
set dont_use {*lpflow* *probe* *diode* *tap* *fill* *decap* *conb*}

# -- Elaborate. Kit cells are known as blackboxes, so the RTL can
#    instantiate the kit ICG (WAKE_SEQ_KIT_ICG) instead of a loose latch.
read_liberty -lib $lib
read_slang -D WAKE_SEQ_KIT_ICG [file join $here wake_seq.sv] --top wake_seq
hierarchy -check -top wake_seq

# -- Generic synthesis, then the kit's flops (dfrtp: async active-low reset
#    = run) and gates.
synth -top wake_seq
set du {}
foreach p $dont_use { lappend du -dont_use $p }
dfflibmap -liberty $lib {*}$du
abc -liberty $lib {*}$du
opt_clean
# The synchroniser's constant 1 comes from a tie cell, not a supply net.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
yosys rename -enumerate
yosys rename wake_seq wake_seq_cells
check -assert
tee -q -o [file join $out wake_seq_stat.txt] stat -liberty $lib
write_verilog -noattr [file join $out wake_seq_cells.v]

# -- Supply ports on the top module (after the logic ports).
add -inout VPWR 1 wake_seq_cells
add -inout VGND 1 wake_seq_cells

# -- Blackbox modules with the kit SPICE pin order, replacing the liberty
#    ones (liberty pins carry no supply pins and a different order).
set fh [open $cspice r]
set stub [open [file join $out kit_cells_spice_order.v] w]
set line ""
set subckts 0
proc flush_subckt {stub line} {
    set pins [lrange $line 2 end]
    puts $stub "(* blackbox *) module [lindex $line 1] ([join $pins {, }]);"
    foreach p $pins { puts $stub "  inout $p;" }
    puts $stub "endmodule"
}
while {[gets $fh l] >= 0} {
    if {[string match "+*" $l] && $line ne ""} {
        append line " " [string range $l 1 end]
        continue
    }
    if {$line ne ""} { flush_subckt $stub $line; incr subckts; set line "" }
    if {[string match -nocase ".subckt *" $l]} { set line $l }
}
if {$line ne ""} { flush_subckt $stub $line; incr subckts }
close $fh
close $stub
if {$subckts < 100} { error "synth.tcl: only $subckts subcircuits in $cspice" }
read_verilog -lib -overwrite [file join $out kit_cells_spice_order.v]

# -- Tie the supply pins of every cell.
set cells [tee -q -s result.string select -list wake_seq_cells/t:sky130_fd_sc_hd__*]
set ncell 0
foreach c [split [string trim $cells] "\n"] {
    set c [string range $c [expr {[string first / $c] + 1}] end]
    connect -port $c VPWR VPWR wake_seq_cells
    connect -port $c VPB  VPWR wake_seq_cells
    connect -port $c VGND VGND wake_seq_cells
    connect -port $c VNB  VGND wake_seq_cells
    incr ncell
}
if {$ncell < 10} { error "synth.tcl: only $ncell cells found to tie" }
puts "synth.tcl: tied supply pins of $ncell cells"

# Every cell must be a kit cell; nothing left as generic logic.
select -assert-none wake_seq_cells/t:\$*
# write_spice writes the module marked top as a bare netlist; unmark it so
# that it comes out as .subckt wake_seq_cells.
setattr -mod -unset top wake_seq_cells
write_spice -big_endian [file join $out wake_seq_cells.spice]
