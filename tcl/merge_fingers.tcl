# ----------------------------------------------------------------------------
# merge_fingers.tcl         joins parallel MOSFET fingers of an extraction
# ----------------------------------------------------------------------------

# Magic writes every finger of a multi-finger device as a transistor of its
# own, which makes the extracted core several times slower in ngspice than
# its schematic. Fingers of one model, length and width that share gate and
# body and join the same two nets are exactly in parallel, so they are
# written back as one instance with nf fingers. Capacitors, resistors and
# MIMs pass through unchanged.

namespace eval merge_fingers {
    # the kit's MOSFET models take at most 1 mm of total width
    variable widest 1000.0
}

proc merge_fingers::fail {message} {
    return -code error -errorcode {MERGE_FINGERS} "merge_fingers: $message"
}

# Reads "key=value" words into a dict, with SPICE's scale suffixes, and
# fails on any other word.
proc merge_fingers::parameters {words line_number} {
    set scales {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 {} 1}
    set values {}
    foreach word $words {
        if {![regexp -nocase {^([a-z]+)=([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[kmunpf]?)$} \
                $word -> key value suffix]
                || ![string is double -strict $value]} {
            fail "line $line_number: '$word' is not a numeric parameter"
        }
        dict set values $key [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $values
}

proc merge_fingers::is_mosfet {model} {
    return [regexp {^sky130_fd_pr__[np]fet_} $model]
}

# Returns the text of the merged netlist.
proc merge_fingers::merge {text} {
    variable widest
    set kept {}
    set line_number 0
    set inside 0
    set ended 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp {^\s*\.subckt\s} $line]} {
            incr inside
        } elseif {[regexp {^\s*\.ends} $line]} {
            set ended 1
        }
        set words [regexp -all -inline {\S+} $line]
        if {[string match {[Xx]*} [lindex $words 0]]
                && [is_mosfet [lindex $words 5]]} {
            lassign $words name drain gate source body model
            set values [parameters [lrange $words 6 end] $line_number]
            foreach key {w l ad as pd ps} {
                if {![dict exists $values $key]} {
                    fail "line $line_number: $name has no $key"
                }
            }
            if {[dict exists $values nf] && [dict get $values nf] != 1} {
                fail "line $line_number: $name already has nf=[dict get $values nf]"
            }
            set ends [lsort [list $drain $source]]
            set key [list $model [dict get $values l] [dict get $values w] \
                $gate $body {*}$ends]
            if {![info exists members($key)]} {
                lappend kept [list group $key]
                set nodes($key) [list $drain $source]
            }

            # A finger turned the other way brings its drain's area to the
            # group's source.
            if {$drain ne [lindex $nodes($key) 0]} {
                set values [dict merge $values [dict create \
                    ad [dict get $values as] as [dict get $values ad] \
                    pd [dict get $values ps] ps [dict get $values pd]]]
            }
            lappend members($key) $values
        } else {
            lappend kept [list line $line]
        }
    }
    if {$inside != 1 || !$ended} {
        fail "expected one .subckt with its .ends, found $inside"
    }
    if {[array size members] == 0} {
        fail "no transistor found"
    }

    # Groups wider than the models allow are split into equal chunks.
    set result {}
    set index 0
    foreach item $kept {
        lassign $item kind body
        if {$kind eq "line"} {
            lappend result $body
            continue
        }
        lassign $body model length width gate bulk
        lassign $nodes($body) drain source
        set count [llength $members($body)]
        set chunks [expr {int(ceil($count * $width / $widest))}]
        for {set chunk 0} {$chunk < $chunks} {incr chunk} {
            set first [expr {$chunk * $count / $chunks}]
            set last [expr {($chunk + 1) * $count / $chunks - 1}]
            set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
            foreach values [lrange $members($body) $first $last] {
                foreach key {ad as pd ps} {
                    dict set sums $key [expr {[dict get $sums $key]
                        + [dict get $values $key]}]
                }
            }
            set fingers [expr {$last - $first + 1}]
            lappend result [format "Xf%d %s %s %s %s %s w=%.6g l=%s nf=%d\
                ad=%.6g as=%.6g pd=%.6g ps=%.6g" $index $drain $gate $source \
                $bulk $model [expr {$fingers * $width}] $length $fingers \
                [dict get $sums ad] [dict get $sums as] [dict get $sums pd] \
                [dict get $sums ps]]
            incr index
        }
    }
    return [join $result \n]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {$::argc != 2} {
        puts stderr "usage: merge_fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    lassign $::argv source target
    if {[catch {
        set channel [open $source r]
        set text [read $channel]
        close $channel
        set merged [merge_fingers::merge $text]
        file mkdir [file dirname $target]
        set channel [open $target w]
        puts $channel "* Generated by tcl/merge_fingers.tcl from [file tail $source]"
        puts $channel $merged
        close $channel
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
}
