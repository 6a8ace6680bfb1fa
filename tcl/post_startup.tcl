# ----------------------------------------------------------------------------
# post_startup.tcl          amplitude, settling and bias after enable
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval post_startup {
    variable bands    {0 31}
    variable final    20e-9
    variable fraction 0.9
}

# ----------------------------------------------------------------------------
# One band
# ----------------------------------------------------------------------------

proc post_startup::measure_band {folder band vdd} {
    variable final
    variable fraction

    set name startup_band$band.dat
    set table [measure::read_table [file join $folder $name]]
    foreach column {time diff cm core_i tail_vsd en tail_vdsat} {
        set $column [measure::column $table $column]
    }

    # enable edge and final window
    set edges [measure::crossings $time $en [expr {$vdd / 2.0}] rise]
    if {[llength $edges] == 0} {
        return -code error "$name: en never rises through [expr {$vdd / 2.0}] V"
    }
    set enable [lindex $edges 0]
    set end [lindex $time end]
    set from [expr {$end - $final}]
    if {$from <= $enable} {
        return -code error [format "%s: the record ends %.3g ns after enable,\
            which leaves no final %.3g ns window" $name \
            [expr {1e9 * ($end - $enable)}] [expr {1e9 * $final}]]
    }

    set amplitude [measure::amplitude_pp $time $diff $from $end]
    set settle [measure::settle_time $time $diff $enable $fraction $amplitude]
    set current [measure::average $time $core_i $from $end]
    if {$current <= 0} {
        return -code error "$name: mean core_i is [format %.4g $current] A,\
            but the current into the core must be positive"
    }
    # saturation margin of the tail
    set margin [lmap vsd $tail_vsd vdsat $tail_vdsat {expr {$vsd - $vdsat}}]

    return [dict create amplitude $amplitude settle $settle \
        cm [measure::average $time $cm $from $end] current $current \
        tail [measure::average $time $tail_vsd $from $end] \
        margin [measure::average $time $margin $from $end]]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc post_startup::figures {folder vdd} {
    variable bands
    if {![measure::is_number $vdd] || $vdd <= 0} {
        return -code error "vdd is '$vdd', not a positive number"
    }

    foreach band $bands {
        set result($band) [measure_band $folder $band $vdd]
        foreach key {amplitude settle cm current tail margin} {
            lappend values($key) [dict get $result($band) $key]
        }
    }

    set figures [list \
        amplitude_vpp [tcl::mathfunc::min {*}$values(amplitude)] \
        settle_ns     [expr {1e9 * [tcl::mathfunc::max {*}$values(settle)]}] \
        tank_cm_v     [tcl::mathfunc::min {*}$values(cm)] \
        tank_cm_max_v [tcl::mathfunc::max {*}$values(cm)] \
        core_ma       [expr {1e3 * [tcl::mathfunc::min {*}$values(current)]}] \
        tail_vsd_v    [tcl::mathfunc::min {*}$values(tail)] \
        tail_margin_v [tcl::mathfunc::min {*}$values(margin)]]
    foreach band $bands {
        lappend figures amplitude_vpp_band$band \
            [dict get $result($band) amplitude]
    }
    foreach band $bands {
        lappend figures settle_ns_band$band \
            [expr {1e9 * [dict get $result($band) settle]}]
    }
    return [list $figures {}]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    measure::run_post {
        if {$::argc != 0} {
            error "usage: post_startup.tcl"
        }
        post_startup::figures [measure::environment SIGNOFF_DIR] \
            [measure::environment_number SIGNOFF_VDD]
    }
}
