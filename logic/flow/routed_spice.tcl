# wake_seq routed netlist to SPICE

yosys -import

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set netlist [file join $root build flow wake_seq_routed.v]
set out [file join $root build logic]
file mkdir $out

if {![info exists ::env(PDK_ROOT)]} {
    error "routed_spice.tcl: PDK_ROOT is not set"
}
set cspice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
foreach f [list $cspice $netlist] {
    if {![file readable $f]} { error "routed_spice.tcl: cannot read $f" }
}

# Read the kit's subcircuits: pin order and device count
set pins [dict create]
set devices [dict create]
set fh [open $cspice r]
set cell ""
set line ""
while {[gets $fh text] >= 0} {
    set words [regexp -all -inline {\S+} $text]
    if {[string match "+*" $text] && $line ne ""} {
        lappend line {*}[lrange $words 1 end]
        continue
    }
    if {$line ne ""} {
        dict set pins [lindex $line 1] [lrange $line 2 end]
        set line ""
    }
    set word [string tolower [lindex $words 0]]
    if {$word eq ".subckt"} {
        set line $words
        set cell [lindex $words 1]
        dict set devices $cell 0
    } elseif {$word eq ".ends"} {
        set cell ""
    } elseif {$cell ne "" && [regexp {^[xmrcd]} $word]} {
        dict incr devices $cell
    }
}
close $fh
if {[dict size $pins] < 100} { error "routed_spice.tcl: only [dict size $pins] subcircuits in $cspice" }

# Declare each kit cell as a blackbox in its SPICE pin order
set stub [file join $out kit_cells_routed_order.v]
set fh [open $stub w]
dict for {name list} $pins {
    puts $fh "(* blackbox *) module $name ([join $list {, }]);"
    foreach pin $list { puts $fh "  inout $pin;" }
    puts $fh "endmodule"
}
close $fh
read_verilog -lib $stub

# Read the routed netlist
read_verilog $netlist
hierarchy -check -top wake_seq
yosys rename wake_seq wake_seq_routed

# Drop the cells with no devices (fill and tap cells)
set kept 0
set dropped 0
foreach name [dict keys $pins] {
    set found [tee -q -s result.string select -list wake_seq_routed/t:$name]
    set count [llength [split [string trim $found] "\n"]]
    if {[string trim $found] eq ""} continue
    if {[dict get $devices $name] == 0} {
        delete wake_seq_routed/t:$name
        incr dropped $count
    } else {
        incr kept $count
    }
}
puts "routed_spice.tcl: $kept cells kept, $dropped cells without devices dropped"
if {$kept < 20} { error "routed_spice.tcl: only $kept cells kept" }
select -assert-none wake_seq_routed/t:\$*

# Tie the supply pins of every cell
add -inout VPWR 1 wake_seq_routed
add -inout VGND 1 wake_seq_routed
foreach name [split [string trim [tee -q -s result.string select -list wake_seq_routed/c:*]] "\n"] {
    set name [string range $name [expr {[string first / $name] + 1}] end]
    connect -port $name VPWR VPWR wake_seq_routed
    connect -port $name VPB  VPWR wake_seq_routed
    connect -port $name VGND VGND wake_seq_routed
    connect -port $name VNB  VGND wake_seq_routed
}

# Write the subcircuit
setattr -mod -unset top wake_seq_routed
set spice [file join $out wake_seq_routed.spice]
write_spice -big_endian $spice

# Check the port order
set fh [open $spice r]
set header ""
while {[gets $fh text] >= 0} {
    if {[string match -nocase ".subckt *" $text]} { set header [lrange $text 1 end]; break }
}
close $fh
if {$header ne {wake_seq_routed clk en pok ready VPWR VGND}} {
    error "routed_spice.tcl: unexpected subcircuit line: $header"
}
puts "routed_spice.tcl: wrote $spice"
