# ----------------------------------------------------------------------------
# model_figures.test        model figures on synthetic runner output
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases model]
source [file join $root tcl model_figures.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    clutank-model-[pid]]
file mkdir $scratch/tcltest
configure -tmpdir $scratch/tcltest

set tables_1v8 [file join $cases figures_1v8.tables]
set tables_1v62 [file join $cases figures_1v62.tables]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Expected is a list of name, value and tolerance. Returns the names or
# values that differ, then the failures that the script reported.
proc check_figures {result expected} {
    lassign $result figures failures
    set problems {}
    set names [dict keys $figures]
    set expected_names [lmap {name value tolerance} $expected {set name}]
    if {$names ne $expected_names} {
        lappend problems "figures $names"
    }
    foreach {name value tolerance} $expected {
        if {[dict exists $figures $name]
                && abs([dict get $figures $name] - $value) > $tolerance} {
            lappend problems "$name = [dict get $figures $name]"
        }
    }
    return [list $problems $failures]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Writes a copy of a case with its lines passed through a lambda
proc edited_case {source name lambda} {
    set folder [file join $::scratch edited]
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel [join [apply $lambda [split [read_file $source] \n]] \n]
    close $channel
    return $path
}

# Runs the script from the project root as a bench would
proc run_script {arguments} {
    set errors [file join $::scratch stderr.txt]
    set directory [pwd]
    cd $::root
    set channel [open |[list [info nameofexecutable] tcl/model_figures.tcl \
        {*}$arguments 2> $errors] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set status [lindex $status 2]
        }
    }
    cd $directory
    set error_text [read_file $errors]
    file delete $errors
    return [list $status [string trim $output] [string trim $error_text]]
}

# Main case at 1.8 V. Pair 24 to 25 overlaps by (18 + 20 - 10) / 38 of the
# smaller range, below pair 6 to 7 at (24 + 16 - 10) / 40. Band 31 is 12 MHz
# above band 30 and rises 16 MHz above 0.9 V, so it sets the high side at
# 16 / 12 steps and the margin at 16 - 6 - 3.3 MHz. Band 7 sets the low
# side at 16 / 10. The tunes come from the searches for 2.600 GHz in band
# 31 (0.9 - 3.5 / 50 V) and for 2.535 GHz in band 24 (0.9 + 3.5 / 45 V).
set main_figures {
    overlap_min_pct             73.68421    1e-4
    calibration_us              8.5375      1e-9
    tune_min_v                  0.83        1e-6
    tune_max_v                  0.977778    1e-6
    half_window_below_steps     1.6         1e-6
    half_window_above_steps     1.333333    1e-6
    half_window_margin_mhz      6.7         1e-6
    first_count_offset_mv       12.5        1e-6
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

test model-figures-1 {known answer, the worst of each figure last} -body {
    check_figures [model_figures::figures $cases/main.txt $tables_1v8] $main_figures
} -result {{} {}}

# Band 7 rises 16 MHz above 0.9 V, which sets the overlap of pair 7 to 8 at
# (16 + 20 - 10) / 36, the high side at 1.6 steps and the margin at
# 16 - 5 - 3.3 MHz. Band 24 sets the low side at 18 / 10. The tunes come
# from 2.530 GHz in band 24 (0.9 - 1.5 / 45 V) and 2.365 GHz in band 7
# (0.9 + 3.5 / 40 V).
test model-figures-2 {known answer, the worst of each figure first} -body {
    check_figures [model_figures::figures $cases/mirror.txt $tables_1v8] {
        overlap_min_pct             72.22222    1e-4
        calibration_us              8.5375      1e-9
        tune_min_v                  0.866667    1e-6
        tune_max_v                  0.9875      1e-6
        half_window_below_steps     1.8         1e-6
        half_window_above_steps     1.6         1e-6
        half_window_margin_mhz      7.7         1e-6
        first_count_offset_mv       12.5        1e-6
    }
} -result {{} {}}

# 2.300 GHz in band 5 lies 21.5 MHz below its 0.5 V end at 50 MHz/V, and
# 2.600 GHz in band 25 lies 34.5 MHz above its 1.3 V end at 60 MHz/V.
test model-figures-3 {targets out of reach read beyond the window} -body {
    set figures [lindex [model_figures::figures $cases/unreachable.txt $tables_1v8] 0]
    list [format %.6f [dict get $figures tune_min_v]] \
        [format %.6f [dict get $figures tune_max_v]]
} -result {0.070000 1.875000}

# Mid-rail at 0.81 V moves 0.09 V of each low side above it. Bands 30 and
# 31 then hold 15.5 MHz below it against a 12 MHz step, band 31 holds
# 16 + 4.5 MHz above it, and band 7 keeps 12.4 MHz against a step of
# 10 - 0.09 x 10 MHz.
test model-figures-4 {mid-rail from the table's supply} -body {
    check_figures [model_figures::figures $cases/main.txt $tables_1v62] {
        overlap_min_pct             73.68421    1e-4
        calibration_us              8.5375      1e-9
        tune_min_v                  0.83        1e-6
        tune_max_v                  0.977778    1e-6
        half_window_below_steps     1.291667    1e-6
        half_window_above_steps     1.708333    1e-6
        half_window_margin_mhz      4.55        1e-6
        first_count_offset_mv       96.25       1e-6
    }
} -result {{} {}}

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

test model-figures-5 {reversed tuning step} -body {
    check_figures [model_figures::figures $cases/reversed.txt $tables_1v8] $main_figures
} -result {{} {{band 12: the frequency goes from 2401500000.0 Hz at 0.70 V to\
    2401400000.0 Hz at 0.71 V, and every step must rise}}}

test model-figures-6 {flat tuning step} -body {
    lindex [model_figures::figures $cases/flat.txt $tables_1v8] 1
} -result {{band 12: the frequency goes from 2401500000.0 Hz at 0.70 V to\
    2401500000.0 Hz at 0.71 V, and every step must rise}}

test model-figures-7 {search ended with error} -body {
    lindex [model_figures::figures $cases/error.txt $tables_1v8] 1
} -result {{the search for 2450000000 Hz ended with error}}

test model-figures-8 {search without done leaves no calibration time} -body {
    lassign [model_figures::figures $cases/unfinished.txt $tables_1v8] figures failures
    list [dict exists $figures calibration_us] $failures
} -result {0 {{the search for 2450000000 Hz never raised done}}}

test model-figures-9 {bands out of order at mid-rail} -setup {
    set path [edited_case $cases/main.txt swapped.txt {{lines} {
        lmap line $lines {
            if {[regexp {^curve (\d+) (\S+) (\S+)$} $line -> band tune freq]
                    && $band in {10 11}} {
                set line "curve [expr {21 - $band}] $tune $freq"
            }
            set line
        }
    }}]
} -body {
    lindex [model_figures::figures $path $tables_1v8] 1
} -result {{the band step from 10 to 11 at vdd/2 is -1e+07 Hz, and every band\
    must lie above the one below it}}

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

test model-figures-10 {runner stopped early} -body {
    model_figures::figures $cases/short.txt $tables_1v8
} -returnCodes error -result "$cases/short.txt has no 'runner: done' line, so\
    the runner did not finish"

test model-figures-11 {garbled frequency} -body {
    model_figures::figures $cases/garbled.txt $tables_1v8
} -returnCodes error -result "$cases/garbled.txt line 301 holds '2.3l65e9', not a number"

test model-figures-12 {missing runner output} -body {
    model_figures::figures $cases/none.txt $tables_1v8
} -returnCodes error -result "runner output $cases/none.txt does not exist"

test model-figures-13 {missing table file} -body {
    model_figures::figures $cases/main.txt $cases/none.tables
} -returnCodes error -result "table file $cases/none.tables does not exist"

test model-figures-14 {table file without a supply} -setup {
    set path [edited_case $tables_1v8 novdd.tables {{lines} {
        lsearch -all -inline -not -regexp $lines {^vdd_v}
    }}]
} -body {
    model_figures::figures $cases/main.txt $path
} -returnCodes error -match glob -result "*/novdd.tables holds 0 vdd_v lines, expected 1"

test model-figures-15 {one search line missing} -setup {
    set path [edited_case $cases/main.txt missing_search.txt {{lines} {
        lsearch -all -inline -not -exact $lines {search 2450000000 16 8484.400 0}
    }}]
} -body {
    model_figures::figures $path $tables_1v8
} -returnCodes error -match glob \
    -result "*/missing_search.txt holds 60 search lines, expected 61"

test model-figures-16 {band 31 missing} -setup {
    set path [edited_case $cases/main.txt no_band31.txt {{lines} {
        lsearch -all -inline -not -regexp $lines {^curve 31 }
    }}]
} -body {
    model_figures::figures $path $tables_1v8
} -returnCodes error -match glob -result "*/no_band31.txt has no curve of band 31"

test model-figures-17 {line after the end} -setup {
    set path [edited_case $cases/main.txt trailing.txt {{lines} {
        linsert $lines end-1 {curve 0 0.50 2271500000.0}
    }}]
} -body {
    model_figures::figures $path $tables_1v8
} -returnCodes error -match glob -result "*/trailing.txt line 2716 follows 'runner: done'"

# ----------------------------------------------------------------------------
# Script
# ----------------------------------------------------------------------------

test model-figures-18 {script prints name = number} -body {
    lassign [run_script [list $cases/main.txt $tables_1v8]] status output errors
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]
                && [measure::is_number $value]} {
            lappend names $name
        } else {
            lappend names "bad line '$line'"
        }
    }
    list $status $names $errors
} -result [list 0 [lmap {name value tolerance} $main_figures {set name}] {}]

test model-figures-19 {script fails on a reversed step} -body {
    lassign [run_script [list $cases/reversed.txt $tables_1v8]] status output errors
    list $status $errors
} -result {1 {error: band 12: the frequency goes from 2401500000.0 Hz at 0.70 V to\
    2401400000.0 Hz at 0.71 V, and every step must rise}}

test model-figures-20 {script fails on garbled input} -body {
    lassign [run_script [list $cases/garbled.txt $tables_1v8]] status output errors
    list $status $output $errors
} -result [list 1 {} "error: $cases/garbled.txt line 301 holds '2.3l65e9', not a number"]

test model-figures-21 {script without its arguments} -body {
    run_script {}
} -result {1 {} {error: usage: model_figures.tcl RUNNER_OUTPUT TABLE_FILE}}

# ----------------------------------------------------------------------------
# Case data
# ----------------------------------------------------------------------------

test model-figures-22 {generator writes the committed files} -body {
    set folder [file join $scratch regenerated]
    file delete -force $folder
    exec [info nameofexecutable] $cases/make_model_cases.tcl $folder
    # typical.tables and fast_cold.tables come from the table bench
    set committed [lsort [glob -directory $cases *.txt figures_*.tables units.tables]]
    set written [lsort [glob -directory $folder *.txt figures_*.tables units.tables]]
    set differ {}
    foreach path $committed {
        set name [file tail $path]
        if {![file exists $folder/$name]} {
            lappend differ "$name missing"
        } elseif {[read_file $path] ne [read_file $folder/$name]} {
            lappend differ $name
        }
    }
    list [llength $committed] [llength $written] $differ
} -result {12 12 {}}

cleanupTests
file delete -force $scratch
