# ----------------------------------------------------------------------------
# post_cm_loop.tcl          common-mode loop steps, overshoot and settling
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval post_cm_loop {
    variable bands  {0 31}
    variable settle 500e-9
    variable window 250e-9
    variable lead   100e-9
    variable fraction 0.1
}

# Response to a disturbance that the loop pulls back: the peak excursion
# from the level before it, and the time until the record stays within the
# band (a fraction of that peak) about its final level.
proc post_cm_loop::disturbance {times values step_at lead band} {
    set before [measure::average $times $values [expr {$step_at - $lead}] $step_at]
    set end [lindex $times end]
    set tail_from [expr {$end - 0.2 * ($end - $step_at)}]
    set final [measure::average $times $values $tail_from $end]
    set peak 0.0
    foreach time $times value $values {
        if {$time > $step_at && abs($value - $before) > abs($peak)} {
            set peak [expr {$value - $before}]
        }
    }
    if {$peak == 0} {
        measure::fail disturbance "the record does not move after the step"
    }
    set settled $step_at
    foreach time $times value $values {
        if {$time > $step_at && abs($value - $final) > $band * abs($peak)} {
            set settled $time
        }
    }
    if {$settled >= $tail_from} {
        measure::fail disturbance [format "the record is still %g of its\
            peak away from its final level inside the final window" $band]
    }
    return [dict create peak $peak settle [expr {$settled - $step_at}]]
}

# samples of a table between two times
proc post_cm_loop::slice {times values from to} {
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    return [list $kept_times $kept_values]
}

proc post_cm_loop::measure_band {folder band} {
    variable settle
    variable window
    variable lead
    set name cm_loop_band$band.dat
    set table [measure::read_table [file join $folder $name]]
    foreach column {time cm cm_ref cm_gate diff} {
        set $column [measure::column $table $column]
    }
    set end [lindex $time end]
    if {$end < $settle + 2 * $window} {
        measure::fail measure_band [format "%s ends at %.4g ns, before the\
            second window closes at %.4g ns" $name [expr {1e9 * $end}] \
            [expr {1e9 * ($settle + 2 * $window)}]]
    }

    # error before the first step, both records free of the tank's ripple
    set from [expr {$settle - $lead}]
    set cm_before [measure::average $time $cm $from $settle]
    set error [expr {$cm_before - [measure::average $time $cm_ref $from $settle]}]
    set gate [measure::average $time $cm_gate $from $settle]

    variable fraction
    lassign [slice $time $cm [expr {$settle - 2 * $lead}] [expr {$settle + $window}]] times values
    set reference [measure::step_response $times $values $settle $lead $fraction]

    set step_at [expr {$settle + $window}]
    lassign [slice $time $cm [expr {$step_at - 2 * $lead}] [expr {$step_at + $window}]] \
        times values
    set source [disturbance $times $values $step_at $lead $fraction]

    # The reference step moves the common mode alone, so the frequency's
    # change over it gives the oscillator's sensitivity to the common mode.
    set before [measure::frequency $time $diff $from $settle]
    set after_from [expr {$settle + $window - $lead}]
    set after_to [expr {$settle + $window}]
    set after [measure::frequency $time $diff $after_from $after_to]
    set moved [expr {[measure::average $time $cm $after_from $after_to] - $cm_before}]
    set sensitivity [expr {($after - $before) / $moved}]

    return [list \
        cm_error_mv_band$band       [expr {1e3 * $error}] \
        df_dcm_mhz_v_band$band      [expr {1e-6 * $sensitivity}] \
        cm_gate_v_band$band         $gate \
        ref_step_mv_band$band       [expr {1e3 * [dict get $reference step]}] \
        overshoot_pct_band$band     [dict get $reference overshoot_pct] \
        ref_settle_ns_band$band     [expr {1e9 * [dict get $reference settle]}] \
        source_peak_mv_band$band    [expr {1e3 * [dict get $source peak]}] \
        source_settle_ns_band$band  [expr {1e9 * [dict get $source settle]}]]
}

proc post_cm_loop::figures {folder} {
    variable bands
    set figures {}
    set overshoots {}
    set settles {}
    set errors {}
    foreach band $bands {
        set result [measure_band $folder $band]
        lappend overshoots [dict get $result overshoot_pct_band$band]
        lappend settles [dict get $result ref_settle_ns_band$band] \
            [dict get $result source_settle_ns_band$band]
        lappend errors [expr {abs([dict get $result cm_error_mv_band$band])}]
        lappend figures {*}$result
    }
    set worst [list \
        overshoot_pct [tcl::mathfunc::max {*}$overshoots] \
        settle_ns     [tcl::mathfunc::max {*}$settles] \
        cm_error_mv   [tcl::mathfunc::max {*}$errors]]
    return [list [concat $worst $figures] {}]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    measure::run_post {
        if {$::argc != 0} {
            error "usage: post_cm_loop.tcl"
        }
        post_cm_loop::figures [measure::environment SIGNOFF_DIR]
    }
}
