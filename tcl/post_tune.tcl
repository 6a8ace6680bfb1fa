# ----------------------------------------------------------------------------
# post_tune.tcl             band reach, overlap and tuning gain
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval post_tune {
    variable steps     {0.5 0.7 0.9 1.1 1.3}
    variable tolerance 1e-3
    variable shortest  10e-9
    variable smoothing 1e-9
    variable steady    0.95
    variable final     20e-9
    variable bands
    array set bands {
        low  {0}
        mid  {15 16}
        high {31}
    }
}

# ----------------------------------------------------------------------------
# One band
# ----------------------------------------------------------------------------

# Returns the measured tune and frequency at each step level, and the
# frequency at mid-rail. Mid-rail shares its hold with a step level when
# the two lie within the settling tolerance.
proc post_tune::measure_band {folder band vdd} {
    variable steps
    variable tolerance
    variable shortest
    variable smoothing
    variable steady
    variable final

    set path [file join $folder tune_band$band.dat]
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set diff [measure::column $table diff]

    # The tank couples a few mV of ripple at twice its frequency into the
    # tune line, so the settling test runs on a 1 ns moving average.
    set tune [measure::moving_average $times [measure::column $table tune] \
        $smoothing]

    # hold levels in rising order
    set mid [expr {$vdd / 2.0}]
    set levels $steps
    set mid_level {}
    foreach level $steps {
        if {abs($level - $mid) < $tolerance} {
            set mid_level $level
        }
    }
    if {$mid_level eq {}} {
        set mid_level $mid
        set levels [lsort -real [linsert $levels end $mid]]
    }

    # frequency over each settled span
    set from [lindex $times 0]
    foreach level $levels {
        if {[catch {measure::settled_span $times $tune $level $from \
                $tolerance $shortest} span]} {
            return -code error "band $band ([file tail $path]): $span"
        }
        set first [dict get $span first]
        set last [dict get $span last]

        # The swing and with it the frequency settle slowly after start-up,
        # so each level is read over the last part of its hold.
        set end [dict get $span end]
        while {$first < $last - 1 && [lindex $times $first] < $end - $final} {
            incr first
        }
        if {[catch {measure::hold_frequency [lrange $times $first $last] \
                [lrange $diff $first $last] $steady $shortest trapezoid} \
                freq]} {
            return -code error "band $band ([file tail $path]) at $level V:\
                $freq"
        }
        set measured($level) [list [dict get $span tune] $freq]
        set from [dict get $span end]
    }

    set tunes {}
    set freqs {}
    foreach level $steps {
        lassign $measured($level) measured_tune freq
        lappend tunes $measured_tune
        lappend freqs $freq
    }
    return [dict create tunes $tunes freqs $freqs \
        mid [lindex $measured($mid_level) 1]]
}

# ----------------------------------------------------------------------------
# Figures for one mode
# ----------------------------------------------------------------------------

proc post_tune::figures {folder mode vdd} {
    variable steps
    variable bands
    if {![info exists bands($mode)]} {
        return -code error "mode is '$mode', expected low, mid or high"
    }
    if {![measure::is_number $vdd] || $vdd <= 0} {
        return -code error "vdd is '$vdd', not a positive number"
    }

    set band_figures {}
    set failures {}
    foreach band $bands($mode) {
        set result [measure_band $folder $band $vdd]
        set freqs [dict get $result freqs]
        set mid [dict get $result mid]
        set gains [measure::step_gains [dict get $result tunes] $freqs]
        set freq($band) $freqs
        if {[catch {measure::kvco_ratio $gains $steps} ratio($band)]} {
            lappend failures "band $band: $ratio($band)"
            unset ratio($band)
        }

        lappend band_figures \
            f_band${band}_mid_ghz   [expr {1e-9 * $mid}] \
            below_mid_mhz_band$band [expr {1e-6 * ($mid - [lindex $freqs 0])}] \
            above_mid_mhz_band$band [expr {1e-6 * ([lindex $freqs end] - $mid)}] \
            kvco_min_mhz_v_band$band \
                [expr {1e-6 * [tcl::mathfunc::min {*}$gains]}] \
            kvco_max_mhz_v_band$band \
                [expr {1e-6 * [tcl::mathfunc::max {*}$gains]}]
    }

    # mode figures
    switch -- $mode {
        low {
            set figures [list fmin_ghz \
                [expr {1e-9 * [tcl::mathfunc::min {*}$freq(0)]}]]
            set ratio_band 0
        }
        mid {
            set ranges {}
            foreach band {15 16} {
                lappend ranges [list [tcl::mathfunc::min {*}$freq($band)] \
                    [tcl::mathfunc::max {*}$freq($band)]]
            }
            set figures [list overlap_pct [measure::overlap_pct {*}$ranges]]
            set ratio_band 16
        }
        high {
            set figures [list fmax_ghz \
                [expr {1e-9 * [tcl::mathfunc::max {*}$freq(31)]}]]
            set ratio_band 31
        }
    }
    if {[info exists ratio($ratio_band)]} {
        lappend figures kvco_ratio $ratio($ratio_band)
    }
    return [list [concat $figures $band_figures] {} $failures]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    measure::run_post {
        if {$::argc != 1} {
            error "usage: post_tune.tcl low|mid|high"
        }
        post_tune::figures [measure::environment SIGNOFF_DIR] \
            [lindex $::argv 0] [measure::environment_number SIGNOFF_VDD]
    }
}
