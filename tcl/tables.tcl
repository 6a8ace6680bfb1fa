# ----------------------------------------------------------------------------
# tables.tcl                model tables from the extracted core
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval tables {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable tunes       {0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3}
    variable frequency   2.45e9
    variable hold        2.5e-9

    # The probes need the conductance at the held common mode, which
    # settles within 15 ns. The capacitance needs the slow bias shift
    # settled (model_drive.spice), which is taken from three equally spaced
    # windows at the middle tune.
    variable probe_settle 20e-9
    variable settle       182.5e-9
    variable shift_times  {60e-9 120e-9 180e-9}

    # The swing grows from band 0 to band 31, and the fixed and varactor
    # capacitance move with it, so both are taken at each end band's own
    # amplitude. Each end's probes span the swing that band reaches over
    # the corners and mismatch samples, 1.1 to 2.8 Vpp in band 0 and 1.6
    # to 3.3 Vpp in band 31, with room below: at slow_hot some samples
    # balance under the lowest probe of a grid that starts at 1.0 and
    # 1.6 Vpp (run M4).
    variable ends      {0 31}
    variable probes    {0 {0.4 0.8 1.2 1.6} 31 {0.6 1.0 1.4 1.8}}

    # The settling row's limit, which the startup bench holds on transistors
    variable startup_ns 300

    # units per bit of the binary bank
    variable bit_units {1 2 4 8 16}

    # Every drive runs at this maximum step. The trapezoidal rule carries a
    # capacitor's current at frequency f as tan(x) / x of its true value,
    # x = pi f step, 0.2% high at 2.45 GHz and 10 ps, which capacitance
    # takes out.
    variable step 10e-12
}

proc tables::fail {where message} {
    return -code error -errorcode [list TABLES $where] "tables::$where: $message"
}

# ----------------------------------------------------------------------------
# SPICE values
# ----------------------------------------------------------------------------

proc tables::spice_number {text} {
    set suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12
        f 1e-15}
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
            $lower -> mantissa suffix]} {
        fail spice_number "'$text' is not a SPICE number"
    }
    if {$suffix eq {}} {
        return [expr {double($mantissa)}]
    }
    foreach {name scale} $suffixes {
        if {[string match $name* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    fail spice_number "'$text' has an unknown scale '$suffix'"
}

# Joins continuation lines and drops comments. Returns lists of words.
proc tables::card_words {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                fail card_words "a continuation line opens the netlist"
            }
            lset cards end [concat [lindex $cards end] \
                [regexp -all -inline {\S+} [string range $line 1 end]]]
            continue
        }
        lappend cards [regexp -all -inline {\S+} $line]
    }
    return $cards
}

# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

# A unit is a switch nfet whose gate is a bit's on net, with a MIM from each
# of its plates to one side of the tank. Its capacitance is that
# of every capacitor from the tank to its plates, wiring included. Returns
# one list per unit, {bit switch probes}, sorted by bit and switch name. A
# probe is a capacitor current to save and the sign that turns it into
# current out of tank_p.
proc tables::bank_units {text} {
    variable bit_units
    set switches {}
    set mims [dict create]
    set tank_caps [dict create]
    foreach words [card_words $text] {
        set name [string tolower [lindex $words 0]]
        if {[string match x* $name]} {
            if {[lsearch -glob $words *__nfet_01v8] == 5
                    && [regexp {^xbank_on([0-4])$} [lindex $words 2] -> bit]} {
                lappend switches [list $bit [lindex $words 0] [lindex $words 1] \
                    [lindex $words 3]]
                continue
            }
            if {[lsearch -glob $words *__cap_mim_m3_1] != 3} {
                continue
            }
            set probe "@c.xcore.$name.c1\[i\]"
            set mim 1
        } elseif {[string match c* $name] && [llength $words] == 4} {
            set probe "@c.xcore.$name\[i\]"
            set mim 0
        } else {
            continue
        }

        # the current runs from the first node to the second
        lassign [lrange $words 1 2] first second
        foreach {tank other sign} [list $first $second 1 $second $first -1] {
            if {$tank in {tank_p tank_n}} {
                if {$tank eq "tank_n"} {
                    set sign [expr {-$sign}]
                }
                dict lappend tank_caps $other [list $probe $sign]
                if {$mim} {
                    dict lappend mims $other $tank
                }
            }
        }
    }

    # The bit's inverter also has its gate on the on net, and no MIM
    set units {}
    foreach switch $switches {
        lassign $switch bit name drain source
        if {![dict exists $mims $drain] && ![dict exists $mims $source]} {
            continue
        }
        set sides {}
        set probes {}
        foreach plate [list $drain $source] {
            if {![dict exists $mims $plate] || [llength [dict get $mims $plate]] != 1} {
                fail bank_units "switch $name plate $plate has no single MIM to the tank"
            }
            lappend sides [dict get $mims $plate]
            lappend probes {*}[dict get $tank_caps $plate]
        }
        if {[lsort $sides] ne {tank_n tank_p}} {
            fail bank_units "switch $name reaches one side of the tank only"
        }
        lappend units [list $bit $name $probes]
    }
    set units [lsort -index 1 -dictionary $units]
    set units [lsort -index 0 -integer $units]

    foreach expected $bit_units bit {0 1 2 3 4} {
        set found [llength [lsearch -all -index 0 $units $bit]]
        if {$found != $expected} {
            fail bank_units "bit $bit has $found units, expected $expected"
        }
    }
    return $units
}

# Varactor devices: pfet_01v8 with the gate on the tank and every other
# terminal on tune. Returns their cards, one each side at least.
proc tables::varactor_cards {text} {
    set cards {}
    set sides {}
    foreach words [card_words $text] {
        if {[lsearch -glob $words *__pfet_01v8] != 5} {
            continue
        }
        lassign $words name drain gate source body
        if {$drain eq "tune" && $source eq "tune" && $body eq "tune"
                && $gate in {tank_p tank_n}} {
            lappend cards [join $words]
            lappend sides $gate
        }
    }
    foreach side {tank_p tank_n} {
        if {$side ni $sides} {
            fail varactor_cards "no varactor device on $side"
        }
    }
    return $cards
}

# ----------------------------------------------------------------------------
# Inductor
# ----------------------------------------------------------------------------

# Differential inductance, series loss and capacitance of the lumped model
proc tables::inductor {text} {
    set inductance 0.0
    set series {}
    set shunt 0.0
    set ground 0.0
    set grounds 0
    foreach words [card_words $text] {
        set name [string tolower [lindex $words 0]]
        if {[string match .* $name] || [llength $words] < 4} {
            continue
        }
        set value [spice_number [lindex $words 3]]
        set nodes [lrange $words 1 2]
        switch -glob -- $name {
            l* {
                set inductance [expr {$inductance + $value}]
            }
            r* {
                # the series loss may be split at the centre tap
                if {$series eq {}} {
                    set series 0.0
                }
                set series [expr {$series + $value}]
            }
            c* {
                if {"0" in $nodes} {
                    set ground [expr {$ground + $value}]
                    incr grounds
                } else {
                    set shunt [expr {$shunt + $value}]
                }
            }
            default {
                fail inductor "unexpected element [lindex $words 0]"
            }
        }
    }
    if {$inductance <= 0 || $series eq {}} {
        fail inductor "no inductance or no series resistor found"
    }
    if {$grounds != 0 && $grounds != 2} {
        fail inductor "$grounds capacitors to ground, expected one each side"
    }

    # Two equal capacitors to ground are half of one across the tank
    return [dict create inductance $inductance series $series \
        capacitance [expr {$shunt + $ground / 4.0}]]
}

# The tank's parallel loss at a frequency: R / (R^2 + (w L)^2)
proc tables::inductor_conductance {inductor frequency} {
    set reactance [expr {2 * acos(-1) * $frequency * [dict get $inductor inductance]}]
    set series [dict get $inductor series]
    return [expr {$series / ($series ** 2 + $reactance ** 2)}]
}

# Resonance of a series-loss inductor with a capacitance across it
proc tables::tank_frequency {inductor capacitance} {
    set inductance [dict get $inductor inductance]
    set series [dict get $inductor series]
    set omega_squared [expr {1.0 / ($inductance * $capacitance)
        - ($series / $inductance) ** 2}]
    if {$omega_squared <= 0} {
        fail tank_frequency "the tank does not resonate"
    }
    return [expr {sqrt($omega_squared) / (2 * acos(-1))}]
}

# ----------------------------------------------------------------------------
# Fundamental of a current under a sine drive
# ----------------------------------------------------------------------------

# Weights that integrate a sampled signal times sin and cos of the drive
# over a window of whole periods, by trapezoids of the product cut at the
# window's edges. Returns the first sample's index and the two weight lists.
proc tables::weights {times frequency from to} {
    measure::check_inside weights $times $from $to
    set periods [expr {($to - $from) * $frequency}]
    if {abs($periods - round($periods)) > 1e-6 || round($periods) < 1} {
        fail weights "the window holds $periods periods, not a whole number"
    }
    set first [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]
    set last [expr {min([llength $times] - 1,
        [lsearch -sorted -real -bisect $times $to] + 1)}]
    set span [lrange $times $first $last]

    set count [llength $span]
    set weight [lrepeat $count 0.0]
    for {set k 0} {$k < $count - 1} {incr k} {
        set left [lindex $span $k]
        set right [lindex $span $k+1]
        set low [expr {max($left, $from)}]
        set high [expr {min($right, $to)}]
        if {$high <= $low} {
            continue
        }
        set step [expr {$right - $left}]
        set width [expr {$high - $low}]
        set centre [expr {0.5 * ($low + $high)}]
        lset weight $k [expr {[lindex $weight $k] + $width * ($right - $centre) / $step}]
        lset weight $k+1 [expr {[lindex $weight $k+1] + $width * ($centre - $left) / $step}]
    }

    set omega [expr {2 * acos(-1) * $frequency}]
    set scale [expr {2.0 / ($to - $from)}]
    set sine [lmap time $span part $weight {
        expr {$scale * $part * sin($omega * $time)}
    }]
    set cosine [lmap time $span part $weight {
        expr {$scale * $part * cos($omega * $time)}
    }]
    return [list $first $sine $cosine]
}

proc tables::project {values weights} {
    lassign $weights first sine cosine
    set values [lrange $values $first [expr {$first + [llength $sine] - 1}]]
    set in_phase 0.0
    set quadrature 0.0
    foreach value $values part_sine $sine part_cosine $cosine {
        set in_phase [expr {$in_phase + $value * $part_sine}]
        set quadrature [expr {$quadrature + $value * $part_cosine}]
    }
    return [list $in_phase $quadrature]
}

# The drive is amplitude * sin(2 pi f t). Returns the conductance and the
# capacitance that carry the current's fundamental, the capacitance with
# the trapezoidal rule's tan(x) / x taken out.
proc tables::capacitance {weights current amplitude frequency} {
    variable step
    lassign [project $current $weights] in_phase quadrature
    set x [expr {acos(-1) * $frequency * $step}]
    return [list [expr {$in_phase / $amplitude}] \
        [expr {$quadrature / (2 * acos(-1) * $frequency * $amplitude)
            * $x / tan($x)}]]
}

proc tables::admittance {times current amplitude frequency from to} {
    measure::check_series admittance $times $current current
    if {$amplitude <= 0} {
        fail admittance "amplitude $amplitude is not positive"
    }
    return [capacitance [weights $times $frequency $from $to] $current \
        $amplitude $frequency]
}

# Measuring window of tune step k of a sweep that starts at start: the last
# whole periods of its hold
proc tables::window {step start} {
    variable hold
    variable frequency
    set to [expr {$start + ($step + 1) * $hold - 0.1e-9}]
    set periods [expr {int(($hold - 0.5e-9) * $frequency)}]
    return [list [expr {$to - $periods / $frequency}] $to]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc tables::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc tables::run_ngspice {folder deck} {
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    set text {}
    catch {
        set channel [open [file join $folder $log]]
        set text [read $channel]
        close $channel
    }
    if {$status != 0 || [regexp -line {^\s*Error\M.*$} $text error_line]} {
        if {![info exists error_line]} {
            set error_line $message
        }
        fail run_ngspice "$deck failed: $error_line (log $log)"
    }

    # reset clears the count, so each analysis prints its own
    set seconds 0.0
    foreach {line value} [regexp -all -inline \
            {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text] {
        set seconds [expr {$seconds + $value}]
    }
    return $seconds
}

proc tables::deck_head {title header netlist} {
    variable root
    return [join [list $title \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root spice clutank_bias.spice]" \
        ".include [file join $root spice clutank_bias_filter.spice]" \
        ".include [file join $root spice clutank_buffer.spice]" \
        ".include [file join $root spice clutank_reference.spice]" \
        ".include [file join $root benches model_drive.spice]" \
        ""] \n]
}

# Core drives, one tran a setting {name amplitude band}, each written to its
# own file at the tune nearest vdd/2 (middle). Each unit's
# probes are summed into one column, unit_K, of its capacitance current.
proc tables::core_deck {title header netlist settings start stop middle {units {}}} {
    variable step
    set saves {}
    set sums {}
    set columns {}
    set index 0
    foreach unit $units {
        set terms {}
        foreach probe [lindex $unit 2] {
            lassign $probe name sign
            lappend saves $name
            lappend terms [expr {$sign > 0 ? "+" : "-"}] $name
        }
        lappend sums "let unit_$index = 0.5 * (0 [join $terms])"
        lappend columns unit_$index
        incr index
    }

    set text [deck_head $title $header $netlist]
    append text ".option klu\n"
    append text ".save i(vdrive) v(tank_p) v(tank_n) v(cm_gate) [join $saves]\n"
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append text "alterparam middle_tune = $middle\n"
    foreach setting $settings {
        lassign $setting name amplitude band
        append text "alterparam amplitude = $amplitude\n"
        append text "alterparam band = $band\n"
        append text "reset\n"
        append text "tran $step $stop $start $step\n"
        append text "let drive = -i(vdrive)\n"
        append text "let tank_cm = 0.5 * (v(tank_p) + v(tank_n))\n"
        foreach line $sums {
            append text "$line\n"
        }
        append text "let servo_gate = v(cm_gate)\n"
        append text "wrdata $name.dat drive tank_cm servo_gate [join $columns]\n"
        append text "rusage time\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Varactor drives, one tran a setting {name amplitude common}, each written
# to its own file
proc tables::varactor_deck {title header devices settings stop} {
    variable root
    variable step
    set lines [list $title \
        ".include $header" \
        ".include $devices" \
        ".include [file join $root benches model_varactor.spice]" \
        ".save i(vdrive_p) i(vdrive_n)" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames"]
    foreach setting $settings {
        lassign $setting name amplitude common
        lappend lines "alterparam amplitude = $amplitude" \
            "alterparam common = $common" \
            "reset" \
            "tran $step $stop 0 $step" \
            "let drive_p = -i(vdrive_p)" \
            "let drive_n = -i(vdrive_n)" \
            "wrdata $name.dat drive_p drive_n" \
            "rusage time"
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# Straight-line value of ys at x, from the neighbouring pair of xs, or from
# the end pair outside them
proc tables::interpolate {xs ys x} {
    set last [expr {[llength $xs] - 2}]
    for {set index 0} {$index < $last} {incr index} {
        if {$x <= [lindex $xs $index+1]} {
            break
        }
    }
    lassign [lrange $xs $index $index+1] x0 x1
    lassign [lrange $ys $index $index+1] y0 y1
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# Root of the total conductance over the probe amplitudes, by straight lines
# between neighbouring probes
proc tables::balance_amplitude {amplitudes conductances} {
    foreach a0 [lrange $amplitudes 0 end-1] a1 [lrange $amplitudes 1 end] \
            g0 [lrange $conductances 0 end-1] g1 [lrange $conductances 1 end] {
        if {$g0 <= 0 && $g1 >= 0} {
            return [expr {$a0 + ($a1 - $a0) * (0 - $g0) / ($g1 - $g0)}]
        }
    }
    fail balance_amplitude "the tank's total conductance [join $conductances {, }] S\
        does not cross zero between [lindex $amplitudes 0] and\
        [lindex $amplitudes end] V"
}

# Settled value of a capacitance that moves as one exponential, from three
# samples equally spaced in time. Returns the value and the ratio of each
# step to the one before. A shift under 0.1 fF is taken as settled.
proc tables::settled_capacitance {values} {
    lassign $values first second third
    if {abs($second - $first) < 1e-16 && abs($third - $second) < 1e-16} {
        return [list $third 0.0]
    }
    set ratio [expr {($third - $second) / ($second - $first)}]
    if {$ratio <= 0.0 || $ratio >= 0.95} {
        fail settled_capacitance "the bias shift moved the capacitance by\
            [format %.3g [expr {1e15 * ($second - $first)}]] and then\
            [format %.3g [expr {1e15 * ($third - $second)}]] fF, not as one settling exponential"
    }
    return [list [settled_value $values $ratio] $ratio]
}

# End value of three samples equally spaced in time that settle as one
# exponential whose steps shrink by ratio
proc tables::settled_value {values ratio} {
    lassign $values first second third
    return [expr {$third + ($third - $second) * $ratio / (1.0 - $ratio)}]
}

proc tables::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Builds every table at one corner and sample. Returns the table text and
# a dict of figures.
proc tables::make {header netlist folder vdd corner seed} {
    variable root
    variable tunes
    variable frequency
    variable probe_settle
    variable settle
    variable shift_times
    variable hold
    variable ends
    variable probes
    variable startup_ns

    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set units [bank_units $text]
    set varactors [varactor_cards $text]
    set channel [open [file join $root spice clutank_inductor.spice]]
    set inductor [inductor [read $channel]]
    close $channel
    set wire_cap [dict get $inductor capacitance]
    set cpu 0.0

    # tune step nearest mid-rail
    set middle 0
    foreach tune $tunes {
        if {abs($tune - $vdd / 2.0) < abs([lindex $tunes $middle] - $vdd / 2.0)} {
            set middle [lsearch -exact $tunes $tune]
        }
    }
    set middle_tune [lindex $tunes $middle]

    # amplitude of each end band, where the core's conductance cancels the
    # tank's loss, from the last 4 periods at the middle tune
    set to $probe_settle
    set from [expr {$to - 4.0 / $frequency}]
    set settings {}
    foreach band $ends {
        foreach amplitude [dict get $probes $band] {
            lappend settings [list probe_${band}_$amplitude $amplitude $band]
        }
    }
    write_file [file join $folder amplitude.sp] [core_deck "model tables: amplitude" \
        $header $netlist $settings [expr {$from - 0.1e-9}] [expr {$to + 0.1e-9}] \
        $middle_tune]
    set cpu [expr {$cpu + [run_ngspice $folder amplitude.sp]}]
    foreach band $ends {
        set totals {}
        set core_g {}
        set core_c {}
        foreach amplitude [dict get $probes $band] {
            set table [measure::read_table [file join $folder probe_${band}_$amplitude.dat]]
            set times [measure::column $table time]
            lassign [admittance $times [measure::column $table drive] $amplitude \
                $frequency $from $to] conductance capacitance
            set resonance [tank_frequency $inductor [expr {$capacitance + $wire_cap}]]
            lappend totals [expr {$conductance + [inductor_conductance $inductor $resonance]}]
            lappend core_g $conductance
            lappend core_c $capacitance
        }
        dict set probe_totals $band $totals
        dict set probe_g $band $core_g
        dict set probe_c $band $core_c
        dict set swing $band [balance_amplitude [dict get $probes $band] $totals]
    }

    # every unit on in band 0, then every unit off in band 31, each from
    # power-up at its own amplitude
    set states {on 0 off 31}
    set settings {}
    foreach {state band} $states {
        lappend settings [list bank_$state [dict get $swing $band] $band]
    }
    set first_window [expr {[lindex $shift_times 0] - 3.0 / $frequency - 0.1e-9}]
    write_file [file join $folder bank.sp] [core_deck "model tables: bank" \
        $header $netlist $settings $first_window $settle $middle_tune $units]
    set cpu [expr {$cpu + [run_ngspice $folder bank.sp]}]

    # Each state's total settles from three windows, and its units, which
    # the bias shift does not reach, are the mean of the same windows.
    foreach {state band} $states {
        set table [measure::read_table [file join $folder bank_$state.dat]]
        set times [measure::column $table time]
        set drive [measure::column $table drive]
        set common [measure::column $table tank_cm]
        set gate [measure::column $table servo_gate]
        set amplitude [dict get $swing $band]
        set shift_values {}
        set shift_conductances {}
        set commons {}
        set gates {}
        foreach time $shift_times {
            set from [expr {$time - 3.0 / $frequency}]
            set to [expr {$time + 3.0 / $frequency}]
            set weights [weights $times $frequency $from $to]
            lassign [capacitance $weights $drive $amplitude $frequency] conductance capacitance
            lappend shift_conductances $conductance
            lappend shift_values $capacitance
            lappend commons [measure::average $times $common $from $to]
            lappend gates [measure::average $times $gate $from $to]
            for {set index 0} {$index < [llength $units]} {incr index} {
                lappend unit_cap($state,$index) [lindex [capacitance $weights \
                    [measure::column $table unit_$index] $amplitude $frequency] 1]
            }
        }
        lassign [settled_capacitance $shift_values] final ratio
        dict set shift $band $ratio
        dict set centre $band [lindex $commons end]
        dict set servo $band [lindex $gates end]

        # The probes see the core before the bias shift, which lowers its
        # gain, so the settled swing is smaller. The shift's conductance
        # settles with the same exponential as its capacitance, and moves
        # the probes' balance by its settled change. The capacitance then
        # follows the probes' slope to the settled swing.
        set amplitudes [dict get $probes $band]
        set conductance [settled_value $shift_conductances $ratio]
        set change [expr {$conductance
            - [interpolate $amplitudes [dict get $probe_g $band] $amplitude]}]
        set settled [balance_amplitude $amplitudes \
            [lmap value [dict get $probe_totals $band] {expr {$value + $change}}]]
        set total($state) [expr {$final
            + [interpolate $amplitudes [dict get $probe_c $band] $settled]
            - [interpolate $amplitudes [dict get $probe_c $band] $amplitude]}]
        dict set drive_swing $band $amplitude
        dict set swing $band $settled
    }

    # varactor pair alone, at each end band's swing and common mode
    set devices [file join $folder varactor_devices.spice]
    write_file $devices [join [list "* varactor devices of the extracted core" \
        ".subckt model_varactor tank_p tank_n tune" {*}$varactors ".ends model_varactor" ""] \n]
    set varactor_settle 1e-9
    set settings {}
    foreach band $ends {
        lappend settings [list varactor_$band [dict get $swing $band] [dict get $centre $band]]
    }
    write_file [file join $folder varactor.sp] [varactor_deck "model tables: varactor" \
        $header $devices $settings [expr {$varactor_settle + [llength $tunes] * $hold}]]
    set cpu [expr {$cpu + [run_ngspice $folder varactor.sp]}]
    foreach band $ends {
        set amplitude [dict get $swing $band]
        set table [measure::read_table [file join $folder varactor_$band.dat]]
        set times [measure::column $table time]
        set step 0
        foreach tune $tunes {
            lassign [window $step $varactor_settle] from to
            set p_cap [lindex [admittance $times [measure::column $table drive_p] \
                $amplitude $frequency $from $to] 1]
            set n_cap [lindex [admittance $times [measure::column $table drive_n] \
                $amplitude $frequency $from $to] 1]
            lappend varactor($band) [expr {0.5 * ($p_cap - $n_cap)}]
            incr step
        }
    }

    # fixed part of each end: its settled total less its units and its
    # varactor at the middle tune
    foreach {state band} $states {
        set bank 0.0
        for {set index 0} {$index < [llength $units]} {incr index} {
            set bank [expr {$bank + [mean $unit_cap($state,$index)]}]
        }
        set fixed($band) [expr {$total($state) - $bank
            - [lindex $varactor($band) $middle] + $wire_cap}]
    }

    # table file
    set lines [list "# Clutank model tables, written by tcl/tables.tcl from the\
        extracted core" "# capacitances differential, in farads"]
    lappend lines [format "%-20s %s" corner $corner] [format "%-20s %s" seed $seed] \
        [format "%-20s %s" vdd_v $vdd] \
        [format "%-20s %.6g" inductance_h [dict get $inductor inductance]] \
        [format "%-20s %.6g" series_ohm [dict get $inductor series]] \
        [format "%-20s %s" startup_ns $startup_ns]
    foreach band $ends {
        lappend lines [format "%-20s %.6g" fixed_band${band}_f $fixed($band)] \
            [format "%-20s %.4f" amplitude_band${band}_vpp [expr {2 * [dict get $swing $band]}]]
    }
    lappend lines [format "%-20s %s" tune_v [join $tunes]]
    foreach band $ends {
        lappend lines [format "%-20s %s" varactor_band${band}_f \
            [join [lmap value $varactor($band) {format %.6g $value}]]]
    }
    set index 0
    foreach unit $units {
        lassign $unit bit
        lappend lines [format "unit %2d %d %.6g %.6g" $index $bit \
            [mean $unit_cap(on,$index)] [mean $unit_cap(off,$index)]]
        lappend on_values [mean $unit_cap(on,$index)]
        lappend off_values [mean $unit_cap(off,$index)]
        incr index
    }

    set figures [dict create]
    foreach band $ends {
        dict set figures amplitude_band${band}_vpp [expr {2 * [dict get $swing $band]}]
        dict set figures probe_amplitude_band${band}_vpp [expr {2 * [dict get $drive_swing $band]}]
        dict set figures tank_cm_band${band}_v [dict get $centre $band]
        dict set figures servo_gate_band${band}_v [dict get $servo $band]
        dict set figures fixed_band${band}_ff [expr {1e15 * $fixed($band)}]
        dict set figures varactor_band${band}_low_ff [expr {1e15 * [lindex $varactor($band) end]}]
        dict set figures varactor_band${band}_high_ff [expr {1e15 * [lindex $varactor($band) 0]}]
    }
    foreach band $ends {
        set ratio [dict get $shift $band]
        if {$ratio > 0} {
            set spacing [expr {[lindex $shift_times 1] - [lindex $shift_times 0]}]
            dict set figures bias_settle_band${band}_ns [expr {-1e9 * $spacing / log($ratio)}]
        }
    }
    dict set figures unit_on_ff [expr {1e15 * [mean $on_values]}]
    dict set figures unit_off_ff [expr {1e15 * [mean $off_values]}]
    dict set figures tables_analysis_s $cpu
    return [list "[join $lines \n]\n" $figures]
}
