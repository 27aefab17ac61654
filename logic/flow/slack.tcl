# wake_seq routed slack

# Load the routed design with both corners
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(WAKE_SEQ_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# Report the worst path of each check at each corner
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set worst ""
        foreach end [find_timing_paths -path_delay $side -scenes $corner] {
            set slack [$end slack]
            if {$worst eq "" || $slack < $worst} { set worst $slack }
        }
        if {$worst eq ""} { error "no $check path at corner $corner" }
        report_checks -path_delay $side -scenes $corner -format full_clock_expanded
        puts [format "wake_seq slack %s %s %.4f" $check $corner [expr {$worst * 1e9}]]
    }
}
