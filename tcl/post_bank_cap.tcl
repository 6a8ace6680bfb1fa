# ----------------------------------------------------------------------------
# post_bank_cap.tcl         bank steps, LSB and unit spread
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval post_bank_cap {
    variable bits  5
    variable codes 32
    variable carry 15
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# Returns the capacitance of each code in fF, in code order. The code
# column must hold exactly 0 to 31.
proc post_bank_cap::read_caps {path} {
    variable codes
    set table [measure::read_table $path]
    set code_column [measure::column $table code]
    set caps [measure::column $table c_ff]
    set name [file tail $path]

    if {[llength $code_column] != $codes} {
        return -code error "$name: [llength $code_column] codes, need $codes"
    }
    set index 0
    foreach code $code_column cap $caps {
        if {$code != $index} {
            return -code error [format "%s: row %d holds code %.6g, expected\
                %d" $name [expr {$index + 1}] $code $index]
        }
        if {$cap <= 0} {
            return -code error [format "%s: code %d has %.6g fF, but a\
                capacitance must be positive" $name $index $cap]
        }
        incr index
    }
    return $caps
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# A unit is on while its bit is 0, so every step down the table must lose
# capacitance. Step k runs from code k to code k + 1.
proc post_bank_cap::figures {path} {
    variable bits
    variable codes
    variable carry
    set caps [read_caps $path]
    set name [file tail $path]

    set lsb [expr {([lindex $caps 0] - [lindex $caps end]) / ($codes - 1.0)}]
    if {$lsb <= 0} {
        return -code error [format "%s: code %d has %.6g fF against %.6g fF\
            at code 0, but the capacitance must fall as the code rises" \
            $name [expr {$codes - 1}] [lindex $caps end] [lindex $caps 0]]
    }

    # steps against the mean step
    set failures {}
    set worst -1.0
    for {set step 0} {$step < $codes - 1} {incr step} {
        set size [expr {[lindex $caps $step] - [lindex $caps $step+1]}]
        if {$size <= 0} {
            lappend failures [format "%s: the capacitance does not fall\
                from code %d to %d (%.6g then %.6g fF)" $name $step \
                [expr {$step + 1}] [lindex $caps $step] \
                [lindex $caps $step+1]]
        }
        set error [expr {abs($size / $lsb - 1.0)}]
        if {$error > $worst} {
            set worst $error
            set worst_step $step
        }
        if {$step == $carry} {
            set carry_error $error
        }
    }

    # Each bit's weight is the mean capacitance with the bit at 0 less the
    # mean with it at 1, over all 32 codes. Bit b holds 2^b units, so its
    # unit value scatters by sigma / sqrt(2^b), and the weighted scatter
    # about the pooled mean has bits - 1 degrees of freedom. Without
    # mismatch the estimate still shows any systematic error of the bits.
    set weights {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set on 0.0
        set off 0.0
        set code 0
        foreach cap $caps {
            if {($code >> $bit) & 1} {
                set off [expr {$off + $cap}]
            } else {
                set on [expr {$on + $cap}]
            }
            incr code
        }
        lappend weights [expr {2.0 * ($on - $off) / $codes}]
    }
    set unit_mean [expr {[tcl::mathop::+ {*}$weights] / ($codes - 1.0)}]
    set scatter 0.0
    set bit 0
    foreach weight $weights {
        set units [expr {1 << $bit}]
        set scatter [expr {$scatter + ($weight - $units * $unit_mean) ** 2
            / $units}]
        incr bit
    }
    set unit_sigma [expr {sqrt($scatter / ($bits - 1))}]

    set figures [list \
        c_band0_ff              [lindex $caps 0] \
        c_band31_ff             [lindex $caps end] \
        lsb_ff                  $lsb \
        step_error_lsb          $worst \
        worst_step_code         $worst_step \
        step_error_15_16_lsb    $carry_error \
        unit_mean_ff            $unit_mean \
        unit_sigma_ff           $unit_sigma]
    return [list $figures $failures]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    measure::run_post {
        if {$::argc != 0} {
            error "usage: post_bank_cap.tcl"
        }
        post_bank_cap::figures [file join \
            [measure::environment SIGNOFF_DIR] bank_cap.dat]
    }
}
