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
        pn_1mhz_dbc             $pn \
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
# Sensitivities in band 16
# ----------------------------------------------------------------------------

# The free run of noise_sense.dat settles until settle, then cm_ref, the
# supply and the tail current are stepped in turn, one window apart. Each
# level is read over the last lead of its window and compared with the
# level before. The centre tap's noise at 1 MHz and its gain from cm_ref,
# in noise_cm.dat, come from the operating point with hold low. The phase
# noise at the offset is that of a frequency modulation by df/dCM times
# that noise.
proc post_noise::sensitivities {folder supply_step {offset 1e6}
        {settle 500e-9} {window 250e-9} {lead 100e-9}} {
    measure::check_number sensitivities supply_step $supply_step
    set table [measure::read_table [file join $folder noise_sense.dat]]
    set time [measure::column $table time]
    set diff [measure::column $table diff]
    set cm [measure::column $table cm]
    set needed [expr {$settle + 3 * $window}]
    if {[lindex $time end] < $needed - 1e-12} {
        measure::fail sensitivities [format "noise_sense.dat ends at %.4g ns,\
            before the last window closes at %.4g ns" \
            [expr {1e9 * [lindex $time end]}] [expr {1e9 * $needed}]]
    }
    foreach level {0 1 2 3} {
        set to [expr {$settle + $level * $window}]
        set from [expr {$to - $lead}]
        lappend f [measure::frequency $time $diff $from $to]
        lappend level_cm [measure::average $time $cm $from $to]
        lappend swing [measure::amplitude_pp $time $diff $from $to]
    }
    lassign $f f_start f_reference f_supply f_tail
    lassign $level_cm cm_start cm_reference cm_supply cm_tail
    lassign $swing swing_start swing_reference swing_supply swing_tail

    set cm_moved [expr {$cm_reference - $cm_start}]
    if {abs($cm_moved) < 1e-3} {
        measure::fail sensitivities [format "the cm_ref step moved the common\
            mode by %.3g mV, under 1 mV" [expr {1e3 * $cm_moved}]]
    }
    set df_dcm [expr {($f_reference - $f_start) / $cm_moved}]
    set df_dvdd [expr {($f_supply - $f_reference) / $supply_step}]

    # The tail step's frequency change less what its common-mode change
    # explains, over the change of the peak-to-peak swing
    set swing_moved [expr {$swing_tail - $swing_supply}]
    if {abs($swing_moved) < 1e-3} {
        measure::fail sensitivities [format "the tail step moved the swing\
            by %.3g mV, under 1 mV" [expr {1e3 * $swing_moved}]]
    }
    set df_swing [expr {$f_tail - $f_supply - $df_dcm * ($cm_tail - $cm_supply)}]
    set df_da [expr {$df_swing / $swing_moved}]

    set noise [measure::read_table [file join $folder noise_cm.dat]]
    set frequencies [measure::column $noise frequency]
    set densities [measure::column $noise cm_noise]
    set gains [measure::column $noise cm_gain]
    if {[llength $frequencies] != 1 || abs([lindex $frequencies 0] / $offset - 1.0) > 1e-6} {
        measure::fail sensitivities "noise_cm.dat must hold one point at $offset Hz"
    }
    set density [lindex $densities 0]
    set gain [lindex $gains 0]
    if {$density <= 0} {
        measure::fail sensitivities [format "common-mode noise %.4g V/rtHz\
            must be positive" $density]
    }
    set pn_cm [expr {20.0 * log10(abs($df_dcm) * $density / (sqrt(2.0) * $offset))}]

    return [dict create \
        cm_noise_nv_rthz        [expr {1e9 * $density}] \
        cm_gain_rest            $gain \
        df_dcm_mhz_v            [expr {1e-6 * $df_dcm}] \
        pn_cm_1mhz_dbc          $pn_cm \
        df_dvdd_mhz_v           [expr {1e-6 * $df_dvdd}] \
        df_da_mhz_v             [expr {1e-6 * $df_da}] \
        sense_cm_step_mv        [expr {1e3 * $cm_moved}] \
        sense_swing_step_mv     [expr {1e3 * $swing_moved}] \
        sense_f_ghz             [expr {$f_start / 1e9}] \
        sense_swing_vpp         $swing_start]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        foreach name {SIGNOFF_DIR SIGNOFF_TEMP} {
            if {![info exists env($name)]} {
                measure::fail post_noise "$name is not set"
            }
        }
        set figures [post_noise::estimate $env(SIGNOFF_DIR) $env(SIGNOFF_TEMP)]
        # the supply step of benches/noise.sp
        set figures [dict merge $figures \
            [post_noise::sensitivities $env(SIGNOFF_DIR) 0.03]]
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
