# ----------------------------------------------------------------------------
# make_cases.tcl            writes the synthetic bench data in this folder
# ----------------------------------------------------------------------------

# Every .dat file under tests/cases was written by this script, in the
# format of ngspice wrdata with wr_singlescale and wr_vecnames. Run it as
#     tclsh tests/cases/make_cases.tcl [FOLDER]
# to write them again (into FOLDER, by default beside this script).

set output [file dirname [file normalize [info script]]]
if {$argc > 1} {
    puts stderr "usage: make_cases.tcl ?FOLDER?"
    exit 1
} elseif {$argc == 1} {
    set output [file normalize [lindex $argv 0]]
}

set pi [expr {acos(-1)}]

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

proc write_table {folder name columns formats rows} {
    file mkdir $folder
    set channel [open [file join $folder $name] w]
    fconfigure $channel -translation lf
    set header {}
    foreach column $columns {
        append header [format " %-15s" $column]
    }
    puts $channel $header
    foreach row $rows {
        set fields {}
        foreach value $row format $formats {
            lappend fields [format $format $value]
        }
        puts $channel " [join $fields {  }]"
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Waveform pieces
# ----------------------------------------------------------------------------

# Sample times that step a fixed fraction of a cycle at the frequency of
# the moment, so every cycle holds the same phases. With an offset of half
# a step, the samples either side of a zero crossing are symmetric about
# it, and linear interpolation puts the crossing exactly where the sine's
# is. Returns pairs of time and phase (in cycles, 0 to 1). With rule
# trapezoid, each step is as long as the one in which ngspice's trapezoidal
# rule turns a sine of that frequency by the fraction, tan(pi / samples) /
# (pi f) in place of 1 / (samples f), so the data read low as a simulation
# does and the frequency that the post scripts put back is the one given.
proc oscillation_grid {start stop frequency samples offset {rule exact}} {
    set grid {}
    set time $start
    set step 0
    while {$time <= $stop} {
        set phase [expr {fmod(($step + $offset) / double($samples), 1.0)}]
        lappend grid $time $phase
        set freq [{*}$frequency $time]
        if {$rule eq "trapezoid"} {
            set time [expr {$time + tan($::pi / $samples) / ($::pi * $freq)}]
        } else {
            set time [expr {$time + 1.0 / ($samples * $freq)}]
        }
        incr step
    }
    return $grid
}

# Values under 1e-12 are written as zero, so the sine at 0.5 cycle reads
# exactly on the level as it does at 0.
proc sine {phase} {
    set value [expr {sin(2.0 * $::pi * $phase)}]
    if {abs($value) < 1e-12} {
        return 0.0
    }
    return $value
}

# piecewise linear through time and value pairs, flat outside them
proc piecewise {points time} {
    lassign $points time_before value_before
    if {$time <= $time_before} {
        return $value_before
    }
    foreach {point_time value} [lrange $points 2 end] {
        if {$time <= $point_time} {
            return [expr {$value_before + ($value - $value_before)
                * ($time - $time_before) / ($point_time - $time_before)}]
        }
        set time_before $point_time
        set value_before $value
    }
    return $value_before
}

proc clamp {value low high} {
    return [expr {min(max($value, $low), $high)}]
}

proc steady {freq time} {
    return $freq
}

# frequency along a frequency-against-tune curve, tune along its own points
proc tuned {tune_points curve time} {
    return [piecewise $curve [piecewise $tune_points $time]]
}

# ----------------------------------------------------------------------------
# Tune benches
# ----------------------------------------------------------------------------

# Frequency against tune is linear between the five step levels. As on
# the bench, the oscillator starts at the first level. Its envelope grows
# logistically from 1 mV with a 0.25 ns time constant, and until it passes
# 90% of full swing the frequency reads up to 1% high. The start-up takes
# 4 ns, then each level is held for 12 ns with 0.5 ns ramps. The tune may
# carry a ripple (V peak) at twice the oscillation frequency, as the tank
# couples into the tune line. Samples land on the zero crossings, so a
# growing envelope cannot shift them.
proc start_envelope {time} {
    return [expr {0.6 / (1.0 + 599.0 * exp(-$time / 0.25e-9))}]
}

proc starting {tune_points curve time} {
    set shortfall [expr {max(0.0, 1.0 - [start_envelope $time] / 0.54)}]
    return [expr {[tuned $tune_points $curve $time] * (1.0 + 0.01 * $shortfall)}]
}

proc tune_case {folder band vdd freqs_ghz {ripple 0.0}} {
    set steps {0.5 0.7 0.9 1.1 1.3}
    set levels $steps
    set mid [expr {$vdd / 2.0}]
    if {[lsearch -real $steps $mid] < 0} {
        set levels [lsort -real [linsert $levels end $mid]]
    }

    set points [list 0.0 [lindex $levels 0]]
    set time 4e-9
    foreach level $levels {
        if {[llength $points] > 2} {
            set time [expr {$time + 0.5e-9}]
            lappend points $time $level
        }
        set time [expr {$time + 12e-9}]
        lappend points $time $level
    }
    set stop $time

    set curve {}
    foreach level $steps freq $freqs_ghz {
        lappend curve $level [expr {1e9 * $freq}]
    }

    set rows {}
    foreach {time phase} [oscillation_grid 0.0 $stop \
            [list starting $points $curve] 8 0.0 trapezoid] {
        set amplitude [start_envelope $time]
        set tune [expr {[piecewise $points $time]
            + $ripple * cos(4.0 * $::pi * $phase)}]
        lappend rows [list $time [expr {$amplitude * [sine $phase]}] $tune]
    }
    write_table $folder tune_band$band.dat {time diff tune} \
        {%.7g %.3g %.5g} $rows
}

tune_case $output/tune 0  1.8 {2.2000 2.2080 2.2240 2.2440 2.2560}
tune_case $output/tune 15 1.8 {2.4300 2.4380 2.4540 2.4700 2.4800}
tune_case $output/tune 16 1.8 {2.4450 2.4560 2.4720 2.4880 2.4980}
tune_case $output/tune 31 1.8 {2.6800 2.6900 2.7060 2.7220 2.7300}

# first step reversed in band 0, last step reversed in band 31
tune_case $output/tune_reversed 0  1.62 {2.2050 2.2000 2.2120 2.2220 2.2300} \
    2e-3
tune_case $output/tune_reversed 31 1.62 {2.6800 2.6920 2.7020 2.7070 2.7020} \
    2e-3

# 0.5 V held for 8 ns only
set rows {}
foreach {time phase} [oscillation_grid 0.0 10e-9 {steady 2.2e9} 4 0.5] {
    lappend rows [list $time [expr {0.6 * [sine $phase]}] \
        [piecewise {8e-9 0.5 8.5e-9 0.7} $time]]
}
write_table $output/tune_short tune_band0.dat {time diff tune} \
    {%.7g %.3g %.5g} $rows

# one field of line 12 damaged
set rows {}
foreach {time phase} [oscillation_grid 0.0 4e-9 {steady 2.2e9} 4 0.5] {
    lappend rows [list $time [expr {0.6 * [sine $phase]}] 0.5]
}
write_table $output/tune_garbled tune_band0.dat {time diff tune} \
    {%.7g %.4g %.5g} $rows
set path [file join $output tune_garbled tune_band0.dat]
set channel [open $path r]
set lines [split [read -nonewline $channel] \n]
close $channel
set fields [regexp -all -inline {\S+} [lindex $lines 11]]
lset fields 1 [string map {4 l} [lindex $fields 1]]
lset lines 11 " [join $fields {  }]"
set channel [open $path w]
fconfigure $channel -translation lf
puts $channel [join $lines \n]
close $channel

# ----------------------------------------------------------------------------
# Start-up bench
# ----------------------------------------------------------------------------

# The envelope grows logistically from a 50 uV kick at enable, so it
# reaches 90% of its final value tau*ln(9*(final/kick - 1)) after enable.
# Four samples a cycle land on the sine's zeros and peaks. The bias
# columns settle with a 2 ns time constant and alternate by a small ripple.
# Each PMOS gate carries the share coupling of the opposite tank side's
# swing, riding on vbp and on a step that decays with 5 ns from enable.
# cm_ref rises with 1 ns to 1.03 V, and the filtered common mode differs
# from it by error, which decays with cm_tau to a final final_error.
# cm_gate sits at preset until enable and settles to gate_final with the
# bias columns.
proc startup_case {folder band vdd freq amplitude tau cm current tail vdsat
        pair_vsd pair_vdsat vbp coupling step error cm_tau final_error
        preset gate_final} {
    set enable 1.05e-9
    set kick 50e-6
    set growth [expr {$amplitude / $kick - 1.0}]
    set rows {}
    set count 0
    foreach {time phase} [oscillation_grid 0.0 33e-9 [list steady $freq] \
            4 0.0] {
        set after [expr {$time - $enable}]
        if {$after < 0} {
            set envelope $kick
            set bias 0.0
            set lift 0.0
            set reference 0.0
            set offset 0.0
        } else {
            set reference [expr {1.03 * (1.0 - exp(-$after / 1e-9))}]
            set offset [expr {$error * exp(-$after / $cm_tau) + $final_error}]
            set envelope [expr {$amplitude
                / (1.0 + $growth * exp(-$after / $tau))}]
            set bias [expr {1.0 - exp(-$after / 2e-9)}]
            set lift [expr {$step * exp(-$after / 5e-9)}]
        }
        set ripple [expr {$count % 2 ? -$bias : $bias}]
        set diff [expr {$envelope * [sine $phase]}]
        set gate [expr {$vbp * $bias + $lift}]
        lappend rows [list $time $diff \
            [expr {$cm * $bias + 5e-3 * $ripple}] \
            [expr {$current * $bias + 0.1e-3 * $ripple}] \
            [expr {$tail * $bias + 2e-3 * $ripple}] \
            [expr {$vdsat * $bias}] \
            [expr {$pair_vsd * $bias}] \
            [expr {$pair_vdsat * $bias}] \
            [expr {$gate - 0.5 * $coupling * $diff}] \
            [expr {$gate + 0.5 * $coupling * $diff}] \
            [expr {$vbp * $bias}] \
            [expr {$vdd * [clamp [expr {($time - 1e-9) / 0.1e-9}] 0.0 1.0]}] \
            [expr {$reference + $offset}] $reference \
            [expr {$after < 0 ? $preset : $preset + ($gate_final - $preset) * $bias}]]
        incr count
    }
    write_table $folder startup_band$band.dat \
        {time diff cm core_i tail_vsd tail_vdsat pair_vsd pair_vdsat gate_p
            gate_n vbp en cm_low cm_ref cm_gate} \
        {%.7g %.5g %.5g %.5g %.5g %.5g %.5g %.5g %.6g %.6g %.5g %.4g %.7g %.7g %.6g} $rows
}

startup_case $output/startup 0  1.62 2.2e9 0.55 0.8e-9 0.80 2.5e-3 0.25 0.18 \
    0.40 0.30 0.90 0.92 0.20 0.1 2e-9 2e-3 0.95 1.02
startup_case $output/startup 31 1.62 2.7e9 0.45 0.6e-9 0.83 2.3e-3 0.28 0.20 \
    0.45 0.30 0.86 0.88 0.30 -0.06 3e-9 -4e-3 1.05 1.01

# ----------------------------------------------------------------------------
# Divider bench
# ----------------------------------------------------------------------------

# The input starts at 24 ns. Up to 28 ns the output divides by 3, which
# only a ratio that skips edges before 30 ns leaves out. Each output edge
# lands a quarter input cycle after an input rise.
set vdd 1.62
set rows {}
for {set time 0.0} {$time < 23.5e-9} {set time [expr {$time + 1e-9}]} {
    lappend rows [list $time 0.0 0.0]
}
set cycle -1
set level 0
set previous_level 0
foreach {time phase} [oscillation_grid 24e-9 108e-9 {steady 2.6e9} 4 0.5] {
    if {$phase < 0.25} {
        incr cycle
        set previous_level $level
        if {$time < 28e-9} {
            set level [expr {$cycle % 3 == 0}]
        } else {
            set level [expr {$cycle % 4 < 2}]
        }
        set output_level $previous_level
    } else {
        set output_level $level
    }
    set input [expr {[sine $phase] > 0 ? $vdd : 0.0}]
    lappend rows [list $time $input [expr {$output_level * $vdd}]]
}
write_table $output/divider divider.dat {time in div4} {%.7g %.4g %.4g} $rows

# ----------------------------------------------------------------------------
# Power bench
# ----------------------------------------------------------------------------

# A start-up surge to 20 mA, then a 1 ns zigzag between 4.6 mA at 1.82 V
# and 5.6 mA at 1.78 V over the last 100 ns.
set rows {}
for {set step 0} {$step <= 150} {incr step} {
    set time [expr {$step * 1e-9}]
    if {$step < 50} {
        set current [piecewise {0 0.0 10e-9 20e-3 50e-9 4.6e-3} $time]
        set voltage [expr {1.8 - 2.0 * $current}]
    } elseif {$step % 2 == 0} {
        set current 4.6e-3
        set voltage 1.82
    } else {
        set current 5.6e-3
        set voltage 1.78
    }
    lappend rows [list $time $voltage $current]
}
write_table $output/power power.dat {time supply_v supply_i} \
    {%.7g %.6g %.6g} $rows

# ----------------------------------------------------------------------------
# System bench
# ----------------------------------------------------------------------------

# Before the search the tune sits at 0.5 V for 12 ns in another band
# (2.40 GHz), a span that must be ignored. The search runs at mid-rail,
# sampled every 100 ns. done rises at 8.5 us with code 22, then the tune
# holds mid-rail, 0.5 V and 1.3 V for 12 ns each, at 2.455, 2.43 and
# 2.48 GHz.
set vdd 1.8
set done 8.5e-6
set columns {time diff tune done error band0 band1 band2 band3 band4}
set formats {%.10g %.3g %.5g %.4g %.4g %.4g %.4g %.4g %.4g %.4g}
set codes {0 0 16 0.4e-6 24 1.75e-6 20 3.1e-6 22 4.45e-6 23 5.8e-6 21 7.15e-6
    22 8.5e-6}

proc code_at {time} {
    set code 0
    foreach {value start} $::codes {
        if {$time >= $start} {
            set code $value
        }
    }
    return $code
}

proc system_row {time diff tune} {
    set row [list $time $diff $tune \
        [expr {$::vdd * [clamp [expr {($time - $::done) / 0.2e-9 + 0.5}] \
            0.0 1.0]}] 0.0]
    set code [code_at $time]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend row [expr {(($code >> $bit) & 1) * $::vdd}]
    }
    return $row
}

set rows {}
foreach {time phase} [oscillation_grid 0.0 12e-9 {steady 2.40e9} 4 0.5] {
    lappend rows [system_row $time [expr {0.6 * [sine $phase]}] 0.5]
}
for {set time 13e-9} {$time < $done - 50e-9} \
        {set time [expr {$time + 100e-9}]} {
    lappend rows [system_row $time [expr {0.6 * sin(2.0 * $pi * 2.45e9
        * $time)}] 0.9]
}

set after_points [list $done 0.9 [expr {$done + 13e-9}] 0.9 \
    [expr {$done + 14e-9}] 0.5 [expr {$done + 26e-9}] 0.5 \
    [expr {$done + 27e-9}] 1.3 [expr {$done + 39e-9}] 1.3]
set after_curve {0.5 2.43e9 1.3 2.48e9}
foreach {time phase} [oscillation_grid [expr {$done - 0.3e-9}] \
        [expr {$done + 39e-9}] [list tuned $after_points $after_curve] 8 0.5 \
        trapezoid] {
    lappend rows [system_row $time [expr {0.6 * [sine $phase]}] \
        [piecewise $after_points $time]]
}
write_table $output/system system.dat $columns $formats $rows

# the reference's stretch that benches/system.sp prints, none here
set channel [open [file join $output system system_reference.txt] w]
fconfigure $channel -translation lf
puts $channel "reference_slow = 1.000000e+00"
close $channel
