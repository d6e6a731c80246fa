# ============================================================================
# model_sweep.tcl    the model from 100 kOhm to 100 MOhm at each corner
# ============================================================================
# Usage: tclsh scripts/model_sweep.tcl FOLDER CORNER [CORNER ...]
#
# For each corner, reads the parameters that the model bench fitted in
# build/runs/model.CORNER (make sweep runs it first), runs the model at
# 61 resistances, 20 a decade from 100 kOhm to 100 MOhm, in FOLDER/CORNER,
# fits the line T = a + b R weighted by 1/T^2, and prints a table of the
# largest error against it with its resistance, the gain against 16 Cf R,
# and the period at each decade. A corner whose model run fails is printed
# as failed with its message, and the script exits non-zero at the end.

source [file join [file dirname [file normalize [info script]]] model.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# n points a decade from low to high, both ends included
proc log_points {low high per_decade} {
    set decades [expr {log10($high / $low)}]
    set count [expr {round($decades * $per_decade)}]
    set points {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend points [format %.6g [expr {$low * pow(10.0, $k / double($per_decade))}]]
    }
    return $points
}

proc sweep {folder corner} {
    global root
    set parameters [file join $root build runs model.$corner spec model $corner model_params.svh]
    if {![file readable $parameters]} {
        error "no fitted parameters $parameters"
    }
    set handle [open $parameters r]
    set text [read $handle]
    close $handle
    set work [file join $folder $corner]
    file mkdir $work
    set resistances [log_points 1e5 1e8 20]
    set periods [model::run_model $root $work $resistances $text]
    set times [lmap pair $periods {lindex $pair 1}]
    set fit [measure::line_fit $resistances $times]
    set worst 0.0
    set worst_r 0.0
    foreach r $resistances e [dict get $fit errors] {
        if {abs($e) >= abs($worst)} {
            set worst $e
            set worst_r $r
        }
    }
    set decades {}
    foreach decade {1e5 1e6 1e7 1e8} {
        foreach pair $periods {
            if {abs([lindex $pair 0] / $decade - 1.0) < 1e-6} {
                lappend decades [lindex $pair 1]
            }
        }
    }
    if {[llength $decades] != 4} {
        error "a decade point is missing from the sweep"
    }
    return [dict create points [llength $resistances] worst $worst worst_r $worst_r \
        gain [dict get $fit gain_error_pct] decades $decades]
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/model_sweep.tcl FOLDER CORNER ..."
    exit 2
}
set folder [file normalize [lindex $argv 0]]
set failed 0
puts "| Corner | Points | Largest error against the line | At | Gain against 16 Cf R | Period at 100k, 1M, 10M, 100M (us) |"
puts "|---|---|---|---|---|---|"
foreach corner [lrange $argv 1 end] {
    if {[catch {sweep $folder $corner} result]} {
        puts "| $corner | failed | $result | | | |"
        set failed 1
        continue
    }
    puts [format "| %s | %d | %+.4f %% | %.4g ohm | %+.3f %% | %s |" $corner \
        [dict get $result points] [dict get $result worst] [dict get $result worst_r] \
        [dict get $result gain] \
        [join [lmap t [dict get $result decades] {format %.5g [expr {$t * 1e6}]}] {, }]]
}
exit $failed
