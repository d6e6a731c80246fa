# ============================================================================
# supply_good.test    known answers for the supply-good measurements
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# supply 0 -> 2 V -> 0 at 1 V/ms in 1 mV steps; the output follows the
# supply above the release on the way up and above the hold on the way down
proc ramp_rows {release hold {glitch {}}} {
    set rows {}
    for {set k 0} {$k <= 4000} {incr k} {
        set time [expr {$k * 1e-6}]
        set rising [expr {$k <= 2000}]
        set supply [expr {$rising ? $k * 1e-3 : (4000 - $k) * 1e-3}]
        set high [expr {$rising ? $supply >= $release : $supply > $hold}]
        if {$glitch ne {} && abs($supply - $glitch) < 0.5e-3 && $rising} {
            set high 1
        }
        lappend rows [list $time $supply [expr {$high ? $supply : 0.0}]]
    }
    return $rows
}

test switch-release {release read on the way up} -body {
    near [measure::switch_supply [ramp_rows 1.58 1.49] 1 2 rise 0.5] 1.58 0.002
} -result 1

test switch-hold {hold read on the way down, below the release} -body {
    near [measure::switch_supply [ramp_rows 1.58 1.49] 1 2 fall 0.5] 1.49 0.002
} -result 1

test switch-floor {a blip below the floor is not read} -body {
    near [measure::switch_supply [ramp_rows 1.58 1.49 0.3] 1 2 rise 0.5] 1.58 0.002
} -result 1

test switch-glitch {a blip above the floor is a second switch and fails} -body {
    measure::switch_supply [ramp_rows 1.58 1.49 1.2] 1 2 rise 0.5
} -returnCodes error -match glob -result {*switched 2 times*}

test switch-never {an output that never releases fails} -body {
    measure::switch_supply [ramp_rows 2.5 2.5] 1 2 rise 0.5
} -returnCodes error -match glob -result {*switched 0 times*}

test switch-edge-name {edge must be rise or fall} -body {
    measure::switch_supply [ramp_rows 1.58 1.49] 1 2 up 0.5
} -returnCodes error -match glob -result {*rise or fall*}

# periods of a sweep at 1 MOhm, the last within 0.2 % from 1.56 V up
set supplies {1.40 1.50 1.55 1.56 1.60 1.80}
set periods {33.14 32.477 32.403 32.393 32.363 32.335}

test good-known {lowest supply within 0.2 % of the top} -body {
    measure::good_supply $supplies $periods 0.2
} -result 1.56

test good-reversed {the sweep in the other order gives the same} -body {
    measure::good_supply [lreverse $supplies] [lreverse $periods] 0.2
} -result 1.56

test good-tolerance {a wider tolerance reaches lower} -body {
    measure::good_supply $supplies $periods 0.25
} -result 1.55

test good-dip {a point out of tolerance above a good one stops the search} -body {
    measure::good_supply {1.50 1.55 1.60 1.80} {32.34 32.50 32.34 32.335} 0.2
} -result 1.6

test good-short {unequal lists fail} -body {
    measure::good_supply {1.5 1.8} {32.4} 0.2
} -returnCodes error -match glob -result {*each with a period*}

test good-garbled {a word in place of a period fails} -body {
    measure::good_supply {1.5 1.8} {abc 32.3} 0.2
} -returnCodes error -match glob -result {*not a supply and period*}

# the low-supply sweep at tt as the deck runs it: 1.45 V up to 1.8 V
set sweep {1.45 1.50 1.55 1.60 1.70 1.80}
set sweep_periods {32.647 32.479 32.404 32.363 32.336 32.335}

test shifts-known {shifts against the own supply, in the order given} -body {
    set shifts [measure::supply_shifts $sweep $sweep_periods 1.8 1.50 0.1]
    list [near [lindex $shifts 0] 0.9649 0.001] [near [lindex $shifts 2] 0.2134 0.001] \
         [lindex $shifts end] [llength $shifts]
} -result {1 1 0.0 6}

test shifts-order {the sweep in the other order gives the same shifts reversed} -body {
    set forward [measure::supply_shifts $sweep $sweep_periods 1.8 1.50 0.1]
    set backward [measure::supply_shifts [lreverse $sweep] [lreverse $sweep_periods] 1.8 1.50 0.1]
    expr {[lreverse $backward] eq $forward}
} -result 1

test shifts-sign {a period below the own one shifts negative} -body {
    near [lindex [measure::supply_shifts {1.5 1.6} {31.0 32.0} 1.6 1.5 0.1] 0] -3.125 0.001
} -result 1

test shifts-own {the own supply must be the highest} -body {
    measure::supply_shifts $sweep $sweep_periods 1.98 1.50 0.1
} -returnCodes error -match glob -result {*not the own supply*}

test shifts-twice {the own supply run twice fails} -body {
    measure::supply_shifts {1.45 1.50 1.80 1.80} {32.6 32.4 32.3 32.3} 1.8 1.50 0.35
} -returnCodes error -match glob -result {*appears twice*}

test shifts-floor {a sweep that starts above the floor fails} -body {
    measure::supply_shifts [lrange $sweep 2 end] [lrange $sweep_periods 2 end] 1.8 1.50 0.1
} -returnCodes error -match glob -result {*above 1.5*}

test shifts-gap {a gap wider than the bound fails} -body {
    measure::supply_shifts {1.45 1.50 1.60 1.80} {32.6 32.4 32.3 32.3} 1.8 1.50 0.1
} -returnCodes error -match glob -result {*gap from 1.60 to 1.80*}

test shifts-gap-below {a gap below the floor is allowed} -body {
    llength [measure::supply_shifts {1.30 1.50 1.60 1.62} {33.0 32.4 32.3 32.3} 1.62 1.50 0.1]
} -result 4

test shifts-garbled {a word in place of a period fails} -body {
    measure::supply_shifts {1.5 1.6} {abc 32.0} 1.6 1.5 0.1
} -returnCodes error -match glob -result {*not a positive*}

test shifts-short {unequal lists fail} -body {
    measure::supply_shifts {1.5 1.6} {32.0} 1.6 1.5 0.1
} -returnCodes error -match glob -result {*each with a period*}

cleanupTests
