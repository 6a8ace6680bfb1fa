# ----------------------------------------------------------------------------
# make_bank_cap.tcl         writes the bank capacitance cases
# ----------------------------------------------------------------------------

# Every .txt file in this folder is written by this script, in the format
# that benches/bank_cap.sp writes with wrdata. Run it as
#     tclsh tests/cases/bank_cap/make_bank_cap.tcl [FOLDER]
# to write them again (into FOLDER, by default beside this script).

set output [file dirname [file normalize [info script]]]
if {$argc > 1} {
    puts stderr "usage: make_bank_cap.tcl ?FOLDER?"
    exit 1
} elseif {$argc == 1} {
    set output [file normalize [lindex $argv 0]]
}
file mkdir $output

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

# Codes default to 0, 1, 2 and on.
proc table_text {caps {codes {}}} {
    if {$codes eq {}} {
        for {set code 0} {$code < [llength $caps]} {incr code} {
            lappend codes $code
        }
    }
    set text [format " %-16s  %-16s \n" code c_ff]
    foreach code $codes cap $caps {
        append text [format " %.10e  %.10e \n" $code $cap]
    }
    return $text
}

proc write_case {name text} {
    set channel [open [file join $::output $name] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Banks
# ----------------------------------------------------------------------------

# Binary bank from its five bit weights in fF. A unit is on while its bit
# is 0, so code 31 holds the top capacitance alone.
proc binary_bank {top weights} {
    set caps {}
    for {set code 0} {$code < 32} {incr code} {
        set cap $top
        for {set bit 0} {$bit < 5} {incr bit} {
            if {!(($code >> $bit) & 1)} {
                set cap [expr {$cap + [lindex $weights $bit]}]
            }
        }
        lappend caps $cap
    }
    return $caps
}

# Bank from its 31 steps in fF, step k running from code k to code k + 1.
proc stepped_bank {top steps} {
    set caps [list $top]
    foreach step [lreverse $steps] {
        set caps [linsert $caps 0 [expr {[lindex $caps 0] + $step}]]
    }
    return $caps
}

# 20 fF steps, with the changes given as step and added fF
proc steps_with {changes} {
    set steps [lrepeat 31 20.0]
    foreach {step added} $changes {
        lset steps $step [expr {[lindex $steps $step] + $added}]
    }
    return $steps
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# ideal 20 fF unit, MSB 8 fF heavy, so only the carry from 15 to 16 is off
set binary [binary_bank 900.0 {20.0 40.0 80.0 160.0 328.0}]
write_case binary.txt [table_text $binary]

# two unequal errors, the larger first, then the larger last
write_case worst_low.txt [table_text [stepped_bank 900.0 [steps_with {7 6.0 23 -3.0}]]]
write_case worst_high.txt [table_text [stepped_bank 900.0 [steps_with {7 3.0 23 -6.0}]]]

# one step that gains 2 fF, and a bank wired the wrong way round
write_case rising.txt [table_text [stepped_bank 900.0 [steps_with {20 -22.0}]]]
write_case inverted.txt [table_text [lreverse $binary]]

# codes 1 to 32 in place of 0 to 31
set codes {}
for {set code 1} {$code <= 32} {incr code} {
    lappend codes $code
}
write_case shifted.txt [table_text $binary $codes]

# broken files: half the codes, a row cut after its code, a letter in place
# of a digit and code 12 written twice
write_case short.txt [table_text [lrange $binary 0 15]]

set text [table_text [lrange $binary 0 19]]
append text [format " %.10e  \n" 20]
write_case truncated.txt $text

set lines [split [table_text $binary] \n]
lset lines 11 [string map {e+03 l+03} [lindex $lines 11]]
write_case garbled.txt [join $lines \n]

set codes {}
for {set code 0} {$code < 31} {incr code} {
    lappend codes $code
    if {$code == 12} {
        lappend codes $code
    }
}
write_case repeated.txt [table_text $binary $codes]
