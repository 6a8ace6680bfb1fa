# ----------------------------------------------------------------------------
# plot_data.test            data columns of the datasheet's plots
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root doc plots plot_data.tcl]
set tclsh [info nameofexecutable]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    clutank-plot-[pid]]
file mkdir $scratch

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc plot {args} {
    exec $::tclsh $::script {*}$args 2>@1
}

# ----------------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------------

test curves-gigahertz {frequencies in GHz, a blank line between bands} -body {
    set runner [write_text runner.txt "curve 0 0.50 2180000000.0\ncurve 0 0.51 2181500000.0\
        \nsearch 2300000000 3 8525.000 0\ncurve 1 0.50 2195000000.0\n"]
    set out [file join $scratch curves.dat]
    plot curves $runner $out
    read_text $out
} -result "0 0.500 2.180000\n0 0.510 2.181500\n\n1 0.500 2.195000\n"

test curves-garbled {a curve line that cannot be read fails} -body {
    set runner [write_text garbled.txt "curve 0 0.50 2.18e9\ncurve 0 0.51 fast\n"]
    plot curves $runner [file join $scratch garbled.dat]
} -returnCodes error -match glob -result "*cannot read 'curve 0 0.51 fast'*"

test curves-empty {a runner with no curves fails} -body {
    set runner [write_text empty.txt "runner: done\n"]
    plot curves $runner [file join $scratch empty.dat]
} -returnCodes error -match glob -result "*holds no curve lines*"

test curves-missing {a missing runner fails} -body {
    plot curves [file join $scratch none.txt] [file join $scratch none.dat]
} -returnCodes error -match glob -result "*no such file*"

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

test kvco-pairs {kvco needs folder and band pairs} -body {
    plot kvco 1.8 [file join $scratch kvco.dat] $scratch
} -returnCodes error -match glob -result "*FOLDER BAND pairs*"

test mode-unknown {an unknown mode fails} -body {
    plot spectrum
} -returnCodes error -match glob -result "*expected curves, kvco or envelope*"

file delete -force $scratch
cleanupTests
