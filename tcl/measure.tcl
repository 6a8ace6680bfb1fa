# ----------------------------------------------------------------------------
# measure.tcl               waveform measurements for the bench post scripts
# ----------------------------------------------------------------------------

namespace eval measure {
    namespace export read_table column crossings frequency amplitude_pp \
        hold_frequency envelope settle_time moving_average settled_span \
        step_gains kvco_ratio overlap_pct divider_ratio average mean_power \
        leeson_dbc

    variable boltzmann 1.380649e-23

    # Plain decimal numbers only. string is double also takes nan, inf and
    # hex, and expr reads an integer with a leading zero as octal.
    variable number {[-+]?(?:[0-9]+\.[0-9]*|\.[0-9]+|0|[1-9][0-9]*)(?:[eE][-+]?[0-9]+)?}
}

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

proc measure::fail {where message} {
    return -code error -errorcode [list MEASURE $where] \
        "measure::$where: $message"
}

proc measure::is_number {text} {
    variable number
    if {![regexp "^${number}\$" $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e300}]
}

proc measure::check_number {where name value} {
    if {![is_number $value]} {
        fail $where "$name is '$value', not a number"
    }
}

# One regexp over the whole list is the fast path. The element loop only
# runs to name the bad item.
proc measure::check_numbers {where name values} {
    variable number
    if {[catch {llength $values}]} {
        fail $where "$name is not a list"
    }
    if {[regexp "^\\s*(?:${number}(?:\\s+|\$))*\$" $values]
            && ![regexp {[eE]\+?[0-9]{3}} $values]} {
        return
    }
    set index 0
    foreach value $values {
        if {![is_number $value]} {
            fail $where "$name item $index is '$value', not a number"
        }
        incr index
    }
}

proc measure::check_increasing {where name times} {
    check_numbers $where $name $times
    set previous {}
    set index 0
    foreach time $times {
        if {$previous ne {} && $time <= $previous} {
            fail $where "$name does not increase at item $index\
                ($previous then $time)"
        }
        set previous $time
        incr index
    }
}

proc measure::check_series {where times values {name values}} {
    set count [llength $times]
    if {[llength $values] != $count} {
        fail $where "times has $count points but $name has\
            [llength $values]"
    }
    if {$count < 2} {
        fail $where "need at least 2 points, got $count"
    }
    check_increasing $where times $times
    check_numbers $where $name $values
}

proc measure::check_window {where from to} {
    check_number $where from $from
    check_number $where to $to
    if {$to <= $from} {
        fail $where "window end $to is not after its start $from"
    }
}

# ----------------------------------------------------------------------------
# Tables written by wrdata
# ----------------------------------------------------------------------------

proc measure::read_table {path} {
    variable number

    if {![file exists $path]} {
        fail read_table "$path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail read_table "$path is not a readable file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq {}} {
        fail read_table "$path is empty"
    }

    # header
    regexp -indices {^\s*([^\n]*)} $text -> header_span
    lassign $header_span header_start header_end
    set header [string range $text $header_start $header_end]
    set header_line [expr {1 + [regexp -all {\n} \
        [string range $text 0 $header_start]]}]
    if {[regexp "^\\s*${number}(?:\\s+${number})*\\s*\$" $header]} {
        fail read_table "$path line $header_line holds numbers where the\
            column names belong (write it with wr_vecnames set)"
    }
    set names [regexp -all -inline {\S+} $header]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        foreach name $names {
            if {[incr seen($name)] > 1} {
                fail read_table "$path names column '$name' twice (write\
                    it with wr_singlescale set)"
            }
        }
    }

    # A long system record runs to hundreds of MB, so the raw text is
    # released before the parse.
    set body [string range $text $header_end+2 end]
    unset text
    set table [bulk_rows $names $body]
    if {$table eq {}} {
        set table [scan_rows $path $names $body $header_line]
    }
    return $table
}

# Whole-body parse for clean tables, a few times faster than the line
# scan. It returns nothing on any doubt and leaves the message to the scan.
proc measure::bulk_rows {names body} {
    variable number
    set width [llength $names]
    if {$width > 255} {
        return {}
    }
    set row "\[ \t\]*${number}(?:\[ \t\]+${number}){[expr {$width - 1}]}"
    append row "\[ \t\r\]*"
    if {![regexp "^\\s*(?:${row}(?:\n\\s*|\$))+\$" $body]
            || [regexp {[eE]\+?[0-9]{3}} $body]} {
        return {}
    }

    set slots {}
    for {set k 0} {$k < $width} {incr k} {
        lappend slots slot$k
    }
    set table [dict create]
    set k 0
    foreach name $names {
        dict set table $name [lmap $slots $body [list set slot$k]]
        incr k
    }

    set previous {}
    foreach time [dict get $table [lindex $names 0]] {
        if {$previous ne {} && $time <= $previous} {
            return {}
        }
        set previous $time
    }
    return $table
}

proc measure::scan_rows {path names body header_line} {
    set width [llength $names]
    foreach name $names {
        set column($name) {}
    }
    set rows 0
    set line_number $header_line
    foreach line [split $body \n] {
        incr line_number
        if {[string trim $line] eq {}} {
            continue
        }

        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail read_table "$path line $line_number has [llength $fields]\
                fields but the header names $width columns"
        }
        foreach name $names field $fields {
            if {![is_number $field]} {
                fail read_table "$path line $line_number column '$name'\
                    holds '$field', not a number"
            }
        }
        set time [lindex $fields 0]
        if {$rows > 0 && $time <= $previous} {
            fail read_table "$path line $line_number: [lindex $names 0]\
                $time does not increase on $previous"
        }
        set previous $time

        foreach name $names field $fields {
            lappend column($name) $field
        }
        incr rows
    }

    if {$rows == 0} {
        fail read_table "$path has a header but no data rows"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name $column($name)
    }
    return $table
}

proc measure::column {table name} {
    if {[catch {dict size $table}]} {
        fail column "the table is not a dict"
    }
    if {![dict exists $table $name]} {
        fail column "no column '$name' in the table (columns:\
            [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# ----------------------------------------------------------------------------
# Crossings, frequency and amplitude
# ----------------------------------------------------------------------------

proc measure::crossings {times values {level 0} {edge rise}} {
    check_series crossings $times $values
    check_number crossings level $level
    if {$edge ni {rise fall both}} {
        fail crossings "edge is '$edge', expected rise, fall or both"
    }
    return [find_crossings $times $values $level $edge]
}

# A run of samples exactly on the level counts once, at its first sample,
# and only if the signal leaves on the far side.
proc measure::find_crossings {times values level edge} {
    set rise [expr {$edge ne "fall"}]
    set fall [expr {$edge ne "rise"}]
    set result {}
    set side 0
    set previous_time {}
    set previous_value {}
    set on_level {}
    foreach time $times value $values {
        if {$value > $level} {
            if {$side < 0 && $rise} {
                lappend result [crossing_time $previous_time \
                    $previous_value $time $value $level $on_level]
            }
            set side 1
        } elseif {$value < $level} {
            if {$side > 0 && $fall} {
                lappend result [crossing_time $previous_time \
                    $previous_value $time $value $level $on_level]
            }
            set side -1
        } elseif {$previous_value != $level} {
            set on_level $time
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

proc measure::crossing_time {time_a value_a time_b value_b level on_level} {
    if {$value_a == $level} {
        return $on_level
    }
    return [expr {$time_a + ($level - $value_a) * ($time_b - $time_a)
        / ($value_b - $value_a)}]
}

proc measure::window_edges {times values from to} {
    set edges {}
    foreach time [find_crossings $times $values 0 rise] {
        if {$time >= $from && $time <= $to} {
            lappend edges $time
        }
    }
    return $edges
}

proc measure::frequency {times values from to} {
    check_series frequency $times $values
    check_window frequency $from $to
    set edges [window_edges $times $values $from $to]
    set count [llength $edges]
    if {$count < 3} {
        fail frequency "only $count rising zero crossings between $from and\
            $to s, need at least 3"
    }
    return [expr {($count - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# The trapezoidal rule turns a sine of angular frequency w by 2 atan(w h / 2)
# in a step h, short of w h by about (w h)^3 / 12, so an oscillator that
# ngspice runs reads low: by 0.05% at 2.45 GHz and 5 ps steps, 0.2% at
# 10 ps. Given the time points of a reading and the frequency read, returns
# the w / 2 pi whose turns over those steps add up to the phase read, by
# Newton's method. Steps of a quarter cycle or more fail.
proc measure::trapezoid_frequency {times frequency} {
    check_series trapezoid_frequency $times $times times
    check_number trapezoid_frequency frequency $frequency
    if {$frequency <= 0} {
        fail trapezoid_frequency "frequency is $frequency, not positive"
    }
    set steps [step_sizes $times]
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set two_pi [expr {2.0 * acos(-1.0)}]
    set phase [expr {$two_pi * $frequency * $span}]
    set omega [expr {$two_pi * $frequency}]
    for {set round 0} {$round < 20} {incr round} {
        set turned 0.0
        set slope 0.0
        foreach step $steps {
            set half [expr {0.5 * $omega * $step}]
            if {$half >= 1.0} {
                fail trapezoid_frequency [format "a step of %.3g s turns\
                    a sine of %.4g Hz by a quarter cycle or more" \
                    $step [expr {$omega / $two_pi}]]
            }
            set turned [expr {$turned + 2.0 * atan($half)}]
            set slope [expr {$slope + $step / (1.0 + $half * $half)}]
        }
        set change [expr {($phase - $turned) / $slope}]
        set omega [expr {$omega + $change}]
        if {abs($change) < 1e-12 * $omega} {
            return [expr {$omega / $two_pi}]
        }
    }
    fail trapezoid_frequency "no convergence after 20 rounds"
}

# Frequency from the rising zero crossings between from and to, with the
# trapezoidal rule's shortfall over the time points of that window put back.
proc measure::trapezoid_window {times values from to} {
    set read [frequency $times $values $from $to]
    set first [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]
    set last [lsearch -sorted -real -bisect $times $to]
    return [trapezoid_frequency [lrange $times $first $last] $read]
}

proc measure::step_sizes {times} {
    set steps {}
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        lappend steps [expr {$time - $previous}]
        set previous $time
    }
    return $steps
}

# A hold can open with the oscillator still starting, whose small-signal
# frequency differs from the one at full swing. The count therefore starts
# after the last cycle below the fraction of the final swing. With rule
# trapezoid, the trapezoidal rule's shortfall over the steps counted is put
# back (trapezoid_frequency).
proc measure::hold_frequency {times values {fraction 0.95} {shortest 10e-9}
        {rule exact}} {
    check_series hold_frequency $times $values
    check_number hold_frequency fraction $fraction
    check_number hold_frequency shortest $shortest
    if {$fraction <= 0 || $fraction >= 1} {
        fail hold_frequency "fraction is $fraction, expected between 0 and 1"
    }
    set start [lindex $times 0]
    set end [lindex $times end]
    set cycles [cycle_swings hold_frequency $times $values $start $end]

    # final swing over the last tenth of the cycles
    set count [llength $cycles]
    set tail [expr {max(1, int(ceil($count / 10.0)))}]
    set total 0.0
    foreach cycle [lrange $cycles end-[expr {$tail - 1}] end] {
        set total [expr {$total + [lindex $cycle 1]}]
    }
    set threshold [expr {$fraction * $total / $tail}]

    set steady $start
    foreach cycle $cycles {
        lassign $cycle cycle_end swing
        if {$swing < $threshold} {
            set steady $cycle_end
        }
    }
    if {$end - $steady < $shortest} {
        fail hold_frequency [format "the swing stays below %g of its final\
            value until %.3g ns into the hold, which leaves %.3g ns, need\
            %.3g ns" $fraction [expr {1e9 * ($steady - $start)}] \
            [expr {1e9 * ($end - $steady)}] [expr {1e9 * $shortest}]]
    }
    switch -- $rule {
        exact {
            return [frequency $times $values $steady $end]
        }
        trapezoid {
            return [trapezoid_window $times $values $steady $end]
        }
    }
    fail hold_frequency "rule is '$rule', expected exact or trapezoid"
}

# Cycles run from one rising zero crossing to the next. Every cycle holds
# zero at both ends, so its swing starts from zero on both sides.
proc measure::cycle_swings {where times values from to} {
    set edges [window_edges $times $values $from $to]
    if {[llength $edges] < 2} {
        fail $where "[llength $edges] rising zero crossings between $from\
            and $to s, so there is no whole cycle"
    }

    set result {}
    set count [llength $times]
    set i 0
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        while {$i < $count && [lindex $times $i] < $start} {
            incr i
        }
        set high 0.0
        set low 0.0
        while {$i < $count && [lindex $times $i] <= $end} {
            set value [lindex $values $i]
            if {$value > $high} {
                set high $value
            } elseif {$value < $low} {
                set low $value
            }
            incr i
        }
        lappend result [list $end [expr {$high - $low}]]
    }
    return $result
}

proc measure::amplitude_pp {times values from to} {
    check_series amplitude_pp $times $values
    check_window amplitude_pp $from $to
    set swings [cycle_swings amplitude_pp $times $values $from $to]
    set total 0.0
    foreach cycle $swings {
        set total [expr {$total + [lindex $cycle 1]}]
    }
    return [expr {$total / [llength $swings]}]
}

proc measure::envelope {times values} {
    check_series envelope $times $values
    return [cycle_swings envelope $times $values \
        [lindex $times 0] [lindex $times end]]
}

proc measure::settle_time {times values from {fraction 0.9} {final {}}} {
    check_series settle_time $times $values
    check_number settle_time from $from
    check_number settle_time fraction $fraction
    if {$fraction <= 0 || $fraction >= 1} {
        fail settle_time "fraction is $fraction, expected between 0 and 1"
    }
    if {$final ne {}} {
        check_number settle_time final $final
        if {$final <= 0} {
            fail settle_time "final amplitude is $final, must be positive"
        }
    }

    # cycles ending after the start
    set cycles {}
    foreach cycle [cycle_swings settle_time $times $values \
            [lindex $times 0] [lindex $times end]] {
        if {[lindex $cycle 0] > $from} {
            lappend cycles $cycle
        }
    }
    set count [llength $cycles]
    if {$count == 0} {
        fail settle_time "no whole cycle ends after $from s"
    }

    # final amplitude, unless given
    if {$final eq {}} {
        set tail [expr {max(1, int(ceil($count / 10.0)))}]
        set total 0.0
        foreach cycle [lrange $cycles end-[expr {$tail - 1}] end] {
            set total [expr {$total + [lindex $cycle 1]}]
        }
        set final [expr {$total / $tail}]
    }
    set threshold [expr {$fraction * $final}]

    # last cycle below the threshold
    set below -1
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        if {[lindex $cycles $k 1] < $threshold} {
            set below $k
            break
        }
    }
    if {$below == $count - 1} {
        fail settle_time "the last cycle is below $fraction of the final\
            amplitude $final, so the amplitude has not settled"
    }
    if {$below < 0} {
        return [expr {[lindex $cycles 0 0] - $from}]
    }

    # Interpolate between the cycle ends on either side of the threshold
    # to avoid a whole-period step in the result.
    lassign [lindex $cycles $below] time_low swing_low
    lassign [lindex $cycles $below+1] time_high swing_high
    set settled [expr {$time_low + ($threshold - $swing_low)
        * ($time_high - $time_low) / ($swing_high - $swing_low)}]
    return [expr {$settled - $from}]
}

# Step of a smooth record at step_at. The level before is the mean over
# the lead window, the final level the mean over the last fifth of the
# record. Overshoot is the largest excursion past the final level, in
# percent of the step, and settling ends at the last sample outside the
# band (a fraction of the step) about the final level.
proc measure::step_response {times values step_at lead {band 0.1}} {
    check_series step_response $times $values
    foreach name {step_at lead band} {
        check_number step_response $name [set $name]
    }
    if {$lead <= 0 || $band <= 0 || $band >= 1} {
        fail step_response "lead is $lead s and band $band, need a positive\
            lead and a band between 0 and 1"
    }
    set start [lindex $times 0]
    set end [lindex $times end]
    if {$step_at - $lead < $start || $step_at >= $end} {
        fail step_response "the step at $step_at s and its lead of $lead s\
            do not lie inside the record, $start to $end s"
    }

    set before [average $times $values [expr {$step_at - $lead}] $step_at]
    set tail_from [expr {$end - 0.2 * ($end - $step_at)}]
    set final [average $times $values $tail_from $end]
    set step [expr {$final - $before}]
    if {$step == 0} {
        fail step_response "the record does not move at the step"
    }
    set sign [expr {$step > 0 ? 1.0 : -1.0}]

    set overshoot 0.0
    set settled $step_at
    foreach time $times value $values {
        if {$time <= $step_at} {
            continue
        }
        set past [expr {$sign * ($value - $final) / abs($step)}]
        set overshoot [expr {max($overshoot, $past)}]
        if {abs($value - $final) > $band * abs($step)} {
            set settled $time
        }
    }
    if {$settled >= $tail_from} {
        fail step_response [format "the record leaves the %g band after %.3g\
            ns, inside its final window, so it has not settled" $band \
            [expr {1e9 * ($settled - $step_at)}]]
    }
    return [dict create step $step overshoot_pct [expr {100.0 * $overshoot}] \
        settle [expr {$settled - $step_at}]]
}

# ----------------------------------------------------------------------------
# Tuning gain and band overlap
# ----------------------------------------------------------------------------

# Mean over a window centred on each sample, clipped at the ends of the
# record. Both window edges only move forward, so one pass does.
proc measure::moving_average {times values window} {
    check_series moving_average $times $values
    check_number moving_average window $window
    if {$window <= 0} {
        fail moving_average "window is $window s, must be positive"
    }

    # running integral at each sample
    set integral {0.0}
    set total 0.0
    foreach time_a [lrange $times 0 end-1] time_b [lrange $times 1 end] \
            value_a [lrange $values 0 end-1] value_b [lrange $values 1 end] {
        set total [expr {$total + 0.5 * ($value_a + $value_b)
            * ($time_b - $time_a)}]
        lappend integral $total
    }

    set first [lindex $times 0]
    set last [lindex $times end]
    set half [expr {0.5 * $window}]
    set count [llength $times]
    set left_index 0
    set right_index 0
    set result {}
    foreach time $times {
        set left [expr {max($first, $time - $half)}]
        set right [expr {min($last, $time + $half)}]
        while {$left_index < $count - 2
                && [lindex $times $left_index+1] <= $left} {
            incr left_index
        }
        while {$right_index < $count - 2
                && [lindex $times $right_index+1] <= $right} {
            incr right_index
        }
        set area 0.0
        foreach edge [list $left $right] index [list $left_index \
                $right_index] sign {-1.0 1.0} {
            set time_a [lindex $times $index]
            set value_a [lindex $values $index]
            set slope [expr {([lindex $values $index+1] - $value_a)
                / ([lindex $times $index+1] - $time_a)}]
            set offset [expr {$edge - $time_a}]
            set area [expr {$area + $sign * ([lindex $integral $index]
                + $offset * ($value_a + 0.5 * $slope * $offset))}]
        }
        lappend result [expr {$area / ($right - $left)}]
    }
    return $result
}

# The longest unbroken run wins, so a ramp that passes through the level
# on its way to another one is never taken for the hold.
proc measure::settled_span {times tunes level {from {}} {tolerance 1e-3}
        {shortest 10e-9}} {
    check_series settled_span $times $tunes tunes
    check_number settled_span level $level
    check_number settled_span tolerance $tolerance
    check_number settled_span shortest $shortest
    if {$from eq {}} {
        set from [lindex $times 0]
    }
    check_number settled_span from $from
    if {$tolerance <= 0} {
        fail settled_span "tolerance is $tolerance V, must be positive"
    }

    # longest run inside the tolerance
    set best_first {}
    set best_length -1.0
    set run_first {}
    set index 0
    foreach time $times tune $tunes {
        if {$time >= $from && abs($tune - $level) < $tolerance} {
            if {$run_first eq {}} {
                set run_first $index
            }
            set length [expr {$time - [lindex $times $run_first]}]
            if {$length > $best_length} {
                set best_first $run_first
                set best_last $index
                set best_length $length
            }
        } else {
            set run_first {}
        }
        incr index
    }

    set window [format "%g mV of %g V" [expr {1e3 * $tolerance}] $level]
    if {$best_first eq {}} {
        fail settled_span "tune never comes within $window after $from s"
    }
    set start [lindex $times $best_first]
    set end [lindex $times $best_last]
    if {$best_length < $shortest} {
        fail settled_span [format "tune stays within %s for only %.3g ns\
            (from %.6g ns), need %.3g ns" $window [expr {1e9 * $best_length}] \
            [expr {1e9 * $start}] [expr {1e9 * $shortest}]]
    }
    set span_times [lrange $times $best_first $best_last]
    set span_tunes [lrange $tunes $best_first $best_last]
    set mean [expr {[window_integral $span_times $span_tunes $start $end]
        / ($end - $start)}]
    return [dict create start $start end $end first $best_first \
        last $best_last tune $mean]
}

proc measure::step_gains {tunes freqs} {
    check_numbers step_gains tunes $tunes
    check_numbers step_gains freqs $freqs
    set count [llength $tunes]
    if {[llength $freqs] != $count} {
        fail step_gains "tunes has $count points but freqs has\
            [llength $freqs]"
    }
    if {$count < 2} {
        fail step_gains "need at least 2 tune points, got $count"
    }

    set gains {}
    set previous {}
    foreach index [lsort -real -indices $tunes] {
        set tune [lindex $tunes $index]
        set freq [lindex $freqs $index]
        if {$previous ne {}} {
            lassign $previous tune_before freq_before
            if {$tune == $tune_before} {
                fail step_gains "two points at a tune of $tune V"
            }
            lappend gains [expr {($freq - $freq_before)
                / ($tune - $tune_before)}]
        }
        set previous [list $tune $freq]
    }
    return $gains
}

# The varactor's inversion edge can reverse a step, so the ratio is never
# taken on magnitudes. A zero or negative step is an error.
proc measure::kvco_ratio {gains {tunes {}}} {
    check_numbers kvco_ratio gains $gains
    set count [llength $gains]
    if {$count == 0} {
        fail kvco_ratio "no step gains given"
    }
    if {$tunes ne {}} {
        check_numbers kvco_ratio tunes $tunes
        if {[llength $tunes] != $count + 1} {
            fail kvco_ratio "$count gains need [expr {$count + 1}] tunes,\
                got [llength $tunes]"
        }
        set tunes [lsort -real $tunes]
    }

    set step 0
    foreach gain $gains {
        incr step
        if {$gain <= 0} {
            set where "step $step of $count"
            if {$tunes ne {}} {
                append where " ([lindex $tunes $step-1] to\
                    [lindex $tunes $step] V)"
            }
            fail kvco_ratio "$where has a gain of [format %.4g $gain]\
                Hz/V, and every step must rise"
        }
    }
    return [expr {[tcl::mathfunc::max {*}$gains]
        / [tcl::mathfunc::min {*}$gains]}]
}

proc measure::check_range {where name range} {
    check_numbers $where $name $range
    if {[llength $range] != 2} {
        fail $where "$name must be a pair of frequencies, got\
            [llength $range] items"
    }
    lassign $range first second
    if {$first == $second} {
        fail $where "$name has zero width"
    }
    return [list [expr {min($first, $second)}] [expr {max($first, $second)}]]
}

proc measure::overlap_pct {range_a range_b} {
    lassign [check_range overlap_pct range_a $range_a] low_a high_a
    lassign [check_range overlap_pct range_b $range_b] low_b high_b
    set shared [expr {min($high_a, $high_b) - max($low_a, $low_b)}]
    set smaller [expr {min($high_a - $low_a, $high_b - $low_b)}]
    return [expr {100.0 * $shared / $smaller}]
}

# ----------------------------------------------------------------------------
# Divider, power and phase noise
# ----------------------------------------------------------------------------

proc measure::divider_ratio {in_times out_times count} {
    check_increasing divider_ratio in_times $in_times
    check_increasing divider_ratio out_times $out_times
    if {![string is integer -strict $count] || $count < 1} {
        fail divider_ratio "count is '$count', expected a positive integer"
    }
    if {[llength $out_times] < $count + 1} {
        fail divider_ratio "[llength $out_times] output edges, need\
            [expr {$count + 1}] for $count cycles"
    }
    set first [lindex $out_times 0]
    set last [lindex $out_times $count]
    if {[llength $in_times] == 0 || [lindex $in_times 0] >= $first} {
        fail divider_ratio "no input edge before the first output edge at\
            $first s"
    }

    if {[lindex $in_times end] < $last} {
        fail divider_ratio "input edges stop at [lindex $in_times end] s,\
            before the last output edge at $last s"
    }

    set edges 0
    foreach time $in_times {
        if {$time > $first && $time <= $last} {
            incr edges
        }
    }
    return [expr {double($edges) / $count}]
}

proc measure::check_inside {where times from to} {
    check_window $where $from $to
    set start [lindex $times 0]
    set stop [lindex $times end]
    if {$from < $start || $to > $stop} {
        fail $where "window $from to $to s lies outside the record\
            $start to $stop s"
    }
}

# trapezoids, cut at the window edges
proc measure::window_integral {times values from to} {
    set total 0.0
    set time_before [lindex $times 0]
    set value_before [lindex $values 0]
    foreach time $times value $values {
        if {$time > $from && $time_before < $to} {
            set slope [expr {($value - $value_before)
                / ($time - $time_before)}]
            set left [expr {max($time_before, $from)}]
            set right [expr {min($time, $to)}]
            set total [expr {$total + ($right - $left) * ($value_before
                + $slope * (0.5 * ($left + $right) - $time_before))}]
        }
        set time_before $time
        set value_before $value
    }
    return $total
}

proc measure::average {times values from to} {
    check_series average $times $values
    check_inside average $times $from $to
    return [expr {[window_integral $times $values $from $to]
        / ($to - $from)}]
}

proc measure::mean_power {times voltage current from to} {
    check_series mean_power $times $voltage voltage
    if {[llength $current] != [llength $times]} {
        fail mean_power "times has [llength $times] points but current has\
            [llength $current]"
    }
    check_numbers mean_power current $current
    check_inside mean_power $times $from $to
    set power [lmap volts $voltage amps $current {
        expr {$volts * $amps}
    }]
    return [expr {[window_integral $times $power $from $to] / ($to - $from)}]
}

proc measure::leeson_dbc {offset f0 q_loaded noise_factor signal_power_w
        {temperature_k 300.15}} {
    variable boltzmann
    foreach name {offset f0 q_loaded noise_factor signal_power_w
            temperature_k} {
        set value [set $name]
        check_number leeson_dbc $name $value
        if {$value <= 0} {
            fail leeson_dbc "$name is $value, must be positive"
        }
    }
    if {$noise_factor < 1} {
        fail leeson_dbc "noise_factor is $noise_factor, below 1"
    }

    set floor [expr {2.0 * $noise_factor * $boltzmann * $temperature_k
        / $signal_power_w}]
    set shaping [expr {1.0 + ($f0 / (2.0 * $q_loaded * $offset)) ** 2}]
    return [expr {10.0 * log10($floor * $shaping)}]
}

# ----------------------------------------------------------------------------
# Bench post scripts
# ----------------------------------------------------------------------------

proc measure::environment {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq {}} {
        fail environment "$name is not set"
    }
    return [string trim $::env($name)]
}

proc measure::environment_number {name} {
    set value [environment $name]
    if {![is_number $value]} {
        fail environment "$name is '$value', not a number"
    }
    return $value
}

# Fields of /proc/PID/stat after the command name, which may hold spaces:
# index 1 is the parent, 11 and 12 the user and system ticks, 13 and 14
# those of the children waited for.
proc measure::stat_fields {pid} {
    set channel [open /proc/$pid/stat]
    set text [read $channel]
    close $channel
    return [split [string trim [string range $text [string last ) $text]+2 end]]]
}

# CPU seconds of a process, and with children of the children that it has
# waited for. ngspice's analysis time is wall-clock time and grows with the
# machine's load, so it cannot stand for CPU time.
proc measure::cpu_seconds {{pid {}} {children 1}} {
    if {$pid eq {}} {
        set pid [pid]
    }
    set fields [stat_fields $pid]
    set indices [expr {$children ? {11 12 13 14} : {11 12}}]
    set total 0
    foreach index $indices {
        incr total [lindex $fields $index]
    }
    return [expr {$total / double([exec getconf CLK_TCK])}]
}

proc measure::figure_line {name value} {
    if {[string is integer -strict $value]} {
        return "$name = $value"
    }
    return [format "%s = %.6g" $name $value]
}

# The command returns a list of name and value pairs, a list of failure
# messages and, optionally, a list of messages for figures that it withheld.
# Figures are printed before any failure so that the log still shows what
# was measured. A withheld figure leaves its row unmeasured, so that row
# fails while the other figures of the run are still judged. Its message
# goes to stdout, because the sign-off tool voids the whole run on an error
# line.
proc measure::run_post {command} {
    if {[catch {uplevel #0 $command} result]} {
        puts stderr "error: $result"
        exit 1
    }
    lassign $result figures failures withheld
    foreach {name value} $figures {
        puts [figure_line $name $value]
    }
    flush stdout
    foreach message $withheld {
        puts "withheld: $message"
    }
    if {[llength $failures] > 0} {
        foreach message $failures {
            puts stderr "error: $message"
        }
        exit 1
    }
    exit 0
}
