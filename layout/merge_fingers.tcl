#!/usr/bin/env tclsh
# Finger merge of an extracted cell

if {[llength $argv] != 4} {
    puts stderr "usage: merge_fingers.tcl CELL SCHEMATIC EXTRACTED OUTPUT"
    exit 2
}
lassign $argv cell schematic_file extracted_file output_file

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

# Read a SPICE file as whole lines, continuations joined
proc spice_lines {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

# Split one .subckt out of the lines
proc subcircuit {lines name path} {
    set inside 0
    set body {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$inside && $first eq ".ends"} {
            return [list $ports $body]
        } elseif {$inside && $line ne "" && [string index $line 0] ne "*"} {
            lappend body $line
        }
    }
    if {$inside} {
        fail "$path: .subckt $name has no .ends"
    }
    return {}
}

# Convert a SPICE number, suffix and all
proc number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?} $word -> value suffix]} {
        fail "'$word' is not a number"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

# Read a device line: name, nodes, model and lower-case parameters
# A MOS has d g s b; a poly resistor has its two ends and its body. Magic names a resistor's
# width in its model (res_high_po_2p85), the schematic in w, so the model is read back to its
# family and the width into w.
proc device {line} {
    set nodes {}
    set values {}
    regsub {\s\$.*$|;.*$} $line "" line
    set words [regexp -all -inline {\S+} $line]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set values [string tolower $key] $value
        } else {
            lappend nodes $word
        }
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    if {[regexp {^(.*__res_\w+_po)(?:_(\d+)p(\d+))?$} $model -> family whole fraction]} {
        if {[llength $nodes] != 3} {
            fail "expected two ends, a body and a model in '$line'"
        }
        if {$whole ne ""} {
            dict set values w $whole.$fraction
        }
        return [list [lindex $words 0] $nodes $family $values]
    }
    if {[llength $nodes] != 4} {
        fail "expected four nodes and a model in '$line'"
    }
    return [list [lindex $words 0] $nodes $model $values]
}

# Terminals of a device: gate, body and the two ends that may swap (a resistor's body stands
# in for its gate)
proc terminals {nodes} {
    if {[llength $nodes] == 3} {
        lassign $nodes first second body
        return [list $body $body $first $second]
    }
    lassign $nodes drain gate source bulk
    return [list $gate $bulk $drain $source]
}

proc size {values key} {
    if {![dict exists $values $key]} {
        return 0.0
    }
    return [number [dict get $values $key]]
}

proc same {a b} {
    expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}
}

proc read_cell {file names} {
    puts "merge_fingers: reading $file"
    set lines [spice_lines $file]
    foreach name $names {
        set found [subcircuit $lines $name $file]
        if {$found ne ""} {
            return $found
        }
    }
    fail "$file has no .subckt [join $names { or }]"
}

proc pair {a b} {
    lsort [list $a $b]
}

proc finger_count {count} {
    expr {$count == 1 ? "1 finger" : "$count fingers"}
}

# Read the schematic's instances
lassign [read_cell $schematic_file [list $cell]] ports instances

# Group the schematic's instances by model, size and nets
set schematic_groups [dict create]
foreach line $instances {
    if {![string match -nocase x* $line]} {
        fail "$schematic_file: '$line' is not a kit device"
    }
    lassign [device $line] name nodes model values
    lassign [terminals $nodes] gate bulk drain source
    set width [size $values w]
    set length [size $values l]
    set fingers [expr {[dict exists $values nf] ? int([number [dict get $values nf]]) : 1}]
    set key [list $model [format %.6g $length] [format %.6g $width] $fingers $gate $bulk [pair $drain $source]]
    if {![dict exists $schematic_groups $key]} {
        dict set schematic_groups $key [dict create model $model length $length width $width fingers $fingers \
            gate $gate bulk $bulk drain $drain source $source names {} resistor [expr {[llength $nodes] == 3}]]
    }
    dict with schematic_groups $key {lappend names $name}
}

# Read Magic's netlist
lassign [read_cell $extracted_file [list ${cell}_flat $cell]] layout_ports elements

# Check the ports against the schematic's
set port_of [dict create]
foreach port $layout_ports {
    dict set port_of [string tolower $port] $port
}
foreach port $ports {
    if {![dict exists $port_of [string tolower $port]]} {
        fail "the layout has no port $port (it has $layout_ports)"
    }
}
if {[llength $layout_ports] != [llength $ports]} {
    fail "the layout's ports are $layout_ports, the schematic's $ports"
}

# Group the fingers, keep the capacitors as written
set finger_groups [dict create]
set capacitors {}
set count 0
foreach line $elements {
    switch -glob -nocase -- $line {
        c* {
            lappend capacitors $line
            continue
        }
        x* {}
        default {
            fail "$extracted_file: '$line' is neither a device nor a capacitor"
        }
    }
    incr count
    lassign [device $line] name nodes model values
    lassign [terminals $nodes] gate bulk drain source
    set ad [size $values ad]
    set as [size $values as]
    set pd [size $values pd]
    set ps [size $values ps]

    # Give a finger with one net on both sides its drain junction twice
    # Magic lists such a finger's junction on the drain only, and ext2spice fills the source with
    # the whole net's junction at the net's first device. A unit's two fingers, each taken twice,
    # sum to the drawn junction. A dummy, gate and all on one net, may have none to give.
    if {[llength $nodes] == 4 && [string equal -nocase $drain $source]} {
        if {$ad > 0.0 && $pd > 0.0} {
            set as $ad
            set ps $pd
        } elseif {![string equal -nocase $gate $drain]} {
            fail "$extracted_file: '$line' has its net on both sides and no drain junction"
        }
    }
    set key [list $model [format %.6g [size $values l]] [format %.6g [size $values w]] $gate $bulk [pair $drain $source]]
    dict lappend finger_groups $key [list $drain $source $ad $as $pd $ps]
}
puts "merge_fingers: $count fingers in [dict size $finger_groups] groups"

# Bind the layout's nets to the schematic's, or return nothing on a conflict
proc fits {layout_nets schematic_nets} {
    global net_map net_back
    set bound {}
    foreach layout_net $layout_nets schematic_net $schematic_nets {
        set layout_key [string tolower $layout_net]
        set schematic_key [string tolower $schematic_net]
        if {[dict exists $net_map $layout_key]} {
            if {[dict get $net_map $layout_key] ne $schematic_key} {
                return ""
            }
        } elseif {[dict exists $net_back $schematic_key] || [dict exists $bound $schematic_key]} {
            if {![dict exists $bound $schematic_key] || [dict get $bound $schematic_key] ne $layout_key} {
                return ""
            }
        } else {
            dict set bound $schematic_key $layout_key
        }
    }
    return [list $bound]
}

# Match each finger group to a schematic group
# Ports anchor the match, and a matched group names the inner nets that the next ones use.
set net_map [dict create]
set net_back [dict create]
foreach port $ports {
    dict set net_map [string tolower $port] [string tolower $port]
    dict set net_back [string tolower $port] [string tolower $port]
}
set matched [dict create]
set used [dict create]
set waiting [dict keys $finger_groups]
while {[llength $waiting] > 0} {
    set still {}
    foreach layout_key $waiting {
        lassign $layout_key model length width gate bulk nets
        set candidates {}
        dict for {schematic_key group} $schematic_groups {
            if {[dict exists $used $schematic_key]} {
                continue
            }
            if {[dict get $group model] ne $model || ![same [dict get $group length] $length]} {
                continue
            }
            set schematic_nets [list [dict get $group gate] [dict get $group bulk] [dict get $group drain] [dict get $group source]]
            # Try drain and source both ways round, once if they are one net
            foreach order [lsort -unique [list $nets [lreverse $nets]]] {
                set bound [fits [list $gate $bulk {*}$order] $schematic_nets]
                if {$bound ne ""} {
                    lappend candidates [list $schematic_key [lindex $order 0] [lindex $bound 0]]
                }
            }
        }

        # Prefer the group whose finger width fits when several share the nets
        if {[llength $candidates] > 1} {
            set narrowed {}
            foreach candidate $candidates {
                set group [dict get $schematic_groups [lindex $candidate 0]]
                if {[same [expr {[dict get $group width] / [dict get $group fingers]}] $width]} {
                    lappend narrowed $candidate
                }
            }
            if {[llength $narrowed] > 0} {
                set candidates $narrowed
            }
        }
        if {[llength $candidates] > 1} {
            lappend still $layout_key
            continue
        }
        # Drop a dummy that the schematic does not list: every terminal but the body on one net
        if {[llength $candidates] == 0 && [string equal -nocase [lindex $nets 0] [lindex $nets 1]] && \
                [string equal -nocase [lindex $nets 0] $gate]} {
            puts "merge_fingers: dropped [finger_count [llength [dict get $finger_groups $layout_key]]] of $model (w=$width l=$length), a dummy on $gate"
            dict unset finger_groups $layout_key
            continue
        }
        if {[llength $candidates] == 0} {
            fail "[finger_count [llength [dict get $finger_groups $layout_key]]] of $model (w=$width l=$length) on gate $gate, drain and source [join $nets /], body $bulk\
                match no schematic instance"
        }
        lassign [lindex $candidates 0] schematic_key layout_drain bound
        dict for {schematic_net layout_net} $bound {
            dict set net_map $layout_net $schematic_net
            dict set net_back $schematic_net $layout_net
        }
        dict set used $schematic_key $layout_key
        dict set matched $layout_key [list $schematic_key $layout_drain]
    }
    if {[llength $still] == [llength $waiting]} {
        fail "cannot tell which schematic instances the fingers on [join [lmap key $still {lindex $key 5}] {, }] belong to"
    }
    set waiting $still
}
dict for {schematic_key group} $schematic_groups {
    if {![dict exists $used $schematic_key]} {
        fail "no fingers in the layout for [join [dict get $group names] {, }]"
    }
}

# Check that each group splits exactly into the schematic's instances
dict for {layout_key match} $matched {
    lassign $match schematic_key layout_drain
    set group [dict get $schematic_groups $schematic_key]
    set fingers [llength [dict get $finger_groups $layout_key]]
    set units [llength [dict get $group names]]
    set per_unit [dict get $group fingers]
    set finger_width [lindex $layout_key 2]
    set label "[lindex [dict get $group names] 0] ($units x W=[format %g [dict get $group width]] nf=$per_unit)"
    if {$fingers != $units * $per_unit} {
        fail "$label needs [finger_count [expr {$units * $per_unit}]], the layout has $fingers"
    }
    if {![same [expr {$finger_width * $per_unit}] [dict get $group width]]} {
        fail "$label needs fingers of [format %g [expr {[dict get $group width] / $per_unit}]] um, the layout's are $finger_width um"
    }
    puts "merge_fingers: [finger_count $fingers] on [join [lindex $layout_key 5] /] -> $label"
}

# Deal the fingers out to the instances, junctions summed
# Magic writes no finger positions, so the fingers are sorted by junction size and dealt in
# turn. The larger outer junctions are spread evenly, and the totals are unchanged.
set devices [dict create]
dict for {layout_key match} $matched {
    lassign $match schematic_key layout_drain
    set group [dict get $schematic_groups $schematic_key]
    set names [dict get $group names]
    set oriented {}
    foreach finger [dict get $finger_groups $layout_key] {
        lassign $finger drain source ad as pd ps
        if {$drain ne $layout_drain} {
            set oriented_finger [list $as $ad $ps $pd]
        } else {
            set oriented_finger [list $ad $as $pd $ps]
        }
        lappend oriented $oriented_finger
    }
    foreach index {3 2 1 0} {
        set oriented [lsort -real -decreasing -index $index $oriented]
    }
    set totals [lrepeat [llength $names] {0 0 0 0}]
    set slot 0
    foreach finger $oriented {
        set unit [expr {$slot % [llength $names]}]
        lset totals $unit [lmap sum [lindex $totals $unit] part $finger {expr {$sum + $part}}]
        incr slot
    }
    lassign [lindex $layout_key 5] first_net second_net
    set layout_source [expr {$layout_drain eq $first_net ? $second_net : $first_net}]
    foreach name $names total $totals {
        lassign $total ad as pd ps
        if {[dict get $group resistor]} {
            dict set devices $name [format "%s %s %s %s %s w=%.6g l=%.6g" \
                $name $layout_drain $layout_source [lindex $layout_key 4] [lindex $layout_key 0] \
                [dict get $group width] [lindex $layout_key 1]]
            continue
        }
        dict set devices $name [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g nf=%d" \
            $name $layout_drain [lindex $layout_key 3] $layout_source [lindex $layout_key 4] [lindex $layout_key 0] \
            $ad $pd $as $ps [dict get $group width] [lindex $layout_key 1] [dict get $group fingers]]
    }
}

# Name the inner nets as the schematic does
set schematic_case [dict create]
foreach line $instances {
    foreach net [lindex [device $line] 1] {
        dict set schematic_case [string tolower $net] $net
    }
}
proc renamed {net} {
    global net_map schematic_case
    set key [string tolower $net]
    if {[dict exists $net_map $key]} {
        return [dict get $schematic_case [dict get $net_map $key]]
    }
    return $net
}
dict for {name line} $devices {
    set words [regexp -all -inline {\S+} $line]
    foreach index [expr {[regexp {__res_} $line] ? {1 2 3} : {1 2 3 4}}] {
        lset words $index [renamed [lindex $words $index]]
    }
    dict set devices $name [join $words " "]
}
set capacitors [lmap line $capacitors {
    set words [regexp -all -inline {\S+} $line]
    lset words 1 [renamed [lindex $words 1]]
    lset words 2 [renamed [lindex $words 2]]
    join $words " "
}]

# Write the netlist in the schematic's order
file mkdir [file dirname $output_file]
set handle [open $output_file.tmp w]
puts $handle "* $cell: Magic's C-only extraction with the fingers merged into the schematic's devices"
puts $handle ".subckt $cell [lmap port $ports {dict get $port_of [string tolower $port]}]"
foreach line $instances {
    puts $handle [dict get $devices [lindex [device $line] 0]]
}
foreach line $capacitors {
    puts $handle $line
}
puts $handle ".ends $cell"
close $handle
file rename -force $output_file.tmp $output_file
puts "merge_fingers: wrote [dict size $devices] devices and [llength $capacitors] capacitors to $output_file"
