# CPU seconds of this process

# Return user and system seconds, waited-for children included
proc cpu_seconds {} {
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]] " "]
    lassign [lrange $fields 11 14] utime stime child_utime child_stime
    return [expr {double($utime + $stime + $child_utime + $child_stime) / [exec getconf CLK_TCK]}]
}
