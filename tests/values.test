# ============================================================================
# values.test    known answers for values, ramps and sums
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# triangle on column 1 from 0.7 V to 1.1 V and back, 10 us a side; a
# comparator output on column 2 that rises 0.5 us after each turn at 1.1 V
proc triangle {} {
    set rows {}
    for {set k 0} {$k <= 4000} {incr k} {
        set time [expr {$k * 10e-9}]
        set phase [expr {fmod($time, 20e-6)}]
        if {$phase < 10e-6} {
            set vint [expr {0.7 + 0.4 * $phase / 10e-6}]
        } else {
            set vint [expr {1.1 - 0.4 * ($phase - 10e-6) / 10e-6}]
        }
        set out [expr {$phase >= 10.5e-6 && $phase < 11.5e-6 ? 1.8 : 0.0}]
        lappend rows [list $time $vint $out]
    }
    return $rows
}

test value-at {interpolates between samples} -body {
    near [measure::value_at {{0 1.0} {2 3.0}} 0.5] 1.5 1e-12
} -result 1

test value-outside {a time past the data fails} -body {
    measure::value_at {{0 1.0} {2 3.0}} 3
} -returnCodes error -match glob -result {*outside the data*}

test edge-value {VINT read where the output rises is the falling ramp's value} -body {
    near [measure::value_at_edge [triangle] 1 0.9 2 rise] [expr {1.1 - 0.04 * 0.5}] 5e-4
} -result 1

test edge-value-fall {read on the falling edge instead, 1 us later} -body {
    near [measure::value_at_edge [triangle] 1 0.9 2 fall] [expr {1.1 - 0.04 * 1.5}] 5e-4
} -result 1

test edge-never {an output that never moves fails} -body {
    measure::value_at_edge {{0 1 0} {1 2 0}} 1 0.9 2 rise
} -returnCodes error -match glob -result {*never crosses*}

test rate-rise {the rising side climbs 40 mV/us} -body {
    near [measure::ramp_rate [triangle] 1 0.8 1.0 rise] 40e3 1.0
} -result 1

test rate-fall {the falling side, twice as steep, reads twice} -body {
    set rows [lmap row [triangle] {
        lassign $row t v o
        list $t [expr {$v > 0.9 || fmod($t, 20e-6) < 10e-6 ? $v : 0.9 - 2.0 * (0.9 - $v)}] $o
    }]
    list [near [measure::ramp_rate $rows 1 0.8 0.85 fall] 80e3 10.0] \
        [near [measure::ramp_rate $rows 1 0.8 1.0 rise] 40e3 1.0]
} -result {1 1}

test rate-order {levels out of order fail} -body {
    measure::ramp_rate [triangle] 1 1.0 0.8 rise
} -returnCodes error -match glob -result {*not in order*}

test rate-never {a ramp that never reaches its level fails} -body {
    measure::ramp_rate [triangle] 1 0.8 1.2 rise
} -returnCodes error -match glob -result {*never ramps*}

test sum-worst {magnitudes add, and the larger set wins in either order} -body {
    list [measure::worst_magnitude_sum {{1.0 -2.0 0.5} {-1.0 1.0 1.0}}] \
        [measure::worst_magnitude_sum {{-1.0 1.0 1.0} {1.0 -2.0 0.5}}]
} -result {{3.5 0} {3.5 1}}

test sum-signs {a negative current counts by its magnitude} -body {
    measure::worst_magnitude_sum {{-4.0 1.0}}
} -result {5.0 0}

test sum-empty {no sets fail} -body {
    measure::worst_magnitude_sum {}
} -returnCodes error -match glob -result {*no sets*}

test sum-garbled {a word among the currents fails} -body {
    measure::worst_magnitude_sum {{1.0 pA}}
} -returnCodes error -match glob -result {*not a number*}

test cf-known {2 pF at 1 kHz} -body {
    set x [expr {1.0 / (2.0 * acos(-1.0) * 1e3 * 2e-12)}]
    near [measure::feedback_capacitance [list 1e3 0.0 $x]] 2e-12 1e-16
} -result 1

test cf-loss {a resistive part leaves the capacitance} -body {
    set x [expr {1.0 / (2.0 * acos(-1.0) * 1e3 * 1e-12)}]
    near [measure::feedback_capacitance [list 1e3 [expr {-0.01 * $x}] $x]] 1e-12 1e-15
} -result 1

test cf-sign {an output of the wrong sign fails} -body {
    measure::feedback_capacitance {1e3 0.0 -1e8}
} -returnCodes error -match glob -result {*not positive*}

test cf-garbled {a row that is no number fails} -body {
    measure::feedback_capacitance {1e3 nan 1e8}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
