# ----------------------------------------------------------------------------
# post_startup.tcl          amplitude, settling and bias after enable
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval post_startup {
    variable bands    {0 31}
    variable final    20e-9
    variable fraction 0.9
    variable limits   {20e-3 10e-3}
}

# Time after enable from which a record stays within a limit of zero, or
# -1 where its last sample is outside it.
proc post_startup::within_time {times values enable limit} {
    if {abs([lindex $values end]) > $limit} {
        return -1
    }
    set last $enable
    foreach time $times value $values {
        if {$time > $enable && abs($value) > $limit} {
            set last $time
        }
    }
    return [expr {$last - $enable}]
}

# ----------------------------------------------------------------------------
# One band
# ----------------------------------------------------------------------------

# Peak-to-peak swing of a node that rides on a DC level
proc post_startup::swing_pp {time values from to} {
    set level [measure::average $time $values $from $to]
    return [measure::amplitude_pp $time \
        [lmap value $values {expr {$value - $level}}] $from $to]
}

proc post_startup::measure_band {folder band vdd} {
    variable final
    variable fraction

    set name startup_band$band.dat
    set table [measure::read_table [file join $folder $name]]
    foreach column {time diff cm core_i tail_vsd tail_vdsat pair_vsd pair_vdsat
            gate_p gate_n vbp en cm_low cm_ref cm_gate} {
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
    # saturation margins, averaged over the final window
    set tail_margin [lmap vsd $tail_vsd vdsat $tail_vdsat {
        expr {$vsd - $vdsat}
    }]
    set pair_margin [lmap vsd $pair_vsd vdsat $pair_vdsat {
        expr {$vsd - $vdsat}
    }]

    # Share of the opposite tank swing that reaches each PMOS gate
    set tank_p [lmap mean $cm swing $diff {expr {$mean + 0.5 * $swing}}]
    set tank_n [lmap mean $cm swing $diff {expr {$mean - 0.5 * $swing}}]
    set coupling [tcl::mathfunc::min \
        [expr {[swing_pp $time $gate_p $from $end]
            / [swing_pp $time $tank_n $from $end]}] \
        [expr {[swing_pp $time $gate_n $from $end]
            / [swing_pp $time $tank_p $from $end]}]]

    # The common-mode step at enable lifts the PMOS gates above vbp until
    # their resistors bleed it off. Both are averaged over 2 ns so that the
    # oscillation's own swing does not count.
    set gate_mean [measure::moving_average $time \
        [lmap high_p $gate_p high_n $gate_n {expr {0.5 * ($high_p + $high_n)}}] \
        2e-9]
    set vbp_mean [measure::moving_average $time $vbp 2e-9]
    set gate_step -1e30
    foreach t $time gate $gate_mean bias $vbp_mean {
        if {$t >= $enable} {
            set gate_step [tcl::mathfunc::max $gate_step [expr {$gate - $bias}]]
        }
    }

    # Common-mode error, from a copy of the centre tap free of the ripple
    variable limits
    set error [lmap low $cm_low reference $cm_ref {expr {$low - $reference}}]
    set within {}
    foreach limit $limits {
        lappend within [within_time $time $error $enable $limit]
    }

    # cm_gate's preset at enable against its final value
    set preset [lindex $cm_gate [lsearch -sorted -real -bisect $time $enable]]
    set gate_final [measure::average $time $cm_gate $from $end]

    return [dict create amplitude $amplitude settle $settle \
        preset_error [expr {$preset - $gate_final}] \
        cm_error [measure::average $time $error $from $end] \
        within_20 [lindex $within 0] within_10 [lindex $within 1] \
        cm [measure::average $time $cm $from $end] current $current \
        tail [measure::average $time $tail_vsd $from $end] \
        margin [measure::average $time $tail_margin $from $end] \
        pair_margin [measure::average $time $pair_margin $from $end] \
        gate [measure::average $time $gate_p $from $end] \
        vbp [measure::average $time $vbp $from $end] \
        coupling $coupling gate_step $gate_step]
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
        foreach key {amplitude settle cm current tail margin pair_margin
                gate vbp coupling gate_step cm_error within_20 within_10 preset_error} {
            lappend values($key) [dict get $result($band) $key]
        }
    }

    set withheld {}
    set figures [list \
        amplitude_vpp [tcl::mathfunc::min {*}$values(amplitude)] \
        settle_ns     [expr {1e9 * [tcl::mathfunc::max {*}$values(settle)]}] \
        tank_cm_v     [tcl::mathfunc::min {*}$values(cm)] \
        tank_cm_max_v [tcl::mathfunc::max {*}$values(cm)] \
        core_ma       [expr {1e3 * [tcl::mathfunc::min {*}$values(current)]}] \
        tail_vsd_v    [tcl::mathfunc::min {*}$values(tail)] \
        tail_margin_v [tcl::mathfunc::min {*}$values(margin)] \
        pair_margin_v [tcl::mathfunc::min {*}$values(pair_margin)] \
        gate_v        [tcl::mathfunc::min {*}$values(gate)] \
        vbp_v         [tcl::mathfunc::min {*}$values(vbp)] \
        coupling      [tcl::mathfunc::min {*}$values(coupling)] \
        gate_step_v   [tcl::mathfunc::max {*}$values(gate_step)]]
    # A record still outside a limit at its end gives no time, so that its
    # row fails rather than reading a small number, while the other figures
    # are still judged.
    foreach key {within_20 within_10} name {cm_20mv_ns cm_10mv_ns} {
        if {[tcl::mathfunc::min {*}$values($key)] < 0} {
            lappend withheld "$name: the common mode ends outside\
                [string range $name 3 4] mV of cm_ref"
        } else {
            lappend figures $name [expr {1e9 * [tcl::mathfunc::max {*}$values($key)]}]
        }
    }
    lappend figures preset_error_mv [expr {1e3 * [tcl::mathfunc::max \
        {*}[lmap value $values(preset_error) {expr {abs($value)}}]]}]
    lappend figures cm_error_mv [expr {1e3 * [tcl::mathfunc::max \
        {*}[lmap value $values(cm_error) {expr {abs($value)}}]]}]
    foreach band $bands {
        lappend figures cm_error_mv_band$band \
            [expr {1e3 * [dict get $result($band) cm_error]}]
    }
    foreach band $bands {
        lappend figures amplitude_vpp_band$band \
            [dict get $result($band) amplitude]
    }
    foreach band $bands {
        lappend figures settle_ns_band$band \
            [expr {1e9 * [dict get $result($band) settle]}]
    }
    return [list $figures {} $withheld]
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
