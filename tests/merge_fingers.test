# ----------------------------------------------------------------------------
# merge_fingers.test        tests of the finger merge for extractions
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl merge_fingers.tcl]

proc netlist {body} {
    return ".subckt cell a b c vdd vss\n$body\n.ends cell"
}

proc devices {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^Xf}]
}

# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

test merge-1 {two fingers, the second turned round} -body {
    devices [merge_fingers::merge [netlist {
X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X1 c b a vss sky130_fd_pr__nfet_01v8 ad=10 pd=20 as=30 ps=40 w=5 l=0.15}]]
} -result {{Xf0 a b c vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=31 as=13 pd=42 ps=24}}

test merge-2 {fingers on other nets, lengths or widths stay apart} -body {
    devices [merge_fingers::merge [netlist {
X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15
X1 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15
X2 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.3
X3 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15
X4 a c b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15}]]
} -result [list \
    {Xf0 a b c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1 as=1 pd=1 ps=1} \
    {Xf1 a b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1 as=1 pd=1 ps=1} \
    {Xf2 a b c vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1 as=1 pd=1 ps=1} \
    {Xf3 a b c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1 as=1 pd=1 ps=1} \
    {Xf4 a c b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1 as=1 pd=1 ps=1}]

test merge-3 {scale suffixes} -body {
    devices [merge_fingers::merge [netlist {
X0 vdd b vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=2 as=459.5 ps=3.5k w=5 l=0.5
X1 vdd b vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=500m pd=2000m as=0.5 ps=1 w=5 l=0.5}]]
} -result {{Xf0 vdd b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2 as=460 pd=4 ps=3501}}

# 250 fingers of 5 um are 1.25 mm, so two chunks of 125
test merge-4 {a group wider than the models take is split} -body {
    set lines {}
    for {set finger 0} {$finger < 250} {incr finger} {
        lappend lines "X$finger vdd g a vdd sky130_fd_pr__pfet_01v8_lvt\
            ad=1 pd=2 as=3 ps=4 w=5 l=0.5"
    }
    devices [merge_fingers::merge [netlist [join $lines \n]]]
} -result [list \
    {Xf0 vdd g a vdd sky130_fd_pr__pfet_01v8_lvt w=625 l=0.5 nf=125 ad=125 as=375 pd=250 ps=500} \
    {Xf1 vdd g a vdd sky130_fd_pr__pfet_01v8_lvt w=625 l=0.5 nf=125 ad=125 as=375 pd=250 ps=500}]

test merge-5 {capacitors, resistors and MIMs pass unchanged, in place} -body {
    merge_fingers::merge [netlist {X7 a c sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X8 a b vss sky130_fd_pr__res_high_po_0p35 l=6
X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15
Cw0 a vss 1.5e-15}]
} -result {.subckt cell a b c vdd vss
X7 a c sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X8 a b vss sky130_fd_pr__res_high_po_0p35 l=6
Xf0 a b c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1 as=3 pd=2 ps=4
Cw0 a vss 1.5e-15
.ends cell}

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

test merge-6 {garbled parameter} -body {
    merge_fingers::merge [netlist {
X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=x3 ps=4 w=5 l=0.15}]
} -returnCodes error -result {merge_fingers: line 3: 'as=x3' is not a numeric parameter}

test merge-7 {missing area} -body {
    merge_fingers::merge [netlist {
X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 ps=4 w=5 l=0.15}]
} -returnCodes error -result {merge_fingers: line 3: X0 has no as}

test merge-8 {fingers already merged} -body {
    merge_fingers::merge [netlist {
X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.15 nf=2}]
} -returnCodes error -result {merge_fingers: line 3: X0 already has nf=2}

test merge-9 {no subcircuit} -body {
    merge_fingers::merge {X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15}
} -returnCodes error -result {merge_fingers: expected one .subckt with its .ends, found 0}

test merge-10 {no transistor} -body {
    merge_fingers::merge [netlist {Cw0 a vss 1e-15}]
} -returnCodes error -result {merge_fingers: no transistor found}

test merge-11 {script writes a generated netlist, and fails on a missing file} -setup {
    set folder [makeDirectory merge_fingers]
    set source [makeFile [netlist {
X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15}] \
        extracted.spice $folder]
    set target [file join $folder out merged.spice]
} -body {
    exec [info nameofexecutable] [file join $root tcl merge_fingers.tcl] \
        $source $target
    set channel [open $target r]
    set lines [split [read $channel] \n]
    close $channel
    set missing [catch {exec [info nameofexecutable] \
        [file join $root tcl merge_fingers.tcl] \
        [file join $folder absent.spice] $target} message]
    list [lindex $lines 0] [lsearch -inline $lines Xf*] $missing
} -cleanup {
    removeDirectory merge_fingers
} -result [list {* Generated by tcl/merge_fingers.tcl from extracted.spice} \
    {Xf0 a b c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1 as=3 pd=2 ps=4} 1]

cleanupTests
