# ----------------------------------------------------------------------------
# logic.tcl                 runs the calibration testbench and its misses
# ----------------------------------------------------------------------------

set image [lindex $argv 0]
if {$image eq {} || ![file exists $image]} {
    puts stderr "error: testbench image '$image' not found"
    exit 1
}

# known misses, one case name and its reason a line
set misses [dict create]
set channel [open [file join [file dirname [info script]] known_misses_logic.txt]]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq {} || [string index $line 0] eq "#"} {
        continue
    }
    dict set misses [lindex $line 0] [lrange $line 1 end]
}
close $channel

if {[catch {exec vvp -n $image 2>@1} output]} {
    puts $output
    puts stderr "error: vvp failed on $image"
    exit 1
}
puts $output

set run {}
set failed_cases {}
foreach line [split $output \n] {
    if {[regexp {^case (\S+): (pass|FAIL)} $line -> name verdict]} {
        lappend run $name
        if {$verdict eq "FAIL"} {
            lappend failed_cases $name
        }
    }
    regexp {^logic cases: (\d+) run, (\d+) failed} $line -> summary_run summary_failed
}

if {![info exists summary_run] || [llength $run] == 0} {
    puts stderr "error: the testbench printed no case summary"
    exit 1
}
if {$summary_run != [llength $run] || $summary_failed != [llength $failed_cases]} {
    puts stderr "error: the summary line disagrees with the case lines"
    exit 1
}

set unexpected 0
foreach name $failed_cases {
    if {[dict exists $misses $name]} {
        puts "known miss: $name ([dict get $misses $name])"
    } else {
        puts "unexpected failure: $name"
        incr unexpected
    }
}
puts "logic testbench: [llength $run] cases, [llength $failed_cases] failed,\
    $unexpected not listed"
exit [expr {$unexpected > 0}]
