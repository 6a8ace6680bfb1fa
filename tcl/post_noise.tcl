# ----------------------------------------------------------------------------
# post_noise.tcl            Leeson phase-noise estimate from noise.sp
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval post_noise {
    variable boltzmann 1.380649e-23
    variable pi 3.14159265358979
}

proc post_noise::interpolate {xs ys x} {
    measure::check_series interpolate $xs $ys
    measure::check_number interpolate x $x
    foreach x_a [lrange $xs 0 end-1] x_b [lrange $xs 1 end] \
            y_a [lrange $ys 0 end-1] y_b [lrange $ys 1 end] {
        if {$x >= $x_a && $x <= $x_b} {
            return [expr {$y_a + ($x - $x_a) * ($y_b - $y_a) / ($x_b - $x_a)}]
        }
    }
    measure::fail interpolate "$x lies outside [lindex $xs 0] to\
        [lindex $xs end]"
}

# ----------------------------------------------------------------------------
# Fundamentals of a driven record
# ----------------------------------------------------------------------------

# Complex amplitude X of x = Re(X exp(j w t)) over the window, from the
# trapezoidal rule on the samples. Segments are cut at the window edges.
proc post_noise::phasor {times values from to frequency} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set real 0.0
    set imaginary 0.0
    foreach t_a [lrange $times 0 end-1] t_b [lrange $times 1 end] \
            x_a [lrange $values 0 end-1] x_b [lrange $values 1 end] {
        if {$t_b <= $from || $t_a >= $to} {
            continue
        }
        set start [expr {max($t_a, $from)}]
        set stop [expr {min($t_b, $to)}]
        set slope [expr {($x_b - $x_a) / ($t_b - $t_a)}]
        set x_start [expr {$x_a + $slope * ($start - $t_a)}]
        set x_stop [expr {$x_a + $slope * ($stop - $t_a)}]
        set phase_start [expr {$omega * ($start - $from)}]
        set phase_stop [expr {$omega * ($stop - $from)}]
        set half [expr {0.5 * ($stop - $start)}]
        set real [expr {$real + $half * ($x_start * cos($phase_start)
            + $x_stop * cos($phase_stop))}]
        set imaginary [expr {$imaginary - $half * ($x_start * sin($phase_start)
            + $x_stop * sin($phase_stop))}]
    }
    set scale [expr {2.0 / ($to - $from)}]
    return [list [expr {$scale * $real}] [expr {$scale * $imaginary}]]
}

# Admittance current/voltage at the drive's fundamental, over the whole
# periods between the first and the last rising zero crossing of voltage.
proc post_noise::admittance {times voltage current} {
    measure::check_series admittance $times $voltage voltage
    measure::check_series admittance $times $current current
    set edges [measure::crossings $times $voltage 0 rise]
    set count [llength $edges]
    if {$count < 3} {
        measure::fail admittance "the drive has $count rising zero\
            crossings, need at least 3"
    }
    set from [lindex $edges 0]
    set to [lindex $edges end]
    set frequency [expr {($count - 1) / ($to - $from)}]

    lassign [phasor $times $voltage $from $to $frequency] v_re v_im
    lassign [phasor $times $current $from $to $frequency] i_re i_im
    set v_squared [expr {$v_re * $v_re + $v_im * $v_im}]
    if {$v_squared == 0} {
        measure::fail admittance "the drive voltage has no fundamental"
    }
    set conductance [expr {($i_re * $v_re + $i_im * $v_im) / $v_squared}]
    set susceptance [expr {($i_im * $v_re - $i_re * $v_im) / $v_squared}]
    return [dict create conductance $conductance susceptance $susceptance \
        frequency $frequency amplitude [expr {sqrt($v_squared)}]]
}

# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

proc post_noise::estimate {folder temp_c {offset 1e6}} {
    variable boltzmann
    variable pi
    measure::check_number estimate temp_c $temp_c
    set kelvin [expr {$temp_c + 273.15}]
    if {$kelvin <= 0} {
        measure::fail estimate "temperature $temp_c C is below absolute zero"
    }

    # amplitude and frequency of the free run
    set tran [measure::read_table [file join $folder noise_tran.dat]]
    set time [measure::column $tran time]
    set diff [measure::column $tran diff]
    set stop [lindex $time end]
    set from [expr {$stop - 50e-9}]
    set f0 [measure::frequency $time $diff $from $stop]
    set amplitude_pp [measure::amplitude_pp $time $diff $from $stop]
    set peak [expr {$amplitude_pp / 2.0}]

    # noise current through the tank short at f0
    set spectrum [measure::read_table [file join $folder noise_spectrum.dat]]
    set frequencies [measure::column $spectrum frequency]
    if {$f0 < [lindex $frequencies 0] || $f0 > [lindex $frequencies end]} {
        measure::fail estimate [format "free run at %.4f GHz lies outside\
            the noise points, %.4f to %.4f GHz" [expr {$f0 / 1e9}] \
            [expr {[lindex $frequencies 0] / 1e9}] \
            [expr {[lindex $frequencies end] / 1e9}]]
    }
    set s_i [interpolate $frequencies [measure::column $spectrum si] $f0]
    if {$s_i <= 0} {
        measure::fail estimate [format "noise current density at %.4f GHz\
            is %.4g A^2/Hz, must be positive" [expr {$f0 / 1e9}] $s_i]
    }

    # core and inductor under the drive, the core taking what the inductor
    # branch does not
    set drive [measure::read_table [file join $folder noise_drive.dat]]
    set time [measure::column $drive time]
    set voltage [measure::column $drive v_tank]
    set inductor_current [measure::column $drive i_inductor]
    set core_current [lmap total [measure::column $drive i_tank] \
        branch $inductor_current {expr {$total - $branch}}]
    set tank [admittance $time $voltage $core_current]
    set inductor [admittance $time $voltage $inductor_current]

    # The drive must repeat the free run, to within the spread of the
    # deck's and this script's readings of it.
    set drive_frequency [dict get $tank frequency]
    if {abs($drive_frequency / $f0 - 1.0) > 1e-3} {
        measure::fail estimate [format "drive at %.6f GHz but the free run\
            is at %.6f GHz" [expr {$drive_frequency / 1e9}] \
            [expr {$f0 / 1e9}]]
    }
    set drive_peak [dict get $tank amplitude]
    if {abs($drive_peak / $peak - 1.0) > 0.05} {
        measure::fail estimate [format "drive amplitude %.4g V but the free\
            run swings %.4g V peak" $drive_peak $peak]
    }

    set g_core [dict get $tank conductance]
    set g_inductor [dict get $inductor conductance]
    set c_total [expr {[dict get $tank susceptance]
        / (2.0 * $pi * $drive_frequency)}]
    if {$g_core >= 0} {
        measure::fail estimate [format "core conductance under the drive is\
            %.4g mS, must be negative" [expr {1e3 * $g_core}]]
    }
    if {$g_inductor <= 0} {
        measure::fail estimate [format "inductor loss is %.4g mS, must be\
            positive" [expr {1e3 * $g_inductor}]]
    }
    if {$c_total <= 0} {
        measure::fail estimate [format "tank capacitance is %.4g pF, must be\
            positive" [expr {1e12 * $c_total}]]
    }

    # In steady state the core's net conductance cancels the inductor's loss
    set g_loss [expr {-$g_core}]
    if {abs($g_loss / $g_inductor - 1.0) > 0.1} {
        measure::fail estimate [format "core gives %.4g mS but the inductor\
            loses %.4g mS, more than 10%% apart" [expr {1e3 * $g_loss}] \
            [expr {1e3 * $g_inductor}]]
    }

    # Leeson
    set q_loaded [expr {2.0 * $pi * $f0 * $c_total / $g_loss}]
    set noise_factor [expr {$s_i / (4.0 * $boltzmann * $kelvin * $g_loss)}]
    set signal_power [expr {$peak * $peak * $g_loss / 2.0}]
    set pn [measure::leeson_dbc $offset $f0 $q_loaded $noise_factor \
        $signal_power $kelvin]
    set closed_form [expr {10.0 * log10($s_i / (16.0 * $pi * $pi
        * $c_total * $c_total * $peak * $peak * $offset * $offset))}]

    return [dict create \
        pn_tank_1mhz_dbc        $pn \
        q_loaded                $q_loaded \
        noise_factor            $noise_factor \
        c_total_pf              [expr {1e12 * $c_total}] \
        g_loss_ms               [expr {1e3 * $g_loss}] \
        g_inductor_ms           [expr {1e3 * $g_inductor}] \
        noise_current_pa_rthz   [expr {1e12 * sqrt($s_i)}] \
        f0_ghz                  [expr {$f0 / 1e9}] \
        amplitude_vpp           $amplitude_pp \
        pn_closed_form_dbc      $closed_form]
}

# ----------------------------------------------------------------------------
# Stepped free runs
# ----------------------------------------------------------------------------

# A free run settles until settle, then its inputs are stepped in turn, one
# window apart. Each level is read over the last lead of its window: the
# frequency, the peak-to-peak swing and the mean of each named column.
proc post_noise::levels {folder name columns count
        {settle 500e-9} {window 250e-9} {lead 100e-9}} {
    set table [measure::read_table [file join $folder $name]]
    set time [measure::column $table time]
    set diff [measure::column $table diff]
    set needed [expr {$settle + ($count - 1) * $window}]
    if {[lindex $time end] < $needed - 1e-12} {
        measure::fail levels [format "%s ends at %.4g ns, before the last\
            window closes at %.4g ns" $name [expr {1e9 * [lindex $time end]}] \
            [expr {1e9 * $needed}]]
    }
    foreach column $columns {
        set values($column) [measure::column $table $column]
    }
    set result {}
    for {set level 0} {$level < $count} {incr level} {
        set to [expr {$settle + $level * $window}]
        set from [expr {$to - $lead}]
        set reading [dict create \
            f [measure::frequency $time $diff $from $to] \
            swing [measure::amplitude_pp $time $diff $from $to]]
        foreach column $columns {
            dict set reading $column \
                [measure::average $time $values($column) $from $to]
        }
        lappend result $reading
    }
    return $result
}

# Change of a column between two levels, which must exceed 1 mV
proc post_noise::moved {where before after column step what} {
    set change [expr {[dict get $after $column] - [dict get $before $column]}]
    if {abs($change) < 1e-3} {
        measure::fail $where [format "the %s step moved %s by %.3g mV, under\
            1 mV" $step $what [expr {1e3 * $change}]]
    }
    return $change
}

# Noise at one point from ngspice's `print all` of a noise plot: the total
# and each device's part, in V/rtHz. An entry whose name extends another's
# by a '.' or '_' field is a part of that device's noise, not a device.
# The devices must add in power to the total. referred divides each by the
# analysis' gain, so that a drain current is read at its gate.
proc post_noise::devices {folder name offset {referred 0}} {
    set path [file join $folder $name]
    if {![file exists $path]} {
        measure::fail devices "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach line [split $text \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> entry value]
                || ![measure::is_number $value]} {
            measure::fail devices "$name: cannot read '[string trim $line]'"
        }
        set values($entry) $value
        lappend names $entry
    }
    foreach entry {frequency onoise_spectrum inoise_spectrum} {
        if {![info exists values($entry)]} {
            measure::fail devices "$name holds no $entry"
        }
    }
    if {abs($values(frequency) / $offset - 1.0) > 1e-6} {
        measure::fail devices "$name is at $values(frequency) Hz, not $offset Hz"
    }
    set total $values(onoise_spectrum)
    if {$total <= 0} {
        measure::fail devices "$name: total noise $total V/rtHz, must be positive"
    }
    set scale [expr {$referred ? $values(inoise_spectrum) / $total : 1.0}]

    set parts [dict create]
    set power 0.0
    foreach entry $names {
        if {![regexp {^onoise[._]} $entry] || $entry eq "onoise_spectrum"} {
            continue
        }
        set stem $entry
        set part 0
        while {[regexp {^(.+)[._][^._]+$} $stem -> stem]} {
            if {[info exists values($stem)] && $stem ne "onoise"} {
                set part 1
                break
            }
        }
        if {!$part} {
            dict set parts $entry [expr {$scale * $values($entry)}]
            set power [expr {$power + $values($entry) ** 2}]
        }
    }
    if {abs(sqrt($power) / $total - 1.0) > 0.01} {
        measure::fail devices [format "%s: the devices add to %.4g V/rtHz,\
            not the total %.4g" $name [expr {sqrt($power)}] $total]
    }
    return [list [expr {$scale * $total}] $parts]
}

# One point at the offset from a noise table, each named density positive
proc post_noise::densities {folder name columns offset} {
    set table [measure::read_table [file join $folder $name]]
    set frequencies [measure::column $table frequency]
    if {[llength $frequencies] != 1
            || abs([lindex $frequencies 0] / $offset - 1.0) > 1e-6} {
        measure::fail densities "$name must hold one point at $offset Hz"
    }
    set result {}
    foreach column $columns {
        set density [lindex [measure::column $table $column] 0]
        if {$density <= 0} {
            measure::fail densities [format "%s in %s is %.4g V/rtHz, must\
                be positive" $column $name $density]
        }
        dict set result $column $density
    }
    return $result
}

# Phase noise at the offset of a frequency modulation of deviation
# deviation Hz/rtHz
proc post_noise::modulation_dbc {deviation offset} {
    return [expr {20.0 * log10($deviation / (sqrt(2.0) * $offset))}]
}

# ----------------------------------------------------------------------------
# Bias paths in band 20
# ----------------------------------------------------------------------------

# noise_lock.dat steps cm_ref, the tail gate and the pair gates' bias in
# turn. Each bias line's sensitivity is its step's frequency change, less
# what its common-mode change explains, over its own change.
proc post_noise::slopes {folder} {
    lassign [levels $folder noise_lock.dat {cm bias_p gate} 4] \
        start reference bias gate
    set df_dcm [expr {([dict get $reference f] - [dict get $start f])
        / [moved paths $start $reference cm cm_ref "the common mode"]}]
    set result [dict create cm $df_dcm f [dict get $start f]]
    foreach {before after column what path} [list $reference $bias bias_p "the tail gate" tail \
            $bias $gate gate "the pair gates" gate] {
        set frequency [expr {[dict get $after f] - [dict get $before f]
            - $df_dcm * ([dict get $after cm] - [dict get $before cm])}]
        dict set result $path [expr {$frequency
            / [moved paths $before $after $column $column $what]}]
    }
    return $result
}

# The noise at 1 MHz at the operating point comes device by device at the
# centre tap, the tail gate, the mean of the pair gates, and the tail's
# drain referred to its gate. One device's noise reaches every path at
# once, so its deviations add in amplitude, an upper bound; different
# devices add in power, and their sum adds in power to the tank's own
# Leeson term.
proc post_noise::paths {folder tank_dbc {offset 1e6}} {
    measure::check_number paths tank_dbc $tank_dbc
    set slopes [slopes $folder]
    foreach {path file referred} {cm noise_ct.txt 0 bias_p noise_bias_p.txt 0
            gate noise_gate.txt 0 tail noise_tail.txt 1} {
        lassign [devices $folder $file $offset $referred] total($path) parts($path)
    }
    set power 0.0
    foreach device [lsort -unique [concat {*}[lmap path {cm tail gate} {
            dict keys $parts($path)}]]] {
        set deviation 0.0
        foreach path {cm tail gate} {
            if {[dict exists $parts($path) $device]} {
                set deviation [expr {$deviation + abs([dict get $slopes $path])
                    * [dict get $parts($path) $device]}]
            }
        }
        set power [expr {$power + $deviation ** 2}]
    }
    set paths_dbc [modulation_dbc [expr {sqrt($power)}] $offset]
    set total_dbc [expr {10.0 * log10(10.0 ** ($tank_dbc / 10.0)
        + 10.0 ** ($paths_dbc / 10.0))}]

    set figures [dict create pn_1mhz_dbc $total_dbc pn_paths_1mhz_dbc $paths_dbc]
    foreach path {cm tail gate} {
        dict set figures pn_${path}_path_dbc [modulation_dbc \
            [expr {abs([dict get $slopes $path]) * $total($path)}] $offset]
    }
    foreach path {cm bias_p gate tail} name {noise_ct noise_bias_p noise_gate noise_tail} {
        dict set figures ${name}_nv [expr {1e9 * $total($path)}]
    }
    return [dict merge $figures [dict create \
        lock_df_dcm_mhz_v       [expr {1e-6 * [dict get $slopes cm]}] \
        df_dbias_mhz_v          [expr {1e-6 * [dict get $slopes tail]}] \
        df_dgate_mhz_v          [expr {1e-6 * [dict get $slopes gate]}] \
        lock_f_ghz              [expr {[dict get $slopes f] / 1e9}]]]
}

# ----------------------------------------------------------------------------
# Injection check
# ----------------------------------------------------------------------------

# Instantaneous frequency from the rising zero crossings, one sample a
# cycle at its middle
proc post_noise::cycle_frequencies {times values} {
    set edges [measure::crossings $times $values 0 rise]
    if {[llength $edges] < 3} {
        measure::fail cycle_frequencies "only [llength $edges] rising zero\
            crossings, need at least 3"
    }
    set middles {}
    set frequencies {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        lappend middles [expr {0.5 * ($start + $stop)}]
        lappend frequencies [expr {1.0 / ($stop - $start)}]
    }
    return [list $middles $frequencies]
}

# noise_check.dat holds a free run in lock with a sine injected into the
# bias from `from` to `to`, whole periods of the modulation. The frequency's
# phasor at the modulation is compared with the sum of each path's slope,
# from the noise bench's noise_lock.dat, times its node's phasor.
proc post_noise::injection {lock_folder check_folder
        {from 500e-9} {to 2500e-9} {modulation 1e6}} {
    set slopes [slopes $lock_folder]
    set table [measure::read_table [file join $check_folder noise_check.dat]]
    set time [measure::column $table time]
    measure::check_inside injection $time $from $to
    lassign [cycle_frequencies $time [measure::column $table diff]] middles frequencies
    measure::check_inside injection $middles $from $to
    set mean [expr {[tcl::mathop::+ {*}$frequencies] / [llength $frequencies]}]
    lassign [phasor $middles [lmap f $frequencies {expr {$f - $mean}}] \
        $from $to $modulation] f_re f_im

    set predicted_re 0.0
    set predicted_im 0.0
    set bound 0.0
    set figures [dict create]
    foreach column {cm bias_p gate} path {cm tail gate} {
        lassign [phasor $time [measure::column $table $column] $from $to $modulation] re im
        set slope [dict get $slopes $path]
        set predicted_re [expr {$predicted_re + $slope * $re}]
        set predicted_im [expr {$predicted_im + $slope * $im}]
        set bound [expr {$bound + abs($slope) * hypot($re, $im)}]
        dict set figures check_${column}_uv [expr {1e6 * hypot($re, $im)}]
    }
    if {[tcl::mathfunc::max {*}[dict values $figures]] < 1.0} {
        measure::fail injection "the injection moved none of the paths' nodes\
            by 1 uV"
    }
    set measured [expr {hypot($f_re, $f_im)}]
    set predicted [expr {hypot($predicted_re, $predicted_im)}]
    return [dict merge [dict create \
        check_df_khz            [expr {1e-3 * $measured}] \
        check_predicted_khz     [expr {1e-3 * $predicted}] \
        check_bound_khz         [expr {1e-3 * $bound}] \
        check_ratio             [expr {$measured / $predicted}]] $figures]
}

# ----------------------------------------------------------------------------
# Sensitivities in band 16
# ----------------------------------------------------------------------------

# noise_sense.dat steps cm_ref, the supply and the tail current in turn.
# The centre tap's noise at 1 MHz and its gain from cm_ref, in noise_cm.dat,
# come from the operating point with hold low. The phase noise at the
# offset is that of a frequency modulation by df/dCM times that noise.
proc post_noise::sensitivities {folder supply_step {offset 1e6}} {
    measure::check_number sensitivities supply_step $supply_step
    lassign [levels $folder noise_sense.dat cm 4] start reference supply tail

    set df_dcm [expr {([dict get $reference f] - [dict get $start f])
        / [moved sensitivities $start $reference cm cm_ref "the common mode"]}]
    set df_dvdd [expr {([dict get $supply f] - [dict get $reference f])
        / $supply_step}]

    # The tail step's frequency change less what its common-mode change
    # explains, over the change of the peak-to-peak swing
    set swing_moved [moved sensitivities $supply $tail swing tail "the swing"]
    set df_swing [expr {[dict get $tail f] - [dict get $supply f]
        - $df_dcm * ([dict get $tail cm] - [dict get $supply cm])}]
    set df_da [expr {$df_swing / $swing_moved}]

    set noise [densities $folder noise_cm.dat {cm_noise cm_gain} $offset]
    set density [dict get $noise cm_noise]

    return [dict create \
        cm_noise_nv_rthz        [expr {1e9 * $density}] \
        cm_gain_rest            [dict get $noise cm_gain] \
        df_dcm_mhz_v            [expr {1e-6 * $df_dcm}] \
        pn_cm_1mhz_dbc          [modulation_dbc [expr {abs($df_dcm) * $density}] $offset] \
        df_dvdd_mhz_v           [expr {1e-6 * $df_dvdd}] \
        df_da_mhz_v             [expr {1e-6 * $df_da}] \
        sense_cm_step_mv        [expr {1e3 * ([dict get $reference cm] - [dict get $start cm])}] \
        sense_swing_step_mv     [expr {1e3 * $swing_moved}] \
        sense_f_ghz             [expr {[dict get $start f] / 1e9}] \
        sense_swing_vpp         [dict get $start swing]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]
        && [lindex $argv 0] eq "check"} {
    measure::run_post {
        if {[llength $::argv] != 3} {
            error "usage: post_noise.tcl check NOISE_RUN CHECK_RUN"
        }
        list [post_noise::injection [lindex $::argv 1] [lindex $::argv 2]] {}
    }
} elseif {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]
        && [lindex $argv 0] eq "cm"} {
    measure::run_post {
        if {[llength $::argv] != 1} {
            measure::fail post_noise "usage: post_noise.tcl cm"
        }
        # the supply step of benches/noise_cm.sp
        list [post_noise::sensitivities [measure::environment SIGNOFF_DIR] 0.03] {}
    }
} elseif {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $::argv] != 0} {
            measure::fail post_noise "usage: post_noise.tcl ?cm|check?"
        }
        foreach name {SIGNOFF_DIR SIGNOFF_TEMP} {
            if {![info exists env($name)]} {
                measure::fail post_noise "$name is not set"
            }
        }
        set tank [post_noise::estimate $env(SIGNOFF_DIR) $env(SIGNOFF_TEMP)]
        set figures [post_noise::paths $env(SIGNOFF_DIR) [dict get $tank pn_tank_1mhz_dbc]]
        set figures [dict merge $figures $tank]
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
