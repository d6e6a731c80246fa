# ============================================================================
# post.tcl    figures of the whole-circuit benches from their data
# ============================================================================
# Usage: tclsh scripts/post.tcl BENCH, after the deck ran in $SIGNOFF_DIR.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Q edges are read at mid-swing of the lowest supply in use
set q_level 0.81

proc run_file {name} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "post: SIGNOFF_DIR is not set"
    }
    return [file join $env(SIGNOFF_DIR) $name]
}

proc log_figures {} {
    return [measure::read_figures [run_file run.log]]
}

namespace import measure::say

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# Resistances that a deck printed as rsense1, rsense2 ... and the last
# clean period of each run's waveform PREFIX_K.
proc periods_by_run {prefix {min_columns 2}} {
    global q_level
    set figures [log_figures]
    set resistances {}
    set periods {}
    for {set k 1} {[dict exists $figures rsense$k]} {incr k} {
        set rows [measure::read_table [run_file ${prefix}_$k] $min_columns]
        lappend resistances [dict get $figures rsense$k]
        lappend periods [measure::last_period $rows $q_level]
    }
    return [list $resistances $periods]
}


proc post_osc {} {
    global q_level
    set figures [log_figures]
    set period [measure::last_period [measure::read_table [run_file osc_q.txt]] $q_level]
    set law [expr {32e-12 * [measure::figure $figures rsense_ohm]}]
    say period_us [expr {$period * 1e6}]
    say law_us [expr {$law * 1e6}]
    say period_error_pct [expr {100.0 * ($period / $law - 1.0)}]
}

# Period at each supply of the sweep, its shift against the own supply,
# and the good supply: the lowest from which every period up to the own
# supply lies within 0.2 % of the period there.
proc post_low_supply {} {
    global q_level
    set figures [log_figures]
    set own [measure::figure $figures supply_v]
    set supplies {}
    set periods {}
    for {set k 1} {[dict exists $figures supply$k]} {incr k} {
        lappend supplies [dict get $figures supply$k]
        lappend periods [measure::last_period [measure::read_table [run_file low_supply_$k]] $q_level]
    }
    set shifts [measure::supply_shifts $supplies $periods $own 1.50 0.1]
    say rsense_ohm [measure::figure $figures rsense_ohm]
    say supply_v $own
    foreach supply $supplies period $periods shift $shifts {
        set tag [format %.0f [expr {100.0 * $supply}]]
        say period_${tag}_us [expr {$period * 1e6}]
        say shift_${tag}_pct $shift
    }
    say good_supply_v [measure::good_supply $supplies $periods 0.2]
}

# Release on the way up, hold on the way down, and the mean supply current
# over the flat stretch at the corner's supply. READY is read from 0.5 V up,
# where the output stage first drives a level.
proc post_supply_good {} {
    set figures [log_figures]
    set rows [measure::read_table [run_file supply_good.txt] 6]
    set data [lmap row $rows {list [lindex $row 0] [lindex $row 1] [lindex $row 3] [lindex $row 5]}]
    set release [measure::switch_supply $data 1 2 rise 0.5]
    set hold [measure::switch_supply $data 1 2 fall 0.5]
    set time0 [expr {[measure::figure $figures flat_start_s] + 0.1e-3}]
    set time1 [measure::figure $figures flat_end_s]
    set current [expr {-1e6 * [measure::mean_between $data $time0 $time1 3]}]
    say release_v $release
    say hold_v $hold
    say hysteresis_mv [expr {1e3 * ($release - $hold)}]
    say current_ua $current
}

# Release of READY in each case of reference timing, their spread, and
# READY against the supply at the end of the run.
proc post_supply_good_refs {} {
    set rows [measure::read_table [run_file supply_good_refs.txt] 12]
    set releases {}
    set lowest_end Inf
    foreach tag {present ramping late} supply_column {1 5 9} {
        set data [lmap row $rows {list [lindex $row 0] [lindex $row $supply_column] [lindex $row [expr {$supply_column + 2}]]}]
        set release [measure::switch_supply $data 1 2 rise 0.5]
        say release_${tag}_v $release
        lappend releases $release
        set last [lindex $data end]
        set lowest_end [expr {min($lowest_end, 100.0 * [lindex $last 2] / [lindex $last 1])}]
    }
    say release_spread_mv [expr {1e3 * ([tcl::mathfunc::max {*}$releases] - [tcl::mathfunc::min {*}$releases])}]
    say ready_end_pct $lowest_end
}

proc post_linearity {{prefix lin}} {
    lassign [periods_by_run $prefix] resistances periods
    set fit [measure::line_fit $resistances $periods]
    foreach r $resistances t $periods e [dict get $fit errors] {
        say period_[format %.0f [expr {$r / 1e3}]]k_us [expr {$t * 1e6}]
        say error_[format %.0f [expr {$r / 1e3}]]k_pct $e
    }
    say max_error_pct [dict get $fit max_error_pct]
    say gain_error_pct [dict get $fit gain_error_pct]
    say offset_ns [expr {[dict get $fit a] * 1e9}]
}

proc post_linearity_high {} {
    post_linearity linh
}

# The period at 1.62, 1.8 and 1.98 V from the runs PREFIX_162 ... and its
# spread against the 1.8 V period.
proc supply_spread {prefix} {
    global q_level
    set periods {}
    foreach tag {162 180 198} {
        set period [measure::last_period [measure::read_table [run_file ${prefix}_$tag]] $q_level]
        say period_${tag}_us [expr {$period * 1e6}]
        lappend periods $period
    }
    return [measure::spread_pct $periods [lindex $periods 1]]
}

proc post_supply {} {
    say period_shift_pct [supply_spread supply]
}

# The same at 100 kOhm, with the resistance that the deck ran.
proc post_supply_100k {} {
    set figures [log_figures]
    set shift [supply_spread supply_100k]
    say rsense_ohm [measure::figure $figures rsense_ohm]
    say period_shift_pct $shift
}

# Per ramp: the fourth period from the first Q edge against the last, and
# the counter's first word (periods 2 to 9 after READY rises) against
# eight times the last; the worst ramp of each. Case 0 runs the three
# ramps, case k the k-th alone.
proc post_startup {} {
    global q_level
    set figures [log_figures]
    set errors {}
    set word_errors {}
    set case [measure::figure $figures case]
    set ran {}
    foreach k {1 2 3} {
        if {![dict exists $figures ramp$k]} continue
        lappend ran $k
        set rows [measure::read_table [run_file startup_$k] 6]
        set run [measure::startup_run $rows $q_level 3 [measure::figure $figures fine$k]]
        set ready [measure::value_at_edge $rows 3 $q_level 5 rise]
        set word [measure::first_word $rows $q_level 5]
        say ramp${k}_us [expr {[measure::figure $figures ramp$k] * 1e6}]
        say ready_supply${k}_v $ready
        say first_edge_supply${k}_v [dict get $run first_edge_supply_v]
        say fourth_period${k}_us [expr {[dict get $run fourth_s] * 1e6}]
        say settled_period${k}_us [expr {[dict get $run settled_s] * 1e6}]
        say fourth_period_error${k}_pct [dict get $run error_pct]
        say first_word${k}_us [expr {[dict get $word word_s] * 1e6}]
        say first_word_error${k}_pct [dict get $word error_pct]
        lappend errors [dict get $run error_pct]
        lappend word_errors [dict get $word error_pct]
    }
    set expected [expr {$case == 0 ? {1 2 3} : [list [format %.0f $case]]}]
    if {$ran ne $expected} {
        error "post: start-up runs $ran, not $expected of case [format %.0f $case]"
    }
    say rsense_ohm [measure::figure $figures rsense_ohm]
    lassign [measure::largest $errors] worst index
    say worst_ramp [lindex $ran $index]
    say fourth_period_error_pct $worst
    lassign [measure::largest $word_errors] worst index
    say worst_word_ramp [lindex $ran $index]
    say first_word_error_pct $worst
}

proc post_brownout {} {
    global q_level
    set rows [measure::read_table [run_file brownout.txt] 6]
    set run [measure::brownout_run $rows $q_level 2e-6]
    say hold_supply_v [dict get $run hold_supply_v]
    say release_supply_v [dict get $run release_supply_v]
    say hold_us [expr {[dict get $run hold_s] * 1e6}]
    say held_edges [dict get $run held_edges]
    say fourth_period_us [expr {[dict get $run fourth_s] * 1e6}]
    say settled_period_us [expr {[dict get $run settled_s] * 1e6}]
    say fourth_period_error_pct [dict get $run error_pct]
}

proc post_power {} {
    global q_level
    set rows [measure::read_table [run_file power.txt] 20]

    # columns: Q 1, then voltage and branch current of the supply and the
    # three references (3 to 17), and the IBIAS pin 19, fed 100 nA
    set power_rows {}
    foreach row $rows {
        set pairs {}
        foreach column {3 7 11 15} {
            lappend pairs [list [lindex $row $column] [lindex $row [expr {$column + 2}]]]
        }
        lappend pairs [list [lindex $row 19] -100e-9]
        lappend power_rows [list [lindex $row 0] [lindex $row 1] [measure::delivered_power $pairs]]
    }
    set edges [measure::clean_rises $power_rows $q_level]
    if {[llength $edges] < 3} {
        error "post: fewer than three Q edges for the power window"
    }
    set time0 [lindex $edges end-2]
    set time1 [lindex $edges end]
    say period_us [expr {1e6 * ($time1 - $time0) / 2.0}]
    say analog_uw [expr {1e6 * [measure::mean_between $power_rows $time0 $time1 2]}]
}

proc post_chain {} {
    global q_level
    foreach {tag resistance} {100k 1e5 1m 1e6 20m 2e7} {
        set rows [measure::read_table [run_file chain_$resistance] 8]
        set delay_h [measure::ramp_delay $rows 1 1.1 rise 3 $q_level fall 0.01]
        set delay_l [measure::ramp_delay $rows 5 0.7 fall 7 $q_level rise 0.01]
        say delay_h_${tag}_ns [expr {$delay_h * 1e9}]
        say delay_l_${tag}_ns [expr {$delay_l * 1e9}]
    }
}

proc post_loop {} {
    foreach tag {vtoi_100k vtoi_20m integrator} {
        set loop [measure::tian_loop_gain \
            [measure::read_table [run_file tian_${tag}_voltage.txt] 6] \
            [measure::read_table [run_file tian_${tag}_current.txt] 6]]
        set margin [measure::phase_margin $loop]
        say ${tag}_pm_deg [dict get $margin pm_deg]
        say ${tag}_crossover_khz [expr {[dict get $margin crossover_hz] * 1e-3}]
    }
}

# Each run's last whole period, between like edges, from a tenth of the law
# on: the start from the common mode can kick VINT past VL within a few
# hundred ns on some samples, which sets Q at once; that edge is no turn.
proc post_mismatch {} {
    global q_level
    set figures [log_figures]
    set resistances {}
    set periods {}
    for {set k 1} {[dict exists $figures rsense$k]} {incr k} {
        set resistance [dict get $figures rsense$k]
        set start [expr {0.1 * $measure::law_s_per_ohm * $resistance}]
        set rows [measure::read_table [run_file mm_$k] 6]
        lassign [measure::last_whole_period $rows $q_level $start] time0 time1
        lappend resistances $resistance
        lappend periods [expr {$time1 - $time0}]
    }
    set fit [measure::line_fit $resistances $periods]
    foreach r $resistances t $periods {
        say period_[format %.0f [expr {$r / 1e3}]]k_us [expr {$t * 1e6}]
    }
    say gain_error_pct [dict get $fit gain_error_pct]

    # block figures of the same sample, from its slowest run: the last of
    # the loop, whose rows and window are still at hand
    set resistance [lindex $resistances end]
    set sense [measure::mean_between $rows $time0 $time1 5]
    set trip_high [measure::value_at_edge $rows 3 $q_level 1 fall $time0]
    set trip_low [measure::value_at_edge $rows 3 $q_level 1 rise $time0]
    set rate_source [measure::ramp_rate $rows 3 0.8 1.0 fall $time1]
    set rate_sink [measure::ramp_rate $rows 3 0.8 1.0 rise $time1]
    set cf_rows [measure::read_table [run_file mm_cf] 3]
    set cf [measure::feedback_capacitance [lindex $cf_rows 0]]
    set tenth [expr {$sense / $resistance / 10.0}]
    set ratio_source [expr {$cf * $rate_source / $tenth}]
    set ratio_sink [expr {$cf * $rate_sink / $tenth}]
    say sense_v $sense
    say trip_h_v $trip_high
    say trip_l_v $trip_low
    say cf_pf [expr {$cf * 1e12}]
    say ratio_source $ratio_source
    say ratio_sink $ratio_sink
    say block_gain_error_pct [measure::block_gain_pct $cf $trip_high $trip_low $sense $ratio_source $ratio_sink]
}

proc post_leak {} {
    set runs {}
    set voltages {}
    foreach tag {7 11} {
        set row [lindex [measure::read_table [run_file leak_$tag] 10] end]
        set currents [lmap column {1 3 5} {expr {[lindex $row $column] * 1e12}}]
        lappend runs $currents
        lassign $currents source sink input
        say source_switch_${tag}_pa $source
        say sink_switch_${tag}_pa $sink
        say integrator_input_${tag}_pa $input
        say idle_source_${tag}_v [lindex $row 7]
        say idle_sink_${tag}_v [lindex $row 9]
    }
    say integrator_pa [lindex [measure::worst_magnitude_sum $runs] 0]
}

proc post_mirror {} {
    set figures [log_figures]
    foreach k {1 2} tag {25n 5u} {
        set tenth [expr {[measure::figure $figures input$k] / 10.0}]
        set source [measure::figure $figures source_current$k]
        set sink [expr {-[measure::figure $figures sink_current$k]}]
        say source_pct_$tag [measure::ratio_error_pct $source $tenth]
        say sink_pct_$tag [measure::ratio_error_pct $sink $tenth]
        say input_node_v_$tag [measure::figure $figures input_node$k]
    }
}

proc post_vtoi {} {
    set figures [log_figures]
    say sense_error_100k_mv [expr {1e3 * ([measure::figure $figures sense_100k_v] - 0.5)}]
    say sense_error_20m_mv [expr {1e3 * ([measure::figure $figures sense_20m_v] - 0.5)}]
    set rows [measure::read_table [run_file vtoi_tran] 6]
    say current_ua [expr {1e6 * [measure::mean_between $rows 100e-6 200e-6 1]}]
    say slew_v_per_us [expr {1e-6 * [measure::step_slew $rows 3 59e-6 199e-6 60e-6]}]
    say settle_us [expr {1e6 * [measure::settle_time $rows 5 [lindex $rows end 5] 0.5e-3]}]
}

proc post_integ {} {
    set loop [measure::tian_loop_gain \
        [measure::read_table [run_file integ_tian_voltage.txt] 6] \
        [measure::read_table [run_file integ_tian_current.txt] 6]]
    set margin [measure::phase_margin $loop]
    say fu_mhz [expr {[dict get $margin crossover_hz] * 1e-6}]
    say pm_deg [dict get $margin pm_deg]

    # columns: VINT 1, VG 3, VCM 5, I(VDD) 7, Cc current 9, tail unit 11
    set rows [measure::read_table [run_file integ_tran] 12]
    say current_ua [expr {-1e6 * [measure::mean_between $rows 0.5e-6 1.9e-6 7]}]
    say vcm_mv [expr {1e3 * [measure::mean_between $rows 0.5e-6 1.9e-6 5]}]
    set tail [expr {9.0 * [measure::mean_between $rows 0.5e-6 1.9e-6 11]}]
    set level [expr {[measure::value_at $rows 1.9e-6 1] + 0.035}]

    # 0.25 V/us, 25 mV/us and 1.25 mV/us, as the steered current of
    # 100 kOhm, 1 MOhm and 20 MOhm
    set fast [measure::ramp_lag $rows 1 3 $level 2e-6 4e-6 40e-9]
    set medium [measure::ramp_lag $rows 1 3 $level 5e-6 18e-6 0.4e-6]
    set slow [measure::ramp_lag $rows 1 3 $level 20e-6 262e-6 8e-6]
    say lag_ns [expr {1e9 * [dict get $fast lag_s]}]
    say vg_lag_mv [expr {1e3 * [dict get $fast shift_v]}]
    say slope_v_us [expr {1e-6 * [dict get $fast slope]}]
    set cc_rise [measure::value_at $rows [dict get $fast rise_s] 9]
    set cc_fall [measure::value_at $rows [dict get $fast fall_s] 9]
    say stage1_pct [expr {100.0 * (abs($cc_rise) + abs($cc_fall)) / 2.0 / $tail}]
    say lag_1m_ns [expr {1e9 * [dict get $medium lag_s]}]
    say lag_20m_ns [expr {1e9 * [dict get $slow lag_s]}]
}

proc post_kick {} {
    global q_level
    set rows [measure::read_table [run_file kick_tran] 10]
    set rises [measure::clean_rises $rows $q_level]
    set falls [measure::crossings $rows $q_level fall [lindex $rises end-1]]
    if {[llength $rises] < 3 || [llength $falls] < 1} {
        error "post: too few Q edges at 100 kOhm"
    }

    # Q falling turns the source on, Q rising the sink; each switch's drain
    # current (columns 7 and 9) gives the charge beyond the steered current
    foreach side {source sink} edge [list [lindex $falls 0] [lindex $rises end-1]] column {7 9} {
        set kick [measure::edge_kick $rows 3 5 $edge 0.8e-6 0.5e-6 0.5e-6]
        say vg_${side}_mv [expr {1e3 * [dict get $kick vg_peak_v]}]
        say charge_${side}_fc [expr {1e15 * [measure::excess_charge $rows $column $edge 0.6e-6]}]
    }
}

proc post_headroom {} {
    set figures [log_figures]
    set devices {follower src_input src_input_cascode src_output src_output_cascode
                 nref_output nref_output_cascode snk_input snk_input_cascode
                 snk_output snk_output_cascode}
    foreach k {1 2} tag {100k 20m} {
        set worst Inf
        foreach device $devices {
            set margin [measure::saturation_margin \
                [measure::figure $figures vds_$device$k] [measure::figure $figures vdsat_$device$k]]
            say margin_${device}_${tag}_mv [expr {1e3 * $margin}]
            set worst [expr {min($worst, $margin)}]
        }
        say worst_margin_${tag}_mv [expr {1e3 * $worst}]
        foreach device {src_switch snk_switch} {
            say drop_${device}_${tag}_mv [expr {1e3 * abs([measure::figure $figures vds_$device$k])}]
        }
    }
}

# Sensor faults: a period that rises by no more than the tolerance as R
# falls is a clamp
set sensor_clamp_pct 1.0

proc sensor_tag {resistance} {
    if {$resistance <= 10} {
        return short
    }
    if {$resistance < 1e3} {
        return [format %.0fr $resistance]
    }
    return [format %.0fk [expr {$resistance / 1e3}]]
}

proc post_sensor {} {
    global q_level sensor_clamp_pct
    lassign [periods_by_run sensor 4] resistances periods
    foreach resistance $resistances period $periods previous [concat Inf [lrange $resistances 0 end-1]] {
        if {$resistance >= $previous} {
            error "post: resistances must fall from run to run"
        }
        say period_[sensor_tag $resistance]_us [expr {$period * 1e6}]
    }
    if {[llength $resistances] < 3} {
        error "post: the sensor bench needs a reference and two lower resistances"
    }
    if {[lindex $resistances 0] != 1e5} {
        error "post: the first run must be the 100 kOhm reference"
    }
    if {[lindex $resistances end] > 10} {
        error "post: the last run must short SENSE"
    }
    set low {}
    foreach resistance $resistances period $periods {
        if {$resistance <= 50e3} {
            lappend low $period
        }
    }
    say ratio_pct [measure::worst_ratio_pct $low [lindex $periods 0]]
    say rises [measure::period_rises $periods $sensor_clamp_pct] %d
    # supply current over the last two whole periods with SENSE shorted
    set rows [measure::read_table [run_file sensor_[llength $resistances]] 4]
    set rises [measure::clean_rises $rows $q_level]
    if {[llength $rises] < 3} {
        error "post: fewer than two whole periods with SENSE shorted"
    }
    set supply [measure::mean_between $rows [lindex $rises end-2] [lindex $rises end] 3]
    say short_supply_ua [expr {-1e6 * $supply}]
}

proc post_sensor_open {} {
    global q_level
    set figures [log_figures]
    set settle [measure::figure $figures settle_s]
    set rows [measure::read_table [run_file sensor_open.txt] 4]
    set end [lindex $rows end 0]
    if {$end <= $settle} {
        error "post: the open-sensor run ends before it settles"
    }
    set edges [measure::clean_edges $rows $q_level $measure::min_pulse_s $settle]
    say edges [llength $edges] %d
    say supply_ua [expr {-1e6 * [measure::mean_between $rows $settle $end 3]}]
}

proc post_comp {} {
    # columns: VINT 1, R 3, S 5, Q 7, QN 9, VDD 11, I(VDD) 13
    set rows [measure::read_table [run_file comp_tran] 14]
    set half [expr {[measure::mean_between $rows 5.2e-6 6e-6 11] / 2.0}]

    # loop delay from VINT through a threshold to QN at mid-supply, at the
    # slopes of 100 kOhm, 1 MOhm and 20 MOhm (ramps start after these times)
    foreach tag {100k 1m 20m} start_h {3e-6 9e-6 17.88e-6} start_l {6e-6 13.44e-6 52.72e-6} {
        say delay_h_${tag}_ns [expr {1e9 * [measure::edge_delay $rows 1 1.1 rise 9 $half rise $start_h]}]
        say delay_l_${tag}_ns [expr {1e9 * [measure::edge_delay $rows 1 0.7 fall 9 $half fall $start_l]}]
    }

    # trip points at the slowest slope, from the comparator outputs
    say trip_h_mv [expr {1e3 * ([measure::value_at_edge $rows 1 $half 3 rise 17.88e-6] - 1.1)}]
    say trip_l_mv [expr {1e3 * ([measure::value_at_edge $rows 1 $half 5 rise 52.72e-6] - 0.7)}]

    # both comparators and the latch, averaged over the two latch states
    set high [measure::mean_between $rows 5.2e-6 6e-6 13]
    set low [measure::mean_between $rows 8.2e-6 9e-6 13]
    say current_ua [expr {-1e6 * ($high + $low) / 2.0}]

    # QN edges after the first set, six when nothing chatters
    say qn_edges [measure::edge_count $rows $half 3e-6 9] %d

    # latch output split in both states
    set reset [expr {[measure::value_at $rows 5.9e-6 9] - [measure::value_at $rows 5.9e-6 7]}]
    set set [expr {[measure::value_at $rows 8.9e-6 7] - [measure::value_at $rows 8.9e-6 9]}]
    say latch_split_v [expr {min($reset, $set)}]
}

proc post_trip {} {
    # columns: VINT of H 1 and of L 3, VH 5, VL 7, R 9, S 11, VDD 13, then
    # tail1 out1 tail2 g d2 of H (15 to 23) and of L (25 to 33)
    set rows [measure::read_table [run_file trip_tran] 34]
    set supply [measure::mean_between $rows 1e-6 2e-6 13]
    set half [expr {$supply / 2.0}]
    set vh [measure::mean_between $rows 1e-6 2e-6 5]
    set vl [measure::mean_between $rows 1e-6 2e-6 7]

    # both outputs low before the first ramp, else no trip is read
    foreach column {9 11} name {H L} {
        if {[measure::value_at $rows 1.9e-6 $column] > $half} {
            error "post: comparator $name output high before its ramp"
        }
    }

    # trip points against the pins: 1.25 mV/us from 2 us, 0.25 V/us from 46 us
    foreach tag {slow fast} start {2e-6 46e-6} {
        say trip_h_${tag}_mv [expr {1e3 * ([measure::value_at_edge $rows 1 $half 9 rise $start] - $vh)}]
        say trip_l_${tag}_mv [expr {1e3 * ([measure::value_at_edge $rows 3 $half 11 rise $start] - $vl)}]
    }

    # operating point of each comparator at its slow trip
    foreach side {h l} edge_column {9 11} base {15 25} {
        set time [lindex [measure::crossings $rows $half rise 2e-6 $edge_column] 0]
        if {$time eq ""} {
            error "post: comparator $side never trips on the slow ramp"
        }
        lassign [lmap k {0 2 4 6 8} {measure::value_at $rows $time [expr {$base + $k}]}] tail out tail2 g d2
        say ${side}_tail_v $tail
        say ${side}_pair_vds_v [expr {$out - $tail}]
        say ${side}_load_vsd_v [expr {$supply - $out}]
        say ${side}_tail2_v $tail2
        say ${side}_shift_sink_v $g
        say ${side}_mirror_vsg_v [expr {$supply - $d2}]
    }
}

# ----------------------------------------------------------------------------
# Dispatch
# ----------------------------------------------------------------------------
set bench [lindex $argv 0]
if {[llength $argv] != 1 || [info commands post_$bench] eq ""} {
    puts stderr "post: usage: tclsh scripts/post.tcl BENCH, with BENCH one of\
        [lmap name [info commands post_*] {string range $name 5 end}]"
    exit 2
}
if {[catch {post_$bench} message]} {
    puts stderr "post $bench: $message"
    exit 1
}
