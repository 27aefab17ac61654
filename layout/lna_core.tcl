# lna_core layout

# Work in build/mag so that saved cells keep plain names
set gds_file [file normalize build/gds/lna_core.gds]
file mkdir build/gds build/mag
cd build/mag
foreach old [glob -nocomplain lna_core*.mag] {file delete $old}
drc off
puts "lna_core: drawing"

# Geometry helpers, in um
proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc box_at {layer x y width height} {
    set half_width [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vias with their metal pads
# Each pad reaches 0.085 um past the cut on two opposite sides, metal1 and metal3 along y,
# metal2 along x, so that a via can sit at the end of any wire.
proc via1 {x y} {
    box_at m1 $x $y 0.26 0.32
    box_at m2 $x $y 0.32 0.26
    box_at via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    box_at m2 $x $y 0.38 0.3
    box_at m3 $x $y 0.4 0.4
    box_at via2 $x $y 0.28 0.28
}

proc mcon {x y} {box_at mcon $x $y 0.17 0.17}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc pin {name layer x y index} {
    box_at $layer $x $y 0.2 0.2
    label $name c $layer
    port make $index
}

# Draw one kit device into its own cell
proc device {cell kind params} {
    load $cell
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    save $cell
}

# Kit devices
# L = 0.15 um puts the poly heads of a multi-finger device on alternate ends. The unit and the
# cascode take metal1 over only the lower half of their outer contacts (viadrn) and the upper
# half of the others (viasrc), so that the drain and source stripes do not face each other and
# each track crosses only its own net's stripes; li carries the other half.
device lna_core_unit sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 2 guard 0 viagate 0 viadrn +50 viasrc -50}
device lna_core_dummy sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 2 guard 0 viagate 0}
device lna_core_mir sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 guard 0 viagate 0}
device lna_core_cas sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 48 guard 0 viagate 0 viadrn +50 viasrc -50}
device lna_core_sw sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 viagate 0}
device lna_core_invn sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 0 viagate 0}
device lna_core_invp sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 1 viagate 0}

load lna_core

# Array plan
# Dummies (D) close every row and fill the free centre slots, Mmir (I) sits at the centre of
# row 2. Each half row holds seven Maux (A) units and one Mrep (R). The outer rows and the
# inner rows place Mrep at two depths, so it spreads through Maux in both directions, and rows
# 0 and 3 (1 and 2) match to keep the centroid in the middle.
set pitch_x 1.6
set pitch_y 4.4
set outer_half {D A A R A A A A A M M M}
set inner_half {D A A A A A R A A M M M}
set rows {}
for {set row 0} {$row < 4} {incr row} {
    set left [expr {$row == 0 || $row == 3 ? $outer_half : $inner_half}]
    set centre [expr {$row == 2 ? "I" : "D"}]
    lappend rows [concat $left [list $centre] [lreverse $left]]
}
set columns [llength [lindex $rows 0]]
set centre_x [expr {($columns - 1) / 2 * $pitch_x}]
set array_right [expr {($columns - 1) * $pitch_x}]

# Nets of each unit kind
set gate_net {M G A GA R VREP D SA}
set drain_net {M X A X R VREP D SA}
set source_net {M S A SA R SA D SA}

# Track heights above a row centre
# Drain and source tracks (metal2) cross the fingers, gate tracks run above the poly heads.
# X crosses the upper half of the fingers, the source tracks the lower half.
set track_y {X 0.65 SA -0.2 S -0.7 G 1.75 GA 2.3 VREP 2.85}

# Strap columns (metal3)
set strap_x [dict create \
    GA [expr {$centre_x - 3.2}] G [expr {$centre_x - 1.2}] VB_MAIN [expr {$centre_x - 0.2}] \
    S [expr {$centre_x + 1.2}] SA [expr {$centre_x + 2.2}] VREP [expr {$centre_x + 3.2}] \
    X [list [expr {$centre_x - 10.4}] [expr {$centre_x + 10.4}]]]

# Other blocks, bottom to top
set ring_left -2.01
set ring_right [expr {$array_right + 2.01}]
set ring_bottom -2.61
set mid_tap [expr {3 * $pitch_y + 3.4}]
set cas_y [expr {$mid_tap + 2.6}]
set switch_y [expr {$cas_y + 4.4}]
set ring_top [expr {$switch_y + 2.81}]

# Track reach of each row and net
set reach [dict create]
proc reach_add {row net x} {
    global reach
    set key $row,$net
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] low high
        dict set reach $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $key [list $x $x]
    }
}

# Place units and wire each to its tracks
puts "lna_core: placing the array"
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$row * $pitch_y}]
    for {set col 0} {$col < $columns} {incr col} {
        set kind [lindex $rows $row $col]
        set x [expr {$col * $pitch_x}]

        if {$kind eq "I"} {
            # Tie Mmir's left contact to its top gate head as a diode
            place lna_core_mir $x $y
            mcon $x [expr {$y + 1.275}]
            rect m1 [expr {$x - 0.145}] [expr {$y + 1.16}] [expr {$x + 0.145}] [expr {$y + 1.42}]
            rect m1 [expr {$x - 0.335}] [expr {$y + 1.0}] [expr {$x - 0.105}] [expr {$y + 1.42}]
            via1 [expr {$x - 0.2}] [expr {$y + 1.29}]
            via2 [expr {$x - 0.2}] [expr {$y + 1.29}]
            via1 [expr {$x + 0.22}] [expr {$y + [dict get $track_y SA]}]
            reach_add $row SA $x
            continue
        }

        set gate [dict get $gate_net $kind]
        set drain [dict get $drain_net $kind]
        set source [dict get $source_net $kind]
        place [expr {$kind eq "D" ? "lna_core_dummy" : "lna_core_unit"}] $x $y

        # Join both fingers at the top poly head
        rect poly [expr {$x - 0.405}] [expr {$y + 1.11}] [expr {$x + 0.405}] [expr {$y + 1.44}]
        mcon [expr {$x + 0.24}] [expr {$y + 1.275}]
        rect m1 [expr {$x + 0.095}] [expr {$y + 1.16}] [expr {$x + 0.385}] [expr {$y + 1.42}]

        # Drop the outer sources onto their track
        foreach offset {-0.48 0.48} {
            via1 [expr {$x + $offset}] [expr {$y + [dict get $track_y $source]}]
            reach_add $row $source [expr {$x + $offset}]
        }

        # Tie a replica's drain to its gate, drop every other drain onto its track
        if {$kind eq "R"} {
            rect m1 [expr {$x - 0.115}] [expr {$y + 0.9}] [expr {$x + 0.115}] [expr {$y + 1.42}]
        } else {
            via1 $x [expr {$y + [dict get $track_y $drain]}]
            reach_add $row $drain $x
        }

        # Tie a dummy's gate to its source
        if {$kind eq "D"} {
            rect m1 [expr {$x + 0.365}] [expr {$y + 1.0}] [expr {$x + 0.595}] [expr {$y + 1.42}]
            continue
        }

        # Run the gate up to its track
        set top [expr {$y + [dict get $track_y $gate]}]
        vwire m1 [expr {$x + 0.24}] [expr {$y + 1.16}] $top 0.23
        via1 [expr {$x + 0.24}] $top
        reach_add $row $gate [expr {$x + 0.24}]
    }
}

# Substrate ring and the tap between the array and the cascode
proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
tap $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.41}]
tap $ring_left [expr {$ring_top - 0.41}] $ring_right $ring_top
tap $ring_left $ring_bottom [expr {$ring_left + 0.41}] $ring_top
tap [expr {$ring_right - 0.41}] $ring_bottom $ring_right $ring_top
tap $ring_left $mid_tap $ring_right [expr {$mid_tap + 0.41}]

# Row tracks (metal2)
puts "lna_core: wiring the array"
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$row * $pitch_y}]
    foreach net {X SA S G GA VREP} {
        lassign [dict get $reach $row,$net] low high
        foreach strap [dict get $strap_x $net] {
            set low [expr {min($low, $strap)}]
            set high [expr {max($high, $strap)}]
        }
        hwire m2 [expr {$low - 0.3}] [expr {$high + 0.3}] [expr {$y + [dict get $track_y $net]}] 0.3
    }
}

# Straps between rows (metal3), down past the ring to the ports
set port_y [expr {$ring_bottom - 0.6}]
foreach net {G S SA GA VREP} {
    set x [dict get $strap_x $net]
    set top [expr {3 * $pitch_y + [dict get $track_y $net]}]
    vwire m3 $x $port_y $top 0.4
    for {set row 0} {$row < 4} {incr row} {
        via2 $x [expr {$row * $pitch_y + [dict get $track_y $net]}]
    }
}

# Cascode: 48 fingers at 0.48 um, X on the even contacts (the outer ones), RFOUT on the odd
puts "lna_core: cascode and switches"
place lna_core_cas $centre_x $cas_y
set fingers 48
set first [expr {$centre_x - $fingers * 0.24}]
set last [expr {$first + $fingers * 0.48}]
set cas_x_y [expr {$cas_y - 0.6}]
set cas_out_y [expr {$cas_y + 0.6}]
for {set k 0} {$k <= $fingers} {incr k} {
    via1 [expr {$first + $k * 0.48}] [expr {$k % 2 ? $cas_out_y : $cas_x_y}]
}
hwire m2 [expr {$first - 0.2}] [expr {$last + 0.2}] $cas_out_y 0.3
hwire m2 [expr {$first - 0.2}] [expr {$last + 0.2}] $cas_x_y 0.3

# Cascode gate: poly, li and metal1 bars over the top heads (odd fingers)
set head_low [expr {$first + 0.72}]
set head_high [expr {$last - 0.24}]
rect poly [expr {$first + 0.075}] [expr {$cas_y + 1.11}] [expr {$head_high + 0.165}] [expr {$cas_y + 1.44}]
rect li [expr {$head_low - 0.165}] [expr {$cas_y + 1.19}] [expr {$head_high + 0.165}] [expr {$cas_y + 1.36}]
rect m1 [expr {$head_low - 0.145}] [expr {$cas_y + 1.16}] [expr {$head_high + 0.145}] [expr {$cas_y + 1.42}]
for {set k 1} {$k < $fingers} {incr k 2} {
    mcon [expr {$first + 0.24 + $k * 0.48}] [expr {$cas_y + 1.275}]
}

# Main drain straps up to the cascode source track
foreach x [dict get $strap_x X] {
    vwire m3 $x [dict get $track_y X] $cas_x_y 0.4
    for {set row 0} {$row < 4} {incr row} {
        via2 $x [expr {$row * $pitch_y + [dict get $track_y X]}]
    }
    via2 $x $cas_x_y
}

# Power-down switches and the enable inverter
set invp_x [expr {$centre_x - 6.2}]
set invn_x [expr {$centre_x - 4.0}]
set swc_x [expr {$centre_x - 2.2}]
set swm_x [expr {$centre_x + 0.02}]
set swa_x [expr {$centre_x + 2.2}]
set en_y [expr {$switch_y - 2.4}]
set enb_y [expr {$switch_y - 1.9}]
set stub_y [expr {$switch_y + 1.9}]
place lna_core_invp $invp_x $switch_y
place lna_core_invn $invn_x $switch_y
place lna_core_sw $swc_x $switch_y
place lna_core_sw $swm_x $switch_y
place lna_core_sw $swa_x $switch_y

# Run the gates from their bottom heads down to EN and ENB
foreach {x head track} [list \
        $invp_x 0.82 $en_y $invn_x 0.525 $en_y \
        $swc_x 0.775 $enb_y $swm_x 0.775 $enb_y $swa_x 0.775 $enb_y] {
    set head_y [expr {$switch_y - $head}]
    mcon $x $head_y
    rect m1 [expr {$x - 0.145}] [expr {$head_y - 0.145}] [expr {$x + 0.145}] [expr {$head_y + 0.115}]
    vwire m1 $x $track $head_y 0.23
    via1 $x $track
}
hwire m2 [expr {$invp_x - 2.0}] [expr {$invn_x + 0.3}] $en_y 0.3
hwire m2 [expr {$invn_x - 0.5}] [expr {$swa_x + 0.3}] $enb_y 0.3

# Run the drains (left contacts) up to their stubs
foreach x [list $invp_x $invn_x $swc_x $swm_x $swa_x] {
    set drain_x [expr {$x - 0.22}]
    vwire m1 $drain_x $switch_y $stub_y 0.23
    via1 $drain_x $stub_y
}
hwire m2 [expr {$invp_x - 0.22}] [expr {$invn_x - 0.22}] $stub_y 0.3
hwire m2 [expr {$swa_x - 0.22}] [expr {$swa_x + 1.0}] $stub_y 0.3

# Take ENB from the inverter down to the switch gates
set x [expr {$invn_x - 0.22}]
vwire m3 $x $enb_y $stub_y 0.4
via2 $x $stub_y
via2 $x $enb_y

# Take CASG from its switch down to the cascode gate bar
set x [expr {$swc_x - 0.22}]
vwire m3 $x [expr {$cas_y + 1.31}] $stub_y 0.4
via2 $x $stub_y
via1 $x [expr {$cas_y + 1.31}]
via2 $x [expr {$cas_y + 1.31}]

# Take VB_MAIN from Mmir up to its switch
set x [dict get $strap_x VB_MAIN]
vwire m3 $x [expr {2 * $pitch_y + 1.29}] $stub_y 0.4
via2 $x $stub_y

# Tie the inverter's source to VDD and its n-well ring, the other sources to the VSS ring
set x [expr {$invp_x + 0.22}]
vwire m1 $x $switch_y [expr {$switch_y + 1.7}] 0.23
mcon $x [expr {$switch_y + 1.33}]
foreach x [list $invn_x $swc_x $swm_x $swa_x] {
    vwire m1 [expr {$x + 0.22}] $switch_y [expr {$ring_top - 0.2}] 0.23
}

# Ports, in the schematic's order
pin G m3 [dict get $strap_x G] [expr {$port_y + 0.2}] 1
pin GA m3 [dict get $strap_x GA] [expr {$port_y + 0.2}] 2
pin S m3 [dict get $strap_x S] [expr {$port_y + 0.2}] 3
pin RFOUT m2 [expr {$last + 0.05}] $cas_out_y 4
pin CASG m1 [expr {$head_high - 0.4}] [expr {$cas_y + 1.29}] 5
pin VB_MAIN m3 [dict get $strap_x VB_MAIN] [expr {$mid_tap + 1.0}] 6
pin VREP m3 [dict get $strap_x VREP] [expr {$port_y + 0.2}] 7
pin VB_AUX m2 [expr {$swa_x + 0.8}] $stub_y 8
pin EN m2 [expr {$invp_x - 1.8}] $en_y 9
pin VDD m1 [expr {$invp_x + 0.22}] [expr {$switch_y + 1.6}] 10
pin VSS m1 [expr {$ring_left + 0.9}] [expr {$ring_bottom + 0.205}] 11
pin SA m3 [dict get $strap_x SA] [expr {$port_y + 0.2}] 12

# Write
save lna_core
gds write $gds_file
puts "lna_core: wrote $gds_file"
quit -noprompt
