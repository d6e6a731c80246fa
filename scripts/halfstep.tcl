# ============================================================================
# halfstep.tcl    period change when every step limit is halved
# ============================================================================
# Usage: tclsh scripts/halfstep.tcl BENCH runs BENCH at tt with its own step
# limits and again with stepscale = 0.5, and writes one table row to
# build/halfstep/BENCH.row; tclsh scripts/halfstep.tcl --table BENCH...
# prints the rows as a table.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set limit_pct 0.05

proc figures_of {bench folder} {
    set path [file join build halfstep $bench spec $bench $folder]
    set figures [measure::read_figures [file join $path run.log]]
    return [dict merge $figures [measure::read_figures [file join $path post.log]]]
}

proc run_bench {bench} {
    global limit_pct
    set out [file join build halfstep $bench]
    exec signoff sim signoff/goomho.toml $bench --corner tt --samples 0 -j 1 \
        --out $out --at stepscale=1.0,0.5 >@ stdout 2>@ stderr
    set full [figures_of $bench tt_stepscale_1.0]
    set half [figures_of $bench tt_stepscale_0.5]
    lassign [measure::worst_change_pct $full $half *period*_us] change name
    set verdict [expr {$change <= $limit_pct ? "within" : "over"}]
    set handle [open [file join build halfstep $bench.row] w]
    puts $handle [format "| %s | %s | %.4g | %.4g | %.4f | %s |" $bench $name \
        [dict get $full $name] [dict get $half $name] $change $verdict]
    close $handle
}

if {[lindex $argv 0] eq "--table"} {
    puts "| Bench | Period that moved most | Own step (us) | Half step (us) | Change (%) | Against 0.05 % |"
    puts "|---|---|---|---|---|---|"
    foreach bench [lrange $argv 1 end] {
        set handle [open [file join build halfstep $bench.row] r]
        puts -nonewline [read $handle]
        close $handle
    }
} elseif {[llength $argv] == 1} {
    if {[catch {run_bench [lindex $argv 0]} message]} {
        puts stderr "halfstep: $message"
        exit 1
    }
} else {
    puts stderr "halfstep: usage: tclsh scripts/halfstep.tcl BENCH | --table BENCH..."
    exit 2
}
