# ============================================================================
# low_supply.tcl    lowest good supply of each corner, as a table
# ============================================================================
# Usage: tclsh scripts/low_supply.tcl RUNS CORNER ..., after make low_supply
# ran the low_supply bench into RUNS/low_supply.CORNER at each supply.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set tolerance_pct 0.2
lassign $argv runs
set corners [lrange $argv 1 end]
if {$runs eq "" || [llength $corners] == 0} {
    puts stderr "low_supply: usage: tclsh scripts/low_supply.tcl RUNS CORNER ..."
    exit 2
}

proc corner_runs {runs corner} {
    set folders [glob -nocomplain -type d [file join $runs low_supply.$corner spec low_supply ${corner}_vdd_*]]
    if {[llength $folders] < 2} {
        error "low_supply: fewer than two runs for $corner under $runs"
    }
    set supplies {}
    set periods {}
    foreach folder $folders {
        set figures [measure::read_figures [file join $folder post.log]]
        lappend supplies [measure::figure $figures supply_v]
        lappend periods [measure::figure $figures period_us]
    }
    return [list $supplies $periods]
}

if {[catch {
    set tables {}
    set summary {}
    foreach corner $corners {
        lassign [corner_runs $runs $corner] supplies periods
        set good [measure::good_supply $supplies $periods $tolerance_pct]
        set pairs [lsort -real -index 0 [lmap s $supplies p $periods {list $s $p}]]
        set reference [lindex $pairs end 1]
        set rows {}
        foreach pair $pairs {
            lassign $pair supply period
            lappend rows [format "| %-10.2f | %10.3f | %9.3f |" $supply $period \
                [expr {100.0 * ($period / $reference - 1.0)}]]
        }
        dict set tables $corner $rows
        lappend summary [format "| %-8s | %8.2f | %8.2f |" $corner [lindex $pairs end 0] $good]
    }
} message]} {
    puts stderr $message
    exit 1
}

puts "The good supply of a corner is the lowest supply of the sweep from which"
puts "every period up to the corner's own supply lies within $tolerance_pct % of the"
puts "period at that supply. The supply-good detector must release above it and"
puts "below 1.60 V."
puts ""
puts "| Corner   | Own (V)  | Good (V) |"
puts "|----------|----------|----------|"
foreach line $summary { puts $line }
foreach corner $corners {
    puts ""
    puts "Periods at $corner, 1 MOhm:"
    puts ""
    puts "| Supply (V) | Period (us) | Shift (%) |"
    puts "|------------|-------------|-----------|"
    foreach line [dict get $tables $corner] { puts $line }
}
