# Sequencer sign-off bench

proc say {message} {
    puts "seq_sim: $message"
    flush stdout
}

proc fail {message} {
    puts stderr "seq_sim: $message"
    exit 1
}

# Run a tool with its output in a log
proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        if {[file readable $log]} {
            set channel [open $log]
            set lines [split [string trimright [read $channel]] "\n"]
            close $channel
            puts stderr [join [lrange $lines end-19 end] "\n"]
        }
        fail "[file tail [lindex $args 0]] failed (log: $log)"
    }
}

# Find the project and the run folder
if {$argc > 0} {
    set root [file normalize [lindex $argv 0]]
} else {
    set root [file dirname [file dirname [file normalize [info script]]]]
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    set run [file join $root build seq_sim]
}
file mkdir $run
say "project $root, run folder $run"

# Check the tools and the kit's cell models
foreach tool {iverilog vvp yosys} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set cell_models [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]
set tb [file join $root logic tb]
set rtl [file join $root logic wake_seq.sv]
foreach file [concat $cell_models [list $rtl [file join $root logic synth.tcl]] \
                  [list [file join $tb wake_seq_ref.sv] [file join $tb seq_drive.svh] \
                        [file join $tb seq_bench.sv] [file join $tb seq_reset.sv]]] {
    if {![file readable $file]} { fail "cannot read $file" }
}

# Synthesise the current RTL in the run folder. synth.tcl writes below its own
# project root, so a copy of it and the RTL is run there.
set synth [file join $run synth]
file delete -force $synth
file mkdir [file join $synth logic] [file join $run tmp]
file copy $rtl [file join $root logic synth.tcl] [file join $synth logic]
set env(TMPDIR) [file join $run tmp]
say "synthesising logic/wake_seq.sv to kit cells"
run_logged [file join $run synth.log] yosys -q -c [file join $synth logic synth.tcl]
set netlist [file join $synth build logic wake_seq_cells.v]
if {![file readable $netlist]} { fail "synthesis wrote no $netlist" }

# Compile each testbench on the RTL and on the gates
set sources(rtl)   [list $rtl]
set sources(gates) [concat $cell_models [list $netlist]]
set defines(rtl)   {-Wall}
set defines(gates) {-DFUNCTIONAL -DUNIT_DELAY=#0.1 -DDUT=wake_seq_cells}
set builds {
    bench     seq_bench {}
    reset     seq_reset {}
    reset_low seq_reset -DLOW_AT_START
}
foreach level {rtl gates} {
    foreach {build top extra} $builds {
        set image [file join $run ${level}_$build.vvp]
        say "compiling $top ($build) on the $level"
        run_logged [file join $run ${level}_$build.compile.log] \
            iverilog -g2012 {*}$defines($level) {*}$extra -I $tb -s $top -o $image \
            {*}$sources($level) [file join $tb wake_seq_ref.sv] [file join $tb $top.sv]
    }
}

# Run every case; each counts in the judged figures
set cases {
    rtl   bench     main
    rtl   reset     en_zero
    rtl   reset     en_x_clk_low
    rtl   reset     en_x_clk_edge
    rtl   reset     both_x
    rtl   reset     pok_x
    rtl   reset_low en_low_hold
    rtl   reset_low en_low_wake
    gates bench     main
    gates reset     en_zero
    gates reset     en_x_clk_low
    gates reset     en_x_clk_edge
    gates reset     both_x
    gates reset     pok_x
    gates reset_low en_low_hold
    gates reset_low en_low_wake
}
set failures 0
set unknowns 0
foreach {level build case} $cases {
    set log [file join $run ${level}_$case.log]
    run_logged $log vvp -n [file join $run ${level}_$build.vvp] +case=$case
    set channel [open $log]
    set text [read $channel]
    close $channel

    # Read the end marker
    if {[regexp -nocase -line {^.*error.*$} $text line]} {
        fail "$level $case: $line (log: $log)"
    }
    set markers [regexp -all -line -inline \
        {^SEQ_DONE (\S+) checks=(\d+) failures=(\d+) unknowns=(\d+) wakes=(\d+)$} $text]
    if {[llength $markers] != 6 || [lindex $markers 1] ne $case} {
        fail "$level $case: no single end marker (log: $log)"
    }
    lassign $markers -> name checks case_failures case_unknowns wakes
    if {$checks == 0} { fail "$level $case: no checks made (log: $log)" }
    if {$case eq "main" && $wakes == 0} { fail "$level $case: READY was never due (log: $log)" }

    say "$level $case: $checks checks, $wakes wakes, $case_failures failures, $case_unknowns unknowns"
    incr failures $case_failures
    incr unknowns $case_unknowns
}

puts "failures = $failures"
puts "unknowns = $unknowns"

# Print the CPU seconds, children included, for the run record
source [file join $root logic cpu.tcl]
puts [format "cpu_s = %.1f" [cpu_seconds]]
