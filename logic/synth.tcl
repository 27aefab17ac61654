# wake_seq synthesis to kit cells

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

# Keep out power-domain, probe and physical cells
set dont_use {*lpflow* *probe* *diode* *tap* *fill* *decap* *conb*}

# Elaborate with the kit clock gate
read_liberty -lib $lib
read_slang -D WAKE_SEQ_KIT_ICG [file join $here wake_seq.sv] --top wake_seq
hierarchy -check -top wake_seq

# Map to the kit's flops and gates
synth -top wake_seq
set du {}
foreach p $dont_use { lappend du -dont_use $p }
dfflibmap -liberty $lib {*}$du
abc -liberty $lib {*}$du
opt_clean

# Take the synchroniser's constant 1 from a tie cell, not from a supply net
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
yosys rename -enumerate
yosys rename wake_seq wake_seq_cells
check -assert

# Write statistics and the gate-level Verilog
tee -q -o [file join $out wake_seq_stat.txt] stat -liberty $lib
write_verilog -noattr [file join $out wake_seq_cells.v]

# Add supply ports after the logic ports
add -inout VPWR 1 wake_seq_cells
add -inout VGND 1 wake_seq_cells

# Declare each kit cell in its SPICE pin order
# write_spice orders a cell's nodes as its module's ports, and the Liberty
# views have neither the kit SPICE order nor the four supply pins, so the
# cells are declared again from the kit SPICE file.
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

# Tie the supply pins of every cell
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

# Check that only kit cells remain
select -assert-none wake_seq_cells/t:\$*

# Write the subcircuit
# write_spice writes the top module as a bare netlist, so the top mark is
# removed to get .subckt wake_seq_cells.
setattr -mod -unset top wake_seq_cells
write_spice -big_endian [file join $out wake_seq_cells.spice]
