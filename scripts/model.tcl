# ============================================================================
# model.tcl    parameters of the real-number model from the block runs
# ============================================================================
# The procedures of the model bench (scripts/model_bench.tcl) and the long
# sweeps (scripts/model_sweep.tcl). Each raises an error on a missing, short
# or garbled input, so a run whose data cannot be read fails instead of
# printing a figure.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    # sensor resistances of the block runs, ohm
    variable resistances {1e5 1e6 2e7}
    # run names of the resistances in printed figures
    variable tags {100k 1m 20m}
    # whole-circuit points beside the 1 MOhm run, each a run of its own that
    # no fit reads, and the tags of their printed figures
    variable points {1e5 3e5 3e6 1e7 2e7}
    variable point_tags {100k 300k 3m 10m 20m}
    # the points that the row model_unfitted holds
    variable unfitted {3e5 3e6 1e7}
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Names of the subcircuits that a netlist or cell file defines.
proc model::subcircuits {path} {
    if {![file readable $path]} {
        error "model: no file $path"
    }
    set handle [open $path r]
    set names {}
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    close $handle
    return $names
}

# A project deck made ready to run on a corner's header and netlist, as
# signoff runs a deck: the header and netlist are included after the title,
# an include of a cell file whose subcircuits the netlist already defines is
# dropped, and every other relative include is made absolute from the
# deck's folder.
proc model::prepare_deck {deck header netlist} {
    foreach path [list $deck $header $netlist] {
        if {![file readable $path]} {
            error "model: no file $path"
        }
    }
    set defined [subcircuits $netlist]
    set folder [file dirname [file normalize $deck]]
    set handle [open $deck r]
    set lines [split [read $handle] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "model: deck $deck is empty"
    }
    set out [list [lindex $lines 0] ".include [file normalize $header]" \
        ".include [file normalize $netlist]"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
            set path [string trim $path {"'}]
            if {[file pathtype $path] ne "absolute"} {
                set path [file normalize [file join $folder $path]]
            }
            set cells [subcircuits $path]
            if {[llength $cells] > 0 && [all_in $cells $defined]} {
                lappend out "* [string trim $line]: defined by the netlist"
                continue
            }
            lappend out ".include $path"
            continue
        }
        lappend out $line
    }
    return [join $out \n]
}

proc model::all_in {items set} {
    foreach item $items {
        if {$item ni $set} {
            return 0
        }
    }
    return 1
}

# Runs ngspice on a deck in its own folder. A non-zero exit, an error line
# in the log or a missing log fails.
proc model::run_ngspice {deck log} {
    set folder [file dirname $deck]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '[file tail $deck]' > '$log' 2>&1"} message]
    return [check_log $deck $log $status]
}

# Starts ngspice on a deck in its own folder and returns at once, with a
# handle for finish_ngspice: the run's channel, deck and log.
proc model::start_ngspice {deck log} {
    set folder [file dirname $deck]
    set channel [open |[list sh -c "cd '$folder' && exec ngspice -b '[file tail $deck]' > '$log' 2>&1"] r]
    return [list $channel $deck $log]
}

# Waits for a run that start_ngspice began and checks it as run_ngspice
# does.
proc model::finish_ngspice {handle} {
    lassign $handle channel deck log
    set status [catch {close $channel} message]
    return [check_log $deck $log $status]
}

# Ends a run that start_ngspice began, by its process id, and waits for it.
proc model::stop_ngspice {handle} {
    set channel [lindex $handle 0]
    foreach id [pid $channel] {
        catch {exec kill $id}
    }
    catch {close $channel}
}

# Runs decks side by side while body runs in the caller (each deck one
# ngspice process of one thread, body one more); waits for every run, and
# fails if any failed or body failed, ending then the runs still going.
# runs is a list of deck and log pairs.
proc model::run_beside {runs body} {
    set handles {}
    set status [catch {
        foreach run $runs {
            lassign $run deck log
            lappend handles [start_ngspice $deck $log]
        }
        uplevel 1 $body
    } message options]
    if {$status} {
        foreach handle $handles {
            stop_ngspice $handle
        }
        return -options $options $message
    }
    set failures {}
    foreach handle $handles {
        if {[catch {finish_ngspice $handle} failure]} {
            lappend failures $failure
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
}

# The checks of a finished run: a missing log, a non-zero exit status or an
# error line in the log fails. Returns the log.
proc model::check_log {deck log status} {
    if {![file readable $log]} {
        error "model: ngspice left no log for $deck"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        error "model: ngspice failed on $deck: [string range $text end-600 end]"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small} $line]} {
            error "model: ngspice on $deck: $line"
        }
    }
    return $log
}

# A deck's text with its line `.param NAME = ...` set to value. The line
# must stand once in the text.
proc model::with_parameter {text name value} {
    if {![measure::finite $value]} {
        error "model: parameter $name is not a number: $value"
    }
    set lines [split $text \n]
    set found {}
    set k 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> key]
            && [string equal -nocase $key $name]} {
            lappend found $k
        }
        incr k
    }
    if {[llength $found] != 1} {
        error "model: the deck sets $name [llength $found] times, not once"
    }
    lset lines [lindex $found 0] ".param $name = [format %.9g $value]"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

# Signed leakage into VG of one latch state (1 source on, 0 sink on): the
# off switch and the integrator input, each the mean over the two dump
# levels 0.7 and 1.1 V.
proc model::leakage {figures state} {
    set sum 0.0
    foreach tag {7 11} {
        set sum [expr {$sum + [measure::figure $figures leak_switch_$state$tag]
                             + [measure::figure $figures leak_input_$state$tag]}]
    }
    return [expr {$sum / 2.0}]
}

# V(SENSE) and both mirror ratios at run k of the DC deck, each ratio
# against Is/10 with the state's leakage taken out. The source current is
# into VG with the source on, the sink current out of VG with the sink on;
# a current the wrong way fails.
proc model::steering {figures k leak_source leak_sink} {
    set resistance [measure::figure $figures dc_r_1$k]
    if {$resistance != [measure::figure $figures dc_r_0$k]} {
        error "model: run $k has two resistances"
    }
    if {$resistance <= 0} {
        error "model: resistance $resistance is not positive"
    }
    set sense [expr {([measure::figure $figures dc_sense_1$k]
                      + [measure::figure $figures dc_sense_0$k]) / 2.0}]
    if {$sense <= 0} {
        error "model: V(SENSE) $sense is not positive"
    }
    set tenth [expr {$sense / $resistance / 10.0}]
    set into [measure::figure $figures dc_current_1$k]
    set out [expr {-[measure::figure $figures dc_current_0$k]}]
    if {$into <= 0 || $out <= 0} {
        error "model: a steered current flows the wrong way at $resistance ohm"
    }
    return [dict create resistance $resistance sense $sense \
        source [expr {($into - $leak_source) / $tenth}] \
        sink [expr {($out + $leak_sink) / $tenth}]]
}

# Lag of the integrator from the VG of two loops ramping through their
# thresholds, one rising (VG below its rest by lag times slope) and one
# falling (above it): the rest level drops out of the difference.
proc model::lag {vg_rising vg_falling slope_rising slope_falling} {
    foreach value [list $vg_rising $vg_falling $slope_rising $slope_falling] {
        if {![measure::finite $value]} {
            error "model: not a number: $value"
        }
    }
    if {$slope_rising <= 0 || $slope_falling <= 0} {
        error "model: slopes must be magnitudes above zero"
    }
    return [expr {($vg_falling - $vg_rising) / ($slope_rising + $slope_falling)}]
}

# Step at an edge in the difference of two columns (VINT - VG, the charge
# on Cf as a voltage): lines fitted over span before edge - gap and after
# edge + gap, both taken at the edge, after minus before.
proc model::difference_step {rows column_a column_b edge gap span} {
    set difference {}
    foreach row $rows {
        lappend difference [list [lindex $row 0] \
            [expr {[lindex $row $column_a] - [lindex $row $column_b]}]]
    }
    lassign [measure::line_between $difference [expr {$edge - $gap - $span}] \
        [expr {$edge - $gap}]] a0 b0
    lassign [measure::line_between $difference [expr {$edge + $gap}] \
        [expr {$edge + $gap + $span}]] a1 b1
    return [expr {($a1 + $b1 * $edge) - ($a0 + $b0 * $edge)}]
}

# Loop figures of one chain run, as ngspice's wrdata writes it (each
# vector after its own time column): VINT, VG and source switch gate of the
# loop rising through VH in columns 1, 3, 5, and of the loop falling
# through VL in 7, 9, 11. The delays run from VINT at its trip point to the
# gate at mid supply; slopes are read 10 to 40 mV short of the trip, VG at
# 20 mV.
proc model::loop_figures {rows trip_high trip_low half} {
    set delay_h [measure::ramp_delay $rows 1 $trip_high rise 5 $half fall 0.01]
    set delay_l [measure::ramp_delay $rows 7 $trip_low fall 11 $half rise 0.01]
    set edge_h [lindex [measure::crossings $rows $half fall 0.0 5] 0]
    set edge_l [lindex [measure::crossings $rows $half rise 0.0 11] 0]
    set slope_h [measure::ramp_rate $rows 1 [expr {$trip_high - 0.04}] \
        [expr {$trip_high - 0.01}] rise $edge_h]
    set slope_l [measure::ramp_rate $rows 7 [expr {$trip_low + 0.01}] \
        [expr {$trip_low + 0.04}] fall $edge_l]
    set vg_h [measure::value_at_edge $rows 3 [expr {$trip_high - 0.02}] 1 rise]
    set vg_l [measure::value_at_edge $rows 9 [expr {$trip_low + 0.02}] 7 fall]
    return [dict create delay_h $delay_h delay_l $delay_l \
        slope_h $slope_h slope_l $slope_l edge_h $edge_h edge_l $edge_l \
        lag [lag $vg_h $vg_l $slope_h $slope_l]]
}

# ----------------------------------------------------------------------------
# The model
# ----------------------------------------------------------------------------

# Parameter list of the model's instance, as SystemVerilog text for
# `define GOOMHO_MODEL_PARAMS, from a dict of parameter names and values.
proc model::parameter_text {parameters} {
    set items {}
    dict for {name value} $parameters {
        if {![measure::finite $value]} {
            error "model: parameter $name is not a number: $value"
        }
        lappend items ".$name\([format %.9g $value]\)"
    }
    if {[llength $items] == 0} {
        error "model: no parameters"
    }
    return "`define GOOMHO_MODEL_PARAMS [join $items {, }]\n"
}

# Periods that the model's bench printed, one `period OHM SECONDS` line
# each, as a list of {ohm seconds}. Every line must parse, and the bench
# must end with `done`.
proc model::read_periods {path} {
    if {![file readable $path]} {
        error "model: no model output $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set periods {}
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "VCD*" $line]} continue
        if {$line eq "done"} {
            set done 1
            continue
        }
        if {[llength $line] == 3 && [lindex $line 0] eq "period"
            && [measure::finite [lindex $line 1]] && [measure::finite [lindex $line 2]]} {
            lappend periods [list [expr {double([lindex $line 1])}] [expr {double([lindex $line 2])}]]
            continue
        }
        if {[string match "*finish called*" $line]} continue
        error "model: unparsed line in $path: $line"
    }
    if {!$done} {
        error "model: the model's bench did not finish ($path)"
    }
    if {[llength $periods] == 0} {
        error "model: the model printed no period ($path)"
    }
    foreach pair $periods {
        if {[lindex $pair 1] <= 0} {
            error "model: period [lindex $pair 1] at [lindex $pair 0] ohm is not positive"
        }
    }
    return $periods
}

# Runs the model's bench in folder on the resistances, with the parameter
# text; returns the periods as read_periods does.
proc model::run_model {root folder resistances parameter_text} {
    set handle [open [file join $folder model_params.svh] w]
    puts -nonewline $handle $parameter_text
    close $handle
    set handle [open [file join $folder model_ohms.txt] w]
    foreach resistance $resistances {
        puts $handle $resistance
    }
    close $handle
    set binary [file join $folder model_tb.vvp]
    set output [file join $folder model_tb.log]
    if {[catch {exec iverilog -g2012 -I $folder -o $binary \
            [file join $root model goomho_model.sv] \
            [file join $root benches model_tb.sv] 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    if {[catch {exec sh -c "cd '$folder' && vvp -n '$binary' +ohms=model_ohms.txt > '$output' 2>&1"} message]} {
        error "model: vvp failed: $message"
    }
    set periods [read_periods $output]
    if {[llength $periods] != [llength $resistances]} {
        error "model: [llength $periods] periods for [llength $resistances] resistances"
    }
    return $periods
}

# Agreement of the model with the transistors, |Tm - Tt| / Tt in percent.
proc model::agreement_pct {model transistors} {
    foreach value [list $model $transistors] {
        if {![measure::finite $value]} {
            error "model: not a number: $value"
        }
    }
    if {$transistors <= 0 || $model <= 0} {
        error "model: periods must be positive"
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# Signed error of the model against the transistors, (Tm - Tt) / Tt in
# percent.
proc model::error_pct {model transistors} {
    agreement_pct $model $transistors
    return [expr {100.0 * ($model - $transistors) / $transistors}]
}

# The largest magnitude of a list of errors in percent. An empty list or
# one that is not all numbers fails.
proc model::worst_pct {errors} {
    if {[llength $errors] == 0} {
        error "model: no errors to take the worst of"
    }
    set worst 0.0
    foreach value $errors {
        if {![measure::finite $value]} {
            error "model: not a number: $value"
        }
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Whole-circuit points
# ----------------------------------------------------------------------------

# Period of a whole-circuit point run in folder (model_point.spice): the
# log must name the resistance expected, within 1 ppm, and the last whole
# period of Q is read at level as the linearity bench reads it.
proc model::point_period {folder resistance level} {
    set figures [measure::read_figures [file join $folder model_point.log]]
    set printed [measure::figure $figures rsense_ohm]
    if {$resistance <= 0 || abs($printed / $resistance - 1.0) > 1e-6} {
        error "model: the point in $folder ran at $printed ohm, not $resistance"
    }
    return [measure::last_period \
        [measure::read_table [file join $folder model_point_q.txt]] $level]
}
