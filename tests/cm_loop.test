# ----------------------------------------------------------------------------
# cm_loop.test              common-mode loop post script on synthetic records
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl post_cm_loop.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    clutank-cm-loop-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near_equal {expected actual tolerance} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach item $expected result $actual {
        if {[string is double -strict $item]} {
            if {![string is double -strict $result] || abs($result - $item) > $tolerance} {
                return 0
            }
        } elseif {$item ne $result} {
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

# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

# The common mode sits error above cm_ref (1.03 V) until the reference
# steps by 20 mV at 500 ns, and follows it as 1 - exp(-a t) (cos(b t) +
# a/b sin(b t)) with b = 8e7/s. At 750 ns the source step pulls it down by
# 10 mV, and it comes back with a time constant of 40 ns. The tank's
# stand-in runs at 100 MHz and moves by 50 MHz/V with the common mode.
# Sampled every 0.1 ns to 1000 ns.
proc write_record {path error ratio {columns {time cm cm_ref cm_gate diff}}} {
    set a [expr {$ratio * 8e7}]
    set channel [open $path w]
    puts $channel [join $columns "  "]
    set phase 0.0
    for {set k 0} {$k <= 10000} {incr k} {
        set t [expr {$k / 1e10}]
        set reference 1.03
        set cm [expr {1.03 + $error}]
        if {$t > 500e-9} {
            set s [expr {$t - 500e-9}]
            set reference 1.05
            set cm [expr {$cm + 0.02 * (1.0 - exp(-$a * $s)
                * (cos(8e7 * $s) + $a / 8e7 * sin(8e7 * $s)))}]
        }
        if {$t > 750e-9} {
            set cm [expr {$cm - 0.01 * exp(-($t - 750e-9) / 40e-9)}]
        }
        # 100 MHz, moving by 50 MHz/V with the common mode
        set frequency [expr {100e6 + 50e6 * ($cm - 1.03)}]
        set row [dict create time $t cm $cm cm_ref $reference cm_gate 0.8 \
            diff [expr {sin($phase)}]]
        set phase [expr {$phase + 2 * acos(-1) * $frequency * 1e-10}]
        puts $channel [join [lmap column $columns {dict get $row $column}] "  "]
    }
    close $channel
}

proc case_folder {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    return $folder
}

# Band 0 overshoots by exp(-pi/2) = 20.79% and settles in 53.6 ns, band
# 31 by exp(-pi) = 4.32%. The source step peaks at 9.97 mV one sample
# after it and is back within a tenth of that about 91 ns later.
set folder [case_folder plain]
write_record $folder/cm_loop_band0.dat 0.005 0.5
write_record $folder/cm_loop_band31.dat -0.003 1.0

test cm_loop-1 {worst overshoot, settling and error of both bands} -body {
    lassign [post_cm_loop::figures $folder] figures failures
    list {*}[lmap name {overshoot_pct cm_error_mv overshoot_pct_band31 cm_error_mv_band0
            cm_error_mv_band31 ref_step_mv_band0 source_peak_mv_band0
            source_settle_ns_band0 ref_settle_ns_band0 df_dcm_mhz_v_band0
            df_dcm_mhz_v_band31} {dict get $figures $name}] $failures
} -match near -result {{20.79 5.0 4.32 5.0 -3.0 20.0 -9.97 91.0 53.6 50.0 50.0 {}} 1.1}

test cm_loop-2 {bands swapped, the same worst} -setup {
    set swapped [case_folder swapped]
    write_record $swapped/cm_loop_band31.dat 0.005 0.5
    write_record $swapped/cm_loop_band0.dat -0.003 1.0
} -body {
    lassign [post_cm_loop::figures $swapped] figures failures
    list [dict get $figures overshoot_pct] [dict get $figures overshoot_pct_band0] \
        [dict get $figures cm_error_mv]
} -match near -result {{20.79 4.32 5.0} 0.05}

test cm_loop-3 {missing band} -setup {
    set one [case_folder one]
    write_record $one/cm_loop_band0.dat 0.005 0.5
} -body {
    post_cm_loop::figures $one
} -returnCodes error -match glob -result {*cm_loop_band31.dat does not exist}

test cm_loop-4 {missing column} -setup {
    set short [case_folder short]
    write_record $short/cm_loop_band0.dat 0.005 0.5 {time cm cm_gate diff}
    write_record $short/cm_loop_band31.dat 0.005 0.5
} -body {
    post_cm_loop::figures $short
} -returnCodes error -match glob -result {*cm_ref*}

test cm_loop-5 {record shorter than both windows} -setup {
    set cut [case_folder cut]
    write_record $cut/cm_loop_band0.dat 0.005 0.5
    write_record $cut/cm_loop_band31.dat 0.005 0.5
    set channel [open $cut/cm_loop_band0.dat]
    set lines [lrange [split [read $channel] \n] 0 9000]
    close $channel
    set channel [open $cut/cm_loop_band0.dat w]
    puts $channel [join $lines \n]
    close $channel
} -body {
    post_cm_loop::figures $cut
} -returnCodes error -match glob -result {*ends at 899.9 ns, before the second window closes at 1000 ns}

test cm_loop-6 {garbled line} -setup {
    set garbled [case_folder garbled]
    write_record $garbled/cm_loop_band0.dat 0.005 0.5
    write_record $garbled/cm_loop_band31.dat 0.005 0.5
    set channel [open $garbled/cm_loop_band31.dat a]
    puts $channel "1.001e-06  1.03x  1.05  0.8  0.0"
    close $channel
} -body {
    post_cm_loop::figures $garbled
} -returnCodes error -match glob -result {*}

cleanupTests
file delete -force $scratch
