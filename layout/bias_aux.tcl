# bias_aux layout

# Work in build/mag so that saved cells keep plain names
set gds_file [file normalize build/gds/bias_aux.gds]
file mkdir build/gds build/mag
cd build/mag
foreach old [glob -nocomplain bias_aux*.mag] {file delete $old}
drc off
puts "bias_aux: drawing"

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

# Vias with their metal pads, as in the core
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

# Draw a substrate or well tap up to metal1
proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# Kit devices
# Every string unit is the same cell in the same orientation, one 2.85 um width throughout.
device bias_aux_res sky130_fd_pr__res_high_po_2p85 {l 2.11 nx 1 guard 0}
device bias_aux_sw sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 guard 0 viagate 0}
device bias_aux_invp sky130_fd_pr__pfet_01v8 {w 1 l 0.25 nf 1 guard 0 viagate 0}
device bias_aux_invn sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 viagate 0}
device bias_aux_enn sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 0 viagate 0}
device bias_aux_mirror sky130_fd_pr__nfet_01v8 {w 4 l 2 nf 2 guard 0 viagate 0}

load bias_aux

# String plan
# One row of 24 units at 3.33 um: a dummy at each end, RT0, then RT11 to RT73 in order. Node j
# joins units j and j + 1 of the row, at the top for odd j and at the bottom for even j, so the
# current runs up one unit and down the next. Tap k is node 3k + 1, and tap 7 is VB_AUX, the
# free bottom end of RT73.
set res_pitch 3.33
set res_y 7.8
set res_units 24
proc res_x {index} {
    global res_pitch
    expr {$index * $res_pitch}
}
set pad_top [expr {$res_y + 2.05}]
set pad_bottom [expr {$res_y - 2.05}]

# Switch plan
# Each level-0 switch sits under its tap with the drain on the tap's side. A pair's common
# node runs between its two switches and on to the level-1 switch in the gap next to it.
set switch_y 0.0
set node_a_y 1.9
set node_b_y 2.6
set tap_via_y 3.3
set tap_x {}
for {set k 0} {$k < 7} {incr k} {
    lappend tap_x [expr {(3 * $k + 1.5) * $res_pitch}]
}
lappend tap_x [res_x 22]

# Gate tracks below the switches, one per trim line
set gate_track_y {trim0b -2.0 TRIM0 -2.6 trim1b -3.2 TRIM1 -3.8 trim2b -4.4 TRIM2 -5.0}

# Inverters, enable clamp and mirror below the tracks
set invp_y -6.6
set invn_y -8.4
set inverter_x {0 24.0 1 27.0 2 30.0}
set enable_x 33.0
set clamp_x 35.2
set mirror_x 40.0
set mirror_y -8.0

# Substrate ring, with a tap between the string and the switches
# The ring and the tap keep 0.6 um from the poly resistors.
set ring_left -2.435
set ring_right [expr {[res_x 23] + 1.425 + 0.6 + 0.41}]
set ring_bottom -11.21
set ring_top [expr {$res_y + 3.135 + 0.6 + 0.41}]
set mid_tap_y 3.655

# Place the string
puts "bias_aux: placing the string"
for {set index 0} {$index < $res_units} {incr index} {
    place bias_aux_res [res_x $index] $res_y
}

# Join the units in series
# Unit u of the schematic's string (0 for RT0) is row unit u + 1.
for {set node 1} {$node <= 21} {incr node} {
    set left [expr {[res_x $node] - 1.405}]
    set right [expr {[res_x [expr {$node + 1}]] + 1.405}]
    if {$node % 2} {
        rect m1 $left [expr {$res_y + 1.5}] $right [expr {$res_y + 2.6}]
    } else {
        rect m1 $left [expr {$res_y - 2.6}] $right [expr {$res_y - 1.5}]
    }
}

# Tie both dummies to the ring
foreach side {-1 1} {
    set index [expr {$side < 0 ? 0 : $res_units - 1}]
    set inner [expr {[res_x $index] + $side * 1.3}]
    set outer [expr {$side < 0 ? $ring_left + 0.2 : $ring_right - 0.2}]
    foreach y [list [expr {$res_y + 1.5}] [expr {$res_y - 2.6}]] {
        rect m1 [expr {min($inner, $outer)}] $y [expr {max($inner, $outer)}] [expr {$y + 1.1}]
    }
}

# Substrate ring and the middle tap
tap psd psc $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.41}]
tap psd psc $ring_left [expr {$ring_top - 0.41}] $ring_right $ring_top
tap psd psc $ring_left $ring_bottom [expr {$ring_left + 0.41}] $ring_top
tap psd psc [expr {$ring_right - 0.41}] $ring_bottom $ring_right $ring_top
tap psd psc $ring_left $mid_tap_y $ring_right [expr {$mid_tap_y + 0.41}]

# Switch tree
# Each switch gives its centre, its drain side (-1 left, +1 right), the levels of its drain
# and source nets and its gate track.
puts "bias_aux: placing the switch tree"
set switches {}
for {set pair 0} {$pair < 4} {incr pair} {
    set low [lindex $tap_x [expr {2 * $pair}]]
    set high [lindex $tap_x [expr {2 * $pair + 1}]]
    lappend switches S0${pair}L [list [expr {$low + 0.22}] -1 tap a trim0b]
    lappend switches S0${pair}H [list [expr {$high - 0.22}] 1 tap a TRIM0]
}
lappend switches S10L {18.5 -1 a b trim1b} S10H {21.5 1 a b TRIM1}
lappend switches S11L {58.5 -1 a b trim1b} S11H {61.5 1 a b TRIM1}
lappend switches S2L {38.5 -1 b sk trim2b} S2H {41.5 1 b sk TRIM2}
set level_y [dict create tap $tap_via_y a $node_a_y b $node_b_y sk $tap_via_y]

foreach {name spec} $switches {
    lassign $spec x side drain_level source_level gate
    place bias_aux_sw $x $switch_y

    # Run drain and source up to their levels
    foreach contact_side [list $side [expr {-$side}]] level [list $drain_level $source_level] {
        set contact_x [expr {$x + 0.22 * $contact_side}]
        set top [dict get $level_y $level]
        vwire m1 $contact_x [expr {$switch_y + 0.9}] [expr {$top + 0.16}] 0.23
        via1 $contact_x $top
    }

    # Take the gate from its bottom head down to its track
    set head_y [expr {$switch_y - 1.275}]
    mcon $x $head_y
    rect m1 [expr {$x - 0.145}] [expr {$head_y - 0.145}] [expr {$x + 0.145}] [expr {$head_y + 0.115}]
    set track [dict get $gate_track_y $gate]
    vwire m1 $x $track $head_y 0.23
    via1 $x $track
}

# Common nodes of the tree (metal2)
proc node_wire {y x1 x2} {hwire m2 [expr {$x1 - 0.16}] [expr {$x2 + 0.16}] $y 0.3}
for {set pair 0} {$pair < 4} {incr pair} {
    set low [expr {[lindex $tap_x [expr {2 * $pair}]] + 0.44}]
    set high [expr {[lindex $tap_x [expr {2 * $pair + 1}]] - 0.44}]
    set level1 [lindex {18.28 21.72 58.28 61.72} $pair]
    node_wire $node_a_y [expr {min($low, $level1)}] [expr {max($high, $level1)}]
}
node_wire $node_b_y 18.72 38.28
node_wire $node_b_y 41.72 61.28
node_wire $tap_via_y 38.72 41.28

# Drop each tap from the string onto its switch
puts "bias_aux: wiring the taps"
for {set k 0} {$k < 8} {incr k} {
    set x [lindex $tap_x $k]
    set y [expr {$k % 2 ? $pad_bottom : $pad_top}]
    via1 $x $y
    vwire m2 $x $tap_via_y $y 0.3
}

# Trim inverters
# The gates of each pair meet in poly between the rows. The input leaves from the pfet's top
# head on metal1, the output from the pfet's drain on metal3, and both reach their tracks.
puts "bias_aux: inverters, clamp and mirror"
proc inverter {x nfet} {
    global invp_y invn_y
    place bias_aux_invp $x $invp_y
    place $nfet $x $invn_y
    rect poly [expr {$x - 0.165}] [expr {$invn_y + 0.62}] [expr {$x + 0.165}] [expr {$invp_y - 0.93}]
    rect m1 [expr {$x - 0.385}] $invn_y [expr {$x - 0.105}] $invp_y
    via1 [expr {$x + 0.27}] [expr {$invp_y + 0.25}]
    vwire m1 [expr {$x + 0.22}] [expr {$invn_y - 2.6}] $invn_y 0.23

    # Contact the top head
    set head_y [expr {$invp_y + 0.82}]
    mcon $x $head_y
    rect m1 [expr {$x - 0.145}] [expr {$head_y - 0.115}] [expr {$x + 0.145}] [expr {$head_y + 0.145}]
}
dict for {bit x} $inverter_x {
    inverter $x bias_aux_invn
    set input_track [dict get $gate_track_y TRIM$bit]
    set output_track [dict get $gate_track_y trim${bit}b]
    vwire m1 $x [expr {$invp_y + 0.82}] $input_track 0.23
    via1 $x $input_track
    set drain_x [expr {$x - 0.27}]
    set drain_y [expr {$invp_y - 0.3}]
    via1 $drain_x $drain_y
    via2 $drain_x $drain_y
    vwire m3 $drain_x $drain_y $output_track 0.4
    via2 $drain_x $output_track
}

# Gate tracks (metal2)
set gate_reach [dict create]
foreach {name spec} $switches {
    dict lappend gate_reach [lindex $spec 4] [lindex $spec 0]
}
dict for {bit x} $inverter_x {
    dict lappend gate_reach TRIM$bit $x
    dict lappend gate_reach trim${bit}b [expr {$x - 0.27}]
}
dict for {net xs} $gate_reach {
    hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] \
        [dict get $gate_track_y $net] 0.3
}

# Enable inverter and the mirror clamp
inverter $enable_x bias_aux_enn
vwire m1 $enable_x [expr {$invp_y + 0.82}] [expr {$invp_y + 1.4}] 0.23
place bias_aux_invn $clamp_x $invn_y
set head_y [expr {$invn_y + 0.485}]
mcon $clamp_x $head_y
rect m1 [expr {$clamp_x - 0.145}] [expr {$head_y - 0.115}] [expr {$clamp_x + 0.145}] [expr {$head_y + 0.115}]
rect m1 [expr {$enable_x - 0.385}] [expr {$invn_y + 0.45}] [expr {$clamp_x + 0.145}] [expr {$invn_y + 0.65}]
vwire m1 [expr {$clamp_x + 0.22}] [expr {$invn_y - 2.6}] $invn_y 0.23

# Well and supply of the pfets
set well_left [expr {[dict get $inverter_x 0] - 3.0}]
set well_right [expr {$enable_x + 0.6}]
rect nwell $well_left [expr {$invp_y - 0.8}] $well_right [expr {$invp_y + 1.1}]
set well_tap_x [expr {$well_left + 0.5}]
tap nsd nsc [expr {$well_tap_x - 0.205}] [expr {$invp_y - 0.5}] [expr {$well_tap_x + 0.205}] [expr {$invp_y + 0.5}]
via1 $well_tap_x [expr {$invp_y + 0.25}]
hwire m2 [expr {$well_tap_x - 0.16}] [expr {$enable_x + 0.43}] [expr {$invp_y + 0.25}] 0.3

# Mirror: MD on the left finger (a diode), MS on the right, sources shared in the middle
place bias_aux_mirror $mirror_x $mirror_y
set md_x [expr {$mirror_x - 2.29}]
set ms_x [expr {$mirror_x + 2.29}]
set mirror_head [expr {$mirror_y + 2.275}]
rect poly [expr {$mirror_x - 2.145}] [expr {$mirror_head + 0.085}] [expr {$mirror_x + 2.145}] [expr {$mirror_head + 0.265}]
mcon [expr {$mirror_x - 1.3}] $mirror_head
rect m1 [expr {$md_x - 0.115}] [expr {$mirror_y + 1.9}] [expr {$mirror_x - 1.07}] [expr {$mirror_head + 0.115}]
vwire m1 $mirror_x [expr {$ring_bottom + 0.2}] $mirror_y 0.23

# Join IOFF from the clamp to MD
via1 [expr {$clamp_x - 0.22}] $invn_y
via1 $md_x $invn_y
hwire m2 [expr {$clamp_x - 0.38}] [expr {$md_x + 0.16}] $invn_y 0.3

# Take the sink node from the tree down to MS
set sink_x 41.0
set sink_y [expr {$mirror_y + 1.0}]
via2 $sink_x $tap_via_y
vwire m3 $sink_x [expr {$sink_y - 0.2}] $tap_via_y 0.4
hwire m3 [expr {$sink_x - 0.2}] $ms_x $sink_y 0.4
via2 $ms_x $sink_y
via1 $ms_x $sink_y

# Ports, in the schematic's order
pin EN m1 $enable_x [expr {$invp_y + 1.3}] 1
pin VDD m1 $well_tap_x $invp_y 2
pin VSS m1 [expr {$ring_left + 0.9}] [expr {$ring_bottom + 0.205}] 3
pin IREP m2 [lindex $tap_x 0] [expr {$pad_top - 1.0}] 4
pin VREP m1 [res_x 1] $pad_bottom 5
pin IOFF m2 [expr {($clamp_x + $md_x) / 2.0}] $invn_y 6
pin VB_AUX m2 [lindex $tap_x 7] [expr {$pad_bottom - 1.0}] 7
pin TRIM2 m2 [expr {[dict get $inverter_x 2] + 0.5}] [dict get $gate_track_y TRIM2] 8
pin TRIM1 m2 [expr {[dict get $inverter_x 1] + 0.5}] [dict get $gate_track_y TRIM1] 9
pin TRIM0 m2 [expr {[dict get $inverter_x 0] + 0.5}] [dict get $gate_track_y TRIM0] 10

# Write
save bias_aux
gds write $gds_file
puts "bias_aux: wrote $gds_file"
quit -noprompt
