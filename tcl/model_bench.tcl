# ----------------------------------------------------------------------------
# model_bench.tcl           model tables, band searches and their figures
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here tables.tcl]
source [file join $here model_figures.tcl]

namespace eval model_bench {
    variable root [file dirname $::here]
}

# Compiles and runs a testbench of the model with clutank_cal
proc model_bench::run_model {folder top testbench tables output {plusargs {}}} {
    variable root
    set sources [list [file join $root model $testbench] \
        [file join $root model clutank_vco_model.sv] \
        {*}[lsort [glob -directory [file join $root rtl] *.sv]]]
    set image [file join $folder $top.vvp]
    if {[catch {exec iverilog -g2012 -o $image -s $top {*}$sources 2>@1} message]} {
        error "iverilog failed on $testbench: $message"
    }
    if {[catch {exec vvp -n $image +tables=$tables {*}$plusargs \
            > [file join $folder $output] 2>@1} message]} {
        error "vvp failed on $top (see $output): $message"
    }
}

proc model_bench::main {} {
    set folder [measure::environment SIGNOFF_DIR]
    set header [measure::environment SIGNOFF_HEADER]
    set netlist [measure::environment SIGNOFF_NETLIST]
    set corner [measure::environment SIGNOFF_CORNER]
    set vdd [measure::environment_number SIGNOFF_VDD]
    set seed 0
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne {}} {
        set seed [measure::environment_number SIGNOFF_SEED]
    }

    set started [clock milliseconds]
    lassign [tables::make $header $netlist $folder $vdd $corner $seed] text table_figures
    set tables [file join $folder clutank.tables]
    tables::write_file $tables $text

    run_model $folder clutank_model_tb clutank_model_tb.sv $tables runner.txt
    lassign [model_figures::figures [file join $folder runner.txt] $tables] figures failures

    set figures [concat $figures $table_figures \
        [list bench_wall_s [expr {1e-3 * ([clock milliseconds] - $started)}] \
            cpu_s [measure::cpu_seconds]]]
    return [list $figures $failures]
}

measure::run_post model_bench::main
