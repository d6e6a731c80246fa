# ============================================================================
# sensor.test    known answers for the sensor-fault measurements and posts
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Q as wrdata writes v(q) i(vsup): time, Q, time, supply current. Q is a
# 1.8 V square wave of the given period, high for the first half, sampled
# every 10 ns; glitches is a list of {time width} pulses to the other level.
proc sensor_rows {period duration {current -30e-6} {glitches {}}} {
    set rows {}
    set step 10e-9
    set count [expr {int(round($duration / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k * $step}]
        set high [expr {fmod($time + 0.5 * $step, $period) < 0.5 * $period}]
        foreach glitch $glitches {
            lassign $glitch start width
            if {$time >= $start - 1e-12 && $time < $start + $width - 1e-12} {
                set high [expr {!$high}]
            }
        }
        lappend rows [list $time [expr {$high ? 1.8 : 0.0}] $time $current]
    }
    return $rows
}

proc flat_rows {level duration current} {
    set rows {}
    for {set k 0} {$k <= 1000} {incr k} {
        set time [expr {$k * $duration / 1000.0}]
        lappend rows [list $time $level $time $current]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Edges with glitches removed
# ----------------------------------------------------------------------------
test clean-known {a 3.2 us wave gives 3.2 us, not half or twice} -body {
    near [measure::last_period [sensor_rows 3.2e-6 12e-6] 0.81] 3.2e-6 1e-9
} -result 1

test clean-rises-not-falls {Q falls at 1, 3, 5 us and rises at 2, 4, 6 us} -body {
    set rises [measure::clean_rises [sensor_rows 2e-6 7e-6] 0.81]
    list [llength $rises] [near [lindex $rises 0] 2e-6 10e-9] [near [lindex $rises 1] 4e-6 10e-9]
} -result {3 1 1}

test clean-glitch-high {a 20 ns dip inside the high half is no edge} -body {
    set rows [sensor_rows 2e-6 9e-6 -30e-6 {{4.5e-6 20e-9}}]
    list [llength [measure::crossings $rows 0.81 rise]] \
         [llength [measure::clean_rises $rows 0.81]] \
         [near [measure::last_period $rows 0.81] 2e-6 1e-9]
} -result {5 4 1}

test clean-glitch-low {a 20 ns spike inside the low half is no edge} -body {
    set rows [sensor_rows 2e-6 9e-6 -30e-6 {{7.3e-6 20e-9}}]
    list [llength [measure::clean_edges $rows 0.81 50e-9]] \
         [near [measure::last_period $rows 0.81] 2e-6 1e-9]
} -result {9 1}

test clean-width-kept {a pulse wider than the limit stays} -body {
    set rows [sensor_rows 2e-6 9e-6 -30e-6 {{4.5e-6 100e-9}}]
    llength [measure::clean_edges $rows 0.81 50e-9]
} -result 11

test clean-start {edges before start are left out} -body {
    llength [measure::clean_edges [sensor_rows 2e-6 9e-6] 0.81 50e-9 4.5e-6]
} -result 5

test clean-flat {a stopped Q has no period} -body {
    measure::last_period [flat_rows 1.8 10e-6 -8e-6] 0.81
} -returnCodes error -match glob -result {*fewer than two rising edges*}

test clean-width-bad {a width that is no positive number fails} -body {
    list [catch {measure::clean_edges [sensor_rows 2e-6 5e-6] 0.81 0}] \
         [catch {measure::clean_edges [sensor_rows 2e-6 5e-6] 0.81 wide}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Worst ratio
# ----------------------------------------------------------------------------
test ratio-known {1.6 us against 3.2 us is 50 %} -body {
    near [measure::worst_ratio_pct {1.6e-6} 3.2e-6] 50.0 1e-9
} -result 1

test ratio-orders {the longest period is picked in either order} -body {
    list [near [measure::worst_ratio_pct {1.2e-6 2.8e-6 1.0e-6} 3.2e-6] 87.5 1e-9] \
         [near [measure::worst_ratio_pct {1.0e-6 1.2e-6 2.8e-6} 3.2e-6] 87.5 1e-9] \
         [near [measure::worst_ratio_pct {2.8e-6 1.2e-6 1.0e-6} 3.2e-6] 87.5 1e-9]
} -result {1 1 1}

test ratio-reference {a reference that is zero, negative or no number fails} -body {
    list [catch {measure::worst_ratio_pct {1e-6} 0}] \
         [catch {measure::worst_ratio_pct {1e-6} -3.2e-6}] \
         [catch {measure::worst_ratio_pct {1e-6} nan}]
} -result {1 1 1}

test ratio-garbled {an empty list, a negative or garbled period fails} -body {
    list [catch {measure::worst_ratio_pct {} 3.2e-6}] \
         [catch {measure::worst_ratio_pct {1e-6 -2e-6} 3.2e-6}] \
         [catch {measure::worst_ratio_pct {1e-6 us} 3.2e-6}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Rises as R falls
# ----------------------------------------------------------------------------
test rises-monotonic {periods that fall have no rise} -body {
    measure::period_rises {3.2e-6 2.4e-6 1.6e-6 1.2e-6} 1.0
} -result 0

test rises-foldback {a fold-back below the range counts once} -body {
    measure::period_rises {3.2e-6 2.4e-6 1.6e-6 1.2e-6 2.6e-6 2.5e-6} 1.0
} -result 1

test rises-reversed {the same periods in rising order count every step} -body {
    measure::period_rises {1.2e-6 1.6e-6 2.4e-6 3.2e-6} 1.0
} -result 3

test rises-clamp {a clamp within the tolerance is no rise; past it, it is} -body {
    list [measure::period_rises {1.600e-6 1.200e-6 1.205e-6 1.203e-6} 1.0] \
         [measure::period_rises {1.600e-6 1.200e-6 1.215e-6 1.203e-6} 1.0] \
         [measure::period_rises {1.600e-6 1.200e-6 1.205e-6 1.203e-6} 0.1]
} -result {0 1 1}

test rises-garbled {one period, a negative period or tolerance fails} -body {
    list [catch {measure::period_rises {1e-6} 1.0}] \
         [catch {measure::period_rises {1e-6 -1e-6} 1.0}] \
         [catch {measure::period_rises {1e-6 x} 1.0}] \
         [catch {measure::period_rises {2e-6 1e-6} -1}]
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# Post steps on written data
# ----------------------------------------------------------------------------
proc write_rows {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.9e $value}] " "]
    }
    close $handle
}

proc write_log {folder lines} {
    set handle [open [file join $folder run.log] w]
    puts $handle [join $lines \n]
    close $handle
}

# resistances and periods of a run of the sensor bench; the last run draws
# the given supply current
proc sensor_folder {name resistances periods {current -30e-6}} {
    set folder [file join [tcltest::temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    set lines {}
    set k 0
    foreach resistance $resistances period $periods {
        incr k
        write_rows [file join $folder sensor_$k] [sensor_rows $period [expr {4.5 * $period}] $current]
        lappend lines "rsense$k = $resistance"
    }
    write_log $folder $lines
    return $folder
}

proc post {bench folder} {
    global root
    set figures [dict create]
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $root scripts post.tcl] $bench 2>@1]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set good_r {1e5 7e4 5e4 3e4 1e4 1}
set good_t {3.2e-6 2.24e-6 1.6e-6 1.2e-6 1.2e-6 1.19e-6}

test post-sensor-known {clamped periods: ratio, rises and supply current} -body {
    set figures [post sensor [sensor_folder clamp $good_r $good_t -30e-6]]
    list [near [dict get $figures period_100k_us] 3.2 0.002] \
         [near [dict get $figures period_short_us] 1.19 0.002] \
         [near [dict get $figures ratio_pct] 50.0 0.1] \
         [dict get $figures rises] \
         [near [dict get $figures short_supply_ua] 30.0 0.01]
} -result {1 1 1 0 1}

test post-sensor-foldback {a short that reads like 100 kOhm is caught} -body {
    set figures [post sensor [sensor_folder fold $good_r {3.2e-6 2.24e-6 1.6e-6 1.2e-6 2.0e-6 3.0e-6}]]
    list [near [dict get $figures ratio_pct] 93.75 0.1] [dict get $figures rises]
} -result {1 2}

test post-sensor-order {resistances that do not fall fail} -body {
    post sensor [sensor_folder order {1e5 3e4 5e4 1} {3.2e-6 1.2e-6 1.6e-6 1.2e-6}]
} -returnCodes error -match glob -result {*must fall*}

test post-sensor-no-short {a bench that stops short of a short fails} -body {
    post sensor [sensor_folder noshort {1e5 5e4 3e4} {3.2e-6 1.6e-6 1.2e-6}]
} -returnCodes error -match glob -result {*short SENSE*}

test post-sensor-missing {a missing data file fails} -body {
    set folder [sensor_folder missing $good_r $good_t]
    file delete [file join $folder sensor_3]
    post sensor $folder
} -returnCodes error -match glob -result {*no data file*}

test post-sensor-garbled {a garbled data file fails} -body {
    set folder [sensor_folder garbled $good_r $good_t]
    set handle [open [file join $folder sensor_2] a]
    puts $handle "1.0e-5 nan 1.0e-5 -3e-5"
    close $handle
    post sensor $folder
} -returnCodes error -match glob -result {*not a number*}

test post-sensor-stopped {a short with a stopped Q fails} -body {
    set folder [sensor_folder stopped $good_r $good_t]
    write_rows [file join $folder sensor_6] [flat_rows 0.0 8e-6 -30e-6]
    post sensor $folder
} -returnCodes error -match glob -result {*fewer than two rising edges*}

proc open_folder {name rows lines} {
    set folder [file join [tcltest::temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    write_rows [file join $folder sensor_open.txt] $rows
    write_log $folder $lines
    return $folder
}

test post-open-stopped {a stopped Q has no edge and reads its current} -body {
    set figures [post sensor_open [open_folder stop [flat_rows 0.0 440e-6 -8.4e-6] {"settle_s = 40e-6"}]]
    list [dict get $figures edges] [near [dict get $figures supply_ua] 8.4 0.001]
} -result {0 1}

test post-open-running {a Q still running counts both edges after settling} -body {
    set figures [post sensor_open [open_folder run [sensor_rows 2e-6 20e-6 -12e-6] {"settle_s = 4.5e-6"}]]
    list [dict get $figures edges] [near [dict get $figures supply_ua] 12.0 0.001]
} -result {16 1}

test post-open-no-settle {a log without the settling time fails} -body {
    post sensor_open [open_folder nosettle [flat_rows 0.0 440e-6 -8.4e-6] {"other = 1"}]
} -returnCodes error -match glob -result {*settle_s was not printed*}

test post-open-short {data that end before settling fail} -body {
    post sensor_open [open_folder early [flat_rows 0.0 30e-6 -8.4e-6] {"settle_s = 40e-6"}]
} -returnCodes error -match glob -result {*before it settles*}

foreach name {clamp fold order noshort missing garbled stopped stop run nosettle early} {
    file delete -force [file join [tcltest::temporaryDirectory] $name]
}
cleanupTests
