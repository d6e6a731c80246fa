# ============================================================================
# flow_bench.tcl    the counter through the stock OpenROAD flow, and its figures
# ============================================================================
# Usage: tclsh scripts/flow_bench.tcl, from the project's root.
#
# Runs rtl/goomho_counter.sv through $FLOW_HOME's Makefile on sky130hd with
# flow/config.mk, in $SIGNOFF_DIR/flow when signoff runs it and in
# build/flow otherwise; nothing is written into the sources. Then times the
# final database with scripts/flow_sta.tcl once at each corner, one corner
# loaded at a time, and prints
#   route_violations      violations left by the detailed router
#   setup_slack_slow_ns   worst setup slack, ss_100C_1v60, max RC, 5 % derate
#   hold_slack_slow_ns    worst hold slack, the same
#   setup_slack_fast_ns   worst setup slack, ff_n40C_1v95, min RC, 5 % derate
#   hold_slack_fast_ns    worst hold slack, the same
# A failed step, a missing report or a garbled line exits non-zero.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts flow_reports.tcl]

namespace import measure::say

proc fail {message} {
    puts stderr "flow_bench: $message"
    exit 1
}

# corners of the timing: Liberty and extraction rules
proc corner_views {corner} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set rules [file join $::env(PDK_ROOT) sky130A libs.tech openlane]
    switch -- $corner {
        slow {
            return [list [file join $lib sky130_fd_sc_hd__ss_100C_1v60.lib] \
                        [file join $rules rules.openrcx.sky130A.max.calibre]]
        }
        fast {
            return [list [file join $lib sky130_fd_sc_hd__ff_n40C_1v95.lib] \
                        [file join $rules rules.openrcx.sky130A.min.calibre]]
        }
    }
    error "flow_bench: unknown corner $corner"
}

# environment
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name is not set to a folder"
    }
}
set env(TMPDIR) /tmp
# no settings of a calling make reach the flow's
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

# run folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run [file join $env(SIGNOFF_DIR) flow]
} else {
    set run [file join $root build flow]
}
file delete -force $run
file mkdir $run
set run [file normalize $run]
set design goomho_counter
set logs    [file join $run logs sky130hd $design base]
set reports [file join $run reports sky130hd $design base]
set results [file join $run results sky130hd $design base]

# flow
set start [clock seconds]
cd $run
if {[catch {exec make -f [file join $env(FLOW_HOME) Makefile] \
                DESIGN_CONFIG=[file join $root flow config.mk] \
                WORK_HOME=$run >& [file join $run make.log]}]} {
    fail "the flow failed; see [file join $run make.log]"
}
set flow_seconds [expr {[clock seconds] - $start}]
set odb [file join $results 6_final.odb]
if {![file isfile $odb]} {
    fail "the flow left no $odb"
}

# timing, one corner at a time
foreach corner {slow fast} {
    lassign [corner_views $corner] lib rules
    set env(FLOW_CORNER) $corner
    set env(FLOW_LIB)    $lib
    set env(FLOW_RULES)  $rules
    set env(FLOW_ODB)    $odb
    set env(FLOW_SDC)    [file join $root flow constraint.sdc]
    set env(FLOW_SPEF)   [file join $run sta_$corner.spef]
    set log [file join $run sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit \
                    [file join $root scripts flow_sta.tcl] >& $log}]} {
        fail "timing at the $corner corner failed; see $log"
    }
}

# figures
if {[catch {
    set violations [flow::route_violations [file join $logs 5_2_route.log] \
                        [file join $reports 5_route_drc.rpt]]
    set slow [flow::slacks [file join $run sta_slow.log] slow]
    set fast [flow::slacks [file join $run sta_fast.log] fast]
    set metrics [file join $logs 6_report.json]
    set cells [flow::metric $metrics finish__design__instance__count__stdcell]
    set core  [flow::metric $metrics finish__design__core__area]
} message]} {
    fail $message
}
say route_violations    $violations
say setup_slack_slow_ns [dict get $slow setup]
say hold_slack_slow_ns  [dict get $slow hold]
say setup_slack_fast_ns [dict get $fast setup]
say hold_slack_fast_ns  [dict get $fast hold]
puts stderr [format "flow_bench: %d cells (taps and buffers, no fill), core %.0f um2, flow %d s, in %s" \
                 [expr {int($cells)}] $core $flow_seconds $run]
