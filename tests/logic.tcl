# ----------------------------------------------------------------------------
# logic.tcl                 builds and runs the calibration testbenches
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set usage "usage: tclsh tests/logic.tcl ?-tables PATH? ?-fast-tables PATH? ?-gate?"

set tables      [file join $root tests cases model typical.tables]
set fast_tables [file join $root tests cases model fast_cold.tables]
set gate        0
set arguments   $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    switch -- $option {
        -tables      { set arguments [lassign $arguments tables] }
        -fast-tables { set arguments [lassign $arguments fast_tables] }
        -gate        { set gate 1 }
        default {
            puts stderr "error: unknown option '$option'\n$usage"
            exit 2
        }
    }
    if {$tables eq {} || $fast_tables eq {}} {
        puts stderr "error: $option needs a path\n$usage"
        exit 2
    }
}

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# Under signoff each run has its own folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne {}} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

foreach path [list $tables $fast_tables] {
    if {![file isfile $path]} {
        fail "table file '$path' not found"
    }
}

# ----------------------------------------------------------------------------
# Known misses
# ----------------------------------------------------------------------------

# One case name a line, then its reason. Lines starting with # are notes.
set misses [dict create]
set misses_path [file join $root tests known_misses_logic.txt]
if {[catch {open $misses_path r} channel]} {
    fail "cannot read $misses_path: $channel"
}
set line_number 0
foreach line [split [read $channel] \n] {
    incr line_number
    set line [string trim $line]
    if {$line eq {} || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        fail "$misses_path line $line_number lists '$line' without a reason"
    }
    dict set misses $name $reason
}
close $channel

# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

set rtl [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {[llength $rtl] == 0} {
    fail "no RTL in [file join $root rtl]"
}
set model [file join $root model clutank_vco_model.sv]

proc build {image top sources} {
    if {[catch {exec iverilog -g2012 -o $image -s $top {*}$sources 2>@1} output]} {
        puts $output
        fail "iverilog failed on $top"
    }
}

# Figure lines of the testbenches are left out of the echo, so that each
# figure is printed once, after the checks below.
proc run {image args} {
    if {[catch {exec vvp -n $image {*}$args 2>@1} output]} {
        puts $output
        fail "vvp failed on $image"
    }
    foreach line [split $output \n] {
        if {![regexp {^\w+ = } $line]} {
            puts $line
        }
    }
    return $output
}

set bench_image [file join $work clutank_cal_tb.vvp]
set reset_image [file join $work clutank_cal_reset_tb.vvp]
build $bench_image clutank_cal_tb \
    [list [file join $root tests clutank_cal_tb.sv] $model {*}$rtl]
build $reset_image clutank_cal_reset_tb \
    [list [file join $root tests clutank_cal_reset_tb.sv] {*}$rtl]

set bench_output [run $bench_image +tables=$tables +fast_tables=$fast_tables]
set reset_output [run $reset_image]

# ----------------------------------------------------------------------------
# Summaries
# ----------------------------------------------------------------------------

set run {}
set failed_cases {}
foreach line [split $bench_output \n] {
    if {[regexp {^case (\S+): (pass|FAIL)} $line -> name verdict]} {
        lappend run $name
        if {$verdict eq "FAIL"} {
            lappend failed_cases $name
        }
    }
    regexp {^logic cases: (\d+) run, (\d+) failed$} $line -> summary_run summary_failed
    regexp {^failures = (\d+)$} $line -> failures
}
if {![info exists summary_run] || ![info exists failures] || [llength $run] == 0} {
    fail "the calibration testbench printed no case summary"
}
if {$summary_run != [llength $run] || $summary_failed != [llength $failed_cases]
        || $failures != [llength $failed_cases]} {
    fail "the calibration testbench's summary disagrees with its case lines"
}

foreach line [split $reset_output \n] {
    regexp {^reset_unknowns = (\d+)$} $line -> reset_unknowns
    regexp {^reset scenarios: (\d+) run$} $line -> scenarios
}
if {![info exists reset_unknowns] || ![info exists scenarios] || $scenarios == 0} {
    fail "the reset testbench printed no summary"
}

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

set unexpected 0
foreach name $failed_cases {
    if {[dict exists $misses $name]} {
        puts "known miss: $name ([dict get $misses $name])"
    } else {
        puts "unexpected failure: $name"
        incr unexpected
    }
}
foreach name [dict keys $misses] {
    if {$name ni $failed_cases} {
        puts "note: $name is listed as a known miss but did not fail"
    }
}
puts "logic testbench: [llength $run] cases, [llength $failed_cases] failed,\
    $unexpected not listed"
puts "failures = $failures"
puts "reset_unknowns = $reset_unknowns"

# Under signoff the figures are judged by their rows, so only a run that
# could not complete exits non-zero. The make target gates on them too.
if {$gate && ($unexpected > 0 || $reset_unknowns > 0)} {
    exit 1
}
exit 0
