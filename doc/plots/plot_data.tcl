# ----------------------------------------------------------------------------
# plot_data.tcl             data columns for the datasheet's plots
# ----------------------------------------------------------------------------
#
# tclsh doc/plots/plot_data.tcl curves RUNNER OUT
#     the model's 32 tuning curves: band, tune (V), frequency (GHz), one
#     blank line between bands
# tclsh doc/plots/plot_data.tcl kvco VDD OUT FOLDER BAND [FOLDER BAND ...]
#     the gain of each 0.2 V tune step of the tune benches: band, mid-step
#     tune (V), Kvco (MHz/V), one blank line between bands
# tclsh doc/plots/plot_data.tcl envelope VDD OUT FOLDER BAND
#     the differential swing of each cycle after en: time from en (ns),
#     swing (Vpp)

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl post_tune.tcl]

proc fail {message} {
    puts stderr "plot_data: $message"
    exit 1
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc curves {runner out} {
    set channel [open $runner r]
    set text [read $channel]
    close $channel
    set lines {}
    set previous {}
    foreach line [split $text \n] {
        if {![string match "curve *" $line]} {
            continue
        }
        if {[llength $line] != 4} {
            fail "$runner: cannot read '$line'"
        }
        lassign $line - band tune hz
        if {![string is double -strict $tune] || ![string is double -strict $hz]} {
            fail "$runner: cannot read '$line'"
        }
        if {$previous ne {} && $band ne $previous} {
            lappend lines {}
        }
        lappend lines [format "%s %.3f %.6f" $band $tune [expr {1e-9 * $hz}]]
        set previous $band
    }
    if {[llength $lines] == 0} {
        fail "$runner holds no curve lines"
    }
    write_lines $out $lines
}

proc kvco {vdd out pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        fail "kvco needs FOLDER BAND pairs"
    }
    set lines {}
    foreach {folder band} $pairs {
        if {[llength $lines]} {
            lappend lines {}
        }
        if {[catch {post_tune::measure_band $folder $band $vdd} result]} {
            fail $result
        }
        set tunes [dict get $result tunes]
        set gains [measure::step_gains $tunes [dict get $result freqs]]
        foreach low [lrange $tunes 0 end-1] high [lrange $tunes 1 end] gain $gains {
            lappend lines [format "%s %.4f %.2f" $band \
                [expr {($low + $high) / 2.0}] [expr {1e-6 * $gain}]]
        }
    }
    write_lines $out $lines
}

proc envelope {vdd out folder band} {
    set table [measure::read_table [file join $folder startup_band$band.dat]]
    set time [measure::column $table time]
    set edges [measure::crossings $time [measure::column $table en] \
        [expr {$vdd / 2.0}] rise]
    if {[llength $edges] == 0} {
        fail "$folder: en never rises"
    }
    set enable [lindex $edges 0]
    set lines {}
    foreach cycle [measure::envelope $time [measure::column $table diff]] {
        lassign $cycle end swing
        lappend lines [format "%.4f %.4f" [expr {1e9 * ($end - $enable)}] $swing]
    }
    write_lines $out $lines
}

set arguments $argv
set mode [lindex $arguments 0]
switch -- $mode {
    curves {
        if {[llength $arguments] != 3} {
            fail "usage: curves RUNNER OUT"
        }
        curves [lindex $arguments 1] [lindex $arguments 2]
    }
    kvco {
        kvco [lindex $arguments 1] [lindex $arguments 2] [lrange $arguments 3 end]
    }
    envelope {
        if {[llength $arguments] != 5} {
            fail "usage: envelope VDD OUT FOLDER BAND"
        }
        envelope {*}[lrange $arguments 1 end]
    }
    default {
        fail "mode is '$mode', expected curves, kvco or envelope"
    }
}
