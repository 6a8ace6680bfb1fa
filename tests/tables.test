# ----------------------------------------------------------------------------
# tables.test               tests of the model table helpers
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl tables.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# A bank of 2^bit units for bits 0 to 4, each a switch, a MIM a side and
# one wiring capacitor, plus each bit's inverter on its on net
proc bank_netlist {{skip {}} {one_sided {}}} {
    set lines [list ".subckt clutank_core vdd vss tank_p tank_n"]
    set unit 0
    foreach bit {0 1 2 3 4} {
        lappend lines "X9$bit xbank_off$bit xbank_on$bit vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15"
        for {set copy 0} {$copy < (1 << $bit)} {incr copy} {
            if {$unit == $skip} {
                incr unit
                continue
            }
            lappend lines \
                "X1$unit pa$unit xbank_on$bit pb$unit vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4" \
                "X2$unit tank_p pa$unit sky130_fd_pr__cap_mim_m3_1 l=5 w=5" \
                "Cw$unit pa$unit tank_p 3e-15"
            if {$unit == $one_sided} {
                lappend lines "X3$unit tank_p pb$unit sky130_fd_pr__cap_mim_m3_1 l=5 w=5"
            } else {
                lappend lines "X3$unit pb$unit tank_n sky130_fd_pr__cap_mim_m3_1 l=5 w=5"
            }
            incr unit
        }
    }
    lappend lines "X40 tank_p pgate sky130_fd_pr__cap_mim_m3_1 l=30 w=30" ".ends clutank_core"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# SPICE values
# ----------------------------------------------------------------------------

test number-1 {scale suffixes} -body {
    list [tables::spice_number 1.25n] [tables::spice_number 25f] \
        [tables::spice_number 3.2] [tables::spice_number 2MEG] [tables::spice_number 4e-3]
} -result {1.25e-9 2.5e-14 3.2 2000000.0 0.004}

test number-2 {a garbled value fails} -body {
    tables::spice_number 1.2.3n
} -returnCodes error -match glob -result {*not a SPICE number*}

test number-3 {an unknown scale fails} -body {
    tables::spice_number 5q
} -returnCodes error -match glob -result {*unknown scale*}

# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

test units-1 {31 units in bit order, each with its three capacitor probes} -body {
    set units [tables::bank_units [bank_netlist]]
    list [llength $units] [lsearch -all -inline -index 0 -exact $units 0] \
        [llength [lsearch -all -index 0 $units 4]]
} -result [list 31 [list [list 0 X10 [list \
    [list {@c.xcore.x20.c1[i]} 1] [list {@c.xcore.cw0[i]} -1] [list {@c.xcore.x30.c1[i]} 1]]]] 16]

test units-2 {a bit one unit short fails} -body {
    tables::bank_units [bank_netlist 9]
} -returnCodes error -result {tables::bank_units: bit 3 has 7 units, expected 8}

test units-3 {a unit with both MIMs on one side fails} -body {
    tables::bank_units [bank_netlist {} 4]
} -returnCodes error -match glob -result {*X14 reaches one side of the tank only}

test varactor-1 {both sides found, other pfets left out} -body {
    tables::varactor_cards [join {
        "Xa tune tank_p tune tune sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4"
        "Xb tune tank_n tune tune sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4"
        "Xc vdd tank_n tune tune sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4"} \n]
} -result {{Xa tune tank_p tune tune sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4} {Xb tune tank_n tune tune sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4}}

test varactor-2 {a missing side fails} -body {
    tables::varactor_cards "Xa tune tank_p tune tune sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4"
} -returnCodes error -result {tables::varactor_cards: no varactor device on tank_n}

# ----------------------------------------------------------------------------
# Inductor
# ----------------------------------------------------------------------------

test inductor-1 {the project's inductor} -body {
    set channel [open [file join $root spice clutank_inductor.spice]]
    set inductor [tables::inductor [read $channel]]
    close $channel
    list [near [dict get $inductor inductance] 2.5e-9 1e-15] \
        [near [dict get $inductor series] 3.2 1e-12] \
        [near [dict get $inductor capacitance] 45e-15 1e-20]
} -result {1 1 1}

test inductor-2 {no series resistor fails} -body {
    tables::inductor ".subckt i a b\nl1 a b 2.5n\n.ends i"
} -returnCodes error -match glob -result {*no series resistor*}

test inductor-3 {the tank's resonance with its series loss} -body {
    set inductor [dict create inductance 2.5e-9 series 3.2 capacitance 0]
    set loss_free [expr {1.0 / (2 * acos(-1) * sqrt(2.5e-9 * 1.8e-12))}]
    set ratio [expr {[tables::tank_frequency $inductor 1.8e-12] / $loss_free}]
    near $ratio [expr {sqrt(1.0 - 3.2 ** 2 * 1.8e-12 / 2.5e-9)}] 1e-9
} -result 1

# ----------------------------------------------------------------------------
# Fundamental
# ----------------------------------------------------------------------------

# i = G A sin(wt) + C A w cos(wt) + a third harmonic, sampled unevenly,
# with the capacitive part tan(x) / x high as the trapezoidal rule carries
# it at the drives' step
proc drive_record {conductance capacitance amplitude frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set x [expr {acos(-1) * $frequency * $::tables::step}]
    set capacitance [expr {$capacitance * tan($x) / $x}]
    set times {}
    set current {}
    set time 0.0
    set step 0
    while {$time < 6e-9} {
        lappend times $time
        lappend current [expr {$amplitude * ($conductance * sin($omega * $time)
            + $capacitance * $omega * cos($omega * $time))
            + 1e-4 * sin(3 * $omega * $time)}]
        set time [expr {$time + ($step % 2 ? 3e-12 : 2e-12)}]
        incr step
    }
    return [list $times $current]
}

test admittance-1 {conductance and capacitance of a known current} -body {
    lassign [drive_record -2.3e-3 1.7e-12 0.8 2.45e9] times current
    lassign [tables::admittance $times $current 0.8 2.45e9 1e-9 [expr {1e-9 + 8 / 2.45e9}]] \
        conductance capacitance
    list [near $conductance -2.3e-3 2e-6] [near $capacitance 1.7e-12 2e-15]
} -result {1 1}

test admittance-2 {a reversed current gives reversed signs} -body {
    lassign [drive_record 1e-3 -0.5e-12 1.0 2.45e9] times current
    lassign [tables::admittance $times $current 1.0 2.45e9 1e-9 [expr {1e-9 + 4 / 2.45e9}]] \
        conductance capacitance
    list [near $conductance 1e-3 2e-6] [near $capacitance -0.5e-12 2e-15]
} -result {1 1}

test admittance-3 {a window of part periods fails} -body {
    lassign [drive_record 1e-3 1e-12 1.0 2.45e9] times current
    tables::admittance $times $current 1.0 2.45e9 1e-9 2e-9
} -returnCodes error -match glob -result {*not a whole number*}

test admittance-4 {a window outside the record fails} -body {
    lassign [drive_record 1e-3 1e-12 1.0 2.45e9] times current
    tables::admittance $times $current 1.0 2.45e9 5e-9 [expr {5e-9 + 8 / 2.45e9}]
} -returnCodes error -match glob -result {*outside the record*}

# ----------------------------------------------------------------------------
# Amplitude balance
# ----------------------------------------------------------------------------

test balance-1 {root between the second and third probe} -body {
    near [tables::balance_amplitude {0.5 1.0 1.5} {-2e-3 -1e-3 1e-3}] 1.25 1e-12
} -result 1

test balance-2 {root between the first and second probe} -body {
    near [tables::balance_amplitude {0.5 1.0 1.5} {-1e-3 3e-3 4e-3}] 0.625 1e-12
} -result 1

test balance-3 {no crossing fails} -body {
    tables::balance_amplitude {0.5 1.0 1.5} {-3e-3 -2e-3 -1e-3}
} -returnCodes error -match glob -result {*does not cross zero*}

test interpolate-1 {between the second and third point} -body {
    near [tables::interpolate {0.5 1.0 1.5} {10.0 20.0 40.0} 1.25] 30.0 1e-12
} -result 1

test interpolate-2 {below the first point, from the first pair} -body {
    near [tables::interpolate {0.5 1.0 1.5} {10.0 20.0 40.0} 0.25] 5.0 1e-12
} -result 1

test interpolate-3 {above the last point, from the last pair} -body {
    near [tables::interpolate {0.5 1.0 1.5} {10.0 20.0 40.0} 2.0] 60.0 1e-12
} -result 1

# ----------------------------------------------------------------------------
# Settled capacitance under the bias shift
# ----------------------------------------------------------------------------

# 2100 fF plus 20 fF decaying with 130 ns, sampled at 40, 80 and 120 ns
test settled-1 {the settled value and the step ratio of one exponential} -body {
    set values [lmap time {40 80 120} {expr {2100e-15 + 20e-15 * exp(-$time / 130.0)}}]
    lassign [tables::settled_capacitance $values] final ratio
    list [near $final 2100e-15 1e-20] [near $ratio [expr {exp(-40 / 130.0)}] 1e-9]
} -result {1 1}

test settled-2 {a rising capacitance settles the same way} -body {
    set values [lmap time {40 80 120} {expr {1900e-15 - 8e-15 * exp(-$time / 190.0)}}]
    near [lindex [tables::settled_capacitance $values] 0] 1900e-15 1e-20
} -result 1

test settled-3 {changes under 0.1 fF are taken as settled} -body {
    tables::settled_capacitance {2100.00e-15 2100.05e-15 2100.02e-15}
} -result {2100.02e-15 0.0}

test settled-4 {a shift that turns back fails} -body {
    tables::settled_capacitance {2100e-15 2098e-15 2099e-15}
} -returnCodes error -match glob -result {*not as one settling exponential*}

test settled-5 {a shift too slow to extrapolate fails} -body {
    tables::settled_capacitance {2100e-15 2098e-15 2096.1e-15}
} -returnCodes error -match glob -result {*not as one settling exponential*}

cleanupTests
