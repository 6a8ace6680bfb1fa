# ----------------------------------------------------------------------------
# cpu_seconds.tcl           CPU time of the calling ngspice run
# ----------------------------------------------------------------------------

# ngspice runs `shell tclsh cpu_seconds.tcl` through sh, so the run is the
# parent of this script's parent, or its parent where no shell lies between.

proc stat_fields {pid} {
    set channel [open /proc/$pid/stat]
    set text [read $channel]
    close $channel
    return [split [string trim [string range $text [string last ) $text]+2 end]]]
}

set run [lindex [stat_fields [pid]] 1]
if {![string match *ngspice* [file readlink /proc/$run/exe]]} {
    set run [lindex [stat_fields $run] 1]
}
if {![string match *ngspice* [file readlink /proc/$run/exe]]} {
    puts stderr "error: no ngspice process above [pid]"
    exit 1
}
set fields [stat_fields $run]
set ticks [exec getconf CLK_TCK]
puts [format "cpu_s = %.1f" [expr {([lindex $fields 11] + [lindex $fields 12]) / double($ticks)}]]
