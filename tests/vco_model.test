# ----------------------------------------------------------------------------
# vco_model.test            VCO model against its equation and table rules
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases model]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    clutank-vco-[pid]]
file mkdir $scratch/tcltest
configure -tmpdir $scratch/tcltest

set pi [expr {acos(-1)}]

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

set image [file join $scratch clutank_vco_model_tb.vvp]
exec iverilog -g2012 -o $image -s clutank_vco_model_tb \
    [file join $here clutank_vco_model_tb.sv] \
    [file join $root model clutank_vco_model.sv]

# Returns the exit status and the output of one run
proc run_model {tables} {
    set status 0
    if {[catch {exec vvp -n $::image +tables=$tables 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Tank equation, written apart from the model
# ----------------------------------------------------------------------------

proc load_tables {path} {
    set tables [dict create units {}]
    foreach line [split [read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {[lindex $words 0] eq "unit"} {
            dict lappend tables units [lrange $words 1 end]
        } else {
            dict set tables [lindex $words 0] [lrange $words 1 end]
        }
    }
    return $tables
}

proc varactor {tables key tune} {
    set tunes [dict get $tables tune_v]
    set values [dict get $tables $key]
    set last [expr {[llength $tunes] - 2}]
    set index 0
    while {$index < $last && $tune >= [lindex $tunes $index+1]} {
        incr index
    }
    set tune_a [lindex $tunes $index]
    set tune_b [lindex $tunes $index+1]
    set value_a [lindex $values $index]
    set value_b [lindex $values $index+1]
    return [expr {$value_a + ($value_b - $value_a) * ($tune - $tune_a) / ($tune_b - $tune_a)}]
}

# A unit is on while its bit of the code is 0. The fixed part and the
# varactor go from their band 0 tables to their band 31 tables with the code.
proc frequency {tables code tune} {
    set share [expr {$code / 31.0}]
    set bottom [expr {[dict get $tables fixed_band0_f]
        + [varactor $tables varactor_band0_f $tune]}]
    set top [expr {[dict get $tables fixed_band31_f]
        + [varactor $tables varactor_band31_f $tune]}]
    set capacitance [expr {$bottom + ($top - $bottom) * $share}]
    foreach unit [dict get $tables units] {
        lassign $unit index bit on off
        set capacitance [expr {$capacitance + ((($code >> $bit) & 1) ? $off : $on)}]
    }
    set inductance [dict get $tables inductance_h]
    set resistance [dict get $tables series_ohm]
    return [expr {sqrt(1.0 / ($inductance * $capacitance)
        - ($resistance / $inductance) ** 2) / (2.0 * $::pi)}]
}

# Largest relative error over the frequency lines of a run
proc equation_error {tables output} {
    set worst 0.0
    set count 0
    foreach {-> code tune value} [regexp -all -line -inline \
            {^frequency (\d+) (\S+) (\S+)$} $output] {
        set expected [frequency $tables $code $tune]
        set worst [expr {max($worst, abs($value / $expected - 1.0))}]
        incr count
    }
    return [list $count [expr {$worst < 1e-9}]]
}

# Oscillator cycles between two times, with the tune charging from 0 V at
# enable toward vdd/2 and the band switching once, by Simpson's rule
proc cycles {tables from to enable switch band_before band_after} {
    set half [expr {[dict get $tables vdd_v] / 2.0}]
    set total 0.0
    foreach {start stop band} [list $from $switch $band_before $switch $to $band_after] {
        set steps 20000
        set width [expr {($stop - $start) / $steps}]
        set sum 0.0
        for {set step 0} {$step <= $steps} {incr step} {
            set time [expr {$start + $step * $width}]
            set tune [expr {$half * (1.0 - exp(-($time - $enable) / 50.0))}]
            set weight [expr {($step == 0 || $step == $steps) ? 1 : (($step % 2) ? 4 : 2)}]
            set sum [expr {$sum + $weight * [frequency $tables $band $tune]}]
        }
        set total [expr {$total + $sum * $width * 1e-9 / 3.0}]
    }
    return $total
}

# Copies a table file with its lines passed through a lambda
proc edited_tables {name lambda} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel [join [apply $lambda [split [read_file \
        [file join $::cases units.tables]] \n]] \n]
    close $channel
    return $path
}

set units_tables [load_tables $cases/units.tables]
lassign [run_model $cases/units.tables] units_status units_output

# ----------------------------------------------------------------------------
# Equation and edges
# ----------------------------------------------------------------------------

test vco-model-1 {unequal units on an uneven grid, past both ends} -body {
    list $units_status [equation_error $units_tables $units_output]
} -result {0 {192 1}}

test vco-model-2 {equal units on an even grid} -body {
    lassign [run_model $cases/figures_1v8.tables] status output
    list $status [equation_error [load_tables $cases/figures_1v8.tables] $output]
} -result {0 {192 1}}

# Start-up is 140 ns, and the first rise follows within two cycles
test vco-model-3 {div4 low until the amplitude has built} -body {
    regexp -line {^first_edge_ns (\S+)$} $units_output -> first
    expr {$first >= 140.0 && $first < 141.0}
} -result 1

# 200 div4 periods are 800 cycles while the tune charges from 0.84 V and
# band 21 switches to band 9 between the two edges. Taking the frequency at
# the start of each 0.2 ns step instead of its middle is 6e-4 cycles out.
test vco-model-4 {edges follow a moving tune and a band change} -body {
    regexp -line {^edges \d+ (\S+) \d+ (\S+)$} $units_output -> from to
    set count [cycles $units_tables $from $to 10.0 260.123 21 9]
    list [expr {$from < 260.123 && $to > 260.123}] [expr {abs($count - 800.0) < 1e-4}]
} -result {1 1}

test vco-model-5 {settled period, tune and frequency} -body {
    regexp -line {^period_ns (\S+) tune_v (\S+) frequency_hz (\S+)$} $units_output \
        -> period tune hertz
    set expected [frequency $units_tables 9 0.9]
    list [expr {abs($period * 1e-9 * $expected / 4.0 - 1.0) < 1e-6}] $tune \
        [expr {abs($hertz / $expected - 1.0) < 1e-9}]
} -result {1 0.900000000 1}

test vco-model-6 {div4 stops low when en falls} -body {
    regexp -line {^after_en_low (.*)$} $units_output -> levels
    set levels
} -result {0 0}

# ----------------------------------------------------------------------------
# Table rules
# ----------------------------------------------------------------------------

test vco-model-7 {missing key} -body {
    run_model [edited_tables no_series.tables {{lines} {
        lsearch -all -inline -not -regexp $lines {^series_ohm}
    }}]
} -match glob -result {1 {FATAL: *: clutank_vco_model: */no_series.tables lacks series_ohm*}}

test vco-model-8 {one varactor point short} -body {
    run_model [edited_tables short_varactor.tables {{lines} {
        lmap line $lines {regsub { 4.5e-14$} $line {}}
    }}]
} -match glob -result {1 {FATAL: *: */short_varactor.tables holds 6 tune_v points,\
    5 varactor_band0_f and 6 varactor_band31_f points*}}

test vco-model-9 {unit missing} -body {
    run_model [edited_tables no_unit.tables {{lines} {
        lsearch -all -inline -not -regexp $lines {^unit 30 }
    }}]
} -match glob -result {1 {FATAL: *: */no_unit.tables holds 30 unit lines, the bank has 31*}}

test vco-model-10 {unit on the wrong bit} -body {
    run_model [edited_tables wrong_bit.tables {{lines} {
        lmap line $lines {regsub {^unit 7   3} $line {unit 7   2}}
    }}]
} -match glob -result {1 {FATAL: *: */wrong_bit.tables line 22: unit 7 belongs to bit 3, not 2*}}

test vco-model-11 {garbled number} -body {
    run_model [edited_tables garbled.tables {{lines} {
        lmap line $lines {regsub {^fixed_band0_f .*} $line {fixed_band0_f 1.17e-12x}}
    }}]
} -match glob -result {1 {FATAL: *: */garbled.tables line 8: '1.17e-12x' is not a number*}}

test vco-model-12 {unparsed line} -body {
    run_model [edited_tables junk.tables {{lines} {
        linsert $lines 3 {supply is 1.8 V}
    }}]
} -match glob -result {1 {FATAL: *: */junk.tables line 4: unknown key 'supply'*}}

test vco-model-13 {key given twice} -body {
    run_model [edited_tables twice.tables {{lines} {
        linsert $lines 3 {vdd_v 1.62}
    }}]
} -match glob -result {1 {FATAL: *: */twice.tables line 5: vdd_v given twice*}}

test vco-model-14 {no table file} -body {
    run_model [file join $scratch none.tables]
} -match glob -result {1 {FATAL: *: clutank_vco_model: cannot open */none.tables*}}

cleanupTests
file delete -force $scratch
