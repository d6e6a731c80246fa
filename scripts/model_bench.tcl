# ============================================================================
# model_bench.tcl    the model's parameters from the blocks, and its agreement
# ============================================================================
# Usage: tclsh scripts/model_bench.tcl, as signoff's command bench `model`,
# from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST
# and SIGNOFF_VDD set. At the corner of the header it simulates, in
# SIGNOFF_DIR:
#
#   model_dc     V(SENSE) and the steered current of each latch state
#   model_leak   leakage into VG of each switch in each latch state
#   trip         both comparators' trip points on a slow ramp
#   model_cf     Cf between VG and VINT
#   model_chain  loop delay, integrator lag and switch charge at 3 slopes
#   osc          the whole circuit at 1 MOhm
#   model_point  the whole circuit at 100k, 300k, 3M, 10M and 20M, one
#                run each in a folder point_TAG, all five side by side
#                with the runs above (six ngspice processes at most)
#
# fits the model's parameters, prints each of them, runs the model in
# Icarus and prints agreement_pct = |Tm - Tt| / Tt in percent at 1 MOhm,
# the fitted point. At the five other points, which no fit reads, it prints
# the model and transistor periods and the signed error (Tm - Tt) / Tt, and
# unfitted_pct, the largest |error| at 300k, 3M and 10M.

source [file join [file dirname [file normalize [info script]]] model.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

namespace import measure::say measure::setting

proc simulate {bench} {
    global root folder header netlist
    set text [model::prepare_deck [file join $root benches $bench.spice] $header $netlist]
    set deck [file join $folder $bench.spice]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    return [model::run_ngspice $deck [file join $folder $bench.log]]
}

# The deck of one whole-circuit point, in a folder of its own; returns the
# deck and log pair for model::run_beside.
proc point_run {tag resistance} {
    global root folder header netlist
    set text [model::prepare_deck [file join $root benches model_point.spice] $header $netlist]
    set text [model::with_parameter $text rsense $resistance]
    set work [file join $folder point_$tag]
    file mkdir $work
    set deck [file join $work model_point.spice]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    return [list $deck [file join $work model_point.log]]
}

proc main {} {
    global root folder header netlist
    set folder [file normalize [setting SIGNOFF_DIR]]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set vdd [setting SIGNOFF_VDD]
    if {![measure::finite $vdd] || $vdd <= 0} {
        error "model bench: SIGNOFF_VDD is not a supply: $vdd"
    }
    set half [expr {$vdd / 2.0}]

    # ------------------------------------------------------------------------
    # Blocks
    # ------------------------------------------------------------------------
    # the whole-circuit points run beside the block runs, the longest first
    set runs {}
    foreach tag [lreverse $model::point_tags] resistance [lreverse $model::points] {
        lappend runs [point_run $tag $resistance]
    }
    model::run_beside $runs {
        foreach bench {model_dc model_leak trip model_cf model_chain osc} {
            simulate $bench
        }
    }

    # Cf, from 1 A AC into VG
    set cf [measure::feedback_capacitance \
        [lindex [measure::read_table [file join $folder model_cf] 3] 0]]

    # trip points at 1.25 mV/us, as VINT where each output crosses mid-supply
    set rows [measure::read_table [file join $folder trip_tran] 13]
    set trip_high [measure::value_at_edge $rows 1 $half 9 rise 2e-6]
    set trip_low [measure::value_at_edge $rows 3 $half 11 rise 2e-6]

    # leakage of each latch state
    set figures [measure::read_figures [file join $folder model_leak.log]]
    set leak_source [model::leakage $figures 1]
    set leak_sink [model::leakage $figures 0]

    # V(SENSE) and mirror ratios at three resistances
    set figures [measure::read_figures [file join $folder model_dc.log]]
    set steering {}
    foreach k {1 2 3} {
        lappend steering [model::steering $figures $k $leak_source $leak_sink]
    }

    # loop delay and lag at three slopes, switch charge at 1 MOhm
    set loops {}
    foreach k {1 2 3} resistance $model::resistances {
        set figures [measure::read_figures [file join $folder model_chain.log]]
        if {[measure::figure $figures chain_r$k] != $resistance} {
            error "model bench: chain run $k is not at $resistance ohm"
        }
        set rows [measure::read_table [file join $folder model_chain_$k] 12]
        set loop [model::loop_figures $rows $trip_high $trip_low $half]
        if {$k == 2} {
            set charge_source [expr {-$cf * [model::difference_step $rows 1 3 \
                [dict get $loop edge_h] 1e-6 1e-6]}]
            set charge_sink [expr {-$cf * [model::difference_step $rows 7 9 \
                [dict get $loop edge_l] 1e-6 1e-6]}]
        }
        lappend loops $loop
    }

    # the whole circuit at 1 MOhm
    set figures [measure::read_figures [file join $folder osc.log]]
    if {[measure::figure $figures rsense_ohm] != 1e6} {
        error "model bench: the whole circuit is not at 1 MOhm"
    }
    set transistors [measure::last_period \
        [measure::read_table [file join $folder osc_q.txt]] 0.81]

    # the whole circuit at the points that no fit reads
    set point_periods {}
    foreach tag $model::point_tags resistance $model::points {
        lappend point_periods [model::point_period [file join $folder point_$tag] $resistance 0.81]
    }

    # ------------------------------------------------------------------------
    # Parameters
    # ------------------------------------------------------------------------
    set parameters [dict create CF $cf VH_TRIP $trip_high VL_TRIP $trip_low]
    foreach name {LOW MID HIGH} fit $steering {
        dict set parameters R_$name [dict get $fit resistance]
        dict set parameters SENSE_$name [dict get $fit sense]
        dict set parameters RSRC_$name [dict get $fit source]
        dict set parameters RSNK_$name [dict get $fit sink]
    }
    foreach name {FAST MID SLOW} loop $loops {
        dict set parameters S_$name [expr {([dict get $loop slope_h] + [dict get $loop slope_l]) / 2.0}]
        dict set parameters DH_$name [dict get $loop delay_h]
        dict set parameters DL_$name [dict get $loop delay_l]
        dict set parameters LAG_$name [dict get $loop lag]
    }
    dict set parameters LEAK_SRC $leak_source
    dict set parameters LEAK_SNK $leak_sink
    dict set parameters CHARGE_SRC $charge_source
    dict set parameters CHARGE_SNK $charge_sink

    say cf_pf [expr {$cf * 1e12}]
    say trip_h_v $trip_high
    say trip_l_v $trip_low
    foreach tag $model::tags fit $steering {
        say sense_${tag}_v [dict get $fit sense]
        say ratio_source_$tag [dict get $fit source]
        say ratio_sink_$tag [dict get $fit sink]
    }
    foreach tag $model::tags loop $loops {
        say slope_${tag}_v_per_us [expr {1e-6 * ([dict get $loop slope_h] + [dict get $loop slope_l]) / 2.0}]
        say delay_h_${tag}_ns [expr {1e9 * [dict get $loop delay_h]}]
        say delay_l_${tag}_ns [expr {1e9 * [dict get $loop delay_l]}]
        say lag_${tag}_ns [expr {1e9 * [dict get $loop lag]}]
    }
    say leak_source_on_pa [expr {1e12 * $leak_source}]
    say leak_sink_on_pa [expr {1e12 * $leak_sink}]
    say charge_source_on_fc [expr {1e15 * $charge_source}]
    say charge_sink_on_fc [expr {1e15 * $charge_sink}]

    # ------------------------------------------------------------------------
    # Model against transistors
    # ------------------------------------------------------------------------
    # 1 MOhm first, so that its period is the one of a run at 1 MOhm alone
    set periods [model::run_model $root $folder [concat 1e6 $model::points] \
        [model::parameter_text $parameters]]
    set period [lindex $periods 0 1]
    say model_period_us [expr {1e6 * $period}]
    say transistor_period_us [expr {1e6 * $transistors}]
    say agreement_pct [model::agreement_pct $period $transistors]

    set unfitted {}
    foreach tag $model::point_tags resistance $model::points \
            pair [lrange $periods 1 end] measured $point_periods {
        lassign $pair ohm modelled
        if {abs($ohm / $resistance - 1.0) > 1e-6} {
            error "model bench: the model ran at $ohm ohm, not $resistance"
        }
        set error [model::error_pct $modelled $measured]
        say model_period_${tag}_us [expr {1e6 * $modelled}]
        say transistor_period_${tag}_us [expr {1e6 * $measured}]
        say error_${tag}_pct $error
        if {$resistance in $model::unfitted} {
            lappend unfitted $error
        }
    }
    if {[llength $unfitted] != [llength $model::unfitted]} {
        error "model bench: [llength $unfitted] unfitted points, not [llength $model::unfitted]"
    }
    say unfitted_pct [model::worst_pct $unfitted]
}

if {[catch main message]} {
    puts stderr "model bench: $message"
    exit 1
}
