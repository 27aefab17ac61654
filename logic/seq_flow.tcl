# wake_seq stock flow

proc fail {message} {
    puts stderr "seq_flow: $message"
    exit 1
}

# Print the end of a log and fail
proc fail_log {message log} {
    if {[file readable $log]} {
        set fh [open $log r]
        set lines [split [string trimright [read $fh]] "\n"]
        close $fh
        puts stderr [join [lrange $lines end-29 end] "\n"]
    }
    fail "$message (log: $log)"
}

proc read_text {path what} {
    if {![file readable $path]} { fail "no $what: $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Return the number in the last line of text that matches pattern
proc last_count {text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} { fail "no line with $what" }
    return [lindex $matches end]
}

# Check the environment
foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set root [file dirname [file dirname [file normalize [info script]]]]
set run [file normalize $::env(SIGNOFF_DIR)]
set work [file join $run flow]
set config [file join $root logic flow config.mk]
set makefile [file join $::env(FLOW_HOME) Makefile]
foreach path [list $config $makefile] {
    if {![file readable $path]} { fail "cannot read $path" }
}
file mkdir $work

# Keep a calling make's flags and variables out of the flow
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain ::env($name) }

# Point the flow's results, logs and reports at the run folder
set make [list make -f $makefile DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2]
set stage_dir sky130hd/wake_seq/base
set reports [file join $work reports $stage_dir]
set logs [file join $work logs $stage_dir]

# Run the flow stage by stage
# The flow writes a parasitics file into its working folder, so it runs in
# the run folder.
cd $run
foreach stage {synth floorplan place cts route finish} {
    puts "seq_flow: $stage"
    flush stdout
    set log [file join $run flow_$stage.log]
    if {[catch {exec {*}$make $stage >& $log}]} { fail_log "stage $stage failed" $log }
}

# Count the violations left by detailed routing
set drc_report [read_text [file join $reports 5_route_drc.rpt] "DRC report of detailed routing"]
set drc [regexp -all -line {^\s*violation type:} $drc_report]
set route_log [read_text [file join $logs 5_2_route.log] "detailed routing log"]
set drc_logged [last_count $route_log {DRT-0199\]\s+Number of violations = (\d+)} "the routed violation count"]
if {$drc != $drc_logged} {
    fail "the DRC report lists $drc violations and the routing log $drc_logged"
}
set antenna [last_count $route_log {ANT-0002\]\s+Found (\d+) net violations} "the antenna check"]
puts "seq_flow: $drc DRC and $antenna antenna violations after detailed routing"

# Time the routed design at both corners
puts "seq_flow: slack"
flush stdout
set log [file join $run flow_slack.log]
set slack_script [file join $root logic flow slack.tcl]
if {[catch {exec {*}$make run RUN_SCRIPT=$slack_script RUN_LOG_NAME_STEM=7_slack >& $log}]} {
    fail_log "the slack session failed" $log
}
set slack [dict create]
foreach line [split [read_text $log "slack log"] "\n"] {
    if {![string match "wake_seq slack *" $line]} continue
    if {![regexp {^wake_seq slack (setup|hold) (slow|fast) (-?\d+\.\d+)$} $line -> check corner value]} {
        fail "unparsed line: $line"
    }
    dict set slack $check $corner $value
}
foreach check {setup hold} {
    set worst ""
    foreach corner {slow fast} {
        if {![dict exists $slack $check $corner]} { fail_log "no $check slack at corner $corner" $log }
        set value [dict get $slack $check $corner]
        if {abs($value) > 1000} { fail "$check slack at $corner is $value ns, so no path was timed" }
        puts "seq_flow: $check slack at $corner $value ns"
        if {$worst eq "" || $value < $worst} {
            set worst $value
            set where $corner
        }
    }
    dict set result $check $worst
    puts "seq_flow: worst $check slack from the $where corner"
}

# Print the figures
puts "violations = [expr {$drc + $antenna}]"
puts "setup_ns = [dict get $result setup]"
puts "hold_ns = [dict get $result hold]"

# Print the CPU seconds, children included, for the run record
source [file join $root logic cpu.tcl]
puts [format "cpu_s = %.1f" [cpu_seconds]]
