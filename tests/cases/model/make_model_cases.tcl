# ----------------------------------------------------------------------------
# make_model_cases.tcl      writes the runner outputs for model_figures
# ----------------------------------------------------------------------------

# Every .txt file, figures_*.tables and units.tables in this folder are
# written by this script, in the formats of model/clutank_model_tb.sv and
# of the model's table file. Run it as
#     tclsh tests/cases/model/make_model_cases.tcl [FOLDER]
# to write them again (into FOLDER, by default beside this script).

set output [file dirname [file normalize [info script]]]
if {$argc > 1} {
    puts stderr "usage: make_model_cases.tcl ?FOLDER?"
    exit 1
} elseif {$argc == 1} {
    set output [file normalize [lindex $argv 0]]
}
file mkdir $output

# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------

# Each band is two straight lines that meet at 0.9 V, in MHz and MHz/V.
# Bands lie 10 MHz apart at 0.9 V and rise 50 MHz/V below it and 60 MHz/V
# above it, except where a case says otherwise.
proc band_set {changes} {
    set bands {}
    for {set band 0} {$band < 32} {incr band} {
        set middle [expr {2291.5 + 10.0 * $band}]
        set low_gain 50.0
        set high_gain 60.0
        if {[dict exists $changes $band]} {
            dict with changes $band {}
        }
        lappend bands [list $middle $low_gain $high_gain]
    }
    return $bands
}

proc curve_mhz {band_entry tune} {
    lassign $band_entry middle low_gain high_gain
    if {$tune < 0.9} {
        return [expr {$middle + $low_gain * ($tune - 0.9)}]
    }
    return [expr {$middle + $high_gain * ($tune - 0.9)}]
}

# Band whose frequency at 0.9 V is nearest, the lower on a tie
proc nearest {bands target_mhz} {
    set best 0
    for {set band 1} {$band < 32} {incr band} {
        if {abs([lindex $bands $band 0] - $target_mhz)
                < abs([lindex $bands $best 0] - $target_mhz)} {
            set best $band
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Runner output
# ----------------------------------------------------------------------------

# options: done, window and band map a target index to a done time (ns),
# a tune at the first window (V) and a band found; curve maps
# "band,point" to a frequency in MHz; cut ends the output after that many
# lines, without its last line.
proc write_runner {name bands {options {}}} {
    set lines {}
    for {set band 0} {$band < 32} {incr band} {
        for {set point 0} {$point <= 80} {incr point} {
            set tune [expr {0.5 + 0.01 * $point}]
            set mhz [curve_mhz [lindex $bands $band] $tune]
            if {[dict exists $options curve "$band,$point"]} {
                set mhz [dict get $options curve "$band,$point"]
            }
            lappend lines [format "curve %d %.2f %.1f" $band $tune [expr {1e6 * $mhz}]]
        }
    }
    for {set index 0} {$index <= 60} {incr index} {
        set target_mhz [expr {2300.0 + 5.0 * $index}]
        set band [nearest $bands $target_mhz]
        set done 8484.400
        set error 0
        set window 0.899502
        foreach {key variable} {band band done done error error window window} {
            if {[dict exists $options $key $index]} {
                set $variable [dict get $options $key $index]
            }
        }
        if {$done ne "none"} {
            set done [format %.3f $done]
        }
        if {$window ne "none"} {
            set window [format %.6f $window]
        }
        lappend lines [format "search %.0f %d %s %d" [expr {1e6 * $target_mhz}] \
            $band $done $error]
        lappend lines [format "tune_at_first_count_v %.0f %s" \
            [expr {1e6 * $target_mhz}] $window]
    }
    lappend lines "runner: done"
    if {[dict exists $options cut]} {
        set lines [lrange $lines 0 [dict get $options cut]-1]
    }
    if {[dict exists $options garble]} {
        lassign [dict get $options garble] index text
        set lines [lreplace $lines $index $index $text]
    }

    set channel [open [file join $::output $name] w]
    fconfigure $channel -translation lf
    puts $channel [join $lines \n]
    close $channel
}

# Units are equal unless the case spreads them, unit i then carrying
# 20 + i fF when on and 2 + 0.1 i fF when off. Band 31's fixed part and
# varactor equal band 0's unless the case gives its own.
proc write_tables {name vdd tunes varactor spread {top_fixed 1.17e-12} {top_varactor {}}} {
    if {$top_varactor eq {}} {
        set top_varactor $varactor
    }
    set channel [open [file join $::output $name] w]
    fconfigure $channel -translation lf
    puts $channel "# written by make_model_cases.tcl"
    foreach {key value} [list corner typical seed 0 vdd_v $vdd inductance_h 2.5e-09 \
            series_ohm 3.2 startup_ns 140 fixed_band0_f 1.17e-12 amplitude_band0_vpp 1.6 \
            fixed_band31_f $top_fixed amplitude_band31_vpp 2.0 tune_v $tunes \
            varactor_band0_f $varactor varactor_band31_f $top_varactor] {
        puts $channel [format "%-21s%s" $key $value]
    }
    for {set unit 0} {$unit < 31} {incr unit} {
        set bit [expr {$unit == 0 ? 0 : int(floor(log($unit + 1) / log(2) + 1e-9))}]
        if {$spread} {
            set on [format %.1fe-15 [expr {20.0 + $unit}]]
            set off [format %.2fe-15 [expr {2.0 + 0.1 * $unit}]]
        } else {
            set on 2.9e-14
            set off 4.0e-15
        }
        puts $channel [format "unit %-3d %d  %s  %s" $unit $bit $on $off]
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# Main: band 7 has the weakest low side, band 24 the weakest high side,
# and band 31 lies 12 MHz above band 30 with the weakest high side of all.
set main [band_set {
    7  {low_gain 40.0}
    24 {high_gain 45.0}
    31 {middle 2603.5 high_gain 40.0}
}]
set main_options {
    done   {0 8537.5 60 8512.5}
    window {10 0.8875 50 0.90625}
}
write_runner main.txt $main $main_options

# Mirror: the worst of each figure comes before the next worst
set mirror [band_set {
    7  {high_gain 40.0}
    24 {low_gain 45.0}
    28 {high_gain 50.0}
}]
write_runner mirror.txt $mirror {
    done   {0 8512.5 60 8537.5}
    window {10 0.89375 50 0.9125}
}

# Targets at both ends handed to bands that cannot reach them
write_runner unreachable.txt $main [dict merge $main_options {band {0 5 60 25}}]

# Band 12 falls, then stays flat, from 0.70 to 0.71 V (2401.5 MHz at 0.70 V)
write_runner reversed.txt $main [dict merge $main_options {curve {12,21 2401.4}}]
write_runner flat.txt $main [dict merge $main_options {curve {12,21 2401.5}}]

# Searches that end badly
write_runner error.txt $main [dict merge $main_options {error {30 1}}]
write_runner unfinished.txt $main [dict merge $main_options {done {30 none}}]

# Broken output: a runner stopped after 2700 lines, and one garbled frequency
write_runner short.txt $main [dict merge $main_options {cut 2700}]
write_runner garbled.txt $main [dict merge $main_options \
    {garble {300 {curve 3 0.75 2.3l65e9}}}]

# Supplies for the figures, and a bank of unequal units on an uneven tune
# grid for the model's own test
set even_tunes "0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3"
set even_varactor "1.15e-13 1.10e-13 1.03e-13 9.4e-14 8.4e-14 7.3e-14 6.3e-14 5.4e-14 4.5e-14"
write_tables figures_1v8.tables 1.8 $even_tunes $even_varactor 0
write_tables figures_1v62.tables 1.62 $even_tunes $even_varactor 0
write_tables units.tables 1.8 "0.5 0.6 0.75 0.9 1.1 1.3" \
    "1.15e-13 1.10e-13 9.9e-14 8.4e-14 6.3e-14 4.5e-14" 1 1.15e-12 \
    "1.12e-13 1.08e-13 9.8e-14 8.5e-14 6.6e-14 4.9e-14"
