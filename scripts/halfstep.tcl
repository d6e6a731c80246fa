# ============================================================================
# halfstep.tcl    period change when every step limit is halved
# ============================================================================
# Usage: tclsh scripts/halfstep.tcl BENCH runs BENCH at tt with its own step
# limits and again with stepscale = 0.5, and writes one table row to
# build/halfstep/BENCH.row; tclsh scripts/halfstep.tcl --table BENCH...
# prints the rows as a table.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set limit_pct 0.05

proc figures_of {path} {
    set figures [measure::read_figures [file join $path run.log]]
    return [dict merge $figures [measure::read_figures [file join $path post.log]]]
}

# A bench whose rows carry at-points (temperatures, resistances) runs at
# each of them at both step scales; every pair is compared, and the period
# that moved most over all pairs is kept, named with its point.
proc run_bench {bench} {
    global limit_pct
    set out [file join build halfstep $bench]
    catch {exec signoff sim signoff/goomho.toml $bench --corner tt --samples 0 -j 1 \
        --out $out --at stepscale=1.0,0.5 >@ stdout 2>@ stderr}
    set base [file join $out spec $bench]
    set fulls [glob -nocomplain -type d -directory $base *stepscale_1.0*]
    if {[llength $fulls] == 0} {
        error "no run of $bench at its own step under $base"
    }
    set worst -1.0
    foreach full [lsort $fulls] {
        set half [string map {stepscale_1.0 stepscale_0.5} $full]
        if {![file isdirectory $half]} {
            error "no half-step run beside [file tail $full]"
        }
        set before [figures_of $full]
        set after [figures_of $half]
        lassign [measure::worst_change_pct $before $after *period*_us] change name
        if {$change > $worst} {
            set point [string map {stepscale_1.0 "" __ _} [file tail $full]]
            set point [string trim [string range $point 2 end] _]
            set label [expr {$point eq "" ? $name : "$name ($point)"}]
            set worst $change
            set row [list $label [dict get $before $name] [dict get $after $name]]
        }
    }
    lassign $row label own halved
    set verdict [expr {$worst <= $limit_pct ? "within" : "over"}]
    set handle [open [file join build halfstep $bench.row] w]
    puts $handle [format "| %s | %s | %.4g | %.4g | %.4f | %s |" $bench $label \
        $own $halved $worst $verdict]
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
