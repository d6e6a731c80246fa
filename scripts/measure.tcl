# ============================================================================
# measure.tcl    period, line-fit and loop-gain measurements
# ============================================================================
# Every procedure raises an error on a missing, short or garbled input, so a
# bench whose data cannot be read fails instead of printing a figure.

namespace eval measure {
    namespace export say setting
    variable law_s_per_ohm 32e-12
    # Shortest Q pulse taken as real. The shortest half period, at the
    # current limit below the range, is about 0.8 us; a one-step numerical
    # glitch lasts one time step, at most 1.3 us / 500 here.
    variable min_pulse_s 200e-9
}

# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

# Reads an ngspice wrdata file into a list of rows of numbers. Every row must
# have the same number of columns as the first.
proc measure::read_table {path {min_columns 2}} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set width -1
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        set row {}
        foreach field $line {
            if {![finite $field]} {
                error "measure: $path line $line_number: not a number: $field"
            }
            lappend row [expr {double($field)}]
        }
        if {$width < 0} {
            set width [llength $row]
            if {$width < $min_columns} {
                error "measure: $path has $width columns, $min_columns needed"
            }
        } elseif {[llength $row] != $width} {
            error "measure: $path line $line_number has [llength $row] columns, not $width"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "measure: $path holds fewer than two rows"
    }
    return $rows
}

# Reads the `name = number` lines that a deck printed to its log.
proc measure::read_figures {path} {
    if {![file readable $path]} {
        error "measure: no log $path"
    }
    set handle [open $path r]
    set figures [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set figures $name [expr {double($value)}]
        }
    }
    close $handle
    return $figures
}

# Prints a figure as signoff reads it from a bench: `name = value`.
proc measure::say {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

# A setting that signoff hands a command bench in the environment; one that
# is unset or empty fails.
proc measure::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "measure: $name is not set"
    }
    return $env($name)
}

proc measure::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "measure: figure $name was not printed"
    }
    return [dict get $figures $name]
}

# True for an ordinary number, false for a word, NaN or infinity.
proc measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {$value - $value == 0.0}} same] || !$same} {
        return 0
    }
    return 1
}

# ----------------------------------------------------------------------------
# Edges and periods
# ----------------------------------------------------------------------------

# Times at which column (1 by default) of a time series crosses level in the
# given direction, linearly interpolated, at or after time start.
proc measure::crossings {rows level edge {start 0.0} {column 1}} {
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not $edge"
    }
    set times {}
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne {}} {
            lassign $previous time0 value0
            set up [expr {$value0 < $level && $value >= $level}]
            set down [expr {$value0 > $level && $value <= $level}]
            if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
                set crossing [expr {$time0 + ($level - $value0) * ($time - $time0) / ($value - $value0)}]
                if {$crossing >= $start} {
                    lappend times $crossing
                }
            }
        }
        set previous [list $time $value]
    }
    return $times
}

# Last crossing of level in the given direction at or after start and
# before stop, or an empty string where there is none.
proc measure::last_crossing_before {rows level edge stop {start 0.0} {column 1}} {
    set last {}
    foreach time [crossings $rows $level $edge $start $column] {
        if {$time < $stop} {
            set last $time
        }
    }
    return $last
}

# Rising crossings left once every pulse, high or low, shorter than
# min_pulse_s has been taken out with the two edges that bound it.
proc measure::clean_rises {rows level {start 0.0} {column 1}} {
    variable min_pulse_s
    set rises {}
    foreach edge [clean_edges $rows $level $min_pulse_s $start $column] {
        if {[lindex $edge 1] eq "rise"} {
            lappend rises [lindex $edge 0]
        }
    }
    return $rises
}

# Periods between successive rising crossings, glitches taken out.
proc measure::periods {rows level {start 0.0} {column 1}} {
    set edges [clean_rises $rows $level $start $column]
    if {[llength $edges] < 2} {
        error "measure: fewer than two rising edges, no period"
    }
    set result {}
    foreach time0 [lrange $edges 0 end-1] time1 [lrange $edges 1 end] {
        lappend result [expr {$time1 - $time0}]
    }
    return $result
}

# The last whole period of a waveform.
proc measure::last_period {rows level {start 0.0} {column 1}} {
    return [lindex [periods $rows $level $start $column] end]
}

# The last whole period that ends in the record, between two like edges
# (rise to rise or fall to fall), glitches taken out and edges before start
# left out, as {time0 time1}. A run whose Q starts on the other phase, or
# whose start sets Q at once, still gives a whole period from its falls.
proc measure::last_whole_period {rows level {start 0.0} {column 1}} {
    variable min_pulse_s
    set edges [clean_edges $rows $level $min_pulse_s $start $column]
    if {[llength $edges] < 3} {
        error "measure: fewer than three edges after $start s, no whole period"
    }
    set time1 [lindex $edges end 0]
    set time0 [lindex $edges end-2 0]
    if {[lindex $edges end 1] ne [lindex $edges end-2 1]} {
        error "measure: edges do not alternate, no whole period"
    }
    return [list $time0 $time1]
}

# Time average of a column between two times, by the trapezoid rule.
proc measure::mean_between {rows time0 time1 {column 1}} {
    if {$time1 <= $time0} {
        error "measure: averaging window $time0 to $time1 is empty"
    }
    set area 0.0
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne {}} {
            lassign $previous t0 v0
            set left [expr {max($t0, $time0)}]
            set right [expr {min($time, $time1)}]
            if {$right > $left && $time > $t0} {
                set value_left [expr {$v0 + ($value - $v0) * ($left - $t0) / ($time - $t0)}]
                set value_right [expr {$v0 + ($value - $v0) * ($right - $t0) / ($time - $t0)}]
                set area [expr {$area + 0.5 * ($value_left + $value_right) * ($right - $left)}]
            }
        }
        set previous [list $time $value]
    }
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$time0 < $first || $time1 > $last} {
        error "measure: averaging window runs past the data"
    }
    return [expr {$area / ($time1 - $time0)}]
}

# Delay from a ramp reaching its level to another column crossing its own.
# The ramp's crossing is extrapolated from the two crossings span and twice
# span short of the level that come last before the other edge, so neither
# an early trip nor the kick that follows it can mislead the reading. The
# delay is negative where the other edge comes first.
proc measure::ramp_delay {rows column_in level_in edge_in column_out level_out edge_out span {start 0.0}} {
    set time_out [lindex [crossings $rows $level_out $edge_out $start $column_out] 0]
    if {$time_out eq ""} {
        error "measure: column $column_out never crosses $level_out ($edge_out)"
    }
    set sign [expr {$edge_in eq "rise" ? 1.0 : -1.0}]
    set times {}
    foreach offset [list $span [expr {2.0 * $span}]] {
        set before [last_crossing_before $rows [expr {$level_in - $sign * $offset}] \
            $edge_in $time_out $start $column_in]
        if {$before eq ""} {
            error "measure: column $column_in does not reach [expr {$level_in - $sign * $offset}] before the edge"
        }
        lappend times $before
    }
    lassign $times near far
    if {$near <= $far} {
        error "measure: the ramp on column $column_in is not monotonic"
    }
    return [expr {$time_out - ($near + ($near - $far))}]
}

# ----------------------------------------------------------------------------
# Line fit
# ----------------------------------------------------------------------------

# Least-squares line T = a + b R weighted by 1/T^2. Returns a dict with a, b,
# the errors (T - a - bR)/T in percent, the largest magnitude among them, and
# the gain b against the law 16 Cf = 32 ps/ohm in percent.
proc measure::line_fit {resistances periods} {
    variable law_s_per_ohm
    if {[llength $resistances] != [llength $periods]} {
        error "measure: [llength $resistances] resistances against [llength $periods] periods"
    }
    if {[llength $resistances] < 3} {
        error "measure: a line fit needs three points or more"
    }
    set s0 0.0; set s1 0.0; set s2 0.0; set t0 0.0; set t1 0.0
    foreach r $resistances t $periods {
        if {![finite $r] || ![finite $t] || $t <= 0} {
            error "measure: bad point R = $r, T = $t"
        }
        set w [expr {1.0 / ($t * $t)}]
        set s0 [expr {$s0 + $w}]
        set s1 [expr {$s1 + $w * $r}]
        set s2 [expr {$s2 + $w * $r * $r}]
        set t0 [expr {$t0 + $w * $t}]
        set t1 [expr {$t1 + $w * $r * $t}]
    }
    set det [expr {$s0 * $s2 - $s1 * $s1}]
    if {$det == 0} {
        error "measure: the resistances do not span a line"
    }
    set a [expr {($t0 * $s2 - $t1 * $s1) / $det}]
    set b [expr {($s0 * $t1 - $s1 * $t0) / $det}]
    set errors {}
    set worst 0.0
    foreach r $resistances t $periods {
        set e [expr {100.0 * ($t - $a - $b * $r) / $t}]
        lappend errors $e
        if {abs($e) > abs($worst)} {
            set worst $e
        }
    }
    return [dict create a $a b $b errors $errors \
        max_error_pct [expr {abs($worst)}] \
        gain_error_pct [expr {100.0 * ($b / $law_s_per_ohm - 1.0)}]]
}

# Spread of a set of periods, in percent of the reference period.
proc measure::spread_pct {periods reference} {
    if {[llength $periods] < 2} {
        error "measure: a spread needs two periods or more"
    }
    if {$reference <= 0} {
        error "measure: reference period $reference is not positive"
    }
    set low [tcl::mathfunc::min {*}$periods]
    set high [tcl::mathfunc::max {*}$periods]
    return [expr {100.0 * ($high - $low) / $reference}]
}

# Magnitude of the error of one period against another, in percent.
proc measure::error_pct {value reference} {
    if {$reference <= 0} {
        error "measure: reference $reference is not positive"
    }
    return [expr {100.0 * abs($value - $reference) / $reference}]
}

# ----------------------------------------------------------------------------
# Period gain from block figures
# ----------------------------------------------------------------------------

# T = 10 Cf (VH - VL) R / V(SENSE) x (1/ratio_source + 1/ratio_sink), where
# each ratio is the output current against Is/10. Returns the gain against
# the law in percent.
proc measure::block_gain_pct {cf_f trip_high_v trip_low_v sense_v ratio_source ratio_sink} {
    variable law_s_per_ohm
    foreach value [list $cf_f $sense_v $ratio_source $ratio_sink] {
        if {$value <= 0} {
            error "measure: block figure $value is not positive"
        }
    }
    set window [expr {$trip_high_v - $trip_low_v}]
    if {$window <= 0} {
        error "measure: window $window V is not positive"
    }
    set gain [expr {10.0 * $cf_f * $window / $sense_v * (1.0 / $ratio_source + 1.0 / $ratio_sink)}]
    return [expr {100.0 * ($gain / $law_s_per_ohm - 1.0)}]
}

# ----------------------------------------------------------------------------
# Loop gain from a Tian probe
# ----------------------------------------------------------------------------

# Rows of an AC wrdata file holding v(x) and i(probe): frequency, real and
# imaginary part of each. The first file is the voltage-injection run, the
# second the current-injection run. Returns a list of {frequency re im} of
# the loop gain T, positive at low frequency for negative feedback.
proc measure::tian_loop_gain {voltage_rows current_rows} {
    if {[llength $voltage_rows] != [llength $current_rows]} {
        error "measure: the two Tian runs differ in length"
    }
    set result {}
    foreach vrow $voltage_rows irow $current_rows {
        if {[llength $vrow] < 6 || [llength $irow] < 6} {
            error "measure: a Tian row needs frequency, v(x) and i(probe)"
        }
        lassign $vrow frequency vx_re vx_im - iv_re iv_im
        lassign $irow frequency2 vi_re vi_im - ii_re ii_im
        if {abs($frequency - $frequency2) > 1e-6 * $frequency} {
            error "measure: the Tian runs use other frequencies"
        }
        # d = 2 (Iv Vi - Vv Ii) + Vv + Ii
        lassign [complex_mul $iv_re $iv_im $vi_re $vi_im] p_re p_im
        lassign [complex_mul $vx_re $vx_im $ii_re $ii_im] q_re q_im
        set d_re [expr {2.0 * ($p_re - $q_re) + $vx_re + $ii_re}]
        set d_im [expr {2.0 * ($p_im - $q_im) + $vx_im + $ii_im}]
        # T = -1 / (1 - 1/d)
        lassign [complex_div 1.0 0.0 $d_re $d_im] r_re r_im
        lassign [complex_div -1.0 0.0 [expr {1.0 - $r_re}] [expr {-$r_im}]] t_re t_im
        lappend result [list $frequency $t_re $t_im]
    }
    return $result
}

proc measure::complex_mul {a_re a_im b_re b_im} {
    return [list [expr {$a_re * $b_re - $a_im * $b_im}] [expr {$a_re * $b_im + $a_im * $b_re}]]
}

proc measure::complex_div {a_re a_im b_re b_im} {
    set denominator [expr {$b_re * $b_re + $b_im * $b_im}]
    if {$denominator == 0} {
        error "measure: division by zero in the loop gain"
    }
    return [list [expr {($a_re * $b_re + $a_im * $b_im) / $denominator}] \
                 [expr {($a_im * $b_re - $a_re * $b_im) / $denominator}]]
}

# Unity-gain frequency and phase margin of a loop gain {frequency re im}.
# The phase is unwrapped from the first point; the loop must start above
# unity gain and cross it once at least.
proc measure::phase_margin {loop_gain} {
    set pi [expr {acos(-1.0)}]
    set previous {}
    set offset 0.0
    foreach point $loop_gain {
        lassign $point frequency re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi + $offset}]
        if {$previous ne {}} {
            lassign $previous frequency0 magnitude0 phase0
            while {$phase - $phase0 > 180.0} {
                set phase [expr {$phase - 360.0}]
                set offset [expr {$offset - 360.0}]
            }
            while {$phase - $phase0 < -180.0} {
                set phase [expr {$phase + 360.0}]
                set offset [expr {$offset + 360.0}]
            }
            if {$magnitude0 >= 1.0 && $magnitude < 1.0} {
                set x0 [expr {log($frequency0)}]
                set x1 [expr {log($frequency)}]
                set y0 [expr {log($magnitude0)}]
                set y1 [expr {log($magnitude)}]
                set share [expr {(0.0 - $y0) / ($y1 - $y0)}]
                set crossover [expr {exp($x0 + $share * ($x1 - $x0))}]
                set crossing_phase [expr {$phase0 + $share * ($phase - $phase0)}]
                return [dict create crossover_hz $crossover pm_deg [expr {180.0 + $crossing_phase}]]
            }
        } elseif {$magnitude < 1.0} {
            error "measure: loop gain starts below unity"
        } elseif {$re <= 0} {
            error "measure: loop gain is not positive at the lowest frequency"
        }
        set previous [list $frequency $magnitude $phase]
    }
    error "measure: loop gain never falls through unity"
}

# ----------------------------------------------------------------------------
# Values, ramps and sums
# ----------------------------------------------------------------------------

# Value of a column at a time, linearly interpolated between samples.
proc measure::value_at {rows time {column 1}} {
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set value [lindex $row $column]
        if {$t == $time} {
            return $value
        }
        if {$previous ne {} && $t > $time} {
            lassign $previous t0 v0
            return [expr {$v0 + ($value - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $value]
    }
    error "measure: time $time lies outside the data"
}

# Value of column at the first crossing of level by column_edge in the
# given direction at or after start: a trip point read off a ramp.
proc measure::value_at_edge {rows column level column_edge edge {start 0.0}} {
    set time [lindex [crossings $rows $level $edge $start $column_edge] 0]
    if {$time eq ""} {
        error "measure: column $column_edge never crosses $level ($edge)"
    }
    return [value_at $rows $time $column]
}

# Magnitude of the slope of a ramp between two levels, in units a second,
# from its last passage through both in the given direction before stop.
proc measure::ramp_rate {rows column low high edge {stop Inf}} {
    if {$high <= $low} {
        error "measure: ramp levels $low and $high are not in order"
    }
    set first [expr {$edge eq "rise" ? $low : $high}]
    set second [expr {$edge eq "rise" ? $high : $low}]
    set end [last_crossing_before $rows $second $edge $stop 0.0 $column]
    if {$end eq ""} {
        error "measure: column $column never ramps through $second ($edge)"
    }
    set begin [last_crossing_before $rows $first $edge $end 0.0 $column]
    if {$begin eq ""} {
        error "measure: column $column never ramps through $first ($edge)"
    }
    return [expr {($high - $low) / ($end - $begin)}]
}

# The largest sum of magnitudes among sets of signed values, with the index
# of that set.
proc measure::worst_magnitude_sum {sets} {
    if {[llength $sets] == 0} {
        error "measure: no sets to sum"
    }
    set worst -1.0
    set index 0
    set worst_index -1
    foreach values $sets {
        if {[llength $values] == 0} {
            error "measure: set $index is empty"
        }
        set sum 0.0
        foreach value $values {
            if {![finite $value]} {
                error "measure: not a number in set $index: $value"
            }
            set sum [expr {$sum + abs($value)}]
        }
        if {$sum > $worst} {
            set worst $sum
            set worst_index $index
        }
        incr index
    }
    return [list $worst $worst_index]
}

# Feedback capacitance of an integrator from one AC row {frequency re im}
# of its output, with 1 A driven into its virtual ground: the feedback
# admittance is -1 / V(out), and its imaginary part is 2 pi f C.
proc measure::feedback_capacitance {row} {
    if {[llength $row] < 3} {
        error "measure: an AC row needs frequency, real and imaginary part"
    }
    lassign $row frequency re im
    foreach value [list $frequency $re $im] {
        if {![finite $value]} {
            error "measure: not a number in the AC row: $value"
        }
    }
    if {$frequency <= 0} {
        error "measure: frequency $frequency is not positive"
    }
    lassign [complex_div -1.0 0.0 $re $im] - admittance_im
    set capacitance [expr {$admittance_im / (2.0 * acos(-1.0) * $frequency)}]
    if {$capacitance <= 0} {
        error "measure: feedback capacitance $capacitance is not positive"
    }
    return $capacitance
}

# ----------------------------------------------------------------------------
# Block-bench readings
# ----------------------------------------------------------------------------

# Error of a measured current against its expected value, in percent. A
# current of the wrong sign fails, since it means a swapped terminal.
proc measure::ratio_error_pct {measured expected} {
    foreach value [list $measured $expected] {
        if {![finite $value]} {
            error "measure: not a number: $value"
        }
    }
    if {$expected <= 0} {
        error "measure: expected value $expected is not positive"
    }
    if {$measured <= 0} {
        error "measure: measured value $measured flows the wrong way"
    }
    return [expr {100.0 * ($measured / $expected - 1.0)}]
}

# Lag of an integrator at one ramp: VG is read where VINT passes level
# rising and falling between time0 and time1, the ramp's slope from VINT
# half_width either side of each passage. Returns a dict with the lag
# (half the VG difference over the mean slope), the VG shift, the slope and
# both passage times.
proc measure::ramp_lag {rows column_vint column_vg level time0 time1 half_width} {
    set rise [lindex [crossings $rows $level rise $time0 $column_vint] 0]
    set fall [lindex [crossings $rows $level fall $time0 $column_vint] 0]
    if {$rise eq "" || $fall eq "" || $rise > $time1 || $fall > $time1} {
        error "measure: VINT does not pass $level both ways between $time0 and $time1"
    }
    set slopes {}
    foreach time [list $rise $fall] {
        set before [value_at $rows [expr {$time - $half_width}] $column_vint]
        set after [value_at $rows [expr {$time + $half_width}] $column_vint]
        lappend slopes [expr {abs($after - $before) / (2.0 * $half_width)}]
    }
    set slope [expr {([lindex $slopes 0] + [lindex $slopes 1]) / 2.0}]
    if {$slope <= 0} {
        error "measure: VINT does not ramp at $level"
    }
    set shift [expr {abs([value_at $rows $rise $column_vg] - [value_at $rows $fall $column_vg]) / 2.0}]
    return [dict create lag_s [expr {$shift / $slope}] shift_v $shift slope $slope \
        rise_s $rise fall_s $fall]
}

# Slew of a step from 20 % to 80 % of its swing, in units a second. The
# levels before and after the step are read at time_before and time_after;
# the step starts after time_start and must rise.
proc measure::step_slew {rows column time_before time_after time_start} {
    set low [value_at $rows $time_before $column]
    set high [value_at $rows $time_after $column]
    if {$high <= $low} {
        error "measure: the step does not rise ($low to $high)"
    }
    set level20 [expr {$low + 0.2 * ($high - $low)}]
    set level80 [expr {$low + 0.8 * ($high - $low)}]
    set time20 [lindex [crossings $rows $level20 rise $time_start $column] 0]
    set time80 [lindex [crossings $rows $level80 rise $time_start $column] 0]
    if {$time20 eq "" || $time80 eq "" || $time80 <= $time20} {
        error "measure: the step does not pass 20 % and 80 % in order"
    }
    return [expr {0.6 * ($high - $low) / ($time80 - $time20)}]
}

# Last sample time at which a column lies more than tolerance from target;
# the start of the data where it never does.
proc measure::settle_time {rows column target tolerance} {
    if {$tolerance <= 0} {
        error "measure: tolerance $tolerance is not positive"
    }
    set last [lindex $rows 0 0]
    foreach row $rows {
        set value [lindex $row $column]
        if {![finite $value]} {
            error "measure: not a number in column $column: $value"
        }
        if {abs($value - $target) > $tolerance} {
            set last [lindex $row 0]
        }
    }
    if {$last == [lindex $rows end 0]} {
        error "measure: column $column never settles within $tolerance of $target"
    }
    return $last
}

# Power that a set of sources delivers, from pairs {voltage current}, where
# the current is the branch current that ngspice reports: positive into the
# source's positive terminal, so a source that delivers power reads negative.
proc measure::delivered_power {pairs} {
    if {[llength $pairs] == 0} {
        error "measure: no sources"
    }
    set power 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "measure: a source needs a voltage and a current: $pair"
        }
        lassign $pair voltage current
        if {![finite $voltage] || ![finite $current]} {
            error "measure: not a number in source $pair"
        }
        set power [expr {$power - $voltage * $current}]
    }
    return $power
}

# Largest change in percent between two sets of figures, over the names
# that match pattern, with the name that moved most. Both sets must hold
# every such name.
proc measure::worst_change_pct {before after pattern} {
    set worst -1.0
    set worst_name ""
    foreach name [lsort [dict keys $before]] {
        if {![string match $pattern $name]} continue
        if {![dict exists $after $name]} {
            error "measure: figure $name is missing from the second run"
        }
        set reference [dict get $before $name]
        if {$reference == 0} {
            error "measure: figure $name is zero"
        }
        set change [expr {100.0 * abs([dict get $after $name] - $reference) / abs($reference)}]
        if {$change > $worst} {
            set worst $change
            set worst_name $name
        }
    }
    if {$worst_name eq ""} {
        error "measure: no figure matches $pattern"
    }
    return [list $worst $worst_name]
}

# Least-squares line through a column between two times: {offset slope},
# with the offset taken at time zero.
proc measure::line_between {rows time0 time1 {column 1}} {
    set n 0
    set st 0.0; set sv 0.0; set stt 0.0; set stv 0.0
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $time0 || $t > $time1} continue
        set v [lindex $row $column]
        incr n
        set st [expr {$st + $t}]
        set sv [expr {$sv + $v}]
        set stt [expr {$stt + $t * $t}]
        set stv [expr {$stv + $t * $v}]
    }
    if {$n < 3} {
        error "measure: fewer than three samples between $time0 and $time1"
    }
    set det [expr {$n * $stt - $st * $st}]
    if {$det <= 0} {
        error "measure: the samples between $time0 and $time1 span no time"
    }
    set slope [expr {($n * $stv - $st * $sv) / $det}]
    return [list [expr {($sv - $slope * $st) / $n}] $slope]
}

# Disturbance of VG and the step in VINT at a switch edge at time edge.
# VG is taken against its mean over the settled stretch before the edge,
# its largest excursion within after of the edge; the VINT step is the gap
# at the edge between the ramps before and after, each fitted over span
# and extrapolated, so the reversal of the ramp itself adds nothing.
proc measure::edge_kick {rows column_vg column_vint edge before after span} {
    lassign [line_between $rows [expr {$edge - $before}] [expr {$edge - $before / 4.0}] $column_vg] vg_offset vg_slope
    set vg_rest [expr {$vg_offset + $vg_slope * ($edge - $before / 2.0)}]
    set peak 0.0
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $edge || $t > $edge + $after} continue
        set deviation [expr {[lindex $row $column_vg] - $vg_rest}]
        if {abs($deviation) > abs($peak)} {
            set peak $deviation
        }
    }
    lassign [line_between $rows [expr {$edge - $before}] [expr {$edge - $before + $span}] $column_vint] a0 b0
    lassign [line_between $rows [expr {$edge + $after}] [expr {$edge + $after + $span}] $column_vint] a1 b1
    set step [expr {($a1 + $b1 * $edge) - ($a0 + $b0 * $edge)}]
    return [dict create vg_peak_v $peak vint_step_v $step]
}

# Charge that a current carries beyond its settled value in the window
# after an edge, counted along the settled current: the integral over
# [edge, edge + window] less the settled current, the mean over the next
# window, times the window.
proc measure::excess_charge {rows column edge window} {
    set settled [mean_between $rows [expr {$edge + $window}] [expr {$edge + 2.0 * $window}] $column]
    if {$settled == 0} {
        error "measure: no settled current after the edge at $edge"
    }
    set total [expr {[mean_between $rows $edge [expr {$edge + $window}] $column] * $window}]
    set excess [expr {$total - $settled * $window}]
    return [expr {$settled > 0 ? $excess : -$excess}]
}

# Saturation margin Vds - Vdsat of a device, by magnitude, so PMOS and NMOS
# readings compare alike; negative in triode.
proc measure::saturation_margin {vds vdsat} {
    foreach value [list $vds $vdsat] {
        if {![finite $value]} {
            error "measure: not a number: $value"
        }
    }
    if {$vds * $vdsat < 0} {
        error "measure: Vds $vds and Vdsat $vdsat differ in sign"
    }
    return [expr {abs($vds) - abs($vdsat)}]
}

# ----------------------------------------------------------------------------
# Sensor faults
# ----------------------------------------------------------------------------

# Edges of a column through level, as a time-ordered list of {time rise|fall},
# after every pulse narrower than min_width is taken out with both its edges.
# A one-step glitch of the time step thus never reads as a period.
proc measure::clean_edges {rows level min_width {start 0.0} {column 1}} {
    if {![finite $min_width] || $min_width <= 0} {
        error "measure: pulse width $min_width is not positive"
    }
    set edges {}
    foreach time [crossings $rows $level rise $start $column] {
        lappend edges [list $time rise]
    }
    foreach time [crossings $rows $level fall $start $column] {
        lappend edges [list $time fall]
    }
    set edges [lsort -real -index 0 $edges]
    set changed 1
    while {$changed} {
        set changed 0
        for {set k 0} {$k < [llength $edges] - 1} {incr k} {
            set gap [expr {[lindex $edges $k+1 0] - [lindex $edges $k 0]}]
            if {$gap < $min_width} {
                set edges [lreplace $edges $k $k+1]
                set changed 1
                break
            }
        }
    }
    return $edges
}

# Largest of a list of periods against a reference period, in percent.
proc measure::worst_ratio_pct {periods reference} {
    if {![finite $reference] || $reference <= 0} {
        error "measure: reference period $reference is not positive"
    }
    if {[llength $periods] < 1} {
        error "measure: no period to compare"
    }
    set worst {}
    foreach period $periods {
        if {![finite $period] || $period <= 0} {
            error "measure: period $period is not positive"
        }
        set ratio [expr {100.0 * $period / $reference}]
        if {$worst eq "" || $ratio > $worst} {
            set worst $ratio
        }
    }
    return $worst
}

# Number of steps along a list of periods, taken in order of falling
# resistance, where the period rises by more than tolerance_pct percent of
# the one before it. A period that falls or holds within the tolerance, as
# at a current clamp, does not count.
proc measure::period_rises {periods tolerance_pct} {
    if {![finite $tolerance_pct] || $tolerance_pct < 0} {
        error "measure: tolerance $tolerance_pct is not a percentage"
    }
    if {[llength $periods] < 2} {
        error "measure: rises need two periods or more"
    }
    foreach period $periods {
        if {![finite $period] || $period <= 0} {
            error "measure: period $period is not positive"
        }
    }
    set count 0
    foreach before [lrange $periods 0 end-1] after [lrange $periods 1 end] {
        if {$after > $before * (1.0 + $tolerance_pct / 100.0)} {
            incr count
        }
    }
    return $count
}

# Delay from the first crossing of one column to the first crossing of
# another, both at or after start; negative where the second comes first.
proc measure::edge_delay {rows column_in level_in edge_in column_out level_out edge_out start} {
    set time_in [lindex [crossings $rows $level_in $edge_in $start $column_in] 0]
    set time_out [lindex [crossings $rows $level_out $edge_out $start $column_out] 0]
    if {$time_in eq ""} {
        error "measure: column $column_in never crosses $level_in ($edge_in) after $start"
    }
    if {$time_out eq ""} {
        error "measure: column $column_out never crosses $level_out ($edge_out) after $start"
    }
    return [expr {$time_out - $time_in}]
}

# Number of crossings of level, either way, at or after start.
proc measure::edge_count {rows level {start 0.0} {column 1}} {
    return [expr {[llength [crossings $rows $level rise $start $column]]
                  + [llength [crossings $rows $level fall $start $column]]}]
}

# ----------------------------------------------------------------------------
# Start-up from a supply ramp
# ----------------------------------------------------------------------------

# Figures of one start-up run: Q in column 1 and the supply in column
# supply_column. Periods count from the first clean Q edge, the release of
# the hold, and the fourth is held against the last. A first edge before
# fine, where the step was still coarse, or fewer than eight periods after
# it, fails.
proc measure::startup_run {rows level supply_column fine} {
    variable min_pulse_s
    set edges [clean_edges $rows $level $min_pulse_s]
    if {[llength $edges] == 0} {
        error "measure: Q never crosses $level after the ramp"
    }
    set first [lindex $edges 0 0]
    if {$first < $fine} {
        error "measure: first Q edge at $first s, before the fine step from $fine s"
    }
    set periods [periods $rows $level $first]
    if {[llength $periods] < 8} {
        error "measure: only [llength $periods] periods after the first Q edge"
    }
    set fourth [lindex $periods 3]
    set settled [lindex $periods end]
    return [dict create first_edge_s $first \
        first_edge_supply_v [value_at $rows $first $supply_column] \
        fourth_s $fourth settled_s $settled \
        error_pct [error_pct $fourth $settled]]
}

# Figures of a run through a supply dip: Q in column 1, the supply in 3
# and READY in 5. READY's first fall and the rise after it bound the hold.
# Q moves with the hold signal a little ahead of the READY pin, so Q edges
# are counted from settle after the fall to settle before the rise, and
# the periods count from settle before the rise, the fourth held against
# the last.
proc measure::brownout_run {rows level settle} {
    variable min_pulse_s
    set fall [lindex [crossings $rows $level fall 0.0 5] 0]
    if {$fall eq ""} {
        error "measure: READY never falls"
    }
    set rise [lindex [crossings $rows $level rise $fall 5] 0]
    if {$rise eq ""} {
        error "measure: READY never rises after its fall at $fall s"
    }
    set held 0
    foreach edge [clean_edges $rows $level $min_pulse_s [expr {$fall + $settle}]] {
        if {[lindex $edge 0] < $rise - $settle} {
            incr held
        }
    }
    set periods [periods $rows $level [expr {$rise - $settle}]]
    if {[llength $periods] < 8} {
        error "measure: only [llength $periods] periods after READY rises"
    }
    set fourth [lindex $periods 3]
    set settled [lindex $periods end]
    return [dict create hold_supply_v [value_at $rows $fall 3] \
        release_supply_v [value_at $rows $rise 3] held_edges $held \
        hold_s [expr {$rise - $fall}] fourth_s $fourth settled_s $settled \
        error_pct [error_pct $fourth $settled]]
}

# The largest of a list of numbers, with its index.
proc measure::largest {values} {
    if {[llength $values] == 0} {
        error "measure: no value to compare"
    }
    set worst {}
    set worst_index -1
    set index 0
    foreach value $values {
        if {![finite $value]} {
            error "measure: not a number: $value"
        }
        if {$worst eq "" || $value > $worst} {
            set worst $value
            set worst_index $index
        }
        incr index
    }
    return [list $worst $worst_index]
}

# ----------------------------------------------------------------------------
# Counter bench logs
# ----------------------------------------------------------------------------
# benches/counter_tb.sv runs in two groups, each printing one line a case
# and a summary:
#   case NAME pass: what was seen
#   case NAME fail: what was seen
#   summary: N cases, F failures
# benches/counter_reset_tb.sv prints one line a stage and a summary:
#   reset asserted: U unknown bits in S samples of B bits
#   reset running: U unknown bits in S samples of B bits, W words
#   reset summary: U unknown bits
namespace eval measure {
    variable counter_cases {
        running {words_100k words_1m words_20m release_q_high release_q_low
                 reset_mid_window stop_mid_window restart_after_overflow
                 release_from_hold brownout_mid_window valid_pulse word_held}
        stopped {stop_from_reset ready_toggle_stopped}
    }
}

# Failed cases in the log text of one group whose cases are listed. A case
# missing or printed twice, a case not in the list, a garbled case or summary
# line, or a summary missing or at odds with the case lines fails.
proc measure::counter_failures {text cases} {
    set seen [dict create]
    set summary {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match case* $line]} {
            if {![regexp {^case ([a-z0-9_]+) (pass|fail): \S.*$} $line -> name verdict]} {
                error "measure: garbled case line: $line"
            }
            if {$name ni $cases} {
                error "measure: case $name is not one of the bench's cases"
            }
            if {[dict exists $seen $name]} {
                error "measure: case $name printed twice"
            }
            dict set seen $name $verdict
        } elseif {[string match summary* $line]} {
            if {![regexp {^summary: ([0-9]+) cases, ([0-9]+) failures$} $line -> count failed]} {
                error "measure: garbled summary line: $line"
            }
            if {$summary ne ""} {
                error "measure: summary printed twice"
            }
            set summary [list [scan $count %d] [scan $failed %d]]
        }
    }
    foreach name $cases {
        if {![dict exists $seen $name]} {
            error "measure: case $name was not printed"
        }
    }
    if {$summary eq ""} {
        error "measure: no summary line, the bench did not finish"
    }
    set failures 0
    dict for {name verdict} $seen {
        if {$verdict eq "fail"} {
            incr failures
        }
    }
    if {$summary ne [list [dict size $seen] $failures]} {
        error "measure: summary [lindex $summary 0] cases, [lindex $summary 1] failures, but\
            the lines hold [dict size $seen] cases, $failures failures"
    }
    return $failures
}

# Unknown output bits in the log text of the reset test. Each stage must be
# printed once with samples and, running, words; the summary must be their sum.
proc measure::reset_unknowns {text} {
    set stages [dict create]
    set summary {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match reset* $line]} continue
        if {[regexp {^reset (asserted|running): ([0-9]+) unknown bits in ([0-9]+) samples of ([0-9]+) bits(?:, ([0-9]+) words)?$} \
                 $line -> stage unknown samples bits words]} {
            if {[dict exists $stages $stage]} {
                error "measure: reset stage $stage printed twice"
            }
            lassign [lmap field [list $unknown $samples $bits $words] {scan $field %d}] \
                unknown samples bits words
            if {$samples == 0 || $bits == 0} {
                error "measure: reset stage $stage took no sample"
            }
            if {$stage eq "running" && ($words eq "" || $words == 0)} {
                error "measure: the reset test published no word after the release"
            }
            dict set stages $stage $unknown
        } elseif {[regexp {^reset summary: ([0-9]+) unknown bits$} $line -> total]} {
            if {$summary ne ""} {
                error "measure: reset summary printed twice"
            }
            set summary [scan $total %d]
        } else {
            error "measure: garbled reset line: $line"
        }
    }
    foreach stage {asserted running} {
        if {![dict exists $stages $stage]} {
            error "measure: reset stage $stage was not printed"
        }
    }
    if {$summary eq ""} {
        error "measure: no reset summary line, the test did not finish"
    }
    set unknowns [expr {[dict get $stages asserted] + [dict get $stages running]}]
    if {$summary != $unknowns} {
        error "measure: reset summary $summary unknown bits, but the stages hold $unknowns"
    }
    return $unknowns
}

# ----------------------------------------------------------------------------
# Jitter from .noise
# ----------------------------------------------------------------------------
namespace eval measure {
    variable boltzmann 1.380649e-23
}

# Spectrum from a .noise wrdata file: a list of {frequency density}, the
# density (V or A per root hertz) from the given column. Frequencies must
# rise and densities must be positive.
proc measure::read_spectrum {path {column 1}} {
    set spectrum {}
    foreach row [read_table $path [expr {$column + 1}]] {
        set frequency [lindex $row 0]
        set density [lindex $row $column]
        if {$frequency <= 0 || $density <= 0} {
            error "measure: $path: frequency $frequency, density $density"
        }
        if {[llength $spectrum] > 0 && $frequency <= [lindex $spectrum end 0]} {
            error "measure: $path: frequencies do not rise at $frequency"
        }
        lappend spectrum [list $frequency $density]
    }
    return $spectrum
}

# Power density at a frequency inside the spectrum, by a power law between
# the two neighbouring points.
proc measure::spectrum_psd {spectrum frequency} {
    set low 0
    set high [expr {[llength $spectrum] - 1}]
    if {$frequency < [lindex $spectrum $low 0] || $frequency > [lindex $spectrum $high 0]} {
        error "measure: $frequency Hz lies outside the spectrum"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $spectrum $middle 0] <= $frequency} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $spectrum $low] f0 d0
    lassign [lindex $spectrum $high] f1 d1
    set slope [expr {2.0 * log($d1 / $d0) / log($f1 / $f0)}]
    return [expr {$d0 * $d0 * pow($frequency / $f0, $slope)}]
}

# Integral of the power density times weight(f) from f_low to the end of
# the spectrum, by the midpoint rule on steps of 1 % of f, held to at most
# fine_step below fine_until so that a weight that ripples there is
# followed. weight is a command prefix called with the frequency.
proc measure::weighted_power {spectrum f_low weight {fine_step Inf} {fine_until 0.0}} {
    if {[llength $spectrum] < 2} {
        error "measure: a spectrum needs two points or more"
    }
    set f_end [lindex $spectrum end 0]
    if {![finite $f_low] || $f_low < [lindex $spectrum 0 0] || $f_low >= $f_end} {
        error "measure: lower frequency $f_low Hz lies outside the spectrum"
    }
    set total 0.0
    set frequency $f_low
    while {$frequency < $f_end} {
        set step [expr {0.01 * $frequency}]
        if {$frequency < $fine_until && $step > $fine_step} {
            set step $fine_step
        }
        set step [expr {min($step, $f_end - $frequency)}]
        set middle [expr {$frequency + 0.5 * $step}]
        set total [expr {$total + [spectrum_psd $spectrum $middle] * [{*}$weight $middle] * $step}]
        set frequency [expr {$frequency + $step}]
    }
    return $total
}

# A decision taken over the comparator's delay at the slope: one pole with
# the noise bandwidth of an average over that delay, 1/(2 delay).
proc measure::decision_weight {delay frequency} {
    set x [expr {acos(-1.0) * $frequency * $delay}]
    return [expr {1.0 / (1.0 + $x * $x)}]
}

# Rms noise at a decision, from the density referred to VINT.
proc measure::decision_noise_v {spectrum f_low delay} {
    if {![finite $delay] || $delay <= 0} {
        error "measure: decision delay $delay s is not positive"
    }
    return [expr {sqrt([weighted_power $spectrum $f_low [list measure::decision_weight $delay]])}]
}

# |W(f)|^2 of a window of length T that integrates a current into charge:
# (sin(pi f T) / (pi f))^2, and its mean over a ripple beyond 50 / T.
proc measure::window_weight {window frequency} {
    set pi [expr {acos(-1.0)}]
    if {$frequency * $window < 50.0} {
        set ripple [expr {sin($pi * $frequency * $window) / ($pi * $frequency)}]
        return [expr {$ripple * $ripple}]
    }
    return [expr {0.5 / ($pi * $frequency * $pi * $frequency)}]
}

# Rms charge that a current noise integrates over a window, in coulomb.
proc measure::window_charge_c {spectrum f_low window} {
    if {![finite $window] || $window <= 0} {
        error "measure: window $window s is not positive"
    }
    set power [weighted_power $spectrum $f_low [list measure::window_weight $window] \
        [expr {0.05 / $window}] [expr {50.0 / $window}]]
    return [expr {sqrt($power)}]
}

# Mean power density of two spectra on the same frequencies, as a spectrum.
proc measure::mean_spectrum {first second} {
    if {[llength $first] != [llength $second]} {
        error "measure: the spectra differ in length"
    }
    set result {}
    foreach a $first b $second {
        lassign $a f0 d0
        lassign $b f1 d1
        if {abs($f1 - $f0) > 1e-6 * $f0} {
            error "measure: the spectra differ in frequency at $f0 Hz"
        }
        lappend result [list $f0 [expr {sqrt(0.5 * ($d0 * $d0 + $d1 * $d1))}]]
    }
    return $result
}

# Rms noise at each trip, referred to VINT, that gives a window of periods
# the variance of the estimate. A window from one bottom turning point to
# the one periods later moves by twice each top (H) and each inner bottom
# (L) and once each end, over the slope; charge noise over the window moves
# it by charge over Cf, as a voltage. The model draws the same rms at every
# trip, so it counts 8 periods - 2 equal terms.
proc measure::trip_noise_v {high_v low_v charge_c cf_f periods} {
    foreach value [list $high_v $low_v $charge_c] {
        if {![finite $value] || $value < 0} {
            error "measure: noise figure $value is not a magnitude"
        }
    }
    if {![finite $cf_f] || $cf_f <= 0} {
        error "measure: Cf $cf_f F is not positive"
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        error "measure: $periods is not a count of periods"
    }
    set charge_v [expr {$charge_c / $cf_f}]
    set variance [expr {4.0 * $periods * $high_v * $high_v
                        + (4.0 * $periods - 2.0) * $low_v * $low_v
                        + $charge_v * $charge_v}]
    return [expr {sqrt($variance / (8.0 * $periods - 2.0))}]
}

# Rms of a window of periods that trip noise alone gives, in seconds.
proc measure::window_jitter_s {trip_noise_v slope periods} {
    if {![finite $slope] || $slope <= 0} {
        error "measure: slope $slope V/s is not positive"
    }
    return [expr {sqrt(8.0 * $periods - 2.0) * $trip_noise_v / $slope}]
}

# Words that the jitter bench printed, one "word N" line each, checked
# against the count it was asked for. Any other line but the simulator's
# closing note fails.
proc measure::read_words {path count} {
    if {![file readable $path]} {
        error "measure: no word list $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set words {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {*$finish called*} $line]} {
            continue
        }
        if {![regexp {^word ([0-9]+)$} $line -> word]} {
            error "measure: $path: not a word: $line"
        }
        lappend words [scan $word %d]
    }
    if {[llength $words] != $count} {
        error "measure: $path holds [llength $words] words, not $count"
    }
    return $words
}

# Mean, rms deviation and effective bits log2(mean / rms) of a list of
# words.
proc measure::effective_bits {words} {
    set count [llength $words]
    if {$count < 2} {
        error "measure: effective bits need two words or more"
    }
    set sum 0.0
    foreach word $words {
        if {![finite $word] || $word <= 0} {
            error "measure: word $word is not positive"
        }
        set sum [expr {$sum + $word}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach word $words {
        set squares [expr {$squares + ($word - $mean) * ($word - $mean)}]
    }
    set rms [expr {sqrt($squares / $count)}]
    if {$rms == 0} {
        error "measure: the words do not spread, no noise reached them"
    }
    return [dict create mean $mean rms $rms bits [expr {log($mean / $rms) / log(2.0)}]]
}

# Thermal noise at a resistor against 4kTR. The resistor is fed through a
# noiseless feed resistor, and gain is the voltage gain from the feed.
proc measure::thermal_ratio {density gain feed_ohm temp_c} {
    variable boltzmann
    if {![finite $gain] || $gain <= 0 || $gain >= 1} {
        error "measure: feed gain $gain is not between 0 and 1"
    }
    if {![finite $density] || $density < 0} {
        error "measure: noise density $density is not a magnitude"
    }
    set resistance [expr {$feed_ohm * $gain / (1.0 - $gain)}]
    set expected [expr {sqrt(4.0 * $boltzmann * ($temp_c + 273.15) * $resistance)}]
    return [expr {$density / $expected}]
}

# ----------------------------------------------------------------------------
# Supply-good detector
# ----------------------------------------------------------------------------

# Supplies at which an output (column) crosses half the supply (column
# supply_column) in the given direction, once the supply is above floor:
# a list of supplies, linearly interpolated, in time order.
proc measure::switch_supplies {rows supply_column column edge floor} {
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not $edge"
    }
    set result {}
    set previous {}
    foreach row $rows {
        set supply [lindex $row $supply_column]
        set excess [expr {[lindex $row $column] - 0.5 * $supply}]
        if {$previous ne {} && $supply > $floor && [lindex $previous 0] > $floor} {
            lassign $previous supply0 excess0
            set up [expr {$excess0 < 0.0 && $excess >= 0.0}]
            set down [expr {$excess0 > 0.0 && $excess <= 0.0}]
            if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
                lappend result [expr {$supply0 + ($supply - $supply0) * $excess0 / ($excess0 - $excess)}]
            }
        }
        set previous [list $supply $excess]
    }
    return $result
}

# The one supply at which the output switches in the given direction; none
# or more than one is an error, since a second switch is a glitch.
proc measure::switch_supply {rows supply_column column edge floor} {
    set supplies [switch_supplies $rows $supply_column $column $edge $floor]
    if {[llength $supplies] != 1} {
        error "measure: output switched [llength $supplies] times on the $edge, not once"
    }
    return [lindex $supplies 0]
}

# Lowest supply of a sweep from which every period up to the highest supply
# lies within tolerance_pct of the period at the highest supply. Supplies
# may come in any order.
proc measure::good_supply {supplies periods tolerance_pct} {
    if {[llength $supplies] != [llength $periods] || [llength $supplies] < 2} {
        error "measure: good_supply needs two or more supplies, each with a period"
    }
    set pairs {}
    foreach supply $supplies period $periods {
        if {![finite $supply] || ![finite $period] || $period <= 0.0} {
            error "measure: not a supply and period: $supply $period"
        }
        lappend pairs [list [expr {double($supply)}] [expr {double($period)}]]
    }
    set pairs [lsort -real -decreasing -index 0 $pairs]
    set reference [lindex $pairs 0 1]
    set good [lindex $pairs 0 0]
    foreach pair [lrange $pairs 1 end] {
        lassign $pair supply period
        if {abs(100.0 * ($period / $reference - 1.0)) > $tolerance_pct} {
            break
        }
        set good $supply
    }
    return $good
}

# Shift of each period of a supply sweep against the period at the own
# supply, in percent, in the order given. The sweep must hold the own
# supply once as its highest (within 1 mV), reach down to floor, and leave
# no gap wider than max_gap between neighbouring supplies from floor up.
proc measure::supply_shifts {supplies periods own floor max_gap} {
    if {[llength $supplies] != [llength $periods] || [llength $supplies] < 2} {
        error "measure: a supply sweep needs two or more supplies, each with a period"
    }
    foreach value [concat $supplies $periods [list $own $floor $max_gap]] {
        if {![finite $value] || $value <= 0.0} {
            error "measure: not a positive supply, period or bound: $value"
        }
    }
    set sorted [lsort -real -decreasing $supplies]
    if {abs([lindex $sorted 0] - $own) > 1e-3} {
        error "measure: the highest supply [lindex $sorted 0] V is not the own supply $own V"
    }
    if {abs([lindex $sorted 1] - $own) <= 1e-3} {
        error "measure: the own supply $own V appears twice"
    }
    if {[lindex $sorted end] > $floor + 1e-6} {
        error "measure: the sweep starts at [lindex $sorted end] V, above $floor V"
    }
    foreach high [lrange $sorted 0 end-1] low [lrange $sorted 1 end] {
        if {$high > $floor && $high - $low > $max_gap + 1e-6} {
            error "measure: gap from $low to $high V is wider than $max_gap V"
        }
    }
    set reference [lindex $periods [lsearch -real $supplies [lindex $sorted 0]]]
    return [lmap period $periods {expr {100.0 * ($period / $reference - 1.0)}}]
}

# The counter's first word after a release: Q in column 1, READY in
# ready_column. Rising Q edges are counted from READY's rise (through
# level, read once; READY falling again fails); the counter discards the
# period from the first to the second and publishes the next eight, so the
# word is the time from the second rise to the tenth. It is held against
# the last whole period of the run, which must end after the word: at least
# eleven periods after the release. Pulses shorter than min_pulse_s are
# taken out first.
proc measure::first_word {rows level ready_column} {
    variable min_pulse_s
    set ready_rises [crossings $rows $level rise 0.0 $ready_column]
    if {[llength $ready_rises] == 0} {
        error "measure: READY never rises through $level"
    }
    set ready [lindex $ready_rises 0]
    if {[llength [crossings $rows $level fall $ready $ready_column]] > 0} {
        error "measure: READY falls again after its rise at $ready s"
    }
    set rises {}
    foreach edge [clean_edges $rows $level $min_pulse_s $ready] {
        if {[lindex $edge 1] eq "rise"} {
            lappend rises [lindex $edge 0]
        }
    }
    if {[llength $rises] < 12} {
        error "measure: only [expr {max([llength $rises] - 1, 0)}] periods after READY rises, eleven needed"
    }
    set word [expr {[lindex $rises 9] - [lindex $rises 1]}]
    set settled [expr {[lindex $rises end] - [lindex $rises end-1]}]
    return [dict create ready_s $ready word_s $word settled_s $settled \
        periods [expr {[llength $rises] - 1}] \
        error_pct [error_pct [expr {$word / 8.0}] $settled]]
}
