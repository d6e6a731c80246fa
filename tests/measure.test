# ============================================================================
# measure.test    known answers for the measurement procedures
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

# square wave, period and duty as given, 1.8 V, 1 ns edges, sampled every 10 ns
proc square {period duty cycles {delay 0.0}} {
    set rows {}
    set step 10e-9
    set count [expr {int($cycles * $period / $step)}]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k * $step}]
        set phase [expr {fmod($time + $period - $delay, $period) / $period}]
        lappend rows [list $time [expr {$phase < $duty ? 1.8 : 0.0}]]
    }
    return $rows
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Periods
# ----------------------------------------------------------------------------
test period-known {32 us square wave} -body {
    near [measure::last_period [square 32e-6 0.5 4 3e-6] 0.9] 32e-6 20e-9
} -result 1

test period-edges {rising and falling edges differ by the duty} -body {
    set rows [square 32e-6 0.25 3 1e-6]
    set rise [lindex [measure::crossings $rows 0.9 rise] 0]
    set fall [lindex [measure::crossings $rows 0.9 fall] 0]
    list [near $rise 1e-6 20e-9] [near [expr {$fall - $rise}] 8e-6 20e-9]
} -result {1 1}

test period-start {edges before start are left out} -body {
    llength [measure::crossings [square 10e-6 0.5 5] 0.9 rise 25e-6]
} -result 2

test period-none {a flat line has no period} -body {
    measure::periods [list {0 0} {1e-6 0} {2e-6 0}] 0.9
} -returnCodes error -match glob -result {*fewer than two rising edges*}

test period-edge-name {edge must be rise or fall} -body {
    measure::crossings [square 10e-6 0.5 2] 0.9 up
} -returnCodes error -match glob -result {*rise or fall*}

# a one-sample pulse of the given level at the given time
proc glitch {rows time value} {
    lmap row $rows {
        expr {abs([lindex $row 0] - $time) < 5e-9 ? [list [lindex $row 0] $value] : $row}
    }
}

test period-glitch-high {a one-step spike in the low phase is no edge} -body {
    set rows [glitch [square 32e-6 0.5 4 3e-6] 25e-6 1.8]
    list [llength [measure::crossings $rows 0.9 rise]] \
        [near [measure::last_period $rows 0.9] 32e-6 20e-9] \
        [llength [measure::periods $rows 0.9]]
} -result {5 1 3}

test period-glitch-low {a one-step dip in the high phase is no edge} -body {
    set rows [glitch [square 32e-6 0.5 4 3e-6] 70e-6 0.0]
    list [near [measure::last_period $rows 0.9] 32e-6 20e-9] \
        [llength [measure::periods $rows 0.9]]
} -result {1 3}

test period-short-kept {a 0.4 us pulse is longer than the limit and stays} -body {
    near [measure::last_period [square 0.8e-6 0.5 6] 0.9] 0.8e-6 20e-9
} -result 1

# a 0 V / 1.8 V record with a step at each given time (in us), starting at
# level low or high, sampled every 10 ns up to stop us
proc steps {times first stop} {
    set rows {}
    set level [expr {$first eq "high" ? 1.8 : 0.0}]
    set index 0
    for {set k 0} {$k <= int($stop * 100)} {incr k} {
        set time [expr {$k * 10e-9}]
        while {$index < [llength $times] && $time >= [lindex $times $index] * 1e-6} {
            set level [expr {1.8 - $level}]
            incr index
        }
        lappend rows [list $time $level]
    }
    return $rows
}

test whole-kick {Q set at once by the start: the period comes from the falls} -body {
    set window [measure::last_whole_period [steps {0.005 8 24 40} low 51.2] 0.9]
    list [near [lindex $window 0] 8e-6 20e-9] [near [lindex $window 1] 40e-6 20e-9]
} -result {1 1}

test whole-low {Q low at the start: the last whole period, rise to rise} -body {
    set window [measure::last_whole_period [steps {8 24 40 56} low 60] 0.9]
    list [near [lindex $window 0] 24e-6 20e-9] [near [lindex $window 1] 56e-6 20e-9]
} -result {1 1}

test whole-last-fall {unequal periods: the one that ends last, between falls} -body {
    lassign [measure::last_whole_period [steps {5 20 35 54} low 60] 0.9] time0 time1
    near [expr {$time1 - $time0}] 34e-6 20e-9
} -result 1

test whole-last-order {the other order: the shorter one ends last, between falls} -body {
    lassign [measure::last_whole_period [steps {5 24 35 50} low 60] 0.9] time0 time1
    near [expr {$time1 - $time0}] 26e-6 20e-9
} -result 1

test whole-start {edges before start are left out, so a kick never bounds a period} -body {
    measure::last_whole_period [steps {0.05 8 24} low 30] 0.9 3.2e-6
} -returnCodes error -match glob -result {*fewer than three edges*}

test whole-none {a flat record has no whole period} -body {
    measure::last_whole_period [steps {} low 10] 0.9
} -returnCodes error -match glob -result {*fewer than three edges*}

test mean-known {mean of a 1 V to 3 V ramp is 2 V} -body {
    near [measure::mean_between {{0 1.0} {1 2.0} {2 3.0}} 0 2] 2.0 1e-12
} -result 1

test mean-window {a window inside the data is interpolated} -body {
    near [measure::mean_between {{0 0.0} {4 4.0}} 1 3] 2.0 1e-12
} -result 1

test mean-outside {a window past the data fails} -body {
    measure::mean_between {{0 0.0} {4 4.0}} 1 5
} -returnCodes error -match glob -result {*past the data*}

# ramp at 0.25 V/us through 1.1 V at 1 us; a gate falls 30 ns later and
# rises again 1 us after that
proc chain_rows {} {
    set rows {}
    for {set k 0} {$k <= 1500} {incr k} {
        set time [expr {$k * 2e-9}]
        set ramp [expr {1.1 + 0.25e6 * ($time - 1e-6)}]
        set gate [expr {($time < 1.03e-6 || $time > 2.03e-6) ? 1.8 : 0.0}]
        if {$time > 1.029e-6 && $time < 1.031e-6} {
            set gate 0.9
        }
        lappend rows [list $time $ramp $gate]
    }
    return $rows
}

test delay-known {30 ns from ramp crossing to gate edge} -body {
    near [measure::ramp_delay [chain_rows] 1 1.1 rise 2 0.9 fall 0.01] 30e-9 2e-9
} -result 1

test delay-edge {the other gate edge is 1 us later} -body {
    near [measure::ramp_delay [chain_rows] 1 1.1 rise 2 0.9 rise 0.01] 1.03e-6 2e-9
} -result 1

test delay-early {a gate that falls before the crossing reads negative} -body {
    near [measure::ramp_delay [chain_rows] 1 1.1125 rise 2 0.9 fall 0.01] -20e-9 2e-9
} -result 1

test delay-fall {a falling ramp through 0.7 V, gate rising 40 ns later} -body {
    set rows {}
    for {set k 0} {$k <= 1000} {incr k} {
        set time [expr {$k * 2e-9}]
        set gate [expr {$time < 1.04e-6 ? 0.0 : 1.8}]
        lappend rows [list $time [expr {0.7 - 0.25e6 * ($time - 1e-6)}] $gate]
    }
    list [near [measure::ramp_delay $rows 1 0.7 fall 2 0.9 rise 0.01] 40e-9 2e-9] \
         [catch {measure::ramp_delay $rows 1 0.7 rise 2 0.9 rise 0.01}]
} -result {1 1}

test delay-missing {a ramp that never reaches the level fails} -body {
    measure::ramp_delay [chain_rows] 1 2.0 rise 2 0.9 fall 0.01
} -returnCodes error -match glob -result {*does not reach*}

test delay-no-edge {a gate that never moves fails} -body {
    measure::ramp_delay [chain_rows] 1 1.1 rise 1 5.0 fall 0.01
} -returnCodes error -match glob -result {*never crosses 5.0*}

# ----------------------------------------------------------------------------
# Line fit
# ----------------------------------------------------------------------------
set resistances {1e5 3e5 1e6 3e6 1e7 2e7}

test fit-exact {a line 5% above the law with 100 ns offset} -body {
    set periods {}
    foreach r $resistances {
        lappend periods [expr {100e-9 + 1.05 * 32e-12 * $r}]
    }
    set fit [measure::line_fit $resistances $periods]
    list [near [dict get $fit gain_error_pct] 5.0 1e-6] \
         [near [dict get $fit a] 100e-9 1e-15] \
         [near [dict get $fit max_error_pct] 0.0 1e-9]
} -result {1 1 1}

test fit-low-gain {half the law reads -50%} -body {
    set periods {}
    foreach r $resistances {
        lappend periods [expr {16e-12 * $r}]
    }
    near [dict get [measure::line_fit $resistances $periods] gain_error_pct] -50.0 1e-6
} -result 1

# One point off by +3% or -3% of reading: the worst error is the same size
# whichever sign and wherever it stands.
proc bent {index sign} {
    global resistances
    set periods {}
    set k 0
    foreach r $resistances {
        set t [expr {32e-12 * $r}]
        if {$k == $index} {
            set t [expr {$t * (1.0 + $sign * 0.03)}]
        }
        lappend periods $t
        incr k
    }
    return [dict get [measure::line_fit $resistances $periods] max_error_pct]
}

test fit-worst-orders {worst error found in either order and sign} -body {
    list [near [bent 2 1] 2.371 0.002] [near [bent 2 -1] 2.459 0.002] \
         [near [bent 4 -1] 2.313 0.002] [near [bent 0 1] 0.754 0.002]
} -result {1 1 1 1}

test fit-errors-signed {the bent point carries the largest magnitude} -body {
    set periods {}
    foreach r $resistances {
        lappend periods [expr {32e-12 * $r}]
    }
    lset periods 3 [expr {[lindex $periods 3] * 0.97}]
    set errors [dict get [measure::line_fit $resistances $periods] errors]
    set worst_index 0
    for {set k 1} {$k < [llength $errors]} {incr k} {
        if {abs([lindex $errors $k]) > abs([lindex $errors $worst_index])} {
            set worst_index $k
        }
    }
    list $worst_index [expr {[lindex $errors 3] < 0}]
} -result {3 1}

test fit-mismatch {lists of unequal length fail} -body {
    measure::line_fit {1 2 3} {1 2}
} -returnCodes error -match glob -result {*resistances against*}

test fit-garbled {a period that is no number fails} -body {
    measure::line_fit {1e5 1e6 1e7} {3.2e-6 nan 3.2e-4}
} -returnCodes error -match glob -result {*bad point*}

# ----------------------------------------------------------------------------
# Spread and error
# ----------------------------------------------------------------------------
test spread-orders {spread is the same in any order} -body {
    list [near [measure::spread_pct {31.0 32.0 33.0} 32.0] 6.25 1e-9] \
         [near [measure::spread_pct {33.0 31.0 32.0} 32.0] 6.25 1e-9]
} -result {1 1}

test spread-falling {a period that falls with supply counts} -body {
    near [measure::spread_pct {32.2 32.0 31.8} 32.0] 1.25 1e-9
} -result 1

test error-signs {errors of both signs count as magnitudes} -body {
    list [near [measure::error_pct 30.4 32.0] 5.0 1e-9] [near [measure::error_pct 33.6 32.0] 5.0 1e-9]
} -result {1 1}

test error-reference {zero reference fails} -body {
    measure::error_pct 1.0 0.0
} -returnCodes error -match glob -result {*not positive*}

# ----------------------------------------------------------------------------
# Block gain
# ----------------------------------------------------------------------------
test gain-nominal {nominal blocks give the law} -body {
    near [measure::block_gain_pct 2e-12 1.1 0.7 0.5 1.0 1.0] 0.0 1e-9
} -result 1

test gain-ratio {a source ratio of 2 gives -25%} -body {
    near [measure::block_gain_pct 2e-12 1.1 0.7 0.5 2.0 1.0] -25.0 1e-9
} -result 1

test gain-window {swapped trip points fail} -body {
    measure::block_gain_pct 2e-12 0.7 1.1 0.5 1.0 1.0
} -returnCodes error -match glob -result {*window*}

# ----------------------------------------------------------------------------
# Tian probe
# ----------------------------------------------------------------------------
# A0 = 1000 with poles at 1 kHz and 1 MHz crosses at 786.15 kHz with 51.90 deg.
test tian-known {two-pole loop through ngspice} -constraints ngspice -body {
    set folder [file join [tcltest::temporaryDirectory] tian]
    file mkdir $folder
    file copy -force [file join $cases tian_two_pole.spice] $folder
    set here [pwd]
    cd $folder
    exec ngspice -b tian_two_pole.spice >& ngspice.log
    set loop [measure::tian_loop_gain [measure::read_table tian_voltage.txt 6] \
                                      [measure::read_table tian_current.txt 6]]
    cd $here
    set margin [measure::phase_margin $loop]
    list [near [dict get $margin pm_deg] 51.90 0.2] \
         [near [dict get $margin crossover_hz] 786150.0 4000.0]
} -result {1 1}

proc pole_loop {gain poles} {
    set loop {}
    for {set k 0} {$k <= 160} {incr k} {
        set frequency [expr {pow(10.0, $k / 20.0)}]
        set re $gain
        set im 0.0
        foreach pole $poles {
            lassign [measure::complex_div $re $im 1.0 [expr {$frequency / $pole}]] re im
        }
        lappend loop [list $frequency $re $im]
    }
    return $loop
}

test pm-one-pole {a single pole has 90 degrees} -body {
    near [dict get [measure::phase_margin [pole_loop 100.0 {1e3}]] pm_deg] 90.6 0.1
} -result 1

test pm-never {a loop that never crosses fails} -body {
    measure::phase_margin [pole_loop 100.0 {1e9}]
} -returnCodes error -match glob -result {*never falls*}

test pm-positive {positive feedback fails} -body {
    measure::phase_margin [pole_loop -100.0 {1e3}]
} -returnCodes error -match glob -result {*not positive*}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
test file-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no data file*}

test file-garbled {a word among numbers fails} -body {
    measure::read_table [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test file-ragged {rows of other lengths fail} -body {
    measure::read_table [file join $cases ragged.txt]
} -returnCodes error -match glob -result {*columns*}

test file-short {a single row fails} -body {
    measure::read_table [file join $cases short.txt]
} -returnCodes error -match glob -result {*fewer than two rows*}

test figures-missing {a figure not printed fails} -body {
    set log [file join [tcltest::temporaryDirectory] run.log]
    set handle [open $log w]
    puts $handle "period_us = 32.1\nvsense = garbage"
    close $handle
    set figures [measure::read_figures $log]
    list [measure::figure $figures period_us] [catch {measure::figure $figures vsense}]
} -result {32.1 1}

test say-known {a figure prints as name = value, six digits} -body {
    string trim [exec [info nameofexecutable] << \
        "source [file join $root scripts measure.tcl]; measure::say period_us 32.33481"]
} -result {period_us = 32.3348}

test setting-known {a setting is read from the environment} -setup {
    set env(GOOMHO_TEST_SETTING) 1.62
} -body {
    measure::setting GOOMHO_TEST_SETTING
} -cleanup {
    unset env(GOOMHO_TEST_SETTING)
} -result 1.62

test setting-missing {an unset or empty setting fails} -setup {
    set env(GOOMHO_TEST_EMPTY) ""
} -body {
    list [catch {measure::setting GOOMHO_TEST_UNSET} message] $message \
        [catch {measure::setting GOOMHO_TEST_EMPTY}]
} -cleanup {
    unset env(GOOMHO_TEST_EMPTY)
} -result {1 {measure: GOOMHO_TEST_UNSET is not set} 1}

cleanupTests
