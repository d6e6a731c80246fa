# ============================================================================
# measure.tcl    period, line-fit and loop-gain measurements
# ============================================================================
# Every procedure raises an error on a missing, short or garbled input, so a
# bench whose data cannot be read fails instead of printing a figure.

namespace eval measure {
    variable law_s_per_ohm 32e-12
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

# Periods between successive rising crossings.
proc measure::periods {rows level {start 0.0} {column 1}} {
    set edges [crossings $rows $level rise $start $column]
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
        set before {}
        foreach time [crossings $rows [expr {$level_in - $sign * $offset}] $edge_in $start $column_in] {
            if {$time < $time_out} {
                set before $time
            }
        }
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

# Rising edges that remain once pulses narrower than min_width are removed.
proc measure::clean_rises {rows level min_width {start 0.0} {column 1}} {
    set times {}
    foreach edge [clean_edges $rows $level $min_width $start $column] {
        if {[lindex $edge 1] eq "rise"} {
            lappend times [lindex $edge 0]
        }
    }
    return $times
}

# Last whole period between clean rising edges.
proc measure::clean_last_period {rows level min_width {start 0.0} {column 1}} {
    set rises [clean_rises $rows $level $min_width $start $column]
    if {[llength $rises] < 2} {
        error "measure: fewer than two rising edges, no period"
    }
    return [expr {[lindex $rises end] - [lindex $rises end-1]}]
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
