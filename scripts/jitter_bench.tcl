# ============================================================================
# jitter_bench.tcl    effective bits at 1 MOhm from a .noise jitter estimate
# ============================================================================
# Usage: tclsh scripts/jitter_bench.tcl, as the command of bench jitter. It
# runs its own decks in $SIGNOFF_DIR on $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
# then the model and the counter in Icarus, and prints its figures.
#
# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so the jitter is an estimate from .noise at the bias of each
# decision, carried into the model as a noise voltage drawn at every trip.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

# sensor, counter, record and seed
set sensor_ohm 1e6
set clock_s    62.5e-9
set periods    8
set words      2000
set dropped    2
set seed       1

namespace import measure::say measure::setting

# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

# A deck of benches/ with the run's header, netlist and project paths put in.
proc write_deck {name} {
    global root
    set handle [open [file join $root benches $name.spice] r]
    set text [read $handle]
    close $handle
    set text [string map [list \
        {$SIGNOFF_HEADER} [setting SIGNOFF_HEADER] \
        {$SIGNOFF_NETLIST} [setting SIGNOFF_NETLIST] \
        {$ROOT} $root] $text]
    set handle [open [file join [setting SIGNOFF_DIR] $name.spice] w]
    puts -nonewline $handle $text
    close $handle
}

# ngspice goes on past a failed analysis in a control section, so its log
# is read for errors as well as its exit status.
proc run_deck {name} {
    write_deck $name
    set log [file join [setting SIGNOFF_DIR] $name.log]
    if {[catch {exec ngspice -b $name.spice -o $name.log 2>@1} message]} {
        error "jitter: ngspice failed on $name: $message"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|aborted|no decision} $line]} {
            error "jitter: $name.log: $line"
        }
    }
    return [measure::read_figures $log]
}

proc run_words {parameters} {
    global root
    set sources [lmap file {benches/jitter_tb.sv model/goomho_model.sv rtl/goomho_counter.sv} {
        file join $root $file
    }]
    set options {}
    dict for {name value} $parameters {
        lappend options -P jitter_tb.$name=$value
    }
    if {[catch {exec iverilog -g2012 -o jitter_tb.vvp -s jitter_tb {*}$options {*}$sources 2>@1} message]} {
        error "jitter: iverilog failed: $message"
    }
    if {[catch {exec vvp -n jitter_tb.vvp > jitter_words.txt 2>@1} message]} {
        error "jitter: vvp failed: $message"
    }
}

# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------
proc main {} {
    global sensor_ohm clock_s periods words dropped seed
    cd [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]
    set temp [setting SIGNOFF_TEMP]
    set handle [open .spiceinit w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
    close $handle

    # poly resistors must make their 4kTR
    set poly [run_deck jitter_poly]
    foreach node {unit seg} tag {unit segment} {
        set ratio [measure::thermal_ratio [measure::figure $poly density_$node] \
            [measure::figure $poly gain_$node] 1e12 $temp]
        if {$ratio < 0.9 || $ratio > 1.1} {
            error "jitter: the poly $tag makes [format %.3g $ratio] of its thermal noise"
        }
        say poly_${tag}_noise_ratio $ratio
    }

    # steered currents, Cf and the current noise
    set current [run_deck jitter_current]
    set cf [measure::figure $current cf_f]
    set source [measure::figure $current source_a]
    set sink [measure::figure $current sink_a]
    if {$cf <= 0 || $source <= 0 || $sink <= 0} {
        error "jitter: Cf $cf F, source $source A, sink $sink A"
    }
    set slope [expr {0.5 * ($source + $sink) / $cf}]
    say cf_pf [expr {$cf * 1e12}]
    say source_na [expr {$source * 1e9}]
    say sink_na [expr {$sink * 1e9}]
    say slope_mv_per_us [expr {$slope * 1e-3}]

    # decisions: trip points and the noise at them
    set trip [run_deck jitter_trip]
    set trip_high [measure::figure $trip trip_v_h]
    set trip_low [measure::figure $trip trip_v_l]
    say trip_h_v $trip_high
    say trip_l_v $trip_low

    # comparator delay at this slope, from the trip point found above, to
    # the output at mid-supply
    run_deck jitter_delay
    set rows [measure::read_table jitter_delay 8]
    set half [expr {$vdd / 2.0}]
    set delay_high [measure::ramp_delay $rows 1 $trip_high rise 3 $half rise 0.01 0.5e-6]
    set delay_low [measure::ramp_delay $rows 5 $trip_low fall 7 $half rise 0.01 0.5e-6]
    say delay_h_ns [expr {$delay_high * 1e9}]
    say delay_l_ns [expr {$delay_low * 1e9}]

    # window of eight periods and the lowest frequency the record sees
    set window [expr {$periods * $cf * ($trip_high - $trip_low) * (1.0 / $source + 1.0 / $sink)}]
    set f_low [expr {1.0 / ($words * $window)}]
    say window_us [expr {$window * 1e6}]
    say f_low_hz $f_low

    set noise_high [measure::decision_noise_v [measure::read_spectrum jitter_decision_h 1] $f_low $delay_high]
    set noise_low [measure::decision_noise_v [measure::read_spectrum jitter_decision_l 1] $f_low $delay_low]
    set charge [measure::window_charge_c [measure::mean_spectrum \
        [measure::read_spectrum jitter_current_source 1] \
        [measure::read_spectrum jitter_current_sink 1]] $f_low $window]
    say noise_h_uv [expr {$noise_high * 1e6}]
    say noise_l_uv [expr {$noise_low * 1e6}]
    say current_window_ns [expr {$charge / $cf / $slope * 1e9}]

    # the model's trip noise and what it gives
    set trip_noise [measure::trip_noise_v $noise_high $noise_low $charge $cf $periods]
    say trip_noise_uv [expr {$trip_noise * 1e6}]
    say trip_jitter_ns [expr {$trip_noise / $slope * 1e9}]
    say window_jitter_ns [expr {[measure::window_jitter_s $trip_noise $slope $periods] * 1e9}]

    # words of the model and counter
    set tenth [expr {0.5 / $sensor_ohm / 10.0}]
    run_words [dict create \
        CF [format %.10g $cf] VH_TRIP [format %.10g $trip_high] VL_TRIP [format %.10g $trip_low] \
        RSRC_MID [format %.10g [expr {$source / $tenth}]] \
        RSNK_MID [format %.10g [expr {$sink / $tenth}]] \
        TRIP_NOISE_V [format %.10g $trip_noise] SEED $seed \
        SENSOR_OHM [format %.10g $sensor_ohm] WORDS $words DROPPED $dropped]
    set result [measure::effective_bits [measure::read_words jitter_words.txt $words]]
    say words $words %d
    say seed $seed %d
    say word_mean [dict get $result mean]
    say word_rms [dict get $result rms]
    say word_rms_ns [expr {[dict get $result rms] * $clock_s * 1e9}]
    say enob_bits [dict get $result bits]

    # the model must have run on these figures: its mean word is the window
    # in clock cycles, its rms the window jitter with the counter's
    # quantisation, Tc^2 / 6 for two edges of random phase
    set mean_error [expr {[dict get $result mean] * $clock_s / $window - 1.0}]
    set expected [expr {hypot([measure::window_jitter_s $trip_noise $slope $periods],
                              $clock_s / sqrt(6.0))}]
    set rms_error [expr {[dict get $result rms] * $clock_s / $expected - 1.0}]
    say word_rms_expected_ns [expr {$expected * 1e9}]
    if {abs($mean_error) > 0.002 || abs($rms_error) > 0.15} {
        error "jitter: the model's words miss the estimate by [format %.3g [expr {100 * $mean_error}]] %\
            in mean and [format %.3g [expr {100 * $rms_error}]] % in rms"
    }
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
