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

proc say {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

proc post_osc {} {
    global q_level
    set figures [log_figures]
    set period [measure::last_period [measure::read_table [run_file osc_q.txt]] $q_level]
    set law [expr {32e-12 * [measure::figure $figures rsense_ohm]}]
    say period_us [expr {$period * 1e6}]
    say law_us [expr {$law * 1e6}]
    say period_error_pct [expr {100.0 * ($period / $law - 1.0)}]
}

proc post_linearity {{prefix lin}} {
    global q_level
    set figures [log_figures]
    set resistances {}
    set periods {}
    for {set k 1} {[dict exists $figures rsense$k]} {incr k} {
        set rows [measure::read_table [run_file ${prefix}_$k]]
        lappend resistances [dict get $figures rsense$k]
        lappend periods [measure::last_period $rows $q_level]
    }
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

proc post_supply {} {
    global q_level
    set periods {}
    foreach tag {162 180 198} {
        set period [measure::last_period [measure::read_table [run_file supply_$tag]] $q_level]
        say period_${tag}_us [expr {$period * 1e6}]
        lappend periods $period
    }
    say period_shift_pct [measure::spread_pct $periods [lindex $periods 1]]
}

proc post_startup {} {
    global q_level
    set figures [log_figures]
    set ramp [measure::figure $figures ramp_s]
    set periods [measure::periods [measure::read_table [run_file startup_q.txt]] $q_level $ramp]
    if {[llength $periods] < 8} {
        error "post: only [llength $periods] periods after the ramp"
    }
    set settled [lindex $periods end]
    say fourth_period_us [expr {[lindex $periods 3] * 1e6}]
    say settled_period_us [expr {$settled * 1e6}]
    say fourth_period_error_pct [measure::error_pct [lindex $periods 3] $settled]
}

proc post_power {} {
    global q_level
    set rows [measure::read_table [run_file power.txt] 4]
    set edges [measure::crossings $rows $q_level rise]
    if {[llength $edges] < 3} {
        error "post: fewer than three Q edges for the power window"
    }
    set time0 [lindex $edges end-2]
    set time1 [lindex $edges end]
    say analog_uw [expr {1e6 * [measure::mean_between $rows $time0 $time1 3]}]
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

proc post_mismatch {} {
    set figures [log_figures]
    set gain [measure::block_gain_pct \
        [measure::figure $figures cf_f] \
        [measure::figure $figures trip_h_v] \
        [measure::figure $figures trip_l_v] \
        [measure::figure $figures sense_v] \
        [measure::figure $figures ratio_source] \
        [measure::figure $figures ratio_sink]]
    say gain_error_pct $gain
}

proc post_leak {} {
    set figures [log_figures]
    set total 0.0
    foreach name {source_switch_pa sink_switch_pa integrator_input_pa} {
        set total [expr {$total + abs([measure::figure $figures $name])}]
    }
    say integrator_pa $total
}

# Sensor faults: a pulse narrower than this is a glitch, not a Q edge; a
# period that rises by no more than the tolerance as R falls is a clamp
set sensor_min_pulse_s 50e-9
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
    global q_level sensor_min_pulse_s sensor_clamp_pct
    set figures [log_figures]
    set resistances {}
    set periods {}
    for {set k 1} {[dict exists $figures rsense$k]} {incr k} {
        set rows [measure::read_table [run_file sensor_$k] 4]
        set resistance [dict get $figures rsense$k]
        set period [measure::clean_last_period $rows $q_level $sensor_min_pulse_s]
        if {[llength $resistances] > 0 && $resistance >= [lindex $resistances end]} {
            error "post: resistances must fall from run to run"
        }
        lappend resistances $resistance
        lappend periods $period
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
    set rises [measure::clean_rises $rows $q_level $sensor_min_pulse_s]
    if {[llength $rises] < 3} {
        error "post: fewer than two whole periods with SENSE shorted"
    }
    set supply [measure::mean_between $rows [lindex $rises end-2] [lindex $rises end] 3]
    say short_supply_ua [expr {-1e6 * $supply}]
}

proc post_sensor_open {} {
    global q_level sensor_min_pulse_s
    set figures [log_figures]
    set settle [measure::figure $figures settle_s]
    set rows [measure::read_table [run_file sensor_open.txt] 4]
    set end [lindex $rows end 0]
    if {$end <= $settle} {
        error "post: the open-sensor run ends before it settles"
    }
    set edges [measure::clean_edges $rows $q_level $sensor_min_pulse_s $settle]
    say edges [llength $edges] %d
    say supply_ua [expr {-1e6 * [measure::mean_between $rows $settle $end 3]}]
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
