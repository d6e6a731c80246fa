# ============================================================================
# plots.tcl    the datasheet's plots from a sign-off run and the model sweep
# ============================================================================
# Usage: tclsh scripts/plots.tcl RUN SWEEP LABEL
#
# RUN is the output folder of `signoff run signoff/goomho.toml`
# (build/signoff/goomho), SWEEP the folder of make sweep (build/sweep), and
# LABEL names the run in each plot. Writes, with gnuplot:
#
#   doc/plots/period.png      period against R at tt, transistors (core
#                             extracted) with their fitted line, and the model
#   doc/plots/linearity.png   error against the fitted line at each corner,
#                             transistors, core extracted
#   doc/plots/mismatch.png    gain against 16 Cf R of the 40 mismatch samples
#                             at each corner, transistors, core extracted
#
# Every figure is read from the run's post logs; a missing one fails.
#
# Usage: tclsh scripts/plots.tcl --low_supply LABEL, after make low_supply
# wrote build/plots/low_supply_CORNER_TEMP_R.dat, writes
#
#   doc/plots/low_supply.png  period against supply, unheld, 1 MOhm and
#                             100 kOhm, each corner at 0 and 70 C, as the
#                             shift against the corner's own supply, core
#                             extracted

source [file join [file dirname [file normalize [info script]]] model.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set corners {tt ss_cold ff_hot}
set tags {100k 300k 1000k 3000k 10000k 20000k}

proc post_figures {folder} {
    return [measure::read_figures [file join $folder post.log]]
}

proc write_data {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

proc main {run sweep label} {
    global root corners tags
    set work [file join $root build plots]
    set out [file join $root doc plots]
    file mkdir $work $out

    # linearity at each corner: period and error at six resistances
    foreach corner $corners {
        set figures [post_figures [file join $run spec linearity $corner]]
        set rows {}
        foreach tag $tags {
            set ohm [expr {[string trimright $tag k] * 1e3}]
            lappend rows [list $ohm [measure::figure $figures period_${tag}_us] \
                [measure::figure $figures error_${tag}_pct]]
        }
        write_data [file join $work linearity_$corner.dat] $rows
        if {$corner eq "tt"} {
            set offset_us [expr {[measure::figure $figures offset_ns] * 1e-3}]
            set slope_us [expr {32e-6 * (1.0 + [measure::figure $figures gain_error_pct] / 100.0)}]
        }
    }

    # the model at tt, from the sweep's own log
    set model_rows [lmap pair [model::read_periods [file join $sweep tt model_tb.log]] {
        list [lindex $pair 0] [expr {[lindex $pair 1] * 1e6}]
    }]
    write_data [file join $work model_tt.dat] $model_rows

    # mismatch gains
    foreach corner $corners {
        set gains {}
        foreach folder [glob -nocomplain -directory [file join $run spec mismatch] ${corner}_sample_*] {
            lappend gains [list [measure::figure [post_figures $folder] gain_error_pct]]
        }
        if {[llength $gains] < 2} {
            error "fewer than two mismatch samples at $corner"
        }
        write_data [file join $work mismatch_$corner.dat] $gains
    }

    set script [string map [list @WORK@ $work @OUT@ $out @LABEL@ $label \
        @OFFSET@ $offset_us @SLOPE@ $slope_us] {
set terminal pngcairo size 640,420 font "sans,10"
set grid
set key top left
set bmargin 5
set label 1 "@LABEL@" at screen 0.99, screen 0.02 right font "sans,7"

set output "@OUT@/period.png"
set logscale xy
set format x "10^{%T}"
set xlabel "sensor resistance (ohm)"
set ylabel "period (us)"
set title "Period against resistance, tt"
plot [1e5:1e8] \
    "@WORK@/model_tt.dat" using 1:2 with lines lw 2 lc rgb "#9090c0" title "model (fitted at tt)", \
    @OFFSET@ + @SLOPE@ * x with lines dt 2 lc rgb "black" title "line fitted to the transistors", \
    "@WORK@/linearity_tt.dat" using 1:2 with points pt 7 ps 1.2 lc rgb "#c03030" title "transistors, core extracted"

set output "@OUT@/linearity.png"
unset logscale y
set format y "%g"
set logscale x
set xlabel "sensor resistance (ohm)"
set ylabel "error against the fitted line (%)"
set title "Linearity, core extracted (limit 2 %)"
plot [8e4:2.5e7] \
    "@WORK@/linearity_tt.dat" using 1:3 with linespoints pt 7 title "tt", \
    "@WORK@/linearity_ss_cold.dat" using 1:3 with linespoints pt 5 title "ss_cold" noenhanced, \
    "@WORK@/linearity_ff_hot.dat" using 1:3 with linespoints pt 9 title "ff_hot" noenhanced

set output "@OUT@/mismatch.png"
unset logscale x
set format x "%g"
set xlabel "gain against 16 Cf R (%)"
set ylabel "samples"
set title "Gain of 40 mismatch samples at each corner, core extracted (limit +-20 %)"
set key top center
set style fill solid 0.6
bin(v) = 0.5 * floor(v / 0.5) + 0.25
plot [-20:20] \
    "@WORK@/mismatch_tt.dat" using (bin($1)):(1) smooth frequency with boxes title "tt", \
    "@WORK@/mismatch_ss_cold.dat" using (bin($1)):(1) smooth frequency with boxes title "ss_cold" noenhanced, \
    "@WORK@/mismatch_ff_hot.dat" using (bin($1)):(1) smooth frequency with boxes title "ff_hot" noenhanced
}]
    set path [file join $work plots.gp]
    set handle [open $path w]
    puts $handle $script
    close $handle
    exec gnuplot $path 2>@1
}

# Period against supply from the data of make low_supply, two panels.
proc low_supply_plot {label} {
    global root corners
    set work [file join $root build plots]
    set out [file join $root doc plots]
    file mkdir $out
    set panels {}
    foreach ohm {1e+06 1e+05} title {"1 MOhm" "100 kOhm"} {
        set curves {}
        foreach corner $corners {
            foreach temp {0 70} {
                set path [file join $work low_supply_${corner}_${temp}_$ohm.dat]
                if {![file readable $path]} {
                    error "no data $path: run make low_supply first"
                }
                lappend curves "\"$path\" using 1:3 with linespoints title \"$corner, $temp C\" noenhanced"
            }
        }
        lappend panels "set title \"Period against supply, $title, hold forced off, core extracted\"\nplot \[1.43:2.0\] [join $curves {, }]"
    }
    set script [string map [list @OUT@ $out @LABEL@ $label] {
set terminal pngcairo size 640,720 font "sans,10"
set output "@OUT@/low_supply.png"
set grid
set key top right
set xlabel "supply (V)"
set ylabel "shift against the own supply (%)"
set label 1 "@LABEL@" at screen 0.99, screen 0.01 right font "sans,7" noenhanced
set arrow 1 from 1.5, graph 0 to 1.5, graph 1 nohead dt 2
set multiplot layout 2,1
}]
    append script [join $panels "\n"] "\nunset multiplot\n"
    set path [file join $work low_supply.gp]
    set handle [open $path w]
    puts $handle $script
    close $handle
    exec gnuplot $path 2>@1
}

if {[lindex $argv 0] eq "--low_supply" && [llength $argv] == 2} {
    if {[catch {low_supply_plot [lindex $argv 1]} message]} {
        puts stderr "plots: $message"
        exit 1
    }
    exit 0
}
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/plots.tcl RUN SWEEP LABEL"
    exit 2
}
if {[catch {main {*}$argv} message]} {
    puts stderr "plots: $message"
    exit 1
}
