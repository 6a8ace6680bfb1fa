# ----------------------------------------------------------------------------
# post_divider.tcl          divide-by-4 ratio over 50 divided cycles
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval post_divider {
    variable skip   30e-9
    variable cycles 50
}

proc post_divider::figures {folder vdd} {
    variable skip
    variable cycles
    if {![measure::is_number $vdd] || $vdd <= 0} {
        return -code error "vdd is '$vdd', not a positive number"
    }

    set table [measure::read_table [file join $folder divider.dat]]
    set time [measure::column $table time]
    set level [expr {$vdd / 2.0}]
    set in_edges [measure::crossings $time [measure::column $table in] \
        $level rise]

    # Divided edges before the skip time are dropped, because the divider
    # may still be leaving its power-up state there.
    set out_edges {}
    foreach edge [measure::crossings $time [measure::column $table div4] \
            $level rise] {
        if {$edge >= $skip} {
            lappend out_edges $edge
        }
    }

    set ratio [measure::divider_ratio $in_edges $out_edges $cycles]
    set span [expr {[lindex $out_edges $cycles] - [lindex $out_edges 0]}]
    return [list [list ratio $ratio div4_mhz [expr {1e-6 * $cycles / $span}]] {}]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    measure::run_post {
        if {$::argc != 0} {
            error "usage: post_divider.tcl"
        }
        post_divider::figures [measure::environment SIGNOFF_DIR] \
            [measure::environment_number SIGNOFF_VDD]
    }
}
