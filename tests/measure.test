# ----------------------------------------------------------------------------
# measure.test              known-answer tests of the measurement library
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    clutank-measure-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set pi [expr {acos(-1)}]

# ----------------------------------------------------------------------------
# Matching and signals
# ----------------------------------------------------------------------------

# Expected is a value or a nested list of values, then a tolerance. Words
# that are not numbers must match exactly.
proc near_equal {expected actual tolerance} {
    if {[string is double -strict $expected]} {
        return [expr {[string is double -strict $actual]
            && abs($actual - $expected) <= $tolerance}]
    }
    if {[catch {llength $expected} count] || [catch {llength $actual} other]
            || $count != $other} {
        return 0
    }
    if {$count == 1 && [lindex $expected 0] eq $expected} {
        return [expr {$expected eq $actual}]
    }
    foreach item $expected result $actual {
        if {![near_equal $item $result $tolerance]} {
            return 0
        }
    }
    return 1
}

proc near_match {expected actual} {
    lassign $expected values tolerance
    return [near_equal $values $actual $tolerance]
}
customMatch near near_match

# samples from start to stop, time and value lists
proc signal {start stop step body} {
    set times {}
    set values {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$start + $index * $step}]
        lappend times $time
        lappend values [apply [list time $body] $time]
    }
    return [list $times $values]
}

# One cycle per nanosecond with forty samples a cycle, so peaks and zero
# crossings fall on samples. Cycle k takes item k of the list as its
# amplitude.
proc stepped_cycles {amplitudes} {
    set times {}
    set values {}
    set cycle 0
    foreach amplitude $amplitudes {
        for {set sample 0} {$sample < 40} {incr sample} {
            lappend times [expr {($cycle + $sample / 40.0) * 1e-9}]
            lappend values [expr {$sample == 0 ? 0.0
                : $amplitude * sin(2.0 * $::pi * $sample / 40.0)}]
        }
        incr cycle
    }
    return [list $times $values]
}

proc write_case {name text} {
    return [makeFile $text $name]
}

# ----------------------------------------------------------------------------
# read_table and column
# ----------------------------------------------------------------------------

set wrdata [join {
    { time            diff            tune           }
    { 0.000000000000000e+00 -1.000000000000000e-03  5.000000000000000e-01 }
    { 1.000000000000000e-10  2.500000000000000e-01  5.000000000000000e-01 }
    { 2.000000000000000e-10 -2.500000000000000e-01  7.000000000000000e-01 }
} \n]

test measure-read_table-1 {wrdata columns by name} -body {
    set table [measure::read_table [write_case plain.dat $wrdata]]
    list [dict keys $table] [measure::column $table time] \
        [measure::column $table diff] [measure::column $table tune]
} -match near -result {{{time diff tune} {0 1e-10 2e-10} {-1e-3 0.25 -0.25}
    {0.5 0.5 0.7}} 0} -cleanup {
    removeFile plain.dat
}

test measure-read_table-2 {CRLF, blank lines and a long exponent} -body {
    set text " time  diff\r\n\r\n 0.0  1.5e-100\r\n 1e-9  -2.0\r\n\r\n"
    set table [measure::read_table [write_case crlf.dat $text]]
    list [measure::column $table time] [measure::column $table diff]
} -result {{0.0 1e-9} {1.5e-100 -2.0}} -cleanup {
    removeFile crlf.dat
}

test measure-read_table-3 {missing file} -body {
    measure::read_table [file join $scratch absent.dat]
} -returnCodes error -result "measure::read_table: [file join $scratch \
    absent.dat] does not exist"

test measure-read_table-4 {empty file} -body {
    measure::read_table [write_case empty.dat "  \n"]
} -returnCodes error -match glob -result {measure::read_table: */empty.dat is empty} \
    -cleanup {
    removeFile empty.dat
}

test measure-read_table-5 {header and no rows} -body {
    measure::read_table [write_case header.dat " time diff tune\n"]
} -returnCodes error -match glob \
    -result {measure::read_table: */header.dat has a header but no data rows} \
    -cleanup {
    removeFile header.dat
}

test measure-read_table-6 {written without wr_vecnames} -body {
    measure::read_table [write_case names.dat " 0.0 1.0\n 1e-9 2.0\n"]
} -returnCodes error -match glob -result {measure::read_table: */names.dat line 1\
    holds numbers where the column names belong (write it with wr_vecnames set)} \
    -cleanup {
    removeFile names.dat
}

test measure-read_table-7 {written without wr_singlescale} -body {
    measure::read_table [write_case scale.dat " time diff time tune\n 0 1 0 2\n"]
} -returnCodes error -match glob -result {measure::read_table: */scale.dat names\
    column 'time' twice (write it with wr_singlescale set)} -cleanup {
    removeFile scale.dat
}

test measure-read_table-8 {garbled number} -body {
    measure::read_table [write_case garbled.dat \
        " time diff tune\n 0 0.1 0.5\n 1e-10 0.2x 0.5\n"]
} -returnCodes error -match glob -result {measure::read_table: */garbled.dat line 3\
    column 'diff' holds '0.2x', not a number} -cleanup {
    removeFile garbled.dat
}

test measure-read_table-9 {short row} -body {
    measure::read_table [write_case short.dat \
        " time diff tune\n 0 0.1 0.5\n 1e-10 0.2\n 2e-10 0.3 0.5\n"]
} -returnCodes error -match glob -result {measure::read_table: */short.dat line 3\
    has 2 fields but the header names 3 columns} -cleanup {
    removeFile short.dat
}

test measure-read_table-10 {nan and octal-looking fields are refused} -body {
    set results {}
    foreach field {nan inf 0x1f 007} {
        catch {measure::read_table [write_case odd.dat \
            " time diff\n 0 0.1\n 1e-10 $field\n"]} message
        lappend results [string match "*holds '$field', not a number" $message]
    }
    set results
} -result {1 1 1 1} -cleanup {
    removeFile odd.dat
}

test measure-read_table-11 {time going backwards} -body {
    measure::read_table [write_case back.dat \
        " time diff\n 0 0.1\n 2e-10 0.2\n 1e-10 0.3\n"]
} -returnCodes error -match glob -result {measure::read_table: */back.dat line 4:\
    time 1e-10 does not increase on 2e-10} -cleanup {
    removeFile back.dat
}

test measure-read_table-12 {folder in place of a file} -body {
    measure::read_table $scratch
} -returnCodes error -result "measure::read_table: $scratch is not a readable file"

test measure-column-1 {missing column names the ones present} -body {
    measure::column {time {0 1} diff {0 1}} tune
} -returnCodes error \
    -result {measure::column: no column 'tune' in the table (columns: time, diff)}

test measure-column-2 {not a table} -body {
    measure::column {time {0 1} diff} tune
} -returnCodes error -result {measure::column: the table is not a dict}

# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------

# 1 GHz sine rising at 0.105 ns, so samples every 10 ps sit symmetric
# about every crossing and interpolation is exact.
lassign [signal 0 3e-9 10e-12 {
    expr {sin(2.0 * $::pi * 1e9 * ($time - 0.105e-9))}
}] sine_times sine_values

test measure-crossings-1 {rising edges of a sine} -body {
    measure::crossings $sine_times $sine_values 0 rise
} -match near -result {{0.105e-9 1.105e-9 2.105e-9} 1e-16}

test measure-crossings-2 {falling edges of a sine} -body {
    measure::crossings $sine_times $sine_values 0 fall
} -match near -result {{0.605e-9 1.605e-9 2.605e-9} 1e-16}

test measure-crossings-3 {both edges in time order} -body {
    measure::crossings $sine_times $sine_values 0 both
} -match near \
    -result {{0.105e-9 0.605e-9 1.105e-9 1.605e-9 2.105e-9 2.605e-9} 1e-16}

test measure-crossings-4 {level other than zero} -body {
    list [measure::crossings {0 1 2 3} {0 0.6 1.2 1.8} 0.9 rise] \
        [measure::crossings {0 1 2 3} {0 0.6 1.2 1.8} 0.9 fall] \
        [measure::crossings {0 1 2 3} {1.8 1.2 0.6 0} 0.9 fall]
} -result {1.5 {} 1.5}

test measure-crossings-5 {samples on the level} -body {
    list [measure::crossings {0 1 2 3} {-1 0 0 1} 0 rise] \
        [measure::crossings {0 1 2} {-1 0 -1} 0 both] \
        [measure::crossings {0 1 2 3} {1 0 0 -1} 0 both]
} -result {1 {} 1}

test measure-crossings-6 {unknown edge} -body {
    measure::crossings {0 1} {-1 1} 0 up
} -returnCodes error \
    -result {measure::crossings: edge is 'up', expected rise, fall or both}

test measure-crossings-7 {lists of unequal length} -body {
    measure::crossings {0 1 2} {-1 1} 0 rise
} -returnCodes error \
    -result {measure::crossings: times has 3 points but values has 2}

test measure-crossings-8 {times not increasing} -body {
    measure::crossings {0 2 1} {-1 1 -1} 0 rise
} -returnCodes error \
    -result {measure::crossings: times does not increase at item 2 (2 then 1)}

test measure-crossings-9 {value not a number} -body {
    measure::crossings {0 1 2} {-1 1 x} 0 rise
} -returnCodes error \
    -result {measure::crossings: values item 2 is 'x', not a number}

# ----------------------------------------------------------------------------
# frequency
# ----------------------------------------------------------------------------

lassign [signal 0 10e-9 20e-12 {
    expr {0.7 * sin(2.0 * $::pi * 2.45e9 * $time + 0.3)}
}] tone_times tone_values

# phase-continuous step from 2.2 GHz to 2.4 GHz at 20 ns
lassign [signal 0 40e-9 10e-12 {
    if {$time < 20e-9} {
        set phase [expr {2.2e9 * $time}]
    } else {
        set phase [expr {2.2e9 * 20e-9 + 2.4e9 * ($time - 20e-9)}]
    }
    expr {sin(2.0 * $::pi * $phase)}
}] step_times step_values

test measure-frequency-1 {sine at 2.45 GHz, rising edges only} -body {
    measure::frequency $tone_times $tone_values 1e-9 9e-9
} -match near -result {2.45e9 2e5}

test measure-frequency-2 {window before a frequency step} -body {
    measure::frequency $step_times $step_values 0 18e-9
} -match near -result {2.2e9 2e5}

test measure-frequency-3 {window after a frequency step} -body {
    measure::frequency $step_times $step_values 22e-9 40e-9
} -match near -result {2.4e9 2e5}

test measure-frequency-4 {too few edges in the window} -body {
    measure::frequency $tone_times $tone_values 1e-9 1.5e-9
} -returnCodes error -result {measure::frequency: only 1 rising zero crossings\
    between 1e-9 and 1.5e-9 s, need at least 3}

test measure-frequency-5 {window end before its start} -body {
    measure::frequency $tone_times $tone_values 9e-9 1e-9
} -returnCodes error \
    -result {measure::frequency: window end 1e-9 is not after its start 9e-9}

# ----------------------------------------------------------------------------
# trapezoid_frequency
# ----------------------------------------------------------------------------

# A sine as the trapezoidal rule carries it: each step of h turns the phase
# by 2 atan(w h / 2). Steps cycle through the list given, from time 0 to
# stop.
proc trapezoid_sine {frequency steps stop} {
    set omega [expr {2.0 * $::pi * $frequency}]
    set time 0.0
    set phase 0.0
    set times {}
    set values {}
    set index 0
    while {$time < $stop} {
        lappend times $time
        lappend values [expr {sin($phase)}]
        set step [lindex $steps [expr {$index % [llength $steps]}]]
        set time [expr {$time + $step}]
        set phase [expr {$phase + 2.0 * atan($omega * $step / 2.0)}]
        incr index
    }
    return [list $times $values]
}

test measure-trapezoid_frequency-1 {10 ps steps read 0.2% low} -body {
    lassign [trapezoid_sine 2.45e9 {10e-12} 40e-9] times values
    set read [measure::frequency $times $values 1e-9 39e-9]
    expr {($read - 2.45e9) / 2.45e9}
} -match near -result {-1.975e-3 2e-5}

test measure-trapezoid_frequency-2 {10 ps steps put back} -body {
    lassign [trapezoid_sine 2.45e9 {10e-12} 40e-9] times values
    set read [measure::frequency $times $values 1e-9 39e-9]
    measure::trapezoid_frequency $times $read
} -match near -result {2.45e9 2e4}

test measure-trapezoid_frequency-3 {steps of 5 and 15 ps put back} -body {
    lassign [trapezoid_sine 2.6e9 {5e-12 15e-12} 40e-9] times values
    set read [measure::frequency $times $values 1e-9 39e-9]
    measure::trapezoid_frequency $times $read
} -match near -result {2.6e9 5e4}

test measure-trapezoid_frequency-4 {14 ps steps put back} -body {
    lassign [trapezoid_sine 2.3e9 {14e-12} 40e-9] times values
    set read [measure::frequency $times $values 1e-9 39e-9]
    measure::trapezoid_frequency $times $read
} -match near -result {2.3e9 5e4}

test measure-trapezoid_frequency-5 {steps of a quarter cycle} -body {
    measure::trapezoid_frequency {0 150e-12 300e-12} 2.45e9
} -returnCodes error -result {measure::trapezoid_frequency: a step of 1.5e-10 s\
    turns a sine of 2.45e+09 Hz by a quarter cycle or more}

test measure-trapezoid_frequency-6 {five steps a cycle put back} -body {
    set step [expr {tan($::pi / 5.0) / ($::pi * 1e9)}]
    lassign [trapezoid_sine 1e9 [list $step] 40e-9] times values
    measure::trapezoid_frequency $times [expr {1.0 / (5.0 * $step)}]
} -match near -result {1e9 1}

test measure-trapezoid_frequency-7 {garbled frequency} -body {
    measure::trapezoid_frequency {0 10e-12 20e-12} 2.45x9
} -returnCodes error \
    -result {measure::trapezoid_frequency: frequency is '2.45x9', not a number}

test measure-trapezoid_frequency-8 {times out of order} -body {
    measure::trapezoid_frequency {0 20e-12 10e-12} 2.45e9
} -returnCodes error -match glob -result {measure::trapezoid_frequency: *}

# ----------------------------------------------------------------------------
# hold_frequency
# ----------------------------------------------------------------------------

# Cycles of period (ns) and amplitude, forty samples each, starting on a
# zero. The first cycles are small and run at 0.9 GHz, as a starting
# oscillator can, and the rest run at 1 GHz.
proc cycle_train {cycles} {
    set times {}
    set values {}
    set start 0.0
    foreach {period amplitude} $cycles {
        for {set sample 0} {$sample < 40} {incr sample} {
            lappend times [expr {$start + $period * $sample / 40.0 * 1e-9}]
            lappend values [expr {$sample == 0 ? 0.0
                : $amplitude * sin(2.0 * $::pi * $sample / 40.0)}]
        }
        set start [expr {$start + $period * 1e-9}]
    }
    return [list $times $values]
}

set starting_train [concat {1.11111111 0.05 1.11111111 0.2 1.11111111 0.6} \
    [lrepeat 14 1.0 1.0]]

test measure-hold_frequency-1 {start-up left out} -body {
    lassign [cycle_train $starting_train] times values
    measure::hold_frequency $times $values 0.95 10e-9
} -match near -result {1e9 1e-3}

test measure-hold_frequency-2 {the same hold counted whole reads low} -body {
    lassign [cycle_train $starting_train] times values
    measure::frequency $times $values [lindex $times 0] [lindex $times end]
} -match near -result {0.98540e9 1e5}

test measure-hold_frequency-3 {settled hold counted whole} -body {
    lassign [cycle_train [lrepeat 16 1.0 1.0]] times values
    measure::hold_frequency $times $values 0.95 10e-9
} -match near -result {1e9 1e-3}

test measure-hold_frequency-4 {too little left after the start-up} -body {
    lassign [cycle_train $starting_train] times values
    measure::hold_frequency $times $values 0.95 15e-9
} -returnCodes error -result {measure::hold_frequency: the swing stays below\
    0.95 of its final value until 3.33 ns into the hold, which leaves 14 ns,\
    need 15 ns}

test measure-hold_frequency-5 {fraction out of range} -body {
    lassign [cycle_train $starting_train] times values
    measure::hold_frequency $times $values 95 10e-9
} -returnCodes error \
    -result {measure::hold_frequency: fraction is 95, expected between 0 and 1}

test measure-hold_frequency-6 {unknown rule} -body {
    lassign [cycle_train [lrepeat 16 1.0 1.0]] times values
    measure::hold_frequency $times $values 0.95 10e-9 gear
} -returnCodes error \
    -result {measure::hold_frequency: rule is 'gear', expected exact or trapezoid}

# ----------------------------------------------------------------------------
# amplitude_pp and envelope
# ----------------------------------------------------------------------------

# 1 GHz, +0.7 V on the positive half cycle and -0.5 V on the negative
lassign [signal 0 10e-9 25e-12 {
    set value [expr {sin(2.0 * $::pi * 1e9 * $time)}]
    expr {$value > 0 ? 0.7 * $value : 0.5 * $value}
}] uneven_times uneven_values

test measure-amplitude_pp-1 {unequal half cycles} -body {
    measure::amplitude_pp $uneven_times $uneven_values 0.5e-9 9.5e-9
} -match near -result {1.2 1e-9}

test measure-amplitude_pp-2 {mean over the cycles in the window} -body {
    lassign [stepped_cycles {0.1 0.2 0.4 0.6 0.8 1.0 1.2}] times values
    measure::amplitude_pp $times $values 2.5e-9 6.5e-9
} -match near -result {1.6 1e-9}

test measure-amplitude_pp-3 {no whole cycle} -body {
    measure::amplitude_pp $uneven_times $uneven_values 0.5e-9 1.5e-9
} -returnCodes error -result {measure::amplitude_pp: 1 rising zero crossings\
    between 0.5e-9 and 1.5e-9 s, so there is no whole cycle}

test measure-envelope-1 {swing of each whole cycle} -body {
    lassign [stepped_cycles {0.1 0.2 0.4 0.6 0.8}] times values
    set result {}
    foreach cycle [measure::envelope $times $values] {
        lappend result {*}$cycle
    }
    set result
} -match near -result {{2e-9 0.4 3e-9 0.8 4e-9 1.2} 1e-12}

# ----------------------------------------------------------------------------
# settle_time
# ----------------------------------------------------------------------------

# Cycle k ends at k + 1 ns. Swings from the second cycle on are
# 0.2 0.6 1.0 1.4 1.7 1.9 and then 2.0.
set growing {0.05 0.1 0.3 0.5 0.7 0.85 0.95 1.0 1.0 1.0 1.0 1.0}

test measure-settle_time-1 {90% of the final swing} -body {
    lassign [stepped_cycles $growing] times values
    measure::settle_time $times $values 0.5e-9
} -match near -result {6.0e-9 1e-15}

test measure-settle_time-2 {other fraction} -body {
    lassign [stepped_cycles $growing] times values
    measure::settle_time $times $values 0.5e-9 0.5
} -match near -result {3.5e-9 1e-15}

test measure-settle_time-3 {final amplitude given} -body {
    lassign [stepped_cycles $growing] times values
    measure::settle_time $times $values 0.5e-9 0.9 1.6
} -match near -result {4.63333333e-9 1e-15}

test measure-settle_time-4 {already settled} -body {
    lassign [stepped_cycles {1 1 1 1 1 1}] times values
    measure::settle_time $times $values 0.5e-9
} -match near -result {1.5e-9 1e-15}

test measure-settle_time-5 {falling at the end} -body {
    lassign [stepped_cycles {0.2 0.6 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 0.5 \
        0.5}] times values
    measure::settle_time $times $values 0 0.9 2.0
} -returnCodes error -result {measure::settle_time: the last cycle is below 0.9\
    of the final amplitude 2.0, so the amplitude has not settled}

test measure-settle_time-6 {fraction out of range} -body {
    lassign [stepped_cycles $growing] times values
    measure::settle_time $times $values 0 1.5
} -returnCodes error \
    -result {measure::settle_time: fraction is 1.5, expected between 0 and 1}

test measure-settle_time-7 {final amplitude not positive} -body {
    lassign [stepped_cycles $growing] times values
    measure::settle_time $times $values 0 0.9 -2
} -returnCodes error \
    -result {measure::settle_time: final amplitude is -2, must be positive}

test measure-settle_time-8 {start after the last cycle} -body {
    lassign [stepped_cycles $growing] times values
    measure::settle_time $times $values 20e-9
} -returnCodes error \
    -result {measure::settle_time: no whole cycle ends after 20e-9 s}

# ----------------------------------------------------------------------------
# moving_average
# ----------------------------------------------------------------------------

test measure-moving_average-1 {step through a 2 s window} -body {
    measure::moving_average {0 1 2 3 4} {0 0 2 2 2} 2
} -match near -result {{0 0.5 1.5 2 2} 1e-12}

test measure-moving_average-2 {window cutting segments} -body {
    measure::moving_average {0 1 2 3 4} {0 0 2 2 2} 0.5
} -match near -result {{0 0.125 1.875 2 2} 1e-12}

# 0.7 V with 2 mV of ripple at 4.4 GHz, sampled every 10 ps
test measure-moving_average-3 {ripple averaged out} -body {
    lassign [signal 0 20e-9 10e-12 {
        expr {0.7 + 2e-3 * sin(2.0 * $::pi * 4.4e9 * $time)}
    }] times tunes
    set worst 0.0
    foreach value [lrange [measure::moving_average $times $tunes 1e-9] 100 \
            end-100] {
        set worst [expr {max($worst, abs($value - 0.7))}]
    }
    expr {$worst < 0.2e-3}
} -result 1

test measure-moving_average-4 {window not positive} -body {
    measure::moving_average {0 1 2} {0 1 2} 0
} -returnCodes error -result {measure::moving_average: window is 0 s, must be positive}

# ----------------------------------------------------------------------------
# settled_span
# ----------------------------------------------------------------------------

# mid-rail start-up to 5 ns, 0.5 V from 6 to 18 ns, 0.7 V from 19 to 31 ns,
# 0.9 V from 32 ns to the end
lassign [signal 0 40e-9 0.1e-9 {
    set ns [expr {round($time * 1e10) / 10.0}]
    if {$ns <= 5} {
        return 0.9
    } elseif {$ns < 6} {
        expr {0.9 - 0.4 * ($ns - 5)}
    } elseif {$ns <= 18} {
        return 0.5
    } elseif {$ns < 19} {
        expr {0.5 + 0.2 * ($ns - 18)}
    } elseif {$ns <= 31} {
        return 0.7
    } elseif {$ns < 32} {
        expr {0.7 + 0.2 * ($ns - 31)}
    } else {
        return 0.9
    }
}] stair_times stair_tunes

proc span_summary {span} {
    return [list [dict get $span start] [dict get $span end] \
        [dict get $span tune]]
}

test measure-settled_span-1 {hold found with its mean tune} -body {
    span_summary [measure::settled_span $stair_times $stair_tunes 0.5]
} -match near -result {{6e-9 18e-9 0.5} 1e-12}

test measure-settled_span-2 {indices bound the hold} -body {
    set span [measure::settled_span $stair_times $stair_tunes 0.7]
    list [dict get $span first] [dict get $span last]
} -result {190 310}

test measure-settled_span-3 {longest run wins over the start-up} -body {
    span_summary [measure::settled_span $stair_times $stair_tunes 0.9 {} \
        1e-3 4e-9]
} -match near -result {{32e-9 40e-9 0.9} 1e-12}

test measure-settled_span-4 {later start leaves the start-up out} -body {
    lassign [signal 0 30e-9 0.1e-9 {
        expr {$time < 15e-9 ? 0.9 : ($time < 16e-9 ? 0.5 : 0.9)}
    }] times tunes
    span_summary [measure::settled_span $times $tunes 0.9 16e-9 1e-3 4e-9]
} -match near -result {{16e-9 30e-9 0.9} 1e-12}

test measure-settled_span-5 {offset inside the tolerance} -body {
    set tunes [lmap tune $stair_tunes {expr {$tune + 0.4e-3}}]
    dict get [measure::settled_span $stair_times $tunes 0.7] tune
} -match near -result {0.7004 1e-9}

test measure-settled_span-6 {offset outside the tolerance} -body {
    set tunes [lmap tune $stair_tunes {expr {$tune + 1.5e-3}}]
    list [catch {measure::settled_span $stair_times $tunes 0.7}] \
        {*}[span_summary [measure::settled_span $stair_times $tunes 0.7 {} \
        2e-3]]
} -match near -result {{1 19e-9 31e-9 0.7015} 1e-12}

test measure-settled_span-7 {hold shorter than 10 ns} -body {
    measure::settled_span $stair_times $stair_tunes 0.9
} -returnCodes error -result {measure::settled_span: tune stays within 1 mV of\
    0.9 V for only 8 ns (from 32 ns), need 10 ns}

test measure-settled_span-8 {level passed only on a ramp} -body {
    measure::settled_span $stair_times $stair_tunes 0.6
} -returnCodes error -result {measure::settled_span: tune stays within 1 mV of\
    0.6 V for only 0 ns (from 18.5 ns), need 10 ns}

test measure-settled_span-9 {level never reached} -body {
    measure::settled_span $stair_times $stair_tunes 1.3
} -returnCodes error -result {measure::settled_span: tune never comes within\
    1 mV of 1.3 V after 0.0 s}

# ----------------------------------------------------------------------------
# step_gains and kvco_ratio
# ----------------------------------------------------------------------------

set tunes {0.5 0.7 0.9 1.1 1.3}
set freqs {2.2000e9 2.2080e9 2.2240e9 2.2440e9 2.2560e9}

test measure-step_gains-1 {gains of four 0.2 V steps} -body {
    measure::step_gains $tunes $freqs
} -match near -result {{40e6 80e6 100e6 60e6} 1e-3}

test measure-step_gains-2 {points in any order} -body {
    measure::step_gains {0.9 0.5 1.3 0.7 1.1} \
        {2.2240e9 2.2000e9 2.2560e9 2.2080e9 2.2440e9}
} -match near -result {{40e6 80e6 100e6 60e6} 1e-3}

test measure-step_gains-3 {falling frequency gives negative gains} -body {
    measure::step_gains {0.5 0.7} {2.2080e9 2.2000e9}
} -match near -result {-40e6 1e-3}

test measure-step_gains-4 {two points at one tune} -body {
    measure::step_gains {0.5 0.7 0.7} {2.2e9 2.21e9 2.22e9}
} -returnCodes error -result {measure::step_gains: two points at a tune of 0.7 V}

test measure-step_gains-5 {lists of unequal length} -body {
    measure::step_gains {0.5 0.7 0.9} {2.2e9 2.21e9}
} -returnCodes error \
    -result {measure::step_gains: tunes has 3 points but freqs has 2}

test measure-step_gains-6 {single point} -body {
    measure::step_gains {0.5} {2.2e9}
} -returnCodes error -result {measure::step_gains: need at least 2 tune points, got 1}

test measure-kvco_ratio-1 {largest over smallest} -body {
    measure::kvco_ratio {40e6 80e6 100e6 60e6}
} -match near -result {2.5 1e-12}

test measure-kvco_ratio-2 {worst pick in both orders} -body {
    list [measure::kvco_ratio {100e6 40e6}] [measure::kvco_ratio {40e6 100e6}]
} -match near -result {{2.5 2.5} 1e-12}

# Steps of +12, +10, +5 and -5 MHz per 0.2 V would read 2.4 on magnitudes.
test measure-kvco_ratio-3 {reversed last step} -body {
    measure::kvco_ratio [measure::step_gains $tunes \
        {2.200e9 2.212e9 2.222e9 2.227e9 2.222e9}] $tunes
} -returnCodes error -result {measure::kvco_ratio: step 4 of 4 (1.1 to 1.3 V)\
    has a gain of -2.5e+07 Hz/V, and every step must rise}

test measure-kvco_ratio-4 {reversed first step, no tunes given} -body {
    measure::kvco_ratio {-25e6 60e6 50e6 40e6}
} -returnCodes error -result {measure::kvco_ratio: step 1 of 4 has a gain of\
    -2.5e+07 Hz/V, and every step must rise}

test measure-kvco_ratio-5 {flat step} -body {
    measure::kvco_ratio {40e6 0 100e6 60e6} $tunes
} -returnCodes error -result {measure::kvco_ratio: step 2 of 4 (0.7 to 0.9 V)\
    has a gain of 0 Hz/V, and every step must rise}

test measure-kvco_ratio-6 {every step falling} -body {
    measure::kvco_ratio {-40e6 -100e6}
} -returnCodes error -result {measure::kvco_ratio: step 1 of 2 has a gain of\
    -4e+07 Hz/V, and every step must rise}

test measure-kvco_ratio-7 {no gains} -body {
    measure::kvco_ratio {}
} -returnCodes error -result {measure::kvco_ratio: no step gains given}

test measure-kvco_ratio-8 {tunes that do not match the gains} -body {
    measure::kvco_ratio {40e6 80e6} $tunes
} -returnCodes error -result {measure::kvco_ratio: 2 gains need 3 tunes, got 5}

# ----------------------------------------------------------------------------
# overlap_pct
# ----------------------------------------------------------------------------

test measure-overlap_pct-1 {first range smaller} -body {
    list [measure::overlap_pct {2.430e9 2.480e9} {2.445e9 2.505e9}] \
        [measure::overlap_pct {2.445e9 2.505e9} {2.430e9 2.480e9}]
} -match near -result {{70 70} 1e-9}

test measure-overlap_pct-2 {second range smaller} -body {
    list [measure::overlap_pct {2.430e9 2.490e9} {2.445e9 2.495e9}] \
        [measure::overlap_pct {2.445e9 2.495e9} {2.430e9 2.490e9}]
} -match near -result {{90 90} 1e-9}

test measure-overlap_pct-3 {ends in either order} -body {
    measure::overlap_pct {2.480e9 2.430e9} {2.505e9 2.445e9}
} -match near -result {70 1e-9}

test measure-overlap_pct-4 {a gap reads negative} -body {
    measure::overlap_pct {2.40e9 2.45e9} {2.46e9 2.50e9}
} -match near -result {-25 1e-9}

test measure-overlap_pct-5 {range of zero width} -body {
    measure::overlap_pct {2.40e9 2.40e9} {2.46e9 2.50e9}
} -returnCodes error -result {measure::overlap_pct: range_a has zero width}

test measure-overlap_pct-6 {range that is not a pair} -body {
    measure::overlap_pct {2.40e9 2.45e9} {2.46e9 2.48e9 2.50e9}
} -returnCodes error \
    -result {measure::overlap_pct: range_b must be a pair of frequencies, got 3 items}

# ----------------------------------------------------------------------------
# divider_ratio
# ----------------------------------------------------------------------------

proc edge_train {count start period} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$start + $index * $period}]
    }
    return $edges
}
set input_edges [edge_train 300 0.0 0.4e-9]

test measure-divider_ratio-1 {divide by 4} -body {
    measure::divider_ratio $input_edges [edge_train 60 0.1e-9 1.6e-9] 50
} -result 4.0

test measure-divider_ratio-2 {divide by 2} -body {
    measure::divider_ratio $input_edges [edge_train 60 0.1e-9 0.8e-9] 50
} -result 2.0

test measure-divider_ratio-3 {too few output edges} -body {
    measure::divider_ratio $input_edges {1e-9 2.6e-9 4.2e-9} 50
} -returnCodes error \
    -result {measure::divider_ratio: 3 output edges, need 51 for 50 cycles}

test measure-divider_ratio-4 {input starting after the output} -body {
    measure::divider_ratio {2e-9 3e-9 4e-9} {1e-9 5e-9} 1
} -returnCodes error -result {measure::divider_ratio: no input edge before the\
    first output edge at 1e-9 s}

test measure-divider_ratio-5 {input ending before the output} -body {
    measure::divider_ratio {0 1e-9 2e-9} {0.5e-9 4.5e-9} 1
} -returnCodes error -result {measure::divider_ratio: input edges stop at 2e-9\
    s, before the last output edge at 4.5e-9 s}

test measure-divider_ratio-6 {count not a positive integer} -body {
    measure::divider_ratio $input_edges {1e-9 2e-9} 0
} -returnCodes error \
    -result {measure::divider_ratio: count is '0', expected a positive integer}

# ----------------------------------------------------------------------------
# average and mean_power
# ----------------------------------------------------------------------------

test measure-average-1 {whole record} -body {
    measure::average {0 1 2 3 4} {0 2 2 0 0} 0 4
} -match near -result {1.0 1e-12}

test measure-average-2 {window cutting two segments} -body {
    measure::average {0 1 2 3 4} {0 2 2 0 0} 0.5 1.5
} -match near -result {1.75 1e-12}

test measure-average-3 {window outside the record} -body {
    measure::average {0 1 2 3 4} {0 2 2 0 0} 1 5
} -returnCodes error \
    -result {measure::average: window 1 to 5 s lies outside the record 0 to 4 s}

test measure-mean_power-1 {mean of the product, not of each factor} -body {
    measure::mean_power {0 1 2} {2 1 2} {1 3 1} 0 2
} -match near -result {2.5 1e-12}

test measure-mean_power-2 {window inside the record} -body {
    measure::mean_power {0 1 2} {2 1 2} {1 3 1} 0.5 1.5
} -match near -result {2.75 1e-12}

test measure-mean_power-3 {sign of the current kept} -body {
    measure::mean_power {0 1e-9} {1.8 1.8} {-5e-3 -5e-3} 0 1e-9
} -match near -result {-9e-3 1e-12}

test measure-mean_power-4 {current list too short} -body {
    measure::mean_power {0 1 2} {2 1 2} {1 3} 0 2
} -returnCodes error \
    -result {measure::mean_power: times has 3 points but current has 2}

test measure-mean_power-5 {garbled current} -body {
    measure::mean_power {0 1 2} {2 1 2} {1 3 l} 0 2
} -returnCodes error -result {measure::mean_power: current item 2 is 'l', not a number}

# ----------------------------------------------------------------------------
# leeson_dbc
# ----------------------------------------------------------------------------

# 0.9 V peak on 350 ohm, loaded Q 9, noise factor 2, 1 MHz from 2.45 GHz
test measure-leeson_dbc-1 {known estimate} -body {
    measure::leeson_dbc 1e6 2.45e9 9 2 [expr {0.9 ** 2 / 700.0}]
} -match near -result {-125.76095 1e-4}

test measure-leeson_dbc-2 {doubled Q gains 6 dB} -body {
    measure::leeson_dbc 1e6 2.45e9 18 2 [expr {0.9 ** 2 / 700.0}]
} -match near -result {-131.78084 1e-4}

test measure-leeson_dbc-3 {temperature given} -body {
    measure::leeson_dbc 1e5 2.4e9 10 2 1e-3 300
} -match near -result {-106.22373 1e-4}

test measure-leeson_dbc-4 {negative power} -body {
    measure::leeson_dbc 1e6 2.45e9 9 2 -1e-3
} -returnCodes error \
    -result {measure::leeson_dbc: signal_power_w is -1e-3, must be positive}

test measure-leeson_dbc-5 {noise factor below 1} -body {
    measure::leeson_dbc 1e6 2.45e9 9 0.5 1e-3
} -returnCodes error -result {measure::leeson_dbc: noise_factor is 0.5, below 1}

# ----------------------------------------------------------------------------
# Post script support
# ----------------------------------------------------------------------------

test measure-environment-1 {variable read and trimmed} -setup {
    set env(CLUTANK_TEST_VALUE) " 1.62 "
} -body {
    measure::environment_number CLUTANK_TEST_VALUE
} -cleanup {
    unset env(CLUTANK_TEST_VALUE)
} -result 1.62

test measure-environment-2 {variable not set} -body {
    measure::environment CLUTANK_TEST_VALUE
} -returnCodes error -result {measure::environment: CLUTANK_TEST_VALUE is not set}

test measure-environment-3 {variable not a number} -setup {
    set env(CLUTANK_TEST_VALUE) 1.8V
} -body {
    measure::environment_number CLUTANK_TEST_VALUE
} -cleanup {
    unset env(CLUTANK_TEST_VALUE)
} -returnCodes error \
    -result {measure::environment: CLUTANK_TEST_VALUE is '1.8V', not a number}

test measure-figure_line-1 {integers as they are, others to six digits} -body {
    list [measure::figure_line band 21] [measure::figure_line ratio 4.0] \
        [measure::figure_line f_low_ghz 2.43000008116198] \
        [measure::figure_line margin_mhz -3.25]
} -result {{band = 21} {ratio = 4} {f_low_ghz = 2.43} {margin_mhz = -3.25}}

# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

# A second-order step, 1 - exp(-a t) (cos(b t) + a/b sin(b t)) with
# a = 1e7/s and b = 2e7/s, overshoots by exp(-pi a / b) = 20.79% and last
# leaves a band of 10% about its final value 214.5 ns after the step,
# sampled every nanosecond.
proc second_order {level step} {
    set times {}
    set values {}
    for {set k -100} {$k <= 1000} {incr k} {
        set t [expr {$k * 1e-9}]
        set response 0.0
        if {$t > 0} {
            set response [expr {1.0 - exp(-1e7 * $t) * (cos(2e7 * $t) + 0.5 * sin(2e7 * $t))}]
        }
        lappend times [expr {$t + 1e-7}]
        lappend values [expr {$level + $step * $response}]
    }
    return [list $times $values]
}

test measure-step_response-1 {rising step, overshoot and settling} -body {
    lassign [second_order 1.0 0.02] times values
    set result [measure::step_response $times $values 1e-7 5e-8]
    list [expr {1e3 * [dict get $result step]}] [dict get $result overshoot_pct] \
        [expr {1e9 * [dict get $result settle]}]
} -match near -result {{20.0 20.79 214.5} 1.0}

test measure-step_response-2 {falling step gives the same overshoot} -body {
    lassign [second_order 1.0 -0.02] times values
    set result [measure::step_response $times $values 1e-7 5e-8]
    list [expr {1e3 * [dict get $result step]}] [dict get $result overshoot_pct] \
        [expr {1e9 * [dict get $result settle]}]
} -match near -result {{-20.0 20.79 214.5} 1.0}

test measure-step_response-3 {a wider band settles sooner} -body {
    lassign [second_order 1.0 0.02] times values
    set tight [dict get [measure::step_response $times $values 1e-7 5e-8 0.05] settle]
    set loose [dict get [measure::step_response $times $values 1e-7 5e-8 0.25] settle]
    expr {$tight > $loose}
} -result 1

test measure-step_response-4 {flat record} -body {
    lassign [second_order 1.0 0.0] times values
    measure::step_response $times $values 1e-7 5e-8
} -returnCodes error -result {measure::step_response: the record does not move at the step}

test measure-step_response-5 {record still ringing in its final window} -body {
    lassign [second_order 1.0 0.02] times values
    measure::step_response [lrange $times 0 160] [lrange $values 0 160] 1e-7 5e-8
} -returnCodes error -match glob -result {measure::step_response: the record leaves the 0.1 band after *}

test measure-step_response-6 {lead before the record} -body {
    lassign [second_order 1.0 0.02] times values
    measure::step_response $times $values 1e-7 2e-7
} -returnCodes error -match glob -result {measure::step_response: the step at 1e-7 s*}

cleanupTests
file delete -force $scratch
