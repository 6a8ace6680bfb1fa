# ----------------------------------------------------------------------------
# post.test                 bench post scripts on synthetic bench data
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
foreach script {tune startup divider power system noise} {
    source [file join $root tcl post_$script.tcl]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    clutank-post-[pid]]
file mkdir $scratch/tcltest
configure -tmpdir $scratch/tcltest

# ----------------------------------------------------------------------------
# Figures, case files and script runs
# ----------------------------------------------------------------------------

# Expected is a value or a nested list of values, then a tolerance.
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

# Expected is a list of name, value and tolerance. Returns the names or
# values that differ, then the failures that the script reported.
proc check_figures {result expected} {
    lassign $result figures failures withheld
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
    if {[llength $result] > 2} {
        return [list $problems $failures $withheld]
    }
    return [list $problems $failures]
}

proc write_table {path table} {
    set channel [open $path w]
    set header {}
    foreach name [dict keys $table] {
        append header [format " %-15s" $name]
    }
    puts $channel $header
    set columns [dict values $table]
    set count [llength [lindex $columns 0]]
    for {set row 0} {$row < $count} {incr row} {
        puts $channel " [join [lmap column $columns {lindex $column $row}] {  }]"
    }
    close $channel
}

# Copies a case file into a folder of its own, passing one column's list
# through a lambda on the way.
proc copy_case {source folder name {column {}} {lambda {}}} {
    set table [measure::read_table $source]
    if {$column ne {}} {
        dict set table $column [apply $lambda [dict get $table $column]]
    }
    file mkdir $folder
    write_table [file join $folder $name] $table
}

proc scratch_folder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Runs a post script from the project root as the sign-off tool does.
# Settings are environment names and values, an empty value unsets one.
proc run_script {script arguments settings} {
    global env root
    foreach {name value} $settings {
        if {[info exists env($name)]} {
            set saved($name) $env($name)
        }
        if {$value eq {}} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    set errors [file join $::scratch stderr.txt]
    set directory [pwd]
    cd $root
    set channel [open |[list [info nameofexecutable] tcl/$script \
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
    foreach {name value} $settings {
        if {[info exists saved($name)]} {
            set env($name) $saved($name)
        } else {
            unset -nocomplain env($name)
        }
    }
    set channel [open $errors r]
    set error_text [read $channel]
    close $channel
    file delete $errors
    return [list $status [string trim $output] [string trim $error_text]]
}

set tune_figures_low {
    fmin_ghz                2.2000  1e-5
    kvco_ratio              2.5     2e-3
    f_band0_mid_ghz         2.2240  1e-5
    below_mid_mhz_band0     24.0    0.02
    above_mid_mhz_band0     32.0    0.02
    kvco_min_mhz_v_band0    40.0    0.05
    kvco_max_mhz_v_band0    100.0   0.05
}

# ----------------------------------------------------------------------------
# post_tune
# ----------------------------------------------------------------------------

# Each band starts at 0.5 V and reads up to 1% high until it nears full
# swing, which the 0.5 V figures must leave out.
test post-tune-1 {band 0, five levels with mid-rail at 0.9 V} -body {
    check_figures [post_tune::figures $cases/tune low 1.8] $tune_figures_low
} -result {{} {} {}}

test post-tune-2 {bands 15 and 16} -body {
    check_figures [post_tune::figures $cases/tune mid 1.8] {
        overlap_pct             70.0    0.05
        kvco_ratio              1.6     2e-3
        f_band15_mid_ghz        2.4540  1e-5
        below_mid_mhz_band15    24.0    0.02
        above_mid_mhz_band15    26.0    0.02
        kvco_min_mhz_v_band15   40.0    0.05
        kvco_max_mhz_v_band15   80.0    0.05
        f_band16_mid_ghz        2.4720  1e-5
        below_mid_mhz_band16    27.0    0.02
        above_mid_mhz_band16    26.0    0.02
        kvco_min_mhz_v_band16   50.0    0.05
        kvco_max_mhz_v_band16   80.0    0.05
    }
} -result {{} {} {}}

test post-tune-3 {band 31} -body {
    check_figures [post_tune::figures $cases/tune high 1.8] {
        fmax_ghz                2.7300  1e-5
        kvco_ratio              2.0     2e-3
        f_band31_mid_ghz        2.7060  1e-5
        below_mid_mhz_band31    26.0    0.02
        above_mid_mhz_band31    24.0    0.02
        kvco_min_mhz_v_band31   40.0    0.05
        kvco_max_mhz_v_band31   80.0    0.05
    }
} -result {{} {} {}}

# At 1.62 V mid-rail is a sixth hold at 0.81 V. The lowest frequency of
# band 0 lies at 0.7 V, so the reversed first step must fail the ratio.
test post-tune-4 {reversed first step at 1.62 V} -body {
    check_figures [post_tune::figures $cases/tune_reversed low 1.62] {
        fmin_ghz                2.2000  1e-5
        f_band0_mid_ghz         2.2066  1e-5
        below_mid_mhz_band0     1.6     0.02
        above_mid_mhz_band0     23.4    0.02
        kvco_min_mhz_v_band0    -25.0   0.05
        kvco_max_mhz_v_band0    60.0    0.05
    }
} -match glob -result {{} {} {{band 0: measure::kvco_ratio: step 1 of 4 (0.5 to 0.7 V)\
    has a gain of -2.*e+07 Hz/V, and every step must rise}}}

# Steps of +12, +10, +5 and -5 MHz, which would read 2.4 on magnitudes.
# The highest frequency lies at 1.1 V.
test post-tune-5 {reversed last step at 1.62 V} -body {
    check_figures [post_tune::figures $cases/tune_reversed high 1.62] {
        fmax_ghz                2.7070  1e-5
        f_band31_mid_ghz        2.6975  1e-5
        below_mid_mhz_band31    17.5    0.02
        above_mid_mhz_band31    4.5     0.02
        kvco_min_mhz_v_band31   -25.0   0.05
        kvco_max_mhz_v_band31   60.0    0.05
    }
} -match glob -result {{} {} {{band 31: measure::kvco_ratio: step 4 of 4 (1.1 to 1.3\
    V) has a gain of -2.*e+07 Hz/V, and every step must rise}}}

test post-tune-6 {no hold at the mid-rail of the given supply} -body {
    post_tune::figures $cases/tune low 1.62
} -returnCodes error -match glob -result {band 0 (tune_band0.dat):\
    measure::settled_span: tune * 1 mV of 0.81 V*}

test post-tune-7 {first hold shorter than 10 ns} -body {
    post_tune::figures $cases/tune_short low 1.8
} -returnCodes error -result {band 0 (tune_band0.dat): measure::settled_span:\
    tune stays within 1 mV of 0.5 V for only 7.5 ns (from 0 ns), need 10 ns}

test post-tune-8 {garbled line} -body {
    post_tune::figures $cases/tune_garbled low 1.8
} -returnCodes error -result "measure::read_table: [file join $cases \
    tune_garbled tune_band0.dat] line 12 column 'diff' holds '-0.l2l3', not\
    a number"

test post-tune-9 {missing file} -body {
    post_tune::figures $cases/tune_reversed mid 1.62
} -returnCodes error -result "measure::read_table: [file join $cases \
    tune_reversed tune_band15.dat] does not exist"

test post-tune-10 {missing column} -setup {
    set folder [scratch_folder no_tune]
    set table [measure::read_table $cases/tune/tune_band0.dat]
    write_table $folder/tune_band0.dat [dict remove $table tune]
} -body {
    post_tune::figures $folder low 1.8
} -returnCodes error \
    -result {measure::column: no column 'tune' in the table (columns: time, diff)}

test post-tune-11 {unknown mode} -body {
    post_tune::figures $cases/tune medium 1.8
} -returnCodes error -result {mode is 'medium', expected low, mid or high}

test post-tune-12 {script prints name = number} -body {
    lassign [run_script post_tune.tcl low [list SIGNOFF_DIR $cases/tune \
        SIGNOFF_VDD 1.8 SIGNOFF_CORNER typical SIGNOFF_TEMP 27]] \
        status output errors
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]
                && [measure::is_number $value]} {
            lappend names $name
        } else {
            lappend names "bad line '$line'"
        }
    }
    list $status $names $errors [lindex [split $output \n] 0]
} -result [list 0 [lmap {name value tolerance} $tune_figures_low {set name}] \
    {} {fmin_ghz = 2.2}]

test post-tune-13 {script prints the figures and withholds the ratio on a step} -body {
    lassign [run_script post_tune.tcl high [list \
        SIGNOFF_DIR $cases/tune_reversed SIGNOFF_VDD 1.62]] \
        status output errors
    set lines [split $output \n]
    list $status [llength $lines] [llength [lsearch -all $lines {kvco_ratio =*}]] \
        [lindex $lines end] $errors
} -match glob -result {0 7 0 {withheld: band 31: measure::kvco_ratio: step 4 of 4\
    (1.1 to 1.3 V) has a gain of -2.*e+07 Hz/V, and every step must rise} {}}

test post-tune-14 {script without SIGNOFF_DIR} -body {
    run_script post_tune.tcl low {SIGNOFF_DIR {} SIGNOFF_VDD 1.8}
} -result {1 {} {error: measure::environment: SIGNOFF_DIR is not set}}

test post-tune-15 {script without its mode} -body {
    run_script post_tune.tcl {} [list SIGNOFF_DIR $cases/tune SIGNOFF_VDD 1.8]
} -result {1 {} {error: usage: post_tune.tcl low|mid|high}}

test post-tune-16 {script with a garbled supply} -body {
    run_script post_tune.tcl low [list SIGNOFF_DIR $cases/tune SIGNOFF_VDD 1,8]
} -result {1 {} {error: measure::environment: SIGNOFF_VDD is '1,8', not a number}}

# ----------------------------------------------------------------------------
# post_startup
# ----------------------------------------------------------------------------

# The envelope reaches 90% at tau*ln(9*(final/kick - 1)) after enable, and
# each cycle's swing is dated at its end, half a period after its middle.
# Band 0 settles in 0.8*ln(98991) + 0.227 = 9.43 ns, band 31 in
# 0.6*ln(80991) + 0.185 = 6.97 ns. Band 31's gates carry 0.88 of the
# swing and the larger step, 0.3 V decaying with 5 ns. Its mean over the
# final 20 ns window adds 0.3*5/20*exp(-12/5) = 6.7 mV to vbp's 0.86 V, and
# a 2 ns mean of it peaks at 0.3*2.5*(1 - exp(-0.4)) = 0.247 V, a little
# less where the samples straddle the enable edge. The common mode leaves
# cm_ref by 0.1 V decaying with 2 ns to 2 mV in band 0, and by -60 mV
# decaying with 3 ns to -4 mV in band 31, so band 31 is last within 20 mV
# (3 ln 3.75 = 3.965 ns) and within 10 mV (3 ln 10 = 6.908 ns), and its
# final error, with 0.17 mV of the decay left in the window, is the worst.
# cm_gate's preset lies 70 mV below its final value in band 0 and 40 mV
# above it in band 31.
set startup_figures {
    amplitude_vpp           0.90    1e-3
    settle_ns               9.43    0.05
    tank_cm_v               0.80    1e-3
    tank_cm_max_v           0.83    1e-3
    core_ma                 2.30    1e-2
    tail_vsd_v              0.25    1e-3
    tail_margin_v           0.07    1e-3
    pair_margin_v           0.10    1e-3
    gate_v                  0.8667  1e-3
    vbp_v                   0.86    1e-3
    coupling                0.88    2e-3
    gate_step_v             0.247   5e-3
    cm_20mv_ns              3.965   0.1
    cm_10mv_ns              6.908   0.1
    preset_error_mv         70.0    0.5
    cm_error_mv             4.17    0.05
    cm_error_mv_band0       2.0     0.05
    cm_error_mv_band31      -4.17   0.05
    amplitude_vpp_band0     1.10    1e-3
    amplitude_vpp_band31    0.90    1e-3
    settle_ns_band0         9.43    0.05
    settle_ns_band31        6.97    0.05
}

test post-startup-1 {band 31 weaker, band 0 slower} -body {
    check_figures [post_startup::figures $cases/startup 1.62] $startup_figures
} -result {{} {} {}}

test post-startup-2 {bands swapped} -setup {
    set folder [scratch_folder startup_swapped]
    file copy $cases/startup/startup_band0.dat $folder/startup_band31.dat
    file copy $cases/startup/startup_band31.dat $folder/startup_band0.dat
} -body {
    check_figures [post_startup::figures $folder 1.62] {
        amplitude_vpp           0.90    1e-3
        settle_ns               9.43    0.05
        tank_cm_v               0.80    1e-3
        tank_cm_max_v           0.83    1e-3
        core_ma                 2.30    1e-2
        tail_vsd_v              0.25    1e-3
        tail_margin_v           0.07    1e-3
        pair_margin_v           0.10    1e-3
        gate_v                  0.8667  1e-3
        vbp_v                   0.86    1e-3
        coupling                0.88    2e-3
        gate_step_v             0.247   5e-3
        cm_20mv_ns              3.965   0.1
        cm_10mv_ns              6.908   0.1
        preset_error_mv         70.0    0.5
        cm_error_mv             4.17    0.05
        cm_error_mv_band0       -4.17   0.05
        cm_error_mv_band31      2.0     0.05
        amplitude_vpp_band0     0.90    1e-3
        amplitude_vpp_band31    1.10    1e-3
        settle_ns_band0         6.97    0.05
        settle_ns_band31        9.43    0.05
    }
} -result {{} {} {}}

test post-startup-3 {missing band 31} -setup {
    set folder [scratch_folder startup_one]
    file copy $cases/startup/startup_band0.dat $folder
} -body {
    post_startup::figures $folder 1.62
} -returnCodes error -match glob \
    -result {measure::read_table: */startup_one/startup_band31.dat does not exist}

test post-startup-4 {enable never reaching mid-rail} -body {
    post_startup::figures $cases/startup 4.0
} -returnCodes error -result {startup_band0.dat: en never rises through 2.0 V}

test post-startup-5 {core current of the wrong sign} -setup {
    set folder [scratch_folder startup_sign]
    file copy $cases/startup/startup_band0.dat $folder
    copy_case $cases/startup/startup_band31.dat $folder startup_band31.dat \
        core_i {{values} {lmap value $values {expr {-$value}}}}
} -body {
    post_startup::figures $folder 1.62
} -returnCodes error -match glob -result {startup_band31.dat: mean core_i is\
    -0.002* A, but the current into the core must be positive}

test post-startup-7 {common mode still 50 mV off at the end} -setup {
    set folder [scratch_folder startup_off]
    file copy $cases/startup/startup_band0.dat $folder
    copy_case $cases/startup/startup_band31.dat $folder startup_band31.dat \
        cm_low {{values} {lmap value $values {expr {$value + 0.05}}}}
} -body {
    lassign [post_startup::figures $folder 1.62] figures failures withheld
    list [dict exists $figures cm_20mv_ns] [dict exists $figures cm_10mv_ns] \
        [format %.1f [dict get $figures cm_error_mv]] \
        [format %.3f [dict get $figures amplitude_vpp]] $failures $withheld
} -result {0 0 45.8 0.900 {} {{cm_20mv_ns: the common mode ends outside 20 mV of cm_ref} {cm_10mv_ns: the common mode ends outside 10 mV of cm_ref}}}

test post-startup-6 {script output} -body {
    lassign [run_script post_startup.tcl {} [list SIGNOFF_DIR $cases/startup \
        SIGNOFF_VDD 1.62]] status output errors
    list $status [lrange [split $output \n] 0 1] $errors
} -match glob -result {0 {{amplitude_vpp = 0.9} {settle_ns = 9.4*}} {}}

# ----------------------------------------------------------------------------
# post_divider
# ----------------------------------------------------------------------------

test post-divider-1 {ratio and divided frequency} -body {
    check_figures [post_divider::figures $cases/divider 1.62] {
        ratio                   4.0     1e-12
        div4_mhz                650.0   0.01
    }
} -result {{} {}}

# The case divides by 3 until 28 ns, so the same count from the first
# divided edge must not read 4.
test post-divider-2 {early divided edges would spoil the ratio} -body {
    set table [measure::read_table $cases/divider/divider.dat]
    set time [dict get $table time]
    set ratio [measure::divider_ratio \
        [measure::crossings $time [dict get $table in] 0.81 rise] \
        [measure::crossings $time [dict get $table div4] 0.81 rise] 50]
    expr {abs($ratio - 4.0) > 0.01}
} -result 1

test post-divider-3 {no edges at the given mid-rail} -body {
    post_divider::figures $cases/divider 4.0
} -returnCodes error \
    -result {measure::divider_ratio: 0 output edges, need 51 for 50 cycles}

test post-divider-4 {missing file} -body {
    post_divider::figures $cases/power 1.62
} -returnCodes error \
    -result "measure::read_table: $cases/power/divider.dat does not exist"

test post-divider-5 {script output} -body {
    run_script post_divider.tcl {} [list SIGNOFF_DIR $cases/divider \
        SIGNOFF_VDD 1.62]
} -result {0 {ratio = 4
div4_mhz = 650} {}}

# ----------------------------------------------------------------------------
# post_power
# ----------------------------------------------------------------------------

# The last 100 ns zigzag between 1.82 V x 4.6 mA and 1.78 V x 5.6 mA.
test post-power-1 {mean of v*i over the last 100 ns} -body {
    check_figures [post_power::figures $cases/power] {
        supply_mw               9.17    1e-6
        supply_ma               5.10    1e-6
    }
} -result {{} {}}

test post-power-2 {the start-up surge would spoil a whole-record mean} -body {
    set table [measure::read_table $cases/power/power.dat]
    set time [dict get $table time]
    set power [measure::mean_power $time [dict get $table supply_v] \
        [dict get $table supply_i] 0 [lindex $time end]]
    expr {abs(1e3 * $power - 9.17) > 0.1}
} -result 1

test post-power-3 {current of the wrong sign} -setup {
    set folder [scratch_folder power_sign]
    copy_case $cases/power/power.dat $folder power.dat supply_i \
        {{values} {lmap value $values {expr {-$value}}}}
} -body {
    post_power::figures $folder
} -returnCodes error -result {mean supply power is -0.00917 W, but supply_i\
    must be the current out of the supply, positive}

test post-power-4 {record shorter than the window} -setup {
    set folder [scratch_folder power_short]
    set channel [open $folder/power.dat w]
    puts $channel " time supply_v supply_i\n 0 1.8 5e-3\n 50e-9 1.8 5e-3"
    close $channel
} -body {
    post_power::figures $folder
} -returnCodes error -match glob \
    -result {measure::mean_power: window * to 50e-9 s lies outside the record 0 to 50e-9 s}

test post-power-5 {script output} -body {
    run_script post_power.tcl {} [list SIGNOFF_DIR $cases/power]
} -result {0 {supply_mw = 9.17
supply_ma = 5.1} {}}

# ----------------------------------------------------------------------------
# post_system
# ----------------------------------------------------------------------------

# f(0.9 V) is 2.455 GHz, f(0.5 V) 2.43 GHz and f(1.3 V) 2.48 GHz after
# done. A 0.5 V hold at 2.40 GHz before the search must be ignored.
test post-system-1 {low side sets the margin} -body {
    check_figures [post_system::figures $cases/system 1.8 2.45] {
        margin_mhz              20.0    0.01
        done_us                 8.5     1e-6
        band                    22      0
        f_mid_ghz               2.455   1e-5
        f_low_ghz               2.43    1e-5
        f_high_ghz              2.48    1e-5
        error_flag              0       0
    }
} -result {{} {}}

test post-system-2 {high side sets the margin} -body {
    check_figures [post_system::figures $cases/system 1.8 2.465] {
        margin_mhz              15.0    0.01
        done_us                 8.5     1e-6
        band                    22      0
        f_mid_ghz               2.455   1e-5
        f_low_ghz               2.43    1e-5
        f_high_ghz              2.48    1e-5
        error_flag              0       0
    }
} -result {{} {}}

test post-system-3 {target beyond the band} -body {
    dict get [lindex [post_system::figures $cases/system 1.8 2.50] 0] margin_mhz
} -match near -result {-20.0 0.01}

test post-system-4 {error asserted at the end} -setup {
    set folder [scratch_folder system_error]
    file copy $cases/system/system_reference.txt $folder
    copy_case $cases/system/system.dat $folder system.dat error \
        {{values} {lreplace $values end end 1.8}}
} -body {
    check_figures [post_system::figures $folder 1.8 2.45] {
        margin_mhz              20.0    0.01
        done_us                 8.5     1e-6
        band                    22      0
        f_mid_ghz               2.455   1e-5
        f_low_ghz               2.43    1e-5
        f_high_ghz              2.48    1e-5
        error_flag              1       0
    }
} -result {{} {{error is high at the end of the search}}}

test post-system-5 {done never rises} -setup {
    set folder [scratch_folder system_done]
    file copy $cases/system/system_reference.txt $folder
    copy_case $cases/system/system.dat $folder system.dat done \
        {{values} {lmap value $values {expr {0.0}}}}
} -body {
    post_system::figures $folder 1.8 2.45
} -returnCodes error -result {done never rises through 0.9 V}

test post-system-6 {band bit between logic levels} -setup {
    set folder [scratch_folder system_level]
    file copy $cases/system/system_reference.txt $folder
    copy_case $cases/system/system.dat $folder system.dat band2 \
        {{values} {lreplace $values end end 0.9}}
} -body {
    post_system::figures $folder 1.8 2.45
} -returnCodes error -result {band2 ends at 0.9 V, between logic levels}

test post-system-7 {no 1.3 V hold after done} -setup {
    set folder [scratch_folder system_hold]
    file copy $cases/system/system_reference.txt $folder
    copy_case $cases/system/system.dat $folder system.dat tune \
        {{values} {lmap value $values {expr {min($value, 1.2)}}}}
} -body {
    check_figures [post_system::figures $folder 1.8 2.45] {
        done_us                 8.5     1e-6
        band                    22      0
        error_flag              0       0
    }
} -match glob -result {{} {{after done, at 1.3 V: measure::settled_span: tune\
    never comes within 1 mV of 1.3 V after 8.52*e-06 s}}}

test post-system-7b {done read back in the circuit's time} -setup {
    set folder [scratch_folder system_slow]
    file copy $cases/system/system.dat $folder
    set channel [open [file join $folder system_reference.txt] w]
    puts $channel "reference_slow = 9.922115e-01"
    close $channel
} -body {
    dict get [lindex [post_system::figures $folder 1.8 2.45] 0] done_us
} -match near -result {8.43380 1e-4}

test post-system-7c {no reference stretch printed} -setup {
    set folder [scratch_folder system_no_slow]
    file copy $cases/system/system.dat $folder
} -body {
    post_system::figures $folder 1.8 2.45
} -returnCodes error -match glob -result {*system_reference.txt does not exist}

test post-system-7d {garbled reference stretch} -setup {
    set folder [scratch_folder system_bad_slow]
    file copy $cases/system/system.dat $folder
    set channel [open [file join $folder system_reference.txt] w]
    puts $channel "reference_slow = 0.5"
    close $channel
} -body {
    post_system::figures $folder 1.8 2.45
} -returnCodes error -match glob -result {*holds 'reference_slow = 0.5', not reference_slow = a number above 0.9 and at most 1}

test post-system-8 {garbled target} -body {
    post_system::figures $cases/system 1.8 2.45GHz
} -returnCodes error -result {target is '2.45GHz', not a positive number}

test post-system-9 {script output in order} -body {
    lassign [run_script post_system.tcl 2.45 [list SIGNOFF_DIR $cases/system \
        SIGNOFF_VDD 1.8]] status output errors
    list $status [lmap line [split $output \n] {lindex $line 0}] $errors
} -result {0 {margin_mhz done_us band f_mid_ghz f_low_ghz f_high_ghz error_flag} {}}

test post-system-10 {script with error asserted} -setup {
    set folder [scratch_folder system_error_script]
    file copy $cases/system/system_reference.txt $folder
    copy_case $cases/system/system.dat $folder system.dat error \
        {{values} {lreplace $values end end 1.8}}
} -body {
    lassign [run_script post_system.tcl 2.45 [list SIGNOFF_DIR $folder \
        SIGNOFF_VDD 1.8]] status output errors
    list $status [lindex [split $output \n] end] $errors
} -result {1 {error_flag = 1} {error: error is high at the end of the search}}

# ----------------------------------------------------------------------------
# post_noise
# ----------------------------------------------------------------------------

# Writes the three noise.sp tables for a tank at 2.5 GHz, 1.2 V peak. The
# drive current is C dv/dt + G v of the core plus that of the inductor branch.
# The 5 ps step puts a sample on every peak, so the swing reads exactly.
proc noise_case {folder args} {
    set case [dict merge {
        f0              2.5e9
        peak            1.2
        si              1e-22
        c_total         1.5e-12
        g_core          -2e-3
        g_inductor      2.1e-3
        b_inductor      -26e-3
        drive_scale     1.0
    } $args]
    dict with case {}
    set omega [expr {2.0 * 3.14159265358979 * $f0}]
    set step 5e-12

    set tran [dict create time {} diff {}]
    for {set k 0} {$k <= 12000} {incr k} {
        set time [expr {$k * $step}]
        dict lappend tran time [format %.12g $time]
        dict lappend tran diff [format %.12g \
            [expr {$peak * sin($omega * $time)}]]
    }

    set spectrum [dict create frequency {} si {}]
    foreach frequency {2.2e9 2.3e9 2.4e9 2.5e9 2.6e9 2.7e9 2.8e9} {
        dict lappend spectrum frequency $frequency
        dict lappend spectrum si [format %.12g \
            [expr {$si * (1.0 + 0.1 * ($frequency - 2.5e9) / 1e8)}]]
    }

    set drive [dict create time {} v_tank {} i_tank {} i_inductor {}]
    set amplitude [expr {$drive_scale * $peak}]
    for {set k 8000} {$k <= 14000} {incr k} {
        set time [expr {$k * $step}]
        set in_phase [expr {$amplitude * sin($omega * $time)}]
        set quadrature [expr {$amplitude * cos($omega * $time)}]
        set branch [expr {$g_inductor * $in_phase + $b_inductor * $quadrature}]
        set core [expr {$g_core * $in_phase + $omega * $c_total * $quadrature}]
        dict lappend drive time [format %.12g $time]
        dict lappend drive v_tank [format %.12g $in_phase]
        dict lappend drive i_tank [format %.12g [expr {$core + $branch}]]
        dict lappend drive i_inductor [format %.12g $branch]
    }

    file mkdir $folder
    write_table [file join $folder noise_tran.dat] $tran
    write_table [file join $folder noise_spectrum.dat] $spectrum
    write_table [file join $folder noise_drive.dat] $drive
    sense_case $folder
    lock_case $folder
    return $folder
}

# Four levels of a stepped free run, each a sine of its own frequency and
# swing with flat columns, sampled every 10 ps over the 100 ns that each
# level is read and 5 ns before it
proc stepped_table {frequencies swings columns} {
    set table [dict create time {} diff {}]
    foreach {name levels} $columns {
        dict set table $name {}
    }
    set index 0
    foreach frequency $frequencies swing $swings \
            end {500e-9 750e-9 1000e-9 1250e-9} {
        set omega [expr {2.0 * 3.14159265358979 * $frequency}]
        for {set k -10500} {$k <= 0} {incr k} {
            set time [expr {$end + $k * 10e-12}]
            dict lappend table time [format %.12g $time]
            dict lappend table diff [format %.12g \
                [expr {$swing / 2.0 * sin($omega * $time + 0.3)}]]
            foreach {name levels} $columns {
                dict lappend table $name [format %.12g [lindex $levels $index]]
            }
        }
        incr index
    }
    return $table
}

# Writes noise_sense.dat and noise_cm.dat of the band-16 run, before and
# after the cm_ref, supply and tail steps
proc sense_case {folder args} {
    set case [dict merge {
        frequencies     {2.45e9 2.446e9 2.449e9 2.4466e9}
        swings          {2.0 2.0 2.02 2.10}
        levels          {1.030 1.050 1.052 1.054}
        cm_noise        10e-9
        noise_at        1e6
    } $args]
    dict with case {}
    write_table [file join $folder noise_sense.dat] \
        [stepped_table $frequencies $swings [list cm $levels]]
    write_table [file join $folder noise_cm.dat] \
        [dict create frequency $noise_at cm_noise $cm_noise cm_gain 0.3]
    return $folder
}

# Writes what ngspice's `print all` writes of a one-point noise plot: the
# totals and each device with the parts of its noise. gain scales every
# density, as an analysis whose output is a current does.
proc write_devices {path devices {gain 1.0}} {
    set power 0.0
    foreach {device density} $devices {
        set power [expr {$power + $density ** 2}]
    }
    set total [expr {sqrt($power)}]
    set channel [open $path w]
    puts $channel "frequency = 1.000000e+06"
    puts $channel [format "inoise_spectrum = %.10e" $total]
    puts $channel [format "onoise_spectrum = %.10e" [expr {$gain * $total}]]
    foreach {device density} $devices {
        set value [expr {$gain * $density}]
        puts $channel [format "%s = %.10e" $device $value]
        puts $channel [format "%s.1overf = %.10e" $device [expr {0.8 * $value}]]
        puts $channel [format "%s_thermal = %.10e" $device [expr {0.6 * $value}]]
    }
    close $channel
}

# Writes noise_lock.dat and the four noise dumps of the band-20 run. One
# device, m1, reaches the tap, the tail and the gates; r1 only the tap, m2
# only the gates and m3 only the tail, whose dump is a drain current at a
# gain of 0.05 from its gate.
proc lock_case {folder args} {
    set case [dict merge {
        frequencies     {2.45e9 2.446e9 2.4488e9 2.4439e9}
        cm              {1.030 1.050 1.051 1.0505}
        bias_p          {1.240 1.240 1.250 1.250}
        gate            {1.110 1.110 1.110 1.130}
        ct_devices      {onoise.m.xa.m1 6e-9 onoise_r.xb.r1 8e-9}
        gate_devices    {onoise.m.xa.m1 4e-9 onoise.m.xc.m2 6.92820323e-9}
        tail_devices    {onoise.m.xa.m1 2e-9 onoise.m.xd.m3 2.23606798e-9}
    } $args]
    dict with case {}
    write_table [file join $folder noise_lock.dat] \
        [stepped_table $frequencies {2.0 2.0 2.0 2.0} \
            [list cm $cm bias_p $bias_p gate $gate]]
    write_devices [file join $folder noise_ct.txt] $ct_devices
    write_devices [file join $folder noise_bias_p.txt] {onoise.m.xa.m1 2e-9}
    write_devices [file join $folder noise_gate.txt] $gate_devices
    write_devices [file join $folder noise_tail.txt] $tail_devices 0.05
    return $folder
}

set noise_folder [noise_case [scratch_folder noise]]

# Q = 2 pi 2.5G 1.5p / 2m = 11.781, F = 1e-22 / (4 k 300.15 K 2m) = 3.0164,
# P = 1.2^2 2m / 2 = 1.44 mW, so L(1 MHz) = -127.089 dBc/Hz.
test post-noise-1 {tank of known capacitance, loss and noise} -body {
    check_figures [list [post_noise::estimate $noise_folder 27] {}] {
        pn_tank_1mhz_dbc        -127.0893   1e-3
        q_loaded                11.7810     1e-3
        noise_factor            3.01640     1e-4
        c_total_pf              1.50000     1e-4
        g_loss_ms               2.00000     1e-4
        g_inductor_ms           2.10000     1e-4
        noise_current_pa_rthz   10.0000     1e-4
        f0_ghz                  2.50000     1e-6
        amplitude_vpp           2.40000     1e-6
        pn_closed_form_dbc      -127.0896   1e-3
    }
} -result {{} {}}

test post-noise-2 {core conductance and capacitance of the wrong sign} -setup {
    set folder [noise_case [scratch_folder noise_sign] g_core 2e-3 \
        c_total -1.5e-12]
} -body {
    post_noise::estimate $folder 27
} -returnCodes error -result {measure::estimate: core conductance under the drive\
    is 2 mS, must be negative}

test post-noise-3 {core and inductor a factor of 2 apart} -setup {
    set folder [noise_case [scratch_folder noise_apart] g_inductor 4e-3]
} -body {
    post_noise::estimate $folder 27
} -returnCodes error -result {measure::estimate: core gives 2 mS but the inductor loses\
    4 mS, more than 10% apart}

test post-noise-4 {drive at half the free run's swing} -setup {
    set folder [noise_case [scratch_folder noise_half] drive_scale 0.5]
} -body {
    post_noise::estimate $folder 27
} -returnCodes error -result {measure::estimate: drive amplitude 0.6 V but the free run swings\
    1.2 V peak}

test post-noise-5 {free run outside the noise points} -setup {
    set folder [noise_case [scratch_folder noise_outside] f0 3e9]
} -body {
    post_noise::estimate $folder 27
} -returnCodes error -result {measure::estimate: free run at 3.0000 GHz lies\
    outside the noise points, 2.2000 to 2.8000 GHz}

test post-noise-6 {missing drive record} -setup {
    set folder [scratch_folder noise_missing]
    foreach name {noise_tran.dat noise_spectrum.dat} {
        file copy [file join $noise_folder $name] $folder
    }
} -body {
    post_noise::estimate $folder 27
} -returnCodes error -match glob \
    -result {measure::read_table: */noise_missing/noise_drive.dat does not exist}

test post-noise-7 {garbled spectrum} -setup {
    set folder [scratch_folder noise_garbled]
    foreach name {noise_tran.dat noise_drive.dat} {
        file copy [file join $noise_folder $name] $folder
    }
    set channel [open [file join $folder noise_spectrum.dat] w]
    puts $channel " frequency si\n 2.2e9 1e-22\n 2.5e9 nan\n 2.8e9 1e-22"
    close $channel
} -body {
    post_noise::estimate $folder 27
} -returnCodes error -match glob -result {measure::read_table:\
    */noise_spectrum.dat line 3 column 'si' holds 'nan', not a number}

test post-noise-8 {script output in order} -body {
    lassign [run_script post_noise.tcl {} [list SIGNOFF_DIR $noise_folder \
        SIGNOFF_TEMP 27]] status output errors
    list $status [lmap line [split $output \n] {lindex $line 0}] \
        [lindex [split $output \n] 0] $errors
} -result {0 {pn_1mhz_dbc pn_paths_1mhz_dbc pn_cm_path_dbc pn_tail_path_dbc pn_gate_path_dbc noise_ct_nv noise_bias_p_nv noise_gate_nv noise_tail_nv lock_df_dcm_mhz_v df_dbias_mhz_v df_dgate_mhz_v lock_f_ghz pn_tank_1mhz_dbc q_loaded noise_factor c_total_pf g_loss_ms g_inductor_ms noise_current_pa_rthz f0_ghz amplitude_vpp pn_closed_form_dbc} {pn_1mhz_dbc = -111.475} {}}

test post-noise-8b {band-16 script output in order} -body {
    lassign [run_script post_noise.tcl cm [list SIGNOFF_DIR $noise_folder]] \
        status output errors
    list $status [lmap line [split $output \n] {lindex $line 0}] $errors
} -result {0 {cm_noise_nv_rthz cm_gain_rest df_dcm_mhz_v pn_cm_1mhz_dbc df_dvdd_mhz_v df_da_mhz_v sense_cm_step_mv sense_swing_step_mv sense_f_ghz sense_swing_vpp} {}}

test post-noise-8c {band-16 script on a missing folder} -body {
    run_script post_noise.tcl cm [list SIGNOFF_DIR $scratch/none]
} -result "1 {} {error: measure::read_table: $scratch/none/noise_sense.dat\
    does not exist}"

test post-noise-8d {script with a stray argument} -body {
    run_script post_noise.tcl band16 [list SIGNOFF_DIR $noise_folder \
        SIGNOFF_TEMP 27]
} -result {1 {} {error: measure::post_noise: usage: post_noise.tcl ?cm|check?}}

test post-noise-9 {script on a missing folder} -body {
    run_script post_noise.tcl {} [list SIGNOFF_DIR $scratch/none \
        SIGNOFF_TEMP 27]
} -result "1 {} {error: measure::read_table: $scratch/none/noise_tran.dat\
    does not exist}"

# The cm_ref step moves the common mode 20 mV and the frequency -4 MHz, so
# df/dCM = -200 MHz/V; the 30 mV supply step moves it +3 MHz, 100 MHz/V; the
# tail step moves the swing +80 mV and the common mode +2 mV, and the
# frequency -2.4 MHz, of which -0.4 MHz is the common mode's, so
# df/dA = -25 MHz/V. 200 MHz/V of 10 nV/rtHz at 1 MHz gives
# 20 log10(2 / (sqrt(2) 1e6)) = -116.990 dBc/Hz.
test post-noise-10 {sensitivities of a record with known steps} -body {
    check_figures [list [post_noise::sensitivities $noise_folder 0.03] {}] {
        cm_noise_nv_rthz        10.0000     1e-6
        cm_gain_rest            0.3         1e-9
        df_dcm_mhz_v            -200.000    0.5
        pn_cm_1mhz_dbc          -116.990    0.03
        df_dvdd_mhz_v           100.000     0.5
        df_da_mhz_v             -25.000     0.5
        sense_cm_step_mv        20.0000     1e-6
        sense_swing_step_mv     80.000      1.0
        sense_f_ghz             2.45000     1e-5
        sense_swing_vpp         2.0000      0.01
    }
} -result {{} {}}

test post-noise-11 {a cm_ref step that does not move the common mode} -setup {
    set folder [sense_case [scratch_folder noise_still] \
        levels {1.030 1.0302 1.0304 1.0306}]
} -body {
    post_noise::sensitivities $folder 0.03
} -returnCodes error -result {measure::sensitivities: the cm_ref step moved the common\
    mode by 0.2 mV, under 1 mV}

test post-noise-12 {a record that ends before the tail's window} -setup {
    set folder [scratch_folder noise_short]
    set channel [open [file join $noise_folder noise_sense.dat] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open [file join $folder noise_sense.dat] w]
    puts $channel [join [lrange $lines 0 end-12000] \n]
    close $channel
    file copy [file join $noise_folder noise_cm.dat] $folder
} -body {
    post_noise::sensitivities $folder 0.03
} -returnCodes error -match glob -result {measure::levels: noise_sense.dat ends at\
    *ns, before the last window closes at 1250 ns}

# The cm_ref step moves the common mode 20 mV and the frequency -4 MHz, so
# df/dCM = -200 MHz/V. The tail-gate step of 10 mV moves the frequency
# +2.8 MHz, of which -0.2 MHz is its 1 mV of common mode, so 300 MHz/V; the
# pair-gate step of 20 mV moves it -4.9 MHz, of which +0.1 MHz is common
# mode, so -250 MHz/V. The tap, the tail and the gates carry 10, 3 and
# 8 nV/rtHz, 2.0, 0.9 and 2.0 Hz/rtHz on their own paths. m1 gives
# 1.2 + 0.6 + 1.0 = 2.8 Hz/rtHz, r1 1.6, m2 1.732 and m3 0.671, which add in
# power to 3.722 Hz/rtHz: -111.596 dBc/Hz, and -111.475 dBc/Hz with the
# tank's -127.089 dBc/Hz.
test post-noise-13 {bias paths of a record with known steps and noise} -body {
    check_figures [list [post_noise::paths $noise_folder -127.0893] {}] {
        pn_1mhz_dbc             -111.475    0.02
        pn_paths_1mhz_dbc       -111.596    0.02
        pn_cm_path_dbc          -116.990    0.02
        pn_tail_path_dbc        -123.925    0.05
        pn_gate_path_dbc        -116.990    0.05
        noise_ct_nv             10.0000     1e-6
        noise_bias_p_nv         2.00000     1e-6
        noise_gate_nv           8.00000     1e-6
        noise_tail_nv           3.00000     1e-6
        lock_df_dcm_mhz_v       -200.000    0.5
        df_dbias_mhz_v          300.000     3
        df_dgate_mhz_v          -250.000    2
        lock_f_ghz              2.45000     1e-5
    }
} -result {{} {}}

# With m1's share at the gates moved to m2, so that no device reaches two
# paths, the same node totals add in power: m1 1.8, r1 1.6, m2 2.0 and m3
# 0.671 Hz/rtHz, 3.202 in all, -112.90 dBc/Hz. The tail read at the drain
# without its gain would be twenty times too small.
test post-noise-14 {bias paths with no device on two paths} -setup {
    set folder [lock_case [scratch_folder noise_apart_paths] \
        gate_devices {onoise.m.xc.m2 8e-9}]
} -body {
    set figures [post_noise::paths $folder -147.0893]
    list [format %.2f [dict get $figures pn_paths_1mhz_dbc]] \
        [format %.3f [dict get $figures noise_tail_nv]]
} -result {-112.90 3.000}

test post-noise-15 {a tail-gate step that does not move the tail gate} -setup {
    set folder [lock_case [scratch_folder noise_stuck] bias_p {1.240 1.240 1.2402 1.2402}]
} -body {
    post_noise::paths $folder -127.0893
} -returnCodes error -result {measure::paths: the bias_p step moved the tail gate by\
    0.2 mV, under 1 mV}

test post-noise-16 {missing noise at the operating point} -setup {
    set folder [scratch_folder noise_no_paths]
    file copy [file join $noise_folder noise_lock.dat] $folder
} -body {
    post_noise::paths $folder -127.0893
} -returnCodes error -match glob -result {measure::devices: */noise_no_paths/noise_ct.txt\
    does not exist}

test post-noise-17 {a dump whose devices do not add to its total} -setup {
    set folder [lock_case [scratch_folder noise_short_dump]]
    set channel [open [file join $folder noise_gate.txt] a]
    puts $channel "onoise.m.xe.m4 = 5e-9"
    close $channel
} -body {
    post_noise::paths $folder -127.0893
} -returnCodes error -result {measure::devices: noise_gate.txt: the devices add to 9.434e-09\
    V/rtHz, not the total 8e-09}

test post-noise-22 {a garbled line in a dump} -setup {
    set folder [lock_case [scratch_folder noise_garbled_dump]]
    set channel [open [file join $folder noise_ct.txt] a]
    puts $channel "onoise.m.xe.m4 = nan"
    close $channel
} -body {
    post_noise::paths $folder -127.0893
} -returnCodes error -result {measure::devices: noise_ct.txt: cannot read 'onoise.m.xe.m4 = nan'}

# Writes noise_check.dat: a 200 MHz carrier, which the method does not care
# about, frequency-modulated at 1 MHz by -80 kHz cos(w (t - 500 ns)), with the
# common mode, the tail gate and the pair gates moving by 0.3, -0.2 and
# -0.16 mV cos(w (t - 500 ns)) from 400 to 2520 ns, sampled every 0.25 ns.
proc check_case {folder args} {
    set case [dict merge {deviation -80e3 cm 0.3e-3 bias_p -0.2e-3 gate -0.16e-3} $args]
    dict with case {}
    set pi 3.14159265358979
    set table [dict create time {} diff {} cm {} bias_p {} gate {}]
    for {set k 1600} {$k <= 10080} {incr k} {
        set time [expr {$k * 0.25e-9}]
        set angle [expr {2.0 * $pi * 1e6 * ($time - 500e-9)}]
        dict lappend table time [format %.12g $time]
        dict lappend table diff [format %.12g [expr {sin(2.0 * $pi * 200e6 * $time
            + $deviation / 1e6 * sin($angle))}]]
        foreach {name level} [list cm 1.03 bias_p 1.24 gate 1.11] {
            dict lappend table $name [format %.12g \
                [expr {$level + [set $name] * cos($angle)}]]
        }
    }
    write_table [file join $folder noise_check.dat] $table
    return $folder
}

# With the slopes of lock_case, -200, 300 and -250 MHz/V, the nodes predict
# -60 - 60 + 40 = -80 kHz, the modulation itself, and bound it by 160 kHz.
test post-noise-18 {injection check of a known modulation} -setup {
    set folder [check_case [scratch_folder noise_check]]
} -body {
    check_figures [list [post_noise::injection $noise_folder $folder] {}] {
        check_df_khz            80.0        1.0
        check_predicted_khz     80.0        1.0
        check_bound_khz         160.0       1.0
        check_ratio             1.0         0.02
        check_cm_uv             300.0       1.0
        check_bias_p_uv         200.0       1.0
        check_gate_uv           160.0       1.0
    }
} -result {{} {}}

# The pair gates moving the other way turn the prediction to -160 kHz, twice
# the modulation.
test post-noise-19 {injection check with a path of the wrong sign} -setup {
    set folder [check_case [scratch_folder noise_check_sign] gate 0.16e-3]
} -body {
    set figures [post_noise::injection $noise_folder $folder]
    list [format %.0f [dict get $figures check_predicted_khz]] \
        [format %.2f [dict get $figures check_ratio]]
} -result {160 0.50}

test post-noise-20 {injection check with the nodes still} -setup {
    set folder [check_case [scratch_folder noise_check_still] cm 0 bias_p 0 gate 0]
} -body {
    post_noise::injection $noise_folder $folder
} -returnCodes error -result {measure::injection: the injection moved none of the paths' nodes\
    by 1 uV}

test post-noise-21 {injection check on a missing record} -body {
    post_noise::injection $noise_folder $scratch/none
} -returnCodes error -result "measure::read_table: $scratch/none/noise_check.dat does not exist"

# ----------------------------------------------------------------------------
# Case data
# ----------------------------------------------------------------------------

test post-cases-1 {generator writes the committed files} -body {
    set folder [scratch_folder regenerated]
    exec [info nameofexecutable] $cases/make_cases.tcl $folder
    set committed [lsort [glob -directory $cases */*.dat]]
    set written [lsort [glob -directory $folder */*.dat]]
    set differ {}
    foreach path $committed {
        set relative [string range $path [string length $cases/] end]
        set channel [open $path rb]
        set old [read $channel]
        close $channel
        if {![file exists $folder/$relative]} {
            lappend differ "$relative missing"
            continue
        }
        set channel [open $folder/$relative rb]
        set new [read $channel]
        close $channel
        if {$old ne $new} {
            lappend differ $relative
        }
    }
    list [llength $committed] [llength $written] $differ
} -result {13 13 {}}

cleanupTests
file delete -force $scratch
