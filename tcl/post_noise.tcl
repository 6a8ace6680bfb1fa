# ----------------------------------------------------------------------------
# post_noise.tcl            Leeson phase-noise estimate from noise.sp
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval post_noise {}

proc post_noise::interpolate {xs ys x} {
    foreach x_a [lrange $xs 0 end-1] x_b [lrange $xs 1 end] \
            y_a [lrange $ys 0 end-1] y_b [lrange $ys 1 end] {
        if {$x >= $x_a && $x <= $x_b} {
            return [expr {$y_a + ($x - $x_a) * ($y_b - $y_a) / ($x_b - $x_a)}]
        }
    }
    measure::fail interpolate "$x lies outside [lindex $xs 0] to\
        [lindex $xs end]"
}

proc post_noise::estimate {folder temp_c {offset 1e6}} {
    set boltzmann 1.380649e-23
    set kelvin [expr {$temp_c + 273.15}]

    # amplitude and frequency of the running oscillator
    set tran [measure::read_table [file join $folder noise_tran.dat]]
    set time [measure::column $tran time]
    set diff [measure::column $tran diff]
    set stop [lindex $time end]
    set from [expr {$stop - 50e-9}]
    set f0 [measure::frequency $time $diff $from $stop]
    set amplitude_pp [measure::amplitude_pp $time $diff $from $stop]

    # Loss conductance of the loaded tank, and the inductor's susceptance
    set ac [measure::read_table [file join $folder noise_ac.dat]]
    set freqs [measure::column $ac frequency]
    foreach name {z_re z_im zl_re zl_im} {
        set $name [interpolate $freqs [measure::column $ac $name] $f0]
    }
    set conductance [expr {$z_re / ($z_re * $z_re + $z_im * $z_im)}]
    set inductive [expr {$zl_im / ($zl_re * $zl_re + $zl_im * $zl_im)}]
    if {$conductance <= 0} {
        measure::fail estimate "tank conductance at $f0 Hz is $conductance S"
    }
    set r_p [expr {1.0 / $conductance}]
    set q_loaded [expr {abs($inductive) / $conductance}]

    # Noise factor, all noise current at the tank over that of its own loss
    set spectrum [measure::read_table [file join $folder noise_spectrum.dat]]
    set s_v [interpolate [measure::column $spectrum frequency] \
        [measure::column $spectrum sv] $f0]
    set s_i [expr {$s_v / ($z_re * $z_re + $z_im * $z_im)}]
    set noise_factor [expr {$s_i / (4.0 * $boltzmann * $kelvin * $conductance)}]

    set peak [expr {$amplitude_pp / 2.0}]
    set signal_power [expr {$peak * $peak / (2.0 * $r_p)}]
    set pn [measure::leeson_dbc $offset $f0 $q_loaded $noise_factor \
        $signal_power $kelvin]

    return [dict create pn_1mhz_dbc $pn q_loaded $q_loaded \
        noise_factor $noise_factor rp_ohm $r_p \
        f0_ghz [expr {$f0 / 1e9}] amplitude_vpp $amplitude_pp]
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
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
