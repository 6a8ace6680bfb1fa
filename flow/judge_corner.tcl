# ----------------------------------------------------------------------------
# judge_corner.tcl          routed slack at one library corner
# ----------------------------------------------------------------------------

set results $::env(CLUTANK_RESULTS)
set report  $::env(CLUTANK_REPORT)

# ----------------------------------------------------------------------------
# Design and parasitics
# ----------------------------------------------------------------------------

read_liberty $::env(CLUTANK_LIBERTY)
read_verilog [file join $results 6_final.v]
link_design clutank_cal
read_spef [file join $results 6_final.spef]

# The SDC measures the tree for its port budgets, so the parasitics go in
# first. They are read again afterwards because a load set after them is
# timed wrongly until then.
set ::clock_tree_built 1
read_sdc $::env(CLUTANK_SDC)
set_propagated_clock [all_clocks]
read_spef [file join $results 6_final.spef]

# ----------------------------------------------------------------------------
# Constraint and annotation checks
# ----------------------------------------------------------------------------

if {![check_setup -verbose]} {
    error "check_setup found unclocked, unconstrained or looped logic"
}

# Unused adder outputs, dummy clock loads and tie cells have no extracted
# net. Any other driver without parasitics would be timed as ideal.
with_output_to_variable annotation {
    report_parasitic_annotation -report_unannotated
}
if {![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
    error "the parasitic annotation report has no count"
}
if {$partial != 0} {
    error "$partial drivers are partly without parasitics"
}
set listed [regexp -inline {Found \d+ unannotated drivers\.(.*)Found \d+ partially} $annotation]
set bare {}
foreach name [split [lindex $listed 1] \n] {
    set name [string trim $name]
    if {$name eq {}} {
        continue
    }
    set pin  [get_pins $name]
    set net  [get_nets -quiet -of_objects $pin]
    set cell [get_property [get_cells -of_objects $pin] ref_name]
    if {$net in {{} NULL} || $cell eq "sky130_fd_sc_hd__conb_1"} {
        continue
    }
    set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
                      [get_ports -quiet -of_objects $net]]
    if {[llength $loads]} {
        lappend bare $name
    }
}
if {[llength $bare]} {
    error "no parasitics for the nets of [join $bare {, }]"
}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} >> $report

foreach {name side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no $name path was timed"
    }
    puts [format "%s_slack_ns = %.4f" $name $slack]
}
