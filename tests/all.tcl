# ----------------------------------------------------------------------------
# all.tcl                   runs every test file against the known misses
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]
if {$argc != 0} {
    puts stderr "usage: tclsh tests/all.tcl"
    exit 2
}

# ----------------------------------------------------------------------------
# Known misses
# ----------------------------------------------------------------------------

# One test name a line, then its reason. Lines starting with # are notes.
set misses_path [file join $here known_misses.txt]
if {[catch {open $misses_path r} channel]} {
    puts stderr "error: cannot read $misses_path: $channel"
    exit 1
}
set line_number 0
foreach line [split [read $channel] \n] {
    incr line_number
    set line [string trim $line]
    if {$line eq {} || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts stderr "error: $misses_path line $line_number lists '$line'\
            without a reason"
        exit 1
    }
    set known($name) $reason
}
close $channel

# ----------------------------------------------------------------------------
# Test files
# ----------------------------------------------------------------------------

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts stderr "error: no *.test files in $here"
    exit 1
}

set totals [dict create total 0 passed 0 skipped 0 failed 0]
set failures {}
set broken {}
foreach file $files {
    set name [file tail $file]
    set status 0
    if {[catch {exec $tclsh $file 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    puts $output

    # Every file must end with its tcltest summary, so a file that stops
    # early (a source error, an exit) counts as broken.
    if {$status != 0} {
        lappend broken "$name exited with status $status"
        continue
    }
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
            $output -> total passed skipped failed]} {
        lappend broken "$name printed no tcltest summary"
        continue
    }
    if {$total == 0} {
        lappend broken "$name ran no tests"
        continue
    }
    set failed_names [regexp -all -line -inline {^==== (\S+) .*FAILED$} $output]
    set failed_names [lsort -unique [lmap {line test} $failed_names {set test}]]
    if {[llength $failed_names] != $failed} {
        lappend broken "$name reports $failed failures but names\
            [llength $failed_names]"
        continue
    }
    if {$skipped > 0} {
        lappend broken "$name skipped $skipped tests"
    }
    foreach key {total passed skipped failed} {
        dict incr totals $key [set $key]
    }
    foreach test $failed_names {
        lappend failures $test
    }
}

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

set unexpected 0
set missed 0
foreach test $failures {
    if {[info exists known($test)]} {
        puts "miss:    $test ($known($test))"
        incr missed
        set seen($test) 1
    } else {
        puts "FAILED:  $test"
        incr unexpected
    }
}
foreach test [lsort [array names known]] {
    if {![info exists seen($test)]} {
        puts "note:    $test is listed as a known miss but did not fail"
    }
}
foreach problem $broken {
    puts "BROKEN:  $problem"
}

puts [format "all.tcl: %d files, %d tests, %d passed, %d failed (%d known\
    misses), %d skipped" [llength $files] [dict get $totals total] \
    [dict get $totals passed] [dict get $totals failed] $missed \
    [dict get $totals skipped]]
if {$unexpected > 0 || [llength $broken] > 0 || [dict get $totals total] == 0} {
    exit 1
}
exit 0
