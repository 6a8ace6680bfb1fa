# ----------------------------------------------------------------------------
# bank_cap.test             bank capacitance post script on synthetic banks
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases bank_cap]
source [file join $root tcl post_bank_cap.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    clutank-bank-cap-[pid]]
file mkdir $scratch/tcltest
configure -tmpdir $scratch/tcltest

# ----------------------------------------------------------------------------
# Figures and script runs
# ----------------------------------------------------------------------------

# Expected is a list of name, value and tolerance. Returns the figures
# that differ, then the failures that the script reported. With all set,
# the names must also be exactly those expected, in order.
proc check_figures {result expected {all 0}} {
    lassign $result figures failures
    set problems {}
    set expected_names [lmap {name value tolerance} $expected {set name}]
    if {$all && [dict keys $figures] ne $expected_names} {
        lappend problems "figures [dict keys $figures]"
    }
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend problems "$name missing"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend problems "$name = [dict get $figures $name]"
        }
    }
    return [list $problems $failures]
}

proc scratch_folder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# A case copied into a run folder of its own, under the bench's name
proc run_folder {case} {
    set folder [scratch_folder run_$case]
    file copy [file join $::cases $case.txt] [file join $folder bank_cap.dat]
    return $folder
}

# Runs the script from the project root as the sign-off tool does, with
# SIGNOFF_DIR set to folder, or unset when it is empty.
proc run_script {folder} {
    global env root
    set saved [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : {}}]
    if {$folder eq {}} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $folder
    }
    set errors [file join $::scratch stderr.txt]
    set directory [pwd]
    cd $root
    set channel [open |[list [info nameofexecutable] tcl/post_bank_cap.tcl \
        2> $errors] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set status [lindex $status 2]
        }
    }
    cd $directory
    if {$saved eq {}} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $saved
    }
    set channel [open $errors r]
    set error_text [read $channel]
    close $channel
    file delete $errors
    return [list $status [string trim $output] [string trim $error_text]]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# Units of 20 fF on 900 fF, with the MSB 8 fF heavy. Only the carry step
# from 15 to 16 is off, at 28 fF against an LSB of 628/31 fF, an error of
# 240/628 LSB. Every other step is 8/628 LSB short. The unit mean is the
# LSB, and the weighted scatter of the bits about it is
# 15 x (8/31)^2 + (120/31)^2 / 16, so sigma is the root of its quarter.
set binary_figures [list \
    c_band0_ff              1528.0                              1e-9 \
    c_band31_ff             900.0                               1e-9 \
    lsb_ff                  [expr {628.0 / 31}]                 1e-9 \
    step_error_lsb          [expr {240.0 / 628}]                1e-9 \
    worst_step_code         15                                  0 \
    step_error_15_16_lsb    [expr {240.0 / 628}]                1e-9 \
    unit_mean_ff            [expr {628.0 / 31}]                 1e-9 \
    unit_sigma_ff           [expr {sqrt((15 * (8.0 / 31) ** 2
                                + (120.0 / 31) ** 2 / 16) / 4)}] 1e-9]

test bank-cap-1 {binary bank with a heavy MSB} -body {
    check_figures [post_bank_cap::figures $cases/binary.txt] $binary_figures 1
} -result {{} {}}

# 20 fF steps, one 6 fF long and one 3 fF short, which swap places in
# the second case. The larger error wins wherever it lies and whatever
# its sign.
test bank-cap-2 {larger error at the lower code} -body {
    check_figures [post_bank_cap::figures $cases/worst_low.txt] [list \
        lsb_ff                  [expr {623.0 / 31}]             1e-9 \
        step_error_lsb          [expr {183.0 / 623}]            1e-9 \
        worst_step_code         7                               0 \
        step_error_15_16_lsb    [expr {3.0 / 623}]              1e-9]
} -result {{} {}}

test bank-cap-3 {larger error at the higher code, a short step} -body {
    check_figures [post_bank_cap::figures $cases/worst_high.txt] [list \
        lsb_ff                  [expr {617.0 / 31}]             1e-9 \
        step_error_lsb          [expr {183.0 / 617}]            1e-9 \
        worst_step_code         23                              0 \
        step_error_15_16_lsb    [expr {3.0 / 617}]              1e-9]
} -result {{} {}}

# ----------------------------------------------------------------------------
# Banks that do not fall
# ----------------------------------------------------------------------------

test bank-cap-4 {one step that gains capacitance} -body {
    lindex [post_bank_cap::figures $cases/rising.txt] 1
} -result {{rising.txt: the capacitance does not fall from code 20 to 21\
    (1098 then 1100 fF)}}

test bank-cap-5 {capacitance rising with the code} -body {
    post_bank_cap::figures $cases/inverted.txt
} -returnCodes error -result {inverted.txt: code 31 has 1528 fF against 900\
    fF at code 0, but the capacitance must fall as the code rises}

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

test bank-cap-6 {missing file} -body {
    post_bank_cap::figures $cases/missing.txt
} -returnCodes error \
    -result "measure::read_table: $cases/missing.txt does not exist"

test bank-cap-7 {half the codes} -body {
    post_bank_cap::figures $cases/short.txt
} -returnCodes error -result {short.txt: 16 codes, need 32}

test bank-cap-8 {row cut after its code} -body {
    post_bank_cap::figures $cases/truncated.txt
} -returnCodes error -result "measure::read_table: $cases/truncated.txt line\
    22 has 1 fields but the header names 2 columns"

test bank-cap-9 {letter in place of a digit} -body {
    post_bank_cap::figures $cases/garbled.txt
} -returnCodes error -result "measure::read_table: $cases/garbled.txt line\
    12 column 'c_ff' holds '1.3280000000l+03', not a number"

test bank-cap-10 {code written twice} -body {
    post_bank_cap::figures $cases/repeated.txt
} -returnCodes error -result "measure::read_table: $cases/repeated.txt line\
    15: code 1.2000000000e+01 does not increase on 1.2000000000e+01"

test bank-cap-11 {codes from 1} -body {
    post_bank_cap::figures $cases/shifted.txt
} -returnCodes error -result {shifted.txt: row 1 holds code 1, expected 0}

test bank-cap-12 {capacitance column under another name} -setup {
    set folder [scratch_folder renamed]
    set channel [open $cases/binary.txt r]
    set text [read $channel]
    close $channel
    set channel [open $folder/bank_cap.dat w]
    puts -nonewline $channel [regsub {c_ff} $text {cap }]
    close $channel
} -body {
    post_bank_cap::figures $folder/bank_cap.dat
} -returnCodes error \
    -result {measure::column: no column 'c_ff' in the table (columns: code, cap)}

# ----------------------------------------------------------------------------
# Script
# ----------------------------------------------------------------------------

test bank-cap-13 {script prints name = number in order} -body {
    lassign [run_script [run_folder binary]] status output errors
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]
                && [measure::is_number $value]} {
            lappend lines $name
        } else {
            lappend lines "bad line '$line'"
        }
    }
    list $status $lines $errors
} -result [list 0 [lmap {name value tolerance} $binary_figures {set name}] {}]

test bank-cap-14 {script prints the figures, then fails on a rising step} -body {
    lassign [run_script [run_folder rising]] status output errors
    list $status [llength [split $output \n]] $errors
} -result {1 8 {error: bank_cap.dat: the capacitance does not fall from code\
    20 to 21 (1098 then 1100 fF)}}

test bank-cap-15 {script with no table in its folder} -body {
    set folder [scratch_folder empty]
    run_script $folder
} -result [list 1 {} "error: measure::read_table: [file join $scratch empty\
    bank_cap.dat] does not exist"]

test bank-cap-16 {script without SIGNOFF_DIR} -body {
    run_script {}
} -result {1 {} {error: measure::environment: SIGNOFF_DIR is not set}}

# ----------------------------------------------------------------------------
# Case data
# ----------------------------------------------------------------------------

test bank-cap-17 {generator writes the committed files} -body {
    set folder [scratch_folder regenerated]
    exec [info nameofexecutable] $cases/make_bank_cap.tcl $folder
    set committed [lsort [glob -tails -directory $cases *.txt]]
    set written [lsort [glob -tails -directory $folder *.txt]]
    set differ {}
    foreach name $committed {
        if {![file exists $folder/$name]} {
            lappend differ "$name missing"
            continue
        }
        set channel [open $cases/$name rb]
        set old [read $channel]
        close $channel
        set channel [open $folder/$name rb]
        set new [read $channel]
        close $channel
        if {$old ne $new} {
            lappend differ $name
        }
    }
    list [llength $committed] [expr {$written eq $committed}] $differ
} -result {10 1 {}}

cleanupTests
file delete -force $scratch
