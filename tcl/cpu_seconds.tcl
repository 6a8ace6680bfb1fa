# ----------------------------------------------------------------------------
# cpu_seconds.tcl           CPU time of the calling ngspice run
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

# ngspice runs `shell tclsh cpu_seconds.tcl` through sh, so the run is the
# parent of this script's parent, or its parent where no shell lies between.

set run [lindex [measure::stat_fields [pid]] 1]
if {![string match *ngspice* [file readlink /proc/$run/exe]]} {
    set run [lindex [measure::stat_fields $run] 1]
}
if {![string match *ngspice* [file readlink /proc/$run/exe]]} {
    puts stderr "error: no ngspice process above [pid]"
    exit 1
}
puts [format "cpu_s = %.1f" [measure::cpu_seconds $run 0]]
