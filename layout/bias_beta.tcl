# bias_beta layout

# Work in build/mag so that saved cells keep plain names
set gds_file [file normalize build/gds/bias_beta.gds]
file mkdir build/gds build/mag
cd build/mag
foreach old [glob -nocomplain bias_beta*.mag] {file delete $old}
drc off
puts "bias_beta: drawing"

# Geometry helpers, in um
proc um {value} {format %.3fum $value}

proc on_grid {value} {expr {round($value / 0.005) * 0.005}}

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
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Vias with their metal pads
# Metal1 pads run along y and metal2 pads along x, so that a stub (metal1, vertical) meets a
# track (metal2, horizontal). Pads of metal3 and metal4 are 0.5 um squares, which meet the
# minimum area of a lone pad in a via stack.
proc via1 {x y} {
    box_at m1 $x $y 0.26 0.32
    box_at m2 $x $y 0.32 0.26
    box_at via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    box_at m2 $x $y 0.38 0.3
    box_at m3 $x $y 0.5 0.5
    box_at via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    box_at m3 $x $y 0.5 0.5
    box_at m4 $x $y 0.5 0.5
    box_at via3 $x $y 0.32 0.32
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# Read a saved cell's rectangles, in um, by layer
proc mag_rects {cell} {
    set handle [open $cell.mag]
    set layer ""
    set rects [dict create]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    return $rects
}

proc bounds {rect_list} {
    set x1 1e9
    set y1 1e9
    set x2 -1e9
    set y2 -1e9
    foreach r $rect_list {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

# Kit devices
# Every transistor is drawn without a guard ring and without metal on its gate heads, so that
# stubs of metal1 can run from its contacts across the heads to the channels above and below.
set cell_geometry [dict create]

proc mos_cell {kind w l nf} {
    global cell_geometry
    set short [string map {sky130_fd_pr__ "" _01v8 "" _lvt lvt} $kind]
    set cell [string map {. p} "bias_beta_${short}_${w}_${l}_$nf"]
    if {[dict exists $cell_geometry $cell]} {
        return $cell
    }
    load $cell
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] \
        [list w $w l $l nf $nf guard 0 viagate 0 topc 1 botc 0]]
    save $cell

    # Read back the contacts, fingers, heads and outline
    set rects [mag_rects $cell]
    set stripes {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $rects $layer]} {
            foreach r [dict get $rects $layer] {
                lassign $r x1 y1 x2 y2
                lappend stripes [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
            }
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    set diff {}
    foreach layer {ndiff pdiff ndiffc pdiffc} {
        if {[dict exists $rects $layer]} {
            lappend diff {*}[dict get $rects $layer]
        }
    }
    lassign [bounds $diff] dx1 dy1 dx2 dy2
    set gates {}
    foreach layer {nmos pmos nmoslvt pmoslvt} {
        if {[dict exists $rects $layer]} {
            lappend gates {*}[dict get $rects $layer]
        }
    }
    set heads {}
    foreach r [dict get $rects polycont] {
        if {[lindex $r 1] > $dy2} {
            lappend heads $r
        }
    }
    lassign [bounds $heads] hx1 hy1 hx2 hy2

    # Start the bar no higher than the shortest finger end above the diffusion
    set bar_low [expr {$hy1 - 0.08}]
    foreach gate $gates {
        lassign $gate fx1 fy1 fx2 fy2
        set finger_top $dy2
        foreach r [dict get $rects poly] {
            lassign $r px1 py1 px2 py2
            if {$px1 < $fx2 && $px2 > $fx1 && $py1 >= $dy2 - 1e-6} {
                set finger_top [expr {max($finger_top, $py2)}]
            }
        }
        set bar_low [expr {min($bar_low, $finger_top)}]
    }
    set all {}
    dict for {layer list} $rects {
        if {$layer ni {checkpaint nwell}} {
            lappend all {*}$list
        }
    }
    lassign [bounds $all] ax1 ay1 ax2 ay2
    lassign [bounds $gates] gx1 gy1 gx2 gy2
    if {[llength $stripes] != $nf + 1} {
        error "$cell: [llength $stripes] contacts for $nf fingers"
    }
    set head_list [lmap r [lsort -real -index 0 $heads] {
        list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
    }]
    dict set cell_geometry $cell [dict create kind mos stripes $stripes heads $head_list \
        diff [list $dx1 $dy1 $dx2 $dy2] gate_x [list $gx1 $gx2] \
        bar [list $bar_low [expr {$hy2 + 0.08}]] \
        outline [list $ax1 $ay1 $ax2 [expr {max($ay2, $hy2 + 0.08)}]]]
    return $cell
}

proc res_cell {w l} {
    global cell_geometry
    set width_name [string map {. p} [format %.2f $w]]
    set kind sky130_fd_pr__res_high_po_$width_name
    set cell [string map {. p} "bias_beta_res_${w}_$l"]
    if {[dict exists $cell_geometry $cell]} {
        return $cell
    }
    load $cell
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] [list w $w l $l guard 0]]
    save $cell

    # Read back the two heads and the outline
    set rects [mag_rects $cell]
    set heads [lsort -real -index 1 [dict get $rects xpolycontact]]
    set all {}
    dict for {layer list} $rects {
        if {$layer ne "checkpaint"} {
            lappend all {*}$list
        }
    }
    dict set cell_geometry $cell [dict create kind res \
        bottom_head [lindex $heads 0] top_head [lindex $heads end] outline [bounds $all]]
    return $cell
}

# Rows
# A stack is a column of rows with a channel of metal2 tracks below, between and above them.
# Items are placed at their own x and at y relative to their row's base line, which is the
# top of the transistors' diffusion; the rows' heights follow once the channels are packed.
set rows [dict create]
set stacks [dict create]

proc row_new {stack name} {
    global rows stacks
    dict lappend stacks $stack $name
    dict set rows $name [dict create stack $stack cells {} shapes {} stubs {} pins {} \
        low 1e9 high -1e9 left 1e9 right -1e9]
}

proc row_extend {name x1 y1 x2 y2} {
    global rows
    dict with rows $name {
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
        set left [expr {min($left, $x1)}]
        set right [expr {max($right, $x2)}]
    }
}

proc row_cell {name cell x y} {
    global rows cell_geometry
    dict with rows $name {lappend cells [list $cell $x $y]}
    lassign [dict get $cell_geometry $cell outline] x1 y1 x2 y2
    row_extend $name [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

proc row_shape {name layer x1 y1 x2 y2} {
    global rows
    dict with rows $name {lappend shapes [list $layer $x1 $y1 $x2 $y2]}
    row_extend $name $x1 $y1 $x2 $y2
}

proc row_stub {name x y dir net} {
    global rows
    dict with rows $name {lappend stubs [list $x $y $dir $net]}
}

# Alternate two nets over a device's contacts, left to right
proc alternate {count first second} {
    set nets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend nets [expr {$k % 2 ? $second : $first}]
    }
    return $nets
}

# Place a transistor with its diffusion's top on the row's base line
# Each contact gets a stub up or down: dirs holds one direction for every contact, or the
# direction of the first net's contacts followed by that of the second's.
proc mos {row cell x nets dirs} {
    global cell_geometry
    set geometry [dict get $cell_geometry $cell]
    set y [expr {-[lindex [dict get $geometry diff] 3]}]
    row_cell $row $cell $x $y
    set stripes [dict get $geometry stripes]
    if {[llength $dirs] != [llength $stripes]} {
        set dirs [alternate [llength $stripes] {*}$dirs]
    }
    foreach stripe $stripes net $nets dir $dirs {
        lassign $stripe sx sy1 sy2
        row_stub $row [expr {$x + $sx}] [expr {$y + ($sy1 + $sy2) / 2.0}] $dir $net
    }
    return [list $cell $x $y]
}

# Join the gates of placed transistors with a poly bar over their top heads
# The gate contact sits on the bar 0.6 um past the outer contact on one side, clear of the
# diffusion, and its stub runs up or down beside the device. On long fingers it may instead
# sit on one finger's own head ({above UNIT FINGER}), with its stub up between the contacts.
proc gate_bar {row units net side dir} {
    global cell_geometry
    set x1 1e9
    set x2 -1e9
    set edge_left 1e9
    set edge_right -1e9
    set bar_y1 1e9
    set bar_y2 -1e9
    foreach unit $units {
        lassign $unit cell x y
        set geometry [dict get $cell_geometry $cell]
        lassign [dict get $geometry gate_x] gx1 gx2
        lassign [dict get $geometry bar] by1 by2
        set stripes [dict get $geometry stripes]
        set x1 [expr {min($x1, $x + $gx1)}]
        set x2 [expr {max($x2, $x + $gx2)}]
        set edge_left [expr {min($edge_left, $x + [lindex $stripes 0 0])}]
        set edge_right [expr {max($edge_right, $x + [lindex $stripes end 0])}]
        set bar_y1 [expr {min($bar_y1, $y + $by1)}]
        set bar_y2 [expr {max($bar_y2, $y + $by2)}]
    }
    if {[lindex $side 0] eq "above"} {
        lassign $side - unit finger
        lassign $unit cell x y
        set geometry [dict get $cell_geometry $cell]
        lassign [lindex [dict get $geometry heads] $finger] hx hy
        set pin_x [expr {$x + $hx}]
        set pin_y [on_grid [expr {$y + $hy}]]
        foreach stripe [dict get $geometry stripes] {
            if {abs($x + [lindex $stripe 0] - $pin_x) < 0.385} {
                error "$row: the gate contact of $net is too near a contact for a stub"
            }
        }
        row_shape $row poly $x1 $bar_y1 $x2 $bar_y2
    } else {
        set pin_y [on_grid [expr {($bar_y1 + $bar_y2) / 2.0}]]
        set pin_x [expr {$side eq "left" ? $edge_left - 0.6 : $edge_right + 0.6}]
        row_shape $row poly [expr {min($x1, $pin_x - 0.175)}] $bar_y1 [expr {max($x2, $pin_x + 0.175)}] $bar_y2
        row_shape $row pc [expr {$pin_x - 0.085}] [expr {$pin_y - 0.085}] [expr {$pin_x + 0.085}] [expr {$pin_y + 0.085}]
        row_shape $row li [expr {$pin_x - 0.175}] [expr {$pin_y - 0.085}] [expr {$pin_x + 0.175}] [expr {$pin_y + 0.085}]
    }
    row_shape $row mcon [expr {$pin_x - 0.085}] [expr {$pin_y - 0.085}] [expr {$pin_x + 0.085}] [expr {$pin_y + 0.085}]
    row_shape $row m1 [expr {$pin_x - 0.115}] [expr {$pin_y - 0.145}] [expr {$pin_x + 0.115}] [expr {$pin_y + 0.145}]
    row_stub $row $pin_x $pin_y $dir $net
}

# Place a transistor past the row's last item, with its own gate bar if gate is given
proc row_start {row x} {
    global rows
    dict set rows $row right $x
}

proc put {row cell nets dirs {gate {}} {gap 0.5}} {
    global rows cell_geometry
    lassign [dict get $cell_geometry $cell outline] x1
    set x [expr {[dict get $rows $row right] + $gap - $x1}]
    if {[lindex $gate 1] eq "left"} {
        set x [expr {$x + 0.8}]
    }
    set unit [mos $row $cell $x $nets $dirs]
    if {$gate ne ""} {
        lassign $gate net side dir
        if {$side eq "above"} {
            set side [list above $unit 0]
        }
        gate_bar $row [list $unit] $net $side $dir
    }
    return $unit
}

# Lay the row's tap under its devices
proc row_tap {row kind net} {
    global rows
    set row_record [dict get $rows $row]
    tap $row $kind [expr {[dict get $row_record left] - 0.8}] [expr {[dict get $row_record right] + 0.8}] \
        [expr {[dict get $row_record low] - 0.6}] $net
}

# Place a poly resistor with its top head's top on the row's base line
proc res {row cell x top_net bottom_net} {
    global cell_geometry
    set geometry [dict get $cell_geometry $cell]
    lassign [dict get $geometry top_head] hx1 hy1 hx2 hy2
    set y [expr {-$hy2}]
    row_cell $row $cell $x $y
    row_stub $row $x [expr {$y + ($hy1 + $hy2) / 2.0}] up $top_net
    lassign [dict get $geometry bottom_head] hx1 hy1 hx2 hy2
    row_stub $row $x [expr {$y + ($hy1 + $hy2) / 2.0}] down $bottom_net
}

# Lay a substrate or well tap along a row
# The tap carries local interconnect only, so the stubs cross it; each end takes metal1 and a
# short metal2 track for the router.
proc tap {row kind x1 x2 y net} {
    global rows
    set diff [expr {$kind eq "psub" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "psub" ? "psc" : "nsc"}]
    row_shape $row $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    row_shape $row $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    row_shape $row li $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    foreach {end outer} [list [expr {$x1 + 0.3}] [expr {$x1 - 1.2}] [expr {$x2 - 0.3}] [expr {$x2 + 1.2}]] {
        row_shape $row mcon [expr {$end - 0.085}] [expr {$y - 0.085}] [expr {$end + 0.085}] [expr {$y + 0.085}]
        row_shape $row m1 [expr {$end - 0.145}] [expr {$y - 0.16}] [expr {$end + 0.145}] [expr {$y + 0.16}]
        row_shape $row via1 [expr {$end - 0.13}] [expr {$y - 0.13}] [expr {$end + 0.13}] [expr {$y + 0.13}]
        row_shape $row m2 [expr {min($end, $outer) - 0.16}] [expr {$y - 0.15}] [expr {max($end, $outer) + 0.16}] [expr {$y + 0.15}]
        dict with rows $row {lappend pins [list $net [expr {min($end, $outer) - 0.16}] [expr {max($end, $outer) + 0.16}] $y]}
    }
}

# Channels
# Each channel holds the up stubs of the row below and the down stubs of the row above. A net
# gets one metal2 track a channel, wide enough for one router column at least; nets seen from
# both sides sit between those seen from one, and tracks of one group share rows left to right.
set grid_pitch 0.9
set track_pitch 0.6
set track_margin 0.45

proc grid_column_in {x1 x2} {
    global grid_pitch
    set column [expr {int(ceil(($x1 + 0.2) / $grid_pitch - 1e-9))}]
    expr {$column * $grid_pitch <= $x2 - 0.2 + 1e-9}
}

proc pack_group {intervals} {
    set rows_end {}
    set placed {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net x1 x2
        set slot 0
        while {$slot < [llength $rows_end] && [lindex $rows_end $slot] + 0.35 > $x1} {
            incr slot
        }
        if {$slot == [llength $rows_end]} {
            lappend rows_end $x2
        } else {
            lset rows_end $slot $x2
        }
        lappend placed [list $net $x1 $x2 $slot]
    }
    list $placed [llength $rows_end]
}

# Span of a net's track over its stubs, reaching the nearest router column if none fits
proc track_span {net stubs} {
    global grid_pitch
    set xs [lmap stub $stubs {expr {[lindex $stub 3] eq $net ? [lindex $stub 0] : [continue]}}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    if {![grid_column_in $x1 $x2]} {
        set column [expr {round(($x1 + $x2) / 2.0 / $grid_pitch) * $grid_pitch}]
        set x1 [expr {min($x1, $column - 0.25)}]
        set x2 [expr {max($x2, $column + 0.25)}]
    }
    list $net $x1 $x2
}

proc channel_pack {lower_stubs upper_stubs} {
    set lower_nets [lsort -unique [lmap stub $lower_stubs {lindex $stub 3}]]
    set upper_nets [lsort -unique [lmap stub $upper_stubs {lindex $stub 3}]]
    set groups [dict create lower {} both {} upper {}]
    foreach net [lsort -unique [concat $lower_nets $upper_nets]] {
        set group [expr {$net in $lower_nets ? ($net in $upper_nets ? "both" : "lower") : "upper"}]
        dict lappend groups $group [track_span $net [concat $lower_stubs $upper_stubs]]
    }

    # Order the nets seen from both sides
    # Where a stub from below and one from above meet, the lower one's track must lie below.
    set both [dict get $groups both]
    set below [dict create]
    foreach item $both {
        dict set below [lindex $item 0] {}
    }
    foreach lower $lower_stubs {
        foreach upper $upper_stubs {
            set a [lindex $lower 3]
            set b [lindex $upper 3]
            if {$a ne $b && [dict exists $below $a] && [dict exists $below $b] && \
                    abs([lindex $lower 0] - [lindex $upper 0]) < 0.41} {
                dict lappend below $b $a
            }
        }
    }
    set ordered {}
    while {[dict size $below] > 0} {
        set ready [lsort [dict keys [dict filter $below script {net others} {
            expr {[llength [lmap other $others {expr {[dict exists $below $other] ? $other : [continue]}}]] == 0}
        }]]]

        # Give nets that cross each other a track on each side, for the router to join
        if {[llength $ready] == 0} {
            foreach net [dict keys $below] {
                dict lappend groups lower [track_span $net $lower_stubs]
                dict lappend groups upper [track_span $net $upper_stubs]
            }
            break
        }
        foreach net $ready {
            lappend ordered [lsearch -inline -index 0 $both $net]
            dict unset below $net
        }
    }
    dict set groups both $ordered

    # Number the tracks from the bottom; the two-sided nets take one track each, in order
    set tracks {}
    set base 0
    foreach group {lower both upper} {
        if {$group eq "both"} {
            foreach item $ordered {
                lassign $item net x1 x2
                lappend tracks [list $net $x1 $x2 $base both]
                incr base
            }
            continue
        }
        lassign [pack_group [dict get $groups $group]] placed count
        foreach track $placed {
            lassign $track net x1 x2 slot
            lappend tracks [list $net $x1 $x2 [expr {$base + $slot}] $group]
        }
        incr base $count
    }
    list $tracks $base
}

# Stack the rows and channels, bottom to top, from each stack's base
proc stack_rows {stack base} {
    global rows stacks track_pitch track_margin channels
    set names [dict get $stacks $stack]
    set y $base
    for {set k 0} {$k <= [llength $names]} {incr k} {
        set lower_stubs {}
        set upper_stubs {}
        if {$k > 0} {
            foreach stub [dict get $rows [lindex $names $k-1] stubs] {
                if {[lindex $stub 2] eq "up"} {lappend lower_stubs $stub}
            }
        }
        if {$k < [llength $names]} {
            foreach stub [dict get $rows [lindex $names $k] stubs] {
                if {[lindex $stub 2] eq "down"} {lappend upper_stubs $stub}
            }
        }
        lassign [channel_pack $lower_stubs $upper_stubs] tracks count
        set height [expr {$count > 0 ? 2 * $track_margin + ($count - 1) * $track_pitch : 1.0}]
        lappend channels [dict create stack $stack index $k bottom $y tracks $tracks \
            lower [expr {$k > 0 ? [lindex $names $k-1] : ""}] \
            upper [expr {$k < [llength $names] ? [lindex $names $k] : ""}]]
        set y [expr {$y + $height}]
        if {$k < [llength $names]} {
            set name [lindex $names $k]
            set origin [expr {$y - [dict get $rows $name low]}]
            dict set rows $name origin $origin
            set y [expr {$origin + [dict get $rows $name high]}]
        }
    }
    return $y
}

# Draw the rows and channels; every track becomes a router pin
proc draw_stacks {} {
    global rows channels track_pitch track_margin router_pins
    dict for {name row} $rows {
        set origin [dict get $row origin]
        foreach item [dict get $row cells] {
            lassign $item cell x y
            place $cell $x [expr {$origin + $y}]
        }
        foreach item [dict get $row shapes] {
            lassign $item layer x1 y1 x2 y2
            rect $layer $x1 [expr {$origin + $y1}] $x2 [expr {$origin + $y2}]
        }
        foreach pin [dict get $row pins] {
            lassign $pin net x1 x2 y
            lappend router_pins [list $net track $x1 $x2 [expr {$origin + $y}]]
        }
    }
    foreach channel $channels {
        set bottom [dict get $channel bottom]
        set track_y [dict create]
        foreach track [dict get $channel tracks] {
            lassign $track net x1 x2 slot group
            set y [expr {$bottom + $track_margin + $slot * $track_pitch}]
            hwire m2 $x1 $x2 $y 0.3
            lappend router_pins [list $net track $x1 $x2 $y]
            if {$group ne "upper"} {dict set track_y up,$net $y}
            if {$group ne "lower"} {dict set track_y down,$net $y}
        }
        set lower [dict get $channel lower]
        set upper [dict get $channel upper]
        set stubs {}
        if {$lower ne ""} {
            foreach stub [dict get $rows $lower stubs] {
                if {[lindex $stub 2] eq "up"} {lappend stubs [list {*}$stub [dict get $rows $lower origin]]}
            }
        }
        if {$upper ne ""} {
            foreach stub [dict get $rows $upper stubs] {
                if {[lindex $stub 2] eq "down"} {lappend stubs [list {*}$stub [dict get $rows $upper origin]]}
            }
        }
        # Stubs of one net that land side by side share one via, joined by a metal1 bridge
        set landed {}
        foreach stub [lsort -real -index 0 $stubs] {
            lassign $stub x y dir net origin
            set y [expr {$origin + $y}]
            set target [dict get $track_y $dir,$net]
            vwire m1 $x $y $target 0.23
            set near [lsearch -inline -exact -index 1 \
                [lmap item $landed {expr {abs([lindex $item 0] - $x) < 0.41 && [lindex $item 2] == $target ? $item : [continue]}}] $net]
            if {$near ne ""} {
                hwire m1 [lindex $near 0] $x $target 0.32
            } else {
                via1 $x $target
                lappend landed [list $x $net $target]
            }
        }
        check_stubs $stubs $track_y
    }
}

# Stop on two stubs of different nets that overlap in a channel
proc check_stubs {stubs track_y} {
    set spans {}
    foreach stub $stubs {
        lassign $stub x y dir net origin
        set y [expr {$origin + $y}]
        set target [dict get $track_y $dir,$net]
        lappend spans [list $x [expr {min($y, $target) - 0.16}] [expr {max($y, $target) + 0.16}] $net]
    }
    set count [llength $spans]
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $spans $a] xa ya1 ya2 neta
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $spans $b] xb yb1 yb2 netb
            if {$neta ne $netb && abs($xa - $xb) < 0.41 && $ya1 < $yb2 + 0.14 && $yb1 < $ya2 + 0.14} {
                error "stubs of $neta and $netb meet at x = $xa, $xb"
            }
        }
    }
}

# Router
# Nets are joined on a grid of 0.9 um: metal3 runs along columns, metal4 along rows, and via3
# turns between them. A track is entered from a column over it through via2, and holds both
# grid nodes next to it, so that no other net's pad comes within reach. Each pin has one entry
# held for it before any net is routed.
set router_pins {}

proc node {layer i j} {
    global grid_columns grid_rows
    expr {($layer * $grid_rows + $j) * $grid_columns + $i}
}

proc node_split {id} {
    global grid_columns grid_rows
    set i [expr {$id % $grid_columns}]
    set rest [expr {$id / $grid_columns}]
    list [expr {$rest / $grid_rows}] $i [expr {$rest % $grid_rows}]
}

# Entries of a pin: {column node_low node_high y} for a track, {layer column row} for a port
proc pin_entries {pin} {
    global grid_pitch grid_columns grid_rows
    lassign $pin net kind
    if {$kind eq "node"} {
        lassign $pin net kind layer i j
        return [list [list fixed [node $layer $i $j] {}]]
    }
    lassign $pin net kind x1 x2 y
    set low [expr {int(floor($y / $grid_pitch + 1e-6))}]
    set high [expr {int(ceil($y / $grid_pitch - 1e-6))}]
    set entries {}
    for {set i [expr {int(ceil(($x1 + 0.2) / $grid_pitch - 1e-9))}]} \
            {$i * $grid_pitch <= $x2 - 0.2 + 1e-9} {incr i} {
        if {$i < 0 || $i >= $grid_columns || $low < 0 || $high >= $grid_rows} {
            continue
        }
        lappend entries [list via [lsort -unique [list [node 0 $i $low] [node 0 $i $high]]] \
            [list [expr {$i * $grid_pitch}] $y]]
    }
    return $entries
}

proc entry_nodes {entry} {
    lassign $entry type nodes
    return $nodes
}

proc entry_free {entry net} {
    global occupied
    foreach id [entry_nodes $entry] {
        if {[info exists occupied($id)] && $occupied($id) ne $net} {
            return 0
        }
    }
    return 1
}

proc occupy {ids net} {
    global occupied
    foreach id $ids {
        set occupied($id) $net
    }
}

# Draw an entry: via2 onto the track and metal3 up or down to the grid node used
proc draw_entry {entry id} {
    global grid_pitch drawn_entries
    lassign $entry type nodes place
    if {$type ne "via" || [info exists drawn_entries($place)]} {
        return
    }
    set drawn_entries($place) 1
    lassign $place x y
    set span {}
    foreach node $nodes {
        lappend span [expr {[lindex [node_split $node] 2] * $grid_pitch}]
    }
    via2 $x $y
    vwire m3 $x [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span] 0.5
}

proc draw_path {path} {
    global grid_pitch
    set run_start [lindex $path 0]
    set previous $run_start
    foreach id [concat [lrange $path 1 end] {{}}] {
        lassign [node_split $previous] layer i j
        if {$id ne ""} {
            lassign [node_split $id] next_layer next_i next_j
        }
        if {$id eq "" || $next_layer != $layer} {
            lassign [node_split $run_start] start_layer start_i start_j
            if {$layer == 0 && $start_j != $j} {
                vwire m3 [expr {$i * $grid_pitch}] [expr {$start_j * $grid_pitch}] [expr {$j * $grid_pitch}] 0.3
            } elseif {$layer == 1 && $start_i != $i} {
                hwire m4 [expr {$start_i * $grid_pitch}] [expr {$i * $grid_pitch}] [expr {$j * $grid_pitch}] 0.3
            }
            if {$id ne ""} {
                via3 [expr {$i * $grid_pitch}] [expr {$j * $grid_pitch}]
            }
            set run_start $id
        }
        set previous $id
    }
}

# Cheapest path from any source to any target, within a window of the grid
proc search {net sources targets window} {
    global occupied claimed grid_columns grid_rows
    lassign $window imin jmin imax jmax
    array set cost {}
    array set back {}
    array set bucket {}
    foreach id $sources {
        set cost($id) 0
        lappend bucket(0) $id
    }
    set level 0
    set top 0
    while {$level <= $top} {
        if {![info exists bucket($level)]} {
            incr level
            continue
        }
        set queue $bucket($level)
        unset bucket($level)
        foreach id $queue {
            if {$cost($id) != $level} {
                continue
            }
            if {[dict exists $targets $id]} {
                set path [list $id]
                while {[info exists back($id)]} {
                    set id $back($id)
                    lappend path $id
                }
                return [lreverse $path]
            }
            lassign [node_split $id] layer i j
            if {$layer == 0} {
                set moves [list [list 0 $i [expr {$j - 1}] 2] [list 0 $i [expr {$j + 1}] 2] [list 1 $i $j 5]]
            } else {
                set moves [list [list 1 [expr {$i - 1}] $j 2] [list 1 [expr {$i + 1}] $j 2] [list 0 $i $j 5]]
            }
            foreach move $moves {
                lassign $move next_layer next_i next_j step
                if {$next_i < $imin || $next_i > $imax || $next_j < $jmin || $next_j > $jmax} {
                    continue
                }
                set next [expr {($next_layer * $grid_rows + $next_j) * $grid_columns + $next_i}]
                if {[info exists occupied($next)] && $occupied($next) ne $net} {
                    continue
                }
                if {[info exists claimed($next)] && $claimed($next) ne $net} {
                    incr step 3
                }
                set total [expr {$level + $step}]
                if {![info exists cost($next)] || $total < $cost($next)} {
                    set cost($next) $total
                    set back($next) $id
                    lappend bucket($total) $next
                    set top [expr {max($top, $total)}]
                }
            }
        }
        incr level
    }
    return {}
}

proc route_net {net pins} {
    global occupied grid_columns grid_rows
    set connected [list [lindex $pins 0]]
    set waiting [lrange $pins 1 end]
    set tree {}
    while {[llength $waiting] > 0} {
        # Sources: the net so far and every free entry of its joined pins
        set sources [dict create]
        foreach id $tree {
            dict set sources $id {}
        }
        foreach pin $connected {
            foreach entry [pin_entries $pin] {
                if {[entry_free $entry $net]} {
                    foreach id [entry_nodes $entry] {
                        if {![dict exists $sources $id]} {dict set sources $id $entry}
                    }
                }
            }
        }
        set targets [dict create]
        foreach pin $waiting {
            foreach entry [pin_entries $pin] {
                if {[entry_free $entry $net]} {
                    foreach id [entry_nodes $entry] {
                        dict set targets $id [list $pin $entry]
                    }
                }
            }
        }
        if {[dict size $sources] == 0 || [dict size $targets] == 0} {
            error "router: $net has a pin with no free entry"
        }

        # Search a window around the pins first, then the whole grid
        set imin $grid_columns
        set jmin $grid_rows
        set imax 0
        set jmax 0
        foreach id [concat [dict keys $sources] [dict keys $targets]] {
            lassign [node_split $id] layer i j
            set imin [expr {min($imin, $i)}]
            set imax [expr {max($imax, $i)}]
            set jmin [expr {min($jmin, $j)}]
            set jmax [expr {max($jmax, $j)}]
        }
        set path [search $net [dict keys $sources] $targets \
            [list [expr {max(0, $imin - 6)}] [expr {max(0, $jmin - 6)}] \
                 [expr {min($grid_columns - 1, $imax + 6)}] [expr {min($grid_rows - 1, $jmax + 6)}]]]
        if {$path eq ""} {
            set path [search $net [dict keys $sources] $targets \
                [list 0 0 [expr {$grid_columns - 1}] [expr {$grid_rows - 1}]]]
        }
        if {$path eq ""} {
            error "router: no path for $net to [lmap item [dict values $targets] {lindex $item 0 2}]"
        }

        # Commit the path and the entries at its ends
        set first [lindex $path 0]
        set last [lindex $path end]
        set source_entry [dict get $sources $first]
        if {$source_entry ne ""} {
            occupy [entry_nodes $source_entry] $net
            draw_entry $source_entry $first
        }
        lassign [dict get $targets $last] pin target_entry
        occupy [entry_nodes $target_entry] $net
        draw_entry $target_entry $last
        occupy $path $net
        draw_path $path
        lappend tree {*}$path
        lappend connected $pin
        set waiting [lsearch -all -inline -not -exact $waiting $pin]
    }
}

# Hold one entry for each pin, fewest entries first and the middle one where it is free
proc hold_entries {} {
    global router_pins claimed
    foreach pin $router_pins {
        foreach entry [pin_entries $pin] {
            foreach id [entry_nodes $entry] {
                if {![info exists claimed($id)]} {set claimed($id) [lindex $pin 0]}
            }
        }
    }
    foreach item [lsort -integer -index 1 [lmap pin $router_pins {list $pin [llength [pin_entries $pin]]}]] {
        lassign $item pin count
        set net [lindex $pin 0]
        set entries [pin_entries $pin]
        set middle [expr {$count / 2}]
        set held 0
        for {set k 0} {$k < $count} {incr k} {
            set entry [lindex $entries [expr {$middle + ($k % 2 ? -($k + 1) / 2 : $k / 2)}]]
            if {$entry ne "" && [entry_free $entry $net]} {
                occupy [entry_nodes $entry] $net
                set held 1
                break
            }
        }
        if {!$held} {
            error "router: no free entry for a pin of $net at [lrange $pin 2 end]"
        }
    }
}

# Route the signal nets from the smallest outline up, then the listed ones (the supplies)
proc route_all {last} {
    global router_pins
    hold_entries
    set by_net [dict create]
    foreach pin $router_pins {
        dict lappend by_net [lindex $pin 0] $pin
    }
    set signals {}
    dict for {net pins} $by_net {
        if {$net in $last} {
            continue
        }
        set xs {}
        set ys {}
        foreach pin $pins {
            if {[lindex $pin 1] eq "track"} {
                lappend xs [lindex $pin 2] [lindex $pin 3]
                lappend ys [lindex $pin 4]
            }
        }
        set size 0
        if {[llength $xs] > 0} {
            set size [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] + \
                [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
        }
        lappend signals [list $net $size]
    }
    foreach net [concat [lmap item [lsort -real -index 1 $signals] {lindex $item 0}] $last] {
        if {![dict exists $by_net $net]} {
            error "router: no pins of $net"
        }
        set pins [dict get $by_net $net]
        if {[llength $pins] > 1} {
            route_net $net $pins
        }
    }
    puts "bias_beta: routed [dict size $by_net] nets"
}

# Floorplan
# The main stack holds the transistors: the core array and the n-channel rows at the bottom,
# then the p-channel mirror array, cascodes, threshold branch and logic in one n-well. The
# resistor strings of the core and the comparator stand to the right of the n-channel rows,
# and the long resistors above them, beside the p-channel rows.
set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set main_left 3.0
puts "bias_beta: placing the transistors"

# Core array: M1 (I) with M2 (A) and M3 (B)
# Each row is mirror-symmetric and the two rows swap A and B, so that the three centroids
# meet at the array's centre. M1's two fingers (one device, nf = 2) are drawn apart, one at
# each row's centre.
set core_unit [mos_cell $nfet 10 1 2]
set core_finger [mos_cell $nfet 10 1 1]
set core_nets [dict create \
    A [list $core_unit {vr vgp vr} {down up down}] \
    B [list $core_unit {vr3 x vr3} {down up down}] \
    I [list $core_finger {VSS vgn} {down up}] \
    D [list $core_finger {VSS VSS} {down down}]]
foreach {row pattern} {core_a {D B A B A I A B A B D} core_b {D A B A B I B A B A D}} {
    row_new main $row
    row_start $row $main_left
    set units {}
    set count [llength $pattern]
    for {set k 0} {$k < $count} {incr k} {
        set kind [lindex $pattern $k]
        lassign [dict get $core_nets $kind] cell nets dirs
        if {$kind eq "D"} {
            put $row $cell $nets $dirs [list VSS [expr {$k == 0 ? "left" : "right"}] down] 0.4
        } else {
            set unit [put $row $cell $nets $dirs {} 0.4]
            lappend units $unit
            if {$kind eq "I"} {set centre $unit}
        }
    }
    gate_bar $row $units vgn [list above $centre 0] up
    row_tap $row psub VSS
}

# NB and NC in ABBA order, the copies of M1 and the sense branch's input
set mirror_unit [mos_cell $nfet 10 2 2]
set mirror_dummy [mos_cell $nfet 10 2 1]
set copy_unit [mos_cell $nfet 10 1 2]
set copy_half [mos_cell $nfet 10 1 1]
row_new main nmir
row_start nmir $main_left
put nmir $mirror_dummy {VSS VSS} {down down} {VSS left down} 0.4
set units {}
foreach nets {{VSS nbs VSS} {VSS nc VSS} {VSS nc VSS} {VSS nbs VSS}} {
    lappend units [put nmir $mirror_unit $nets {down up down} {} 0.4]
}
gate_bar nmir $units nb [list above [lindex $units 1] 1] up
put nmir $mirror_dummy {VSS VSS} {down down} {VSS right down} 0.4
set units {}
lappend units [put nmir $copy_unit {VSS vcp VSS} {down up down} {} 1.6]
lappend units [put nmir $copy_unit {VSS su VSS} {down up down} {} 0.4]
lappend units [put nmir $copy_half {sdr VSS} {up down} {} 0.4]
gate_bar nmir $units vgn [list above [lindex $units 1] 0] up
row_tap nmir psub VSS

# lvt cascodes of NB and NC, the supply detector's references
set cascode_lvt [mos_cell $nfet_lvt 10 0.5 8]
set reference [mos_cell $nfet 5 8 1]
set reference_extra [mos_cell $nfet 0.8 8 1]
row_new main nlvt
row_start nlvt $main_left
set units {}
lappend units [put nlvt $cascode_lvt [alternate 9 nbs nb] {down up} {} 0.4]
lappend units [put nlvt $cascode_lvt [alternate 9 nc pg] {down up} {} 0.8]
gate_bar nlvt $units nb left up
set units {}
lappend units [put nlvt $reference {y VSS} {up down} {} 1.5]
lappend units [put nlvt $reference_extra {yh VSS} {up down} {} 0.6]
gate_bar nlvt $units vgn right up
row_tap nlvt psub VSS

# Enable, start-up and supply-detector logic
# Each row lists a device's drain, gate and source nets; drains and gates go up, sources down.
proc logic_row {row kind devices} {
    foreach device $devices {
        lassign $device w l drain gate source
        set cell [mos_cell $kind $w $l 1]
        put $row $cell [list $drain $source] {up down} [list $gate right up] 0.5
    }
}

row_new main nlogic
row_start nlogic $main_left
logic_row nlogic $nfet {
    {0.5 0.15 enb EN VSS} {1 0.15 vgn enb VSS} {0.42 0.15 su enb VSS} {0.42 0.15 sdr enb VSS}
    {0.42 0.15 nb enb VSS} {0.42 0.15 x enb VSS} {0.42 0.15 y enb VSS} {1 0.5 VDD su vgn}
    {1 0.5 vcp su VSS} {0.42 4 vgp su VSS} {0.42 0.15 x su VSS} {0.42 0.15 y su VSS}
    {0.42 0.15 POK su VSS} {0.42 0.15 xb x VSS} {0.42 0.15 POK xb VSS} {0.42 0.15 yb y VSS}
    {0.42 0.15 POK yb VSS} {0.42 0.15 y pokb yh} {0.42 0.15 pokb POK VSS} {0.42 0.15 rd8 EN VSS}
    {1.26 0.15 CASG CASG cm}
}
row_tap nlogic psub VSS

# Mirror array: P1 (1), P2 (2), PMAIN (M), PREP (R), POFS (O), PCAS (C), PK (K)
# The top and bottom rows are one pattern turned through 180 degrees, so their devices'
# centroids meet at the middle; the middle row holds each odd count's rest, placed so that
# every device's positions sum to zero about the centre column.
set mirror_cells [dict create \
    1 [list [mos_cell $pfet 2 0.35 1] s1 p1] 2 [list [mos_cell $pfet 2 0.35 1] s2 p2] \
    M [list [mos_cell $pfet 2 0.35 1] sm pm] R [list [mos_cell $pfet 2 0.35 1] sr pr] \
    O [list [mos_cell $pfet 2 0.35 1] so po] C [list [mos_cell $pfet 2 0.35 1] sc CASG] \
    K [list [mos_cell $pfet 2.3 0.35 1] sk pk] D [list [mos_cell $pfet 2 0.35 1] VDD VDD]]
set mirror_outer {R C R R M R R R R C R M C R M R R M R R C R R C R C R R R M R}
set mirror_rows [list \
    mir_a [concat {D D} [lreverse $mirror_outer] {D D}] \
    mir_b {D R K C 2 O 1 R 1 R O K R O 2 R R 2 C 1 K R 2 K O 1 R 1 2 K C R R O D} \
    mir_c [concat {D D} $mirror_outer {D D}]]
set mirror_pitch 1.3

# Check the centroids
set sums [dict create]
foreach {row pattern} $mirror_rows {
    set count [llength $pattern]
    for {set k 0} {$k < $count} {incr k} {
        dict incr sums [lindex $pattern $k] [expr {$k - ($count - 1) / 2}]
    }
}
dict for {kind sum} $sums {
    if {$sum != 0 && $kind ne "D"} {
        error "mirror array: $kind is $sum columns off centre"
    }
}
puts "bias_beta: mirror array centroids checked"

foreach {row pattern} $mirror_rows {
    row_new main $row
    set count [llength $pattern]
    set centre_x [expr {$main_left + 3.0 + ($count - 1) / 2.0 * $mirror_pitch}]
    set units {}
    set dummies [dict create left {} right {}]
    for {set k 0} {$k < $count} {incr k} {
        set kind [lindex $pattern $k]
        lassign [dict get $mirror_cells $kind] cell source drain
        set offset [expr {$k - ($count - 1) / 2}]
        set x [expr {$centre_x + $offset * $mirror_pitch}]

        # Move the dummies out by 0.4 um to clear the gate contact of the array
        if {$kind eq "D"} {
            set side [expr {$offset < 0 ? "left" : "right"}]
            set x [expr {$x + ($offset < 0 ? -0.4 : 0.4)}]
            dict lappend dummies $side [mos $row $cell $x {VDD VDD} {down down}]
        } else {
            lappend units [mos $row $cell $x [list $source $drain] {down up}]
        }
    }
    gate_bar $row $units vgp left up
    dict for {side group} $dummies {
        gate_bar $row $group VDD $side down
    }
    row_tap $row nwell VDD
}

# Cascodes, all on VCP
set cascode [mos_cell $pfet 2 0.18 5]
row_new main cas_a
row_start cas_a $main_left
set units {}
lappend units [put cas_a $cascode [alternate 6 p1 vgn] {down up} {} 1.3]
lappend units [put cas_a $cascode [alternate 6 p2 vgp] {down up} {} 0.6]
lappend units [put cas_a [mos_cell $pfet 2 0.18 50] [alternate 51 pr IREP] {down up} {} 0.6]
lappend units [put cas_a $cascode [alternate 6 po IOFF] {down up} {} 0.6]
lappend units [put cas_a [mos_cell $pfet 2.3 0.18 5] [alternate 6 pk x] {down up} {} 0.6]
gate_bar cas_a $units vcp left up
row_tap cas_a nwell VDD

row_new main cas_b
row_start cas_b $main_left
set units {}
lappend units [put cas_b [mos_cell $pfet 2 0.18 42] [alternate 43 px IMAIN] {down up} {} 1.3]
lappend units [put cas_b [mos_cell $pfet 2 0.18 10] [alternate 11 pm IMAIN] {down up} {} 0.6]
lappend units [put cas_b [mos_cell $pfet 2.5 0.18 1] {pcp vcp} {down up} {} 0.6]
gate_bar cas_b $units vcp left up
row_tap cas_b nwell VDD

# Threshold-referenced branch: PX and PD on PG, MA and MB
row_new main plvt
row_start plvt $main_left
set units {}
lappend units [put plvt [mos_cell $pfet_lvt 5 1 24] [alternate 25 sx px] {down up} {} 0.6]
lappend units [put plvt [mos_cell $pfet_lvt 5 1 6] [alternate 7 sp pg] {down up} {} 0.6]
gate_bar plvt $units pg [list above [lindex $units 1] 1] up
put plvt [mos_cell $pfet_lvt 5 0.35 2] {ts sdr ts} {down up down} {sg right up} 0.6
put plvt [mos_cell $pfet_lvt 5 0.35 2] {sg nb sg} {down up down} {sdr right up} 0.6
row_tap plvt nwell VDD

# Enable inverter, switches, start-up pull-up and the supply detector's mirror
row_new main plogic
row_start plogic $main_left
logic_row plogic $pfet {
    {1 0.25 enb EN VDD} {1 0.25 vgp EN VDD} {1 0.25 pg EN VDD} {0.42 4 su enb VDD}
    {4 0.25 ts enb VDD} {0.42 0.25 xb x VDD} {0.42 0.25 yb y VDD} {1 0.25 pk1 xb VDD}
    {0.42 0.25 pokb POK VDD}
}
put plogic [mos_cell $pfet 1 0.25 1] {pk2 pk1} {up up} {su right up} 0.5
put plogic [mos_cell $pfet 1 0.25 1] {POK pk2} {up up} {yb right up} 0.5
set units {}
lappend units [put plogic [mos_cell $pfet 4 4 2] {VDD sd VDD} {down up down} {} 0.8]
lappend units [put plogic [mos_cell $pfet 4 4 2] {VDD y VDD} {down up down} {} 0.5]
gate_bar plogic $units sd [list above [lindex $units 0] 1] up
row_tap plogic nwell VDD

# Resistor strings of the core (RB) and the comparator (RK)
# Four rows of ten units with a dummy at each end; RB and RK alternate along each row and
# swap places from row to row. Both strings run the same snake from the top row down, and
# each row's units alternate their ends, so that each link shares one channel.
set string_unit [res_cell 2.85 2.11]
set string_pitch 3.45
set string_left [expr {[tcl::mathfunc::max {*}[lmap name [dict get $stacks main] {dict get $rows $name right}]] + 4.0}]
set string_rows {str_0 str_1 str_2 str_3}
foreach row $string_rows {
    row_new strings $row
}
foreach prefix {rb rk} first {vr vr3} parity {0 1} {
    set unit 0
    for {set r 3} {$r >= 0} {incr r -1} {
        set columns {}
        for {set c 0} {$c < 10} {incr c} {
            if {($r + $c) % 2 == $parity} {lappend columns $c}
        }
        if {$r % 2 == 0} {
            set columns [lreverse $columns]
        }
        set local 0
        foreach c $columns {
            incr unit
            set a [expr {$unit == 1 ? $first : "$prefix[expr {$unit - 1}]"}]
            set b [expr {$unit == 20 ? "VSS" : "$prefix$unit"}]
            set x [expr {$string_left + ($c + 1) * $string_pitch}]
            if {$local % 2 == 0} {
                res str_$r $string_unit $x $a $b
            } else {
                res str_$r $string_unit $x $b $a
            }
            incr local
        }
    }
}
foreach row $string_rows {
    res $row $string_unit $string_left VSS VSS
    res $row $string_unit [expr {$string_left + 11 * $string_pitch}] VSS VSS
}

# Long resistors: the mirrors' degeneration, RCP, RC, R2 between its dummies, and RD
# Their tops meet one channel, so the supply ends sit on one track.
set long_resistors {
    {5.73 20.05 VDD sr} {1.41 31.34 VDD sm} {1.41 20.49 VDD sc} {1.41 63.9 VDD s1}
    {1.41 63.9 VDD s2} {1.41 63.9 VDD so} {1.41 55.37 VDD sk} {1.41 60.8 VDD sp}
    {1.41 14.28 VDD sx} {0.69 66.7 VDD pcp} {0.69 29 cm VSS}
    {0.35 45.37 VSS VSS} {0.35 45.37 ts sg} {0.35 45.37 VSS VSS}
    {0.35 58 sd rd1} {0.35 58 rd2 rd1} {0.35 58 rd2 rd3} {0.35 58 rd4 rd3}
    {0.35 58 rd4 rd5} {0.35 58 rd6 rd5} {0.35 58 rd6 rd7} {0.35 58 rd8 rd7}
}
row_new field long
set x $string_left
foreach item $long_resistors {
    lassign $item w l top bottom
    set cell [res_cell $w $l]
    set half [expr {$w / 2.0}]
    set x [expr {$x + $half}]
    res long $cell $x $top $bottom
    set x [expr {$x + $half + 0.9}]
}

# Stack, draw and route
puts "bias_beta: stacking the rows"
set channels {}
set main_top [stack_rows main 1.0]
set strings_top [stack_rows strings 1.0]
set field_top [stack_rows field [expr {$strings_top + 1.0}]]
load bias_beta
draw_stacks

# One n-well over the p-channel rows
set well_rows {mir_a mir_b mir_c cas_a cas_b plvt plogic}
set well_left [tcl::mathfunc::min {*}[lmap name $well_rows {dict get $rows $name left}]]
set well_right [tcl::mathfunc::max {*}[lmap name $well_rows {dict get $rows $name right}]]
set well_bottom [expr {[dict get $rows mir_a origin] + [dict get $rows mir_a low] - 0.4}]
set well_top [expr {[dict get $rows plogic origin] + [dict get $rows plogic high] + 0.4}]
rect nwell [expr {$well_left - 0.4}] $well_bottom [expr {$well_right + 0.4}] $well_top

# Ports along the top edge, in the schematic's order
set ports {EN VDD VSS IMAIN IREP IOFF CASG POK}
set block_right [expr {[tcl::mathfunc::max {*}[lmap name [dict keys $rows] {dict get $rows $name right}]] + 2.0}]
set block_top [expr {max($main_top, $field_top) + 2.0}]
set grid_columns [expr {int(ceil($block_right / $grid_pitch)) + 2}]
set grid_rows [expr {int(ceil($block_top / $grid_pitch)) + 3}]
set port_row [expr {$grid_rows - 2}]
set index 0
foreach port $ports {
    incr index
    set column [expr {int(round($index * $grid_columns / 9.0))}]
    lappend router_pins [list $port node 1 $column $port_row]
    set port_place($port) [list [expr {$column * $grid_pitch}] [expr {$port_row * $grid_pitch}] $index]
}
puts "bias_beta: routing on a grid of $grid_columns x $grid_rows"
route_all {VSS VDD}

# Label the ports
foreach port $ports {
    lassign $port_place($port) x y index
    box_at m4 $x $y 0.5 0.5
    label $port c m4
    port make $index
}

# Write
save bias_beta
gds write $gds_file
puts "bias_beta: wrote $gds_file"
quit -noprompt
