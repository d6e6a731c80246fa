# ============================================================================
# blocks.test    known answers for the block-bench readings
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# VINT triangle at slope volts a second about 0.9 V, VG lagging by tau:
# VG = 0.9 - tau dVINT/dt
proc lagging {slope tau} {
    set rows {}
    set side [expr {0.2 / $slope}]
    for {set k 0} {$k <= 4000} {incr k} {
        set time [expr {$k * 4.0 * $side / 4000}]
        set phase [expr {fmod($time, 2.0 * $side)}]
        if {$phase < $side} {
            set vint [expr {0.8 + $slope * $phase}]
            set vg [expr {0.9 - $tau * $slope}]
        } else {
            set vint [expr {1.0 - $slope * ($phase - $side)}]
            set vg [expr {0.9 + $tau * $slope}]
        }
        lappend rows [list $time $vint $vg]
    }
    return $rows
}

test ratio-known {a current 2 % high reads +2 %} -body {
    near [measure::ratio_error_pct 51e-9 50e-9] 2.0 1e-9
} -result 1

test ratio-double {twice the current reads +100 %, half reads -50 %} -body {
    list [near [measure::ratio_error_pct 1e-6 0.5e-6] 100.0 1e-9] \
        [near [measure::ratio_error_pct 0.25e-6 0.5e-6] -50.0 1e-9]
} -result {1 1}

test ratio-sign {a current of the wrong sign fails} -body {
    measure::ratio_error_pct -50e-9 50e-9
} -returnCodes error -match glob -result {*wrong way*}

test ratio-garbled {a word fails} -body {
    measure::ratio_error_pct 5e-8x 50e-9
} -returnCodes error -match glob -result {*not a number*}

test lag-known {40 ns of lag at 0.25 V/us} -body {
    set lag [measure::ramp_lag [lagging 0.25e6 40e-9] 1 2 0.9 0 1.6e-6 40e-9]
    list [near [dict get $lag lag_s] 40e-9 0.5e-9] \
        [near [dict get $lag slope] 0.25e6 1e3] \
        [near [dict get $lag shift_v] 0.01 1e-4]
} -result {1 1 1}

test lag-slow {the same lag at a ten times slower ramp} -body {
    near [dict get [measure::ramp_lag [lagging 0.025e6 40e-9] 1 2 0.9 0 16e-6 0.4e-6] lag_s] 40e-9 0.5e-9
} -result 1

test lag-window {a window without both passages fails} -body {
    measure::ramp_lag [lagging 0.25e6 40e-9] 1 2 0.9 0 0.5e-6 40e-9
} -returnCodes error -match glob -result {*both ways*}

# step of column 1 from 0.2 V to 0.8 V between 10 us and 16 us, linear
proc stepped {} {
    set rows {}
    for {set k 0} {$k <= 300} {incr k} {
        set time [expr {$k * 0.1e-6}]
        if {$time < 10e-6} {
            set value 0.2
        } elseif {$time < 16e-6} {
            set value [expr {0.2 + 0.1e6 * ($time - 10e-6)}]
        } else {
            set value 0.8
        }
        lappend rows [list $time $value]
    }
    return $rows
}

test slew-known {0.1 V/us} -body {
    near [measure::step_slew [stepped] 1 9e-6 29e-6 9.5e-6] 0.1e6 100.0
} -result 1

test slew-falling {a falling step fails} -body {
    measure::step_slew [lreverse [stepped]] 1 9e-6 29e-6 9.5e-6
} -returnCodes error -match glob -result {*}

test settle-known {last sample outside 0.5 mV} -body {
    set rows {{0 0.6} {1e-6 0.51} {2e-6 0.5006} {3e-6 0.5004} {4e-6 0.5001}}
    measure::settle_time $rows 1 0.5 0.5e-3
} -result 2e-6

test settle-below {an undershoot counts as well as an overshoot} -body {
    set rows {{0 0.6} {1e-6 0.5} {2e-6 0.4992} {3e-6 0.5004} {4e-6 0.5001}}
    measure::settle_time $rows 1 0.5 0.5e-3
} -result 2e-6

test settle-never {a column still outside at the end fails} -body {
    measure::settle_time {{0 0.6} {1e-6 0.6}} 1 0.5 0.5e-3
} -returnCodes error -match glob -result {*never settles*}

test power-known {1.8 V delivering 10 uA and a 0.5 V pin taking 1 uA} -body {
    near [measure::delivered_power {{1.8 -10e-6} {0.5 1e-6}}] 17.5e-6 1e-12
} -result 1

test power-sign {a swapped current sign turns the figure negative} -body {
    expr {[measure::delivered_power {{1.8 10e-6}}] < 0}
} -result 1

test power-garbled {a source without its current fails} -body {
    measure::delivered_power {{1.8}}
} -returnCodes error -match glob -result {*voltage and a current*}

test power-empty {no sources fail} -body {
    measure::delivered_power {}
} -returnCodes error -match glob -result {*no sources*}

test margin-known {0.3 V across a device that needs 0.1 V} -body {
    near [measure::saturation_margin 0.3 0.1] 0.2 1e-12
} -result 1

test margin-triode {the order matters: a device in triode reads negative} -body {
    near [measure::saturation_margin 0.1 0.3] -0.2 1e-12
} -result 1

test margin-pmos {PMOS readings of negative sign compare by magnitude} -body {
    near [measure::saturation_margin -0.3 -0.1] 0.2 1e-12
} -result 1

test margin-sign {mixed signs fail} -body {
    measure::saturation_margin 0.3 -0.1
} -returnCodes error -match glob -result {*differ in sign*}

test margin-garbled {a word fails} -body {
    measure::saturation_margin 0.3 x
} -returnCodes error -match glob -result {*not a number*}

# column 1 ramps up through 1.1 V at 2 us; column 2 rises at 2.03 us and
# falls at 5 us
proc tripped {} {
    set rows {}
    for {set k 0} {$k <= 800} {incr k} {
        set t [expr {$k * 10e-9}]
        set ramp [expr {1.0 + 0.05e6 * $t}]
        set out [expr {$t >= 2.03e-6 && $t < 5e-6 ? 1.8 : 0.0}]
        lappend rows [list $t $ramp $out]
    }
    return $rows
}

test delay-edge-known {30 ns from the ramp to the output} -body {
    near [measure::edge_delay [tripped] 1 1.1 rise 2 0.9 rise 0] 30e-9 6e-9
} -result 1

test delay-edge-swapped {the falling output edge is 3 us later} -body {
    near [measure::edge_delay [tripped] 1 1.1 rise 2 0.9 fall 0] 3.0e-6 6e-9
} -result 1

test delay-edge-missing {an output that never falls after start fails} -body {
    measure::edge_delay [tripped] 1 1.1 rise 2 0.9 fall 6e-6
} -returnCodes error -match glob -result {*never crosses*}

test edges-count {one pulse has two edges, none after it} -body {
    list [measure::edge_count [tripped] 0.9 0 2] [measure::edge_count [tripped] 0.9 6e-6 2]
} -result {2 0}

cleanupTests
