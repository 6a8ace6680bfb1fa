# ----------------------------------------------------------------------------
# clutank_flow.tcl          routes clutank_cal and judges its slack
# ----------------------------------------------------------------------------

package require json

set source [file dirname [file normalize [info script]]]
set root   [file dirname $source]
if {$argc != 0} {
    puts stderr "usage: tclsh flow/clutank_flow.tcl"
    exit 2
}

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# Print the end of a log beside the failure, because the bench shows only
# what the script printed.
proc fail_with_log {message log} {
    if {![catch {open $log r} channel]} {
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-30 end] \n]
    }
    fail "$message (see $log)"
}

# ----------------------------------------------------------------------------
# Tools and kit
# ----------------------------------------------------------------------------

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq {}} {
        fail "$name is not set"
    }
}
foreach tool {make yosys openroad sta klayout} {
    if {[auto_execok $tool] eq {}} {
        fail "$tool not found"
    }
}

set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [dict create \
    slow [file join $library sky130_fd_sc_hd__ss_n40C_1v60.lib] \
    fast [file join $library sky130_fd_sc_hd__ff_n40C_1v95.lib]]
dict for {corner liberty} $corners {
    if {![file readable $liberty]} {
        fail "$corner Liberty $liberty not found"
    }
}

# Yosys's abc hangs where TERM is unset and TMPDIR is long
set env(TMPDIR) /tmp

# ----------------------------------------------------------------------------
# Work folder
# ----------------------------------------------------------------------------

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne {}} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

set results [file join $work results sky130hd clutank_cal base]
set logs    [file join $work logs sky130hd clutank_cal base]
set reports [file join $work reports sky130hd clutank_cal base]

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

set flow_log [file join $work flow.log]
set command [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $source config.mk] \
    WORK_HOME=$work \
    SLOW_LIB_FILES=[dict get $corners slow] \
    FAST_LIB_FILES=[dict get $corners fast] \
    finish]

cd $work
puts stderr "flow: [join $command]"
if {[catch {exec {*}$command >& $flow_log}]} {
    fail_with_log "the flow failed" $flow_log
}
cd $root

foreach name {6_final.v 6_final.spef 6_final.odb 6_final.gds} {
    if {![file exists [file join $results $name]]} {
        fail_with_log "the flow left no $name" $flow_log
    }
}

# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

set route_metrics [file join $logs 5_2_route.json]
if {[catch {open $route_metrics r} channel]} {
    fail "cannot read $route_metrics"
}
set metrics [json::json2dict [read $channel]]
close $channel
set key detailedroute__route__drc_errors
if {![dict exists $metrics $key] || ![string is entier -strict [dict get $metrics $key]]} {
    fail "$route_metrics has no $key"
}
set violations [dict get $metrics $key]

# ----------------------------------------------------------------------------
# Slack, one corner at a time
# ----------------------------------------------------------------------------

set env(CLUTANK_RESULTS) $results
set env(CLUTANK_SDC)     [file join $source clutank_cal.sdc]
set slack [dict create]

dict for {corner liberty} $corners {
    set env(CLUTANK_LIBERTY) $liberty
    set env(CLUTANK_REPORT)  [file join $work timing_$corner.rpt]
    set sta_log [file join $work sta_$corner.log]

    if {[catch {exec sta -no_init -no_splash -exit [file join $source judge_corner.tcl] \
                     >& $sta_log}]} {
        fail_with_log "OpenSTA failed at the $corner corner" $sta_log
    }

    set channel [open $sta_log r]
    set text [read $channel]
    close $channel
    foreach name {setup hold} {
        if {![regexp -line "^${name}_slack_ns = (\\S+)$" $text -> value]
                || ![string is double -strict $value]} {
            fail_with_log "no $name slack at the $corner corner" $sta_log
        }
        dict set slack $corner $name $value
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

foreach corner {slow fast} {
    set worst [expr {min([dict get $slack $corner setup], [dict get $slack $corner hold])}]
    puts [format "%s_slack_ns = %.4f" $corner $worst]
}
puts "route_violations = $violations"
