# ----------------------------------------------------------------------------
# post_power.tcl            mean supply power at the end of the record
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval post_power {
    variable window 100e-9
}

proc post_power::figures {folder} {
    variable window

    set table [measure::read_table [file join $folder power.dat]]
    set time [measure::column $table time]
    set voltage [measure::column $table supply_v]
    set current [measure::column $table supply_i]
    set end [lindex $time end]
    set from [expr {$end - $window}]

    set power [measure::mean_power $time $voltage $current $from $end]
    if {$power <= 0} {
        return -code error "mean supply power is [format %.4g $power] W, but\
            supply_i must be the current out of the supply, positive"
    }
    set mean_current [measure::average $time $current $from $end]
    return [list [list supply_mw [expr {1e3 * $power}] \
        supply_ma [expr {1e3 * $mean_current}]] {}]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    measure::run_post {
        if {$::argc != 0} {
            error "usage: post_power.tcl"
        }
        post_power::figures [measure::environment SIGNOFF_DIR]
    }
}
