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

test change-worst {the larger move wins in either order of names} -body {
    set first [measure::worst_change_pct {period_a_us 10.0 period_b_us 20.0} \
        {period_a_us 10.01 period_b_us 20.0} period_*]
    set second [measure::worst_change_pct {period_b_us 20.0 period_a_us 10.0} \
        {period_b_us 19.99 period_a_us 10.0} period_*]
    list [near [lindex $first 0] 0.1 1e-9] [lindex $first 1] \
        [near [lindex $second 0] 0.05 1e-9] [lindex $second 1]
} -result {1 period_a_us 1 period_b_us}

test change-pattern {figures outside the pattern are left out} -body {
    lindex [measure::worst_change_pct {period_us 10.0 gain 1.0} {period_us 10.0 gain 2.0} period_*] 0
} -result 0.0

test change-missing {a figure missing from the second run fails} -body {
    measure::worst_change_pct {period_us 10.0} {} period_*
} -returnCodes error -match glob -result {*missing*}

test change-none {no matching figure fails} -body {
    measure::worst_change_pct {gain 1.0} {gain 1.0} period_*
} -returnCodes error -match glob -result {*no figure*}

test line-known {a line through exact samples} -body {
    lassign [measure::line_between {{0 1.0} {1 3.0} {2 5.0} {3 7.0}} 0 3] offset slope
    list [near $offset 1.0 1e-12] [near $slope 2.0 1e-12]
} -result {1 1}

test line-short {two samples are too few} -body {
    measure::line_between {{0 1.0} {1 3.0} {2 5.0}} 0 1
} -returnCodes error -match glob -result {*fewer than three*}

# VINT falls at 0.25 V/us up to 2 us and then rises, with a step of step
# volts at the edge; VG rests at 0.9 V and dips by dip volts for 100 ns
proc kicked {step dip} {
    set rows {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 10e-9}]
        if {$t < 2e-6} {
            set vint [expr {1.1 - 0.25e6 * $t}]
        } else {
            set vint [expr {0.6 + $step + 0.25e6 * ($t - 2e-6)}]
        }
        set vg [expr {$t >= 2e-6 && $t < 2.1e-6 ? 0.9 + $dip : 0.9}]
        lappend rows [list $t $vg $vint]
    }
    return $rows
}

test kick-known {a 20 mV VINT step and a 150 mV VG dip} -body {
    set kick [measure::edge_kick [kicked 0.02 -0.15] 1 2 2e-6 0.8e-6 0.5e-6 0.5e-6]
    list [near [dict get $kick vint_step_v] 0.02 1e-6] [near [dict get $kick vg_peak_v] -0.15 1e-9]
} -result {1 1}

test kick-sign {a step the other way reads negative} -body {
    set kick [measure::edge_kick [kicked -0.01 0.05] 1 2 2e-6 0.8e-6 0.5e-6 0.5e-6]
    list [near [dict get $kick vint_step_v] -0.01 1e-6] [near [dict get $kick vg_peak_v] 0.05 1e-9]
} -result {1 1}

test kick-clean {a clean reversal reads no step} -body {
    near [dict get [measure::edge_kick [kicked 0.0 0.0] 1 2 2e-6 0.8e-6 0.5e-6 0.5e-6] vint_step_v] 0.0 1e-9
} -result 1

test kick-short {an edge too near the end of the data fails} -body {
    measure::edge_kick [kicked 0.0 0.0] 1 2 3.8e-6 0.8e-6 0.5e-6 0.5e-6
} -returnCodes error -match glob -result {*fewer than three*}

# a current that turns on at 1 us to level, with a 50 ns spike of spike amps;
# sampled every 10 ns, the trapezoid rule gives 45 ns of the spike
proc pulsed {level spike} {
    set rows {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 10e-9}]
        set i [expr {$t < 1e-6 ? 0.0 : $level}]
        if {$t >= 1e-6 && $t < 1.05e-6} {
            set i [expr {$i + $spike}]
        }
        lappend rows [list $t $i]
    }
    return $rows
}

test excess-known {a 1 uA spike for 50 ns on 0.5 uA is 50 fC} -body {
    near [measure::excess_charge [pulsed 0.5e-6 1e-6] 1 1e-6 1e-6] 45e-15 1e-15
} -result 1

test excess-sign {the same spike on a negative current counts along it} -body {
    list [near [measure::excess_charge [pulsed -0.5e-6 -1e-6] 1 1e-6 1e-6] 45e-15 1e-15] \
        [near [measure::excess_charge [pulsed -0.5e-6 1e-6] 1 1e-6 1e-6] -45e-15 1e-15]
} -result {1 1}

test excess-none {a clean step carries no excess} -body {
    near [measure::excess_charge [pulsed 0.5e-6 0.0] 1 1e-6 1e-6] 0.0 1e-18
} -result 1

test excess-off {no settled current fails} -body {
    measure::excess_charge [pulsed 0.0 0.0] 1 1e-6 1e-6
} -returnCodes error -match glob -result {*no settled current*}

cleanupTests
