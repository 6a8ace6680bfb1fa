# ----------------------------------------------------------------------------
# agreement.tcl             model against the extracted oscillator
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here tables.tcl]

namespace eval agreement {
    variable root       [file dirname $::here]
    variable tune       0.9
    variable bands      {0 15 16 31}

    # segment ends in the deck, and the stretch of each that is measured
    variable ends       {400e-9 700e-9 1000e-9 1500e-9}
    variable measured   100e-9
    variable record     300e-9
}

proc agreement::transistor_deck {header netlist} {
    variable root
    variable tune
    variable ends
    variable record
    set spice [file join $root spice]
    set lines [list "agreement: oscillator at $tune V in bands 0, 15, 16 and 31" \
        ".include $header" \
        ".include $netlist"]
    foreach block {clutank_vco clutank_bias clutank_bias_filter clutank_reference clutank_cm_amp
            clutank_inductor clutank_buffer clutank_divider} {
        lappend lines ".include [file join $spice $block.spice]"
    }
    lappend lines \
        ".include [file join $root benches fixture.spice]" \
        ".include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]" \
        ".include [file join $root benches agreement.spice]" \
        ".param tune_level = $tune" \
        ".save v(xvco.tank_p) v(xvco.tank_n)" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "* the trapezoidal rule's 0.4% shortfall at 14 ps is put back by" \
        "* measure::trapezoid_frequency" \
        "tran 14p [lindex $ends end] $record 14p" \
        "let diff = v(xvco.tank_p) - v(xvco.tank_n)" \
        "wrdata agreement.dat diff" \
        "rusage time" \
        ".endc" \
        ".end" \
        ""
    return [join $lines \n]
}

proc agreement::model_frequencies {folder tables} {
    variable root
    variable tune
    variable bands
    set sources [list [file join $root model clutank_agreement_tb.sv] \
        [file join $root model clutank_vco_model.sv]]
    set image [file join $folder agreement_tb.vvp]
    if {[catch {exec iverilog -g2012 -o $image -s clutank_agreement_tb {*}$sources 2>@1} message]} {
        error "iverilog failed on the agreement testbench: $message"
    }
    if {[catch {exec vvp -n $image +tables=$tables +tune=$tune 2>@1} output]} {
        error "vvp failed on the agreement testbench: $output"
    }
    set frequencies [dict create]
    foreach line [split $output \n] {
        if {[regexp {^model (\d+) (\S+)$} $line -> band hertz]} {
            measure::check_number model_frequencies "band $band" $hertz
            dict set frequencies $band $hertz
        }
    }
    if {![regexp -line {^runner: done$} $output]} {
        error "the agreement testbench did not finish"
    }
    foreach band $bands {
        if {![dict exists $frequencies $band]} {
            error "the agreement testbench printed no frequency for band $band"
        }
    }
    return $frequencies
}

proc agreement::main {} {
    variable bands
    variable ends
    variable measured
    set folder [measure::environment SIGNOFF_DIR]
    set header [measure::environment SIGNOFF_HEADER]
    set netlist [measure::environment SIGNOFF_NETLIST]
    set corner [measure::environment SIGNOFF_CORNER]
    set vdd [measure::environment_number SIGNOFF_VDD]
    set started [clock milliseconds]

    # model side
    lassign [tables::make $header $netlist $folder $vdd $corner 0] text table_figures
    set tables [file join $folder clutank.tables]
    tables::write_file $tables $text
    set model [model_frequencies $folder $tables]

    # transistor side
    tables::write_file [file join $folder agreement.sp] [transistor_deck $header $netlist]
    set cpu [tables::run_ngspice $folder agreement.sp]
    set table [measure::read_table [file join $folder agreement.dat]]
    set times [measure::column $table time]
    set diff [measure::column $table diff]

    set figures {}
    set worst 0.0
    foreach band $bands end $ends {
        set circuit [measure::trapezoid_window $times $diff \
            [expr {$end - $measured}] [expr {$end - 2e-9}]]
        set estimate [dict get $model $band]
        set error_pct [expr {100.0 * ($estimate - $circuit) / $circuit}]
        lappend figures f_band${band}_model_ghz [expr {1e-9 * $estimate}] \
            f_band${band}_core_ghz [expr {1e-9 * $circuit}] \
            error_band${band}_pct $error_pct
        set worst [expr {max($worst, abs($error_pct))}]
    }
    set figures [concat [list error_pct $worst] $figures \
        [list tables_analysis_s [dict get $table_figures tables_analysis_s] transient_analysis_s $cpu \
            bench_wall_s [expr {1e-3 * ([clock milliseconds] - $started)}] \
            cpu_s [measure::cpu_seconds]]]
    return [list $figures {}]
}

measure::run_post agreement::main
