# ----------------------------------------------------------------------------
# post_system.tcl           band search result and tune margin
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval post_system {
    variable low_tune  0.5
    variable high_tune 1.3
    variable tolerance 1e-3
    variable shortest  10e-9
    variable smoothing 1e-9
    variable steady    0.95
}

# A logic output that ends between 20% and 80% of the supply is an unknown
# or a missing bridge, and reading it against vdd/2 would hide that.
proc post_system::logic_level {name values vdd} {
    set value [lindex $values end]
    if {$value > 0.2 * $vdd && $value < 0.8 * $vdd} {
        return -code error "$name ends at $value V, between logic levels"
    }
    return [expr {$value > 0.5 * $vdd}]
}

# benches/system.sp stretches its reference's period by 1 / reference_slow,
# the fraction by which the trapezoidal rule runs its oscillator slow, and
# prints that fraction to system_reference.txt.
proc post_system::reference_slow {path} {
    if {![file exists $path]} {
        return -code error "$path does not exist"
    }
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    if {![regexp {^reference_slow\s*=\s*(\S+)$} $text -> slow]
            || ![measure::is_number $slow] || $slow <= 0.9 || $slow > 1.0} {
        return -code error "$path holds '$text', not reference_slow = a\
            number above 0.9 and at most 1"
    }
    return $slow
}

proc post_system::figures {folder vdd target_ghz} {
    variable low_tune
    variable high_tune
    variable tolerance
    variable shortest
    variable smoothing
    variable steady
    foreach {name value} [list vdd $vdd target $target_ghz] {
        if {![measure::is_number $value] || $value <= 0} {
            return -code error "$name is '$value', not a positive number"
        }
    }

    set table [measure::read_table [file join $folder system.dat]]
    set time [measure::column $table time]
    set slow [reference_slow [file join $folder system_reference.txt]]

    # end of the search
    set rises [measure::crossings $time [measure::column $table done] \
        [expr {$vdd / 2.0}] rise]
    if {[llength $rises] == 0} {
        return -code error "done never rises through [expr {$vdd / 2.0}] V"
    }
    set done [lindex $rises 0]
    set error_flag [logic_level error [measure::column $table error] $vdd]
    set band 0
    for {set bit 0} {$bit < 5} {incr bit} {
        set high [logic_level band$bit [measure::column $table band$bit] $vdd]
        set band [expr {$band | ($high << $bit)}]
    }

    # Only the record after done is searched, and the tune is averaged
    # over 1 ns against the tank's ripple, as in post_tune.
    set after [lsearch -sorted -real -bisect $time $done]
    set time [lrange $time $after end]
    set diff [lrange [measure::column $table diff] $after end]
    set tune [measure::moving_average $time \
        [lrange [measure::column $table tune] $after end] $smoothing]

    # frequency at mid-rail and at both ends of the tune window
    set failures {}
    set from [lindex $time 0]
    set mid_tune [expr {$vdd / 2.0}]
    foreach level [list $mid_tune $low_tune $high_tune] {
        if {[catch {
            set span [measure::settled_span $time $tune $level $from \
                $tolerance $shortest]
            set first [dict get $span first]
            set last [dict get $span last]
            set freq($level) [measure::hold_frequency \
                [lrange $time $first $last] [lrange $diff $first $last] \
                $steady $shortest trapezoid]
            set from [dict get $span end]
        } message]} {
            lappend failures "after done, at $level V: $message"
            break
        }
    }

    set figures {}
    set target [expr {1e9 * $target_ghz}]
    if {[llength $failures] == 0} {
        set margin [expr {min($freq($high_tune) - $target,
            $target - $freq($low_tune))}]
        lappend figures margin_mhz [expr {1e-6 * $margin}]
    }
    # done in the circuit's time: the search counts reference cycles
    lappend figures done_us [expr {1e6 * $done * $slow}] band $band
    if {[llength $failures] == 0} {
        lappend figures f_mid_ghz [expr {1e-9 * $freq($mid_tune)}] \
            f_low_ghz [expr {1e-9 * $freq($low_tune)}] \
            f_high_ghz [expr {1e-9 * $freq($high_tune)}]
    }
    lappend figures error_flag $error_flag
    if {$error_flag} {
        lappend failures "error is high at the end of the search"
    }
    return [list $figures $failures]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    measure::run_post {
        if {$::argc != 1} {
            error "usage: post_system.tcl TARGET_GHZ"
        }
        post_system::figures [measure::environment SIGNOFF_DIR] \
            [measure::environment_number SIGNOFF_VDD] [lindex $::argv 0]
    }
}
