# ----------------------------------------------------------------------------
# model_figures.tcl         band, search and tune figures of the model
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval model_figures {
    variable bands          32
    variable curve_low_v    0.50
    variable curve_step_v   0.01
    variable curve_points   81
    variable target_low_hz  2.300e9
    variable target_step_hz 5.0e6
    variable targets        61
    variable count_mhz      3.3
}

proc model_figures::fail {message} {
    return -code error -errorcode {MODEL_FIGURES} $message
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

proc model_figures::read_text {what path} {
    if {![file exists $path]} {
        fail "$what $path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what $path is not a readable file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The table file holds many keys, of which only the supply is read here
proc model_figures::read_vdd {path} {
    set values {}
    foreach line [split [read_text "table file" $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "vdd_v"} {
            lappend values [lrange $words 1 end]
        }
    }
    if {[llength $values] != 1} {
        fail "$path holds [llength $values] vdd_v lines, expected 1"
    }
    set vdd [lindex $values 0]
    if {[llength $vdd] != 1 || ![measure::is_number $vdd] || $vdd <= 0} {
        fail "$path gives vdd_v as '$vdd', not a positive number"
    }
    return $vdd
}

proc model_figures::number {path line_number text} {
    if {![measure::is_number $text]} {
        fail "$path line $line_number holds '$text', not a number"
    }
    return $text
}

proc model_figures::band_number {path line_number text} {
    variable bands
    if {![regexp {^[0-9]+$} $text] || [scan $text %d] >= $bands} {
        fail "$path line $line_number holds band '$text', not 0 to [expr {$bands - 1}]"
    }
    return [scan $text %d]
}

# Returns a dict: curve (band to a list of tune and frequency pairs),
# searches (target, band, done_ns or none, error) and windows (target,
# tune or none), each in the order of the output.
proc model_figures::read_runner {path} {
    variable bands
    variable curve_low_v
    variable curve_step_v
    variable curve_points
    variable target_low_hz
    variable target_step_hz
    variable targets

    set curves [dict create]
    set searches {}
    set windows {}
    set finished 0
    set line_number 0
    foreach line [split [read_text "runner output" $path] \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$finished} {
            fail "$path line $line_number follows 'runner: done'"
        }
        switch -- [lindex $words 0] {
            curve {
                if {[llength $words] != 4} {
                    fail "$path line $line_number: a curve line holds band, tune and frequency"
                }
                set band [band_number $path $line_number [lindex $words 1]]
                dict lappend curves $band [list \
                    [number $path $line_number [lindex $words 2]] \
                    [number $path $line_number [lindex $words 3]]]
            }
            search {
                if {[llength $words] != 5} {
                    fail "$path line $line_number: a search line holds target, band, done and error"
                }
                set done [lindex $words 3]
                if {$done ne "none"} {
                    set done [number $path $line_number $done]
                }
                if {[lindex $words 4] ni {0 1}} {
                    fail "$path line $line_number holds error '[lindex $words 4]', not 0 or 1"
                }
                lappend searches [list \
                    [number $path $line_number [lindex $words 1]] \
                    [band_number $path $line_number [lindex $words 2]] \
                    $done [lindex $words 4]]
            }
            tune_at_first_count_v {
                if {[llength $words] != 3} {
                    fail "$path line $line_number: a tune_at_first_count_v line holds target and tune"
                }
                set tune [lindex $words 2]
                if {$tune ne "none"} {
                    set tune [number $path $line_number $tune]
                }
                lappend windows [list [number $path $line_number [lindex $words 1]] $tune]
            }
            runner: {
                if {$words ne {runner: done}} {
                    fail "$path line $line_number: '[string trim $line]' is not a runner line"
                }
                set finished 1
            }
            default {
                fail "$path line $line_number: '[string trim $line]' is not a runner line"
            }
        }
    }
    if {!$finished} {
        fail "$path has no 'runner: done' line, so the runner did not finish"
    }

    # every band on the same tune grid
    for {set band 0} {$band < $bands} {incr band} {
        if {![dict exists $curves $band]} {
            fail "$path has no curve of band $band"
        }
        set points [dict get $curves $band]
        if {[llength $points] != $curve_points} {
            fail "$path has [llength $points] curve points in band $band,\
                expected $curve_points"
        }
        set index 0
        foreach point $points {
            set expected [expr {$curve_low_v + $index * $curve_step_v}]
            if {abs([lindex $point 0] - $expected) > 1e-6} {
                fail "$path: curve point $index of band $band lies at\
                    [lindex $point 0] V, expected [format %.2f $expected] V"
            }
            incr index
        }
    }

    # every target once, in order, with its window line
    foreach {name list} [list search $searches tune_at_first_count_v $windows] {
        if {[llength $list] != $targets} {
            fail "$path holds [llength $list] $name lines, expected $targets"
        }
        set index 0
        foreach entry $list {
            set expected [expr {$target_low_hz + $index * $target_step_hz}]
            if {abs([lindex $entry 0] - $expected) > 0.5} {
                fail "$path: $name line [expr {$index + 1}] is for\
                    [lindex $entry 0] Hz, expected [format %.0f $expected] Hz"
            }
            incr index
        }
    }
    return [dict create curves $curves searches $searches windows $windows]
}

# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

# Frequency at a tune inside the curve, by linear interpolation
proc model_figures::frequency_at {points tune} {
    set count [llength $points]
    if {$tune < [lindex $points 0 0] - 1e-9 || $tune > [lindex $points end 0] + 1e-9} {
        fail "tune $tune V lies outside the curves ([lindex $points 0 0] to\
            [lindex $points end 0] V)"
    }
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$tune < [lindex $points $index+1 0]} {
            break
        }
    }
    lassign [lindex $points $index] tune_a freq_a
    lassign [lindex $points $index+1] tune_b freq_b
    return [expr {$freq_a + ($freq_b - $freq_a) * ($tune - $tune_a) / ($tune_b - $tune_a)}]
}

# Tune that gives a frequency. The first or last step is extended past
# either end, so that a target out of the band's reach reads beyond the
# window instead of at its edge.
proc model_figures::tune_for {points freq} {
    set count [llength $points]
    set index 0
    if {$freq >= [lindex $points 0 1]} {
        set index [expr {$count - 2}]
        for {set k 0} {$k < $count - 1} {incr k} {
            if {$freq <= [lindex $points $k+1 1]} {
                set index $k
                break
            }
        }
    }
    lassign [lindex $points $index] tune_a freq_a
    lassign [lindex $points $index+1] tune_b freq_b
    return [expr {$tune_a + ($tune_b - $tune_a) * ($freq - $freq_a) / ($freq_b - $freq_a)}]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc model_figures::figures {runner_path table_path} {
    variable bands
    variable count_mhz

    set vdd [read_vdd $table_path]
    set runner [read_runner $runner_path]
    set curves [dict get $runner curves]
    set mid [expr {$vdd / 2.0}]
    set failures {}

    # every step of every curve must rise
    for {set band 0} {$band < $bands} {incr band} {
        set points [dict get $curves $band]
        set previous {}
        foreach point $points {
            if {$previous ne {} && [lindex $point 1] <= [lindex $previous 1]} {
                lappend failures "band $band: the frequency goes from\
                    [lindex $previous 1] Hz at [lindex $previous 0] V to\
                    [lindex $point 1] Hz at [lindex $point 0] V, and every step must rise"
                break
            }
            set previous $point
        }
        set low($band) [lindex $points 0 1]
        set high($band) [lindex $points end 1]
        set middle($band) [frequency_at $points $mid]
    }

    # overlap of adjacent bands, as a share of the smaller range
    set overlap {}
    for {set band 0} {$band < $bands - 1} {incr band} {
        set next [expr {$band + 1}]
        set smaller [expr {min($high($band) - $low($band), $high($next) - $low($next))}]
        set share [expr {100.0 * ($high($band) - $low($next)) / $smaller}]
        if {$overlap eq {} || $share < $overlap} {
            set overlap $share
        }
    }

    # half windows around vdd/2 in band steps
    set below_steps {}
    set above_steps {}
    set margin {}
    for {set band 0} {$band < $bands} {incr band} {
        if {$band < $bands - 1} {
            set step [expr {$middle([expr {$band + 1}]) - $middle($band)}]
            set pair "$band to [expr {$band + 1}]"
        } else {
            set step [expr {$middle($band) - $middle([expr {$band - 1}])}]
            set pair "[expr {$band - 1}] to $band"
        }
        if {$step <= 0} {
            lappend failures "the band step from $pair at vdd/2 is [format %.4g $step] Hz,\
                and every band must lie above the one below it"
            continue
        }
        set below [expr {$middle($band) - $low($band)}]
        set above [expr {$high($band) - $middle($band)}]
        foreach side [list $below $above] name {below_steps above_steps} {
            set ratio [expr {$side / $step}]
            if {[set $name] eq {} || $ratio < [set $name]} {
                set $name $ratio
            }
            set spare [expr {1e-6 * ($side - $step / 2.0) - $count_mhz}]
            if {$margin eq {} || $spare < $margin} {
                set margin $spare
            }
        }
    }

    # searches
    set longest {}
    set tune_min {}
    set tune_max {}
    set unfinished 0
    foreach search [dict get $runner searches] {
        lassign $search target band done error
        if {$done eq "none"} {
            lappend failures "the search for [format %.0f $target] Hz never raised done"
            incr unfinished
            continue
        }
        if {$error} {
            lappend failures "the search for [format %.0f $target] Hz ended with error"
            continue
        }
        if {$longest eq {} || $done > $longest} {
            set longest $done
        }
        set tune [tune_for [dict get $curves $band] $target]
        if {$tune_min eq {} || $tune < $tune_min} {
            set tune_min $tune
        }
        if {$tune_max eq {} || $tune > $tune_max} {
            set tune_max $tune
        }
    }

    # clamp at the first count window
    set offset {}
    foreach window [dict get $runner windows] {
        lassign $window target tune
        if {$tune eq "none"} {
            lappend failures "the search for [format %.0f $target] Hz opened no count window"
            continue
        }
        set distance [expr {1e3 * abs($tune - $mid)}]
        if {$offset eq {} || $distance > $offset} {
            set offset $distance
        }
    }

    set figures [list overlap_min_pct $overlap]
    if {$longest ne {} && $unfinished == 0} {
        lappend figures calibration_us [expr {1e-3 * $longest}]
    }
    if {$tune_min ne {}} {
        lappend figures tune_min_v $tune_min tune_max_v $tune_max
    }
    if {$below_steps ne {}} {
        lappend figures half_window_below_steps $below_steps \
            half_window_above_steps $above_steps half_window_margin_mhz $margin
    }
    if {$offset ne {}} {
        lappend figures first_count_offset_mv $offset
    }
    return [list $figures $failures]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    measure::run_post {
        if {$::argc != 2} {
            error "usage: model_figures.tcl RUNNER_OUTPUT TABLE_FILE"
        }
        model_figures::figures [lindex $::argv 0] [lindex $::argv 1]
    }
}
