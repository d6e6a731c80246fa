# ============================================================================
# model.test    known answers for the model bench's fits and readings
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Two loops as the chain deck writes them, each vector after its time
# column: VINT rising at slope through trip_high with VG lag * slope below
# its rest, the gate of the source switch falling delay_h after the
# crossing; VINT falling through trip_low with VG above its rest, the gate
# rising delay_l after.
proc chain_rows {slope trip_high trip_low delay_h delay_l lag} {
    set rows {}
    set start 0.1
    set cross [expr {$start / $slope}]
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1.5 * $cross / 4000}]
        set vint_h [expr {$trip_high - $start + $slope * $t}]
        set vint_l [expr {$trip_low + $start - $slope * $t}]
        set vg_h [expr {0.9 - $lag * $slope}]
        set vg_l [expr {0.9 + $lag * $slope}]
        set gp_h [expr {$t < $cross + $delay_h ? 1.8 : 0.0}]
        set gp_l [expr {$t < $cross + $delay_l ? 0.0 : 1.8}]
        lappend rows [list $t $vint_h $t $vg_h $t $gp_h $t $vint_l $t $vg_l $t $gp_l]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
test subcircuits-known {both subcircuits, either case of .subckt} -body {
    model::subcircuits [file join $cases model_netlist.spice]
} -result {cell_a cell_b}

test subcircuits-missing {a missing netlist fails} -body {
    model::subcircuits [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*no file*}

test prepare-known {header and netlist first, a defined cell dropped, the rest absolute} -body {
    set text [model::prepare_deck [file join $cases model_deck.spice] \
        [file join $cases model_header.spice] [file join $cases model_netlist.spice]]
    set lines [split $text \n]
    list [lindex $lines 0] \
        [string match "*model_header.spice" [lindex $lines 1]] \
        [string match "*model_netlist.spice" [lindex $lines 2]] \
        [string match "\\* .include model_cell_a.spice*" [lindex $lines 3]] \
        [expr {[lindex $lines 4] eq ".include [file join $cases model_cell_c.spice]"}] \
        [expr {[lindex $lines 5] eq ".include [file join $cases model_sources.spice]"}] \
        [lindex $lines 6]
} -result {{* model test deck} 1 1 1 1 1 {X1 A 0 cell_a}}

test prepare-missing-include {an include that is not there fails} -setup {
    set deck [makeFile "* deck\n.include nothing_here.spice\n.end\n" model_bad_deck.spice]
} -body {
    model::prepare_deck $deck [file join $cases model_header.spice] [file join $cases model_netlist.spice]
} -cleanup {
    removeFile model_bad_deck.spice
} -returnCodes error -match glob -result {*no file*nothing_here*}

test prepare-missing-deck {a missing deck fails} -body {
    model::prepare_deck [file join $cases no_deck.spice] \
        [file join $cases model_header.spice] [file join $cases model_netlist.spice]
} -returnCodes error -match glob -result {*no file*}

# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------
set leak_figures [dict create \
    leak_switch_17 -1e-12 leak_input_17 -0.2e-12 leak_switch_111 -3e-12 leak_input_111 -0.2e-12 \
    leak_switch_07 2e-12 leak_input_07 0.1e-12 leak_switch_011 4e-12 leak_input_011 0.1e-12]

test leakage-known {each state the mean over the dump levels, signs kept} -body {
    list [near [model::leakage $leak_figures 1] -2.2e-12 1e-18] \
        [near [model::leakage $leak_figures 0] 3.1e-12 1e-18]
} -result {1 1}

test leakage-missing {a missing reading fails} -body {
    model::leakage [dict remove $leak_figures leak_input_011] 0
} -returnCodes error -match glob -result {*leak_input_011*}

set dc_figures [dict create dc_r_12 1e6 dc_r_02 1e6 dc_sense_12 0.5 dc_sense_02 0.5 \
    dc_current_12 51e-9 dc_current_02 -48e-9]

test steering-known {2 % and -4 % of Is/10, leakage taken out} -body {
    set fit [model::steering $dc_figures 2 0.0 0.0]
    list [near [dict get $fit source] 1.02 1e-9] [near [dict get $fit sink] 0.96 1e-9] \
        [dict get $fit sense]
} -result {1 1 0.5}

test steering-leak {a leakage into VG of 1 nA lowers the source and raises the sink} -body {
    set fit [model::steering $dc_figures 2 1e-9 1e-9]
    list [near [dict get $fit source] 1.00 1e-9] [near [dict get $fit sink] 0.98 1e-9]
} -result {1 1}

test steering-wrong-way {a sink current into VG fails} -body {
    model::steering [dict replace $dc_figures dc_current_02 48e-9] 2 0.0 0.0
} -returnCodes error -match glob -result {*wrong way*}

test steering-missing {a missing run fails} -body {
    model::steering $dc_figures 3 0.0 0.0
} -returnCodes error -match glob -result {*dc_r_13*}

test lag-known {VG 4 mV apart over 2 x 20 mV/us reads 100 ns} -body {
    near [model::lag 0.898 0.902 2e4 2e4] 100e-9 1e-15
} -result 1

test lag-swapped {the rising and falling VG swapped read a negative lag} -body {
    near [model::lag 0.902 0.898 2e4 2e4] -100e-9 1e-15
} -result 1

test lag-zero-slope {a slope of zero fails} -body {
    model::lag 0.898 0.902 0.0 2e4
} -returnCodes error -match glob -result {*slopes*}

test loop-known {delays of 30 and 50 ns and a lag of 40 ns, columns kept apart} -body {
    set rows [chain_rows 2.5e4 1.101 0.699 30e-9 50e-9 40e-9]
    set loop [model::loop_figures $rows 1.101 0.699 0.9]
    list [near [dict get $loop delay_h] 30e-9 2e-9] [near [dict get $loop delay_l] 50e-9 2e-9] \
        [near [dict get $loop lag] 40e-9 1e-12] [near [dict get $loop slope_h] 2.5e4 1.0]
} -result {1 1 1 1}

test loop-no-edge {a gate that never turns fails} -body {
    set rows [chain_rows 2.5e4 1.101 0.699 30e-9 1.0 40e-9]
    model::loop_figures $rows 1.101 0.699 0.9
} -returnCodes error -match glob -result {*never crosses*}

test step-known {VINT - VG stepping down by 2 mV at the edge reads -2 mV, not the ramp} -body {
    set rows {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 1e-8}]
        if {$t < 2e-6} {
            set x [expr {1.0 + 2.5e4 * ($t - 2e-6)}]
        } else {
            set x [expr {1.0 - 0.002 - 2.5e4 * ($t - 2e-6)}]
        }
        lappend rows [list $t [expr {$x + 0.9}] $t 0.9]
    }
    near [model::difference_step $rows 1 3 2e-6 0.5e-6 0.5e-6] -0.002 1e-9
} -result 1

test step-short {a window outside the data fails} -body {
    model::difference_step {{0 1 0 0.9} {1e-7 1 1e-7 0.9} {2e-7 1 2e-7 0.9}} 1 3 1e-7 1e-6 1e-6
} -returnCodes error -match glob -result {*fewer than three*}

# ----------------------------------------------------------------------------
# The model
# ----------------------------------------------------------------------------
test parameters-known {each parameter as .NAME(value)} -body {
    model::parameter_text [dict create CF 2.02e-12 VH_TRIP 1.1]
} -result "`define GOOMHO_MODEL_PARAMS .CF(2.02e-12), .VH_TRIP(1.1)\n"

test parameters-nan {a parameter that is not a number fails} -body {
    model::parameter_text [dict create CF nan]
} -returnCodes error -match glob -result {*CF*}

test periods-known {two periods read back} -body {
    lassign [model::read_periods [file join $cases model_periods.txt]] first second
    list [near [lindex $first 0] 1e5 1e-6] [near [lindex $first 1] 3.21e-6 1e-18] \
        [near [lindex $second 0] 1e6 1e-6] [near [lindex $second 1] 3.23e-5 1e-18]
} -result {1 1 1 1}

test periods-garbled {a garbled line fails} -body {
    model::read_periods [file join $cases model_periods_garbled.txt]
} -returnCodes error -match glob -result {*unparsed*}

test periods-unfinished {a bench that did not finish fails} -body {
    model::read_periods [file join $cases model_periods_unfinished.txt]
} -returnCodes error -match glob -result {*did not finish*}

test agreement-known {1 % either way reads 1 %, not signed} -body {
    list [near [model::agreement_pct 32.32e-6 32.0e-6] 1.0 1e-9] \
        [near [model::agreement_pct 31.68e-6 32.0e-6] 1.0 1e-9]
} -result {1 1}

test agreement-order {model and transistors swapped read against the transistors} -body {
    list [near [model::agreement_pct 101.0 100.0] 1.0 1e-9] \
        [near [model::agreement_pct 100.0 101.0] [expr {100.0 / 101.0}] 1e-9]
} -result {1 1}

test agreement-zero {a period of zero fails} -body {
    model::agreement_pct 32e-6 0.0
} -returnCodes error -match glob -result {*positive*}

test error-signed {1 % high and 1 % low keep their signs} -body {
    list [near [model::error_pct 32.32e-6 32.0e-6] 1.0 1e-9] \
        [near [model::error_pct 31.68e-6 32.0e-6] -1.0 1e-9]
} -result {1 1}

test error-order {model and transistors swapped read against the transistors} -body {
    list [near [model::error_pct 101.0 100.0] 1.0 1e-9] \
        [near [model::error_pct 100.0 101.0] [expr {-100.0 / 101.0}] 1e-9]
} -result {1 1}

test error-zero {a period of zero fails} -body {
    model::error_pct 32e-6 0.0
} -returnCodes error -match glob -result {*positive*}

test worst-known {the largest magnitude, a negative one, wherever it stands} -body {
    list [model::worst_pct {0.5 -1.5 1.0}] [model::worst_pct {-1.5 1.0 0.5}] \
        [model::worst_pct {1.0 0.5 -1.5}]
} -result {1.5 1.5 1.5}

test worst-positive {a larger positive error after a smaller negative one} -body {
    list [model::worst_pct {-0.2 0.7}] [model::worst_pct {0.7 -0.2}]
} -result {0.7 0.7}

test worst-empty {no errors fail} -body {
    model::worst_pct {}
} -returnCodes error -match glob -result {*no errors*}

test worst-garbled {a word among the errors fails} -body {
    model::worst_pct {0.5 nan 0.2}
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Whole-circuit points
# ----------------------------------------------------------------------------
test parameter-known {the one .param line set, the rest kept} -body {
    model::with_parameter "* deck\n.param rsense = 1meg\n.csparam rsense = {rsense}\n.end" rsense 3e5
} -result "* deck\n.param rsense = 300000\n.csparam rsense = {rsense}\n.end"

test parameter-missing {a deck that does not set the parameter fails} -body {
    model::with_parameter "* deck\n.param other = 1\n.end" rsense 3e5
} -returnCodes error -match glob -result {*0 times*}

test parameter-twice {a deck that sets it twice fails} -body {
    model::with_parameter "* deck\n.param rsense = 1\n.PARAM RSENSE=2\n.end" rsense 3e5
} -returnCodes error -match glob -result {*2 times*}

test parameter-garbled {a value that is not a number fails} -body {
    model::with_parameter "* deck\n.param rsense = 1meg\n.end" rsense 3meg
} -returnCodes error -match glob -result {*not a number*}

test point-known {the last period, 9.6 us, not the first of 10.2 us} -body {
    near [model::point_period [file join $cases model_point_known] 3e6 0.81] 9.6e-6 1e-12
} -result 1

test point-other-resistance {a run at another resistance fails} -body {
    model::point_period [file join $cases model_point_known] 1e7 0.81
} -returnCodes error -match glob -result {*not 1e7*}

test point-garbled {a garbled waveform fails} -body {
    model::point_period [file join $cases model_point_garbled] 3e6 0.81
} -returnCodes error -match glob -result {*not a number*}

test point-missing {a point that left no log fails} -body {
    model::point_period [file join $cases no_such_point] 3e6 0.81
} -returnCodes error -match glob -result {*no log*}

# two copies of a case deck in a folder of the test's own, as deck and log
# pairs for run_beside
proc beside_runs {folder decks} {
    global cases
    file mkdir $folder
    set runs {}
    set k 0
    foreach deck $decks {
        incr k
        set copy [file join $folder run$k.spice]
        file copy -force [file join $cases $deck] $copy
        lappend runs [list $copy [file join $folder run$k.log]]
    }
    return $runs
}

test beside-known {two runs beside a body, each log complete} -constraints ngspice -setup {
    set folder [makeDirectory model_beside_known]
} -body {
    set runs [beside_runs $folder {model_beside_good.spice model_beside_good.spice}]
    set seen 0
    model::run_beside $runs {set seen 1}
    list $seen [dict get [measure::read_figures [lindex $runs 0 1]] half_v] \
        [dict get [measure::read_figures [lindex $runs 1 1]] half_v]
} -cleanup {
    removeDirectory model_beside_known
} -result {1 0.5 0.5}

test beside-failed-run {one failed run among good ones fails, named} -constraints ngspice -setup {
    set folder [makeDirectory model_beside_failed]
} -body {
    set runs [beside_runs $folder {model_beside_good.spice model_beside_bad.spice}]
    model::run_beside $runs {}
} -cleanup {
    removeDirectory model_beside_failed
} -returnCodes error -match glob -result {*ngspice failed on *run2.spice*}

test beside-failed-body {a body that fails fails the whole, runs or no runs} -constraints ngspice -setup {
    set folder [makeDirectory model_beside_body]
} -body {
    set runs [beside_runs $folder {model_beside_good.spice}]
    model::run_beside $runs {error "block run failed"}
} -cleanup {
    removeDirectory model_beside_body
} -returnCodes error -result {block run failed}

cleanupTests
