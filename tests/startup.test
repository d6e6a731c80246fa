# ============================================================================
# startup.test    known answers for the start-up measurements
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Rows as the start-up deck writes v(q) v(xfix.vdd): time, Q, time, VDD.
# VDD ramps from 0 to 1.8 V in ramp seconds; Q stays low until release,
# then rises and runs the given periods, high for each first half.
proc startup_rows {ramp release periods} {
    set step 20e-9
    set edges {}
    set time $release
    foreach period $periods {
        lappend edges [list $time $period]
        set time [expr {$time + $period}]
    }
    set stop [expr {$time + 1e-6}]
    set rows {}
    set count [expr {int(round($stop / $step))}]
    set index 0
    for {set k 0} {$k <= $count} {incr k} {
        set now [expr {$k * $step + 0.5 * $step}]
        set vdd [expr {$now < $ramp ? 1.8 * $now / $ramp : 1.8}]
        set high 0
        while {$index < [llength $edges] - 1 && $now >= [lindex $edges $index+1 0]} {
            incr index
        }
        if {$now >= $release && $now < $time} {
            lassign [lindex $edges $index] begin period
            set high [expr {$now - $begin < 0.5 * $period}]
        }
        lappend rows [list $now [expr {$high ? $vdd : 0.0}] $now $vdd]
    }
    return $rows
}

set settled 32e-6
set periods [list 80e-6 40e-6 33e-6 [expr {1.01 * $settled}]]
foreach k {1 2 3 4 5} {
    lappend periods $settled
}

test startup-1.1 {fourth period against the last, from the first edge} -body {
    set run [measure::startup_run [startup_rows 100e-6 80e-6 $periods] 0.81 3 60e-6]
    list [near [dict get $run error_pct] 1.0 0.01] \
         [near [dict get $run fourth_s] 32.32e-6 2e-8] \
         [near [dict get $run settled_s] 32e-6 2e-8]
} -result {1 1 1}

test startup-1.2 {supply at the first edge, read off the ramp} -body {
    set run [measure::startup_run [startup_rows 100e-6 80e-6 $periods] 0.81 3 60e-6]
    list [near [dict get $run first_edge_s] 80e-6 2e-8] \
         [near [dict get $run first_edge_supply_v] 1.44 0.002]
} -result {1 1}

test startup-1.3 {a first edge under the coarse step fails} -body {
    measure::startup_run [startup_rows 100e-6 80e-6 $periods] 0.81 3 90e-6
} -returnCodes error -match glob -result {*before the fine step*}

test startup-1.4 {fewer than eight periods fail} -body {
    measure::startup_run [startup_rows 100e-6 80e-6 [lrange $periods 0 7]] 0.81 3 60e-6
} -returnCodes error -match glob -result {*only 7 periods*}

test startup-1.5 {Q that never rises fails} -body {
    measure::startup_run [startup_rows 100e-6 2e-3 {}] 0.81 3 60e-6
} -returnCodes error -match glob -result {*never crosses*}

test startup-1.6 {a garbled data file fails} -body {
    measure::startup_run [measure::read_table [file join $root tests cases garbled.txt] 4] 0.81 3 0.0
} -returnCodes error -match glob -result {*}

# Rows as the brown-out deck writes v(q) v(xfix.vdd) v(xfix.ready): the
# supply dips from 1.8 to 1.2 V between dip0 and dip1; READY falls at
# hold and rises at release; Q runs period0 before the hold, then stays
# low (or glitches at the times in glitches), and runs periods after the
# release; READY rises lag after Q's first rise.
proc brownout_rows {hold release period0 periods {glitches {}} {lag 0.0}} {
    set step 20e-9
    set stop [expr {$release + 1e-6}]
    foreach period $periods {
        set stop [expr {$stop + $period}]
    }
    set rows {}
    set count [expr {int(round($stop / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set now [expr {$k * $step + 0.5 * $step}]
        set vdd [expr {$now > $hold - 10e-6 && $now < $release + 10e-6 ? 1.2 : 1.8}]
        set ready [expr {$now >= $hold && $now < $release + $lag ? 0.0 : $vdd}]
        set high 0
        if {$now < $hold} {
            set high [expr {fmod($now, $period0) < 0.5 * $period0}]
        } elseif {$now >= $release} {
            set begin $release
            foreach period $periods {
                if {$now < $begin + $period} {
                    set high [expr {$now - $begin < 0.5 * $period}]
                    break
                }
                set begin [expr {$begin + $period}]
            }
        }
        foreach glitch $glitches {
            if {$now >= $glitch && $now < $glitch + 1e-6} {
                set high 1
            }
        }
        lappend rows [list $now [expr {$high ? $vdd : 0.0}] $now $vdd $now $ready]
    }
    return $rows
}

set recovery [list 40e-6 [expr {1.02 * $settled}] 33e-6 [expr {0.98 * $settled}]]
foreach k {1 2 3 4 5} {
    lappend recovery $settled
}

test brownout-1.1 {hold bounds, supplies and the fourth period after release} -body {
    set run [measure::brownout_run [brownout_rows 90e-6 300e-6 32e-6 $recovery] 0.81 2e-6]
    list [near [dict get $run hold_s] 210e-6 1e-7] \
         [near [dict get $run hold_supply_v] 1.2 1e-6] \
         [dict get $run held_edges] \
         [near [dict get $run error_pct] 2.0 0.01] \
         [near [dict get $run fourth_s] [expr {0.98 * $settled}] 2e-8]
} -result {1 1 0 1 1}

test brownout-1.2 {a Q pulse while held counts two edges} -body {
    set run [measure::brownout_run [brownout_rows 90e-6 300e-6 32e-6 $recovery {150e-6}] 0.81 2e-6]
    dict get $run held_edges
} -result 2

test brownout-1.2b {Q rising just ahead of READY is the release, not a held edge} -body {
    set run [measure::brownout_run [brownout_rows 90e-6 300e-6 32e-6 $recovery {} 0.2e-6] 0.81 2e-6]
    list [dict get $run held_edges] [near [dict get $run error_pct] 2.0 0.01]
} -result {0 1}

test brownout-1.3 {READY that never falls fails} -body {
    set rows [lmap row [brownout_rows 90e-6 300e-6 32e-6 $recovery] {lreplace $row 5 5 1.8}]
    measure::brownout_run $rows 0.81 2e-6
} -returnCodes error -match glob -result {*never falls*}

test brownout-1.4 {fewer than eight periods after release fail} -body {
    measure::brownout_run [brownout_rows 90e-6 300e-6 32e-6 [lrange $recovery 0 7]] 0.81 2e-6
} -returnCodes error -match glob -result {*only 7 periods*}

test brownout-1.5 {a garbled data file fails} -body {
    measure::brownout_run [measure::read_table [file join $root tests cases garbled.txt] 6] 0.81 2e-6
} -returnCodes error -match glob -result {*}

test startup-2.1 {largest value with its index, both orders} -body {
    list [measure::largest {0.2 1.4 0.7}] [measure::largest {1.4 0.2 0.7}] \
         [measure::largest {0.7 0.2 1.4}]
} -result {{1.4 1} {1.4 0} {1.4 2}}

test startup-2.2 {no value or a word fails} -body {
    list [catch {measure::largest {}}] [catch {measure::largest {0.2 high}}]
} -result {1 1}

cleanupTests
