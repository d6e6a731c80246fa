# ============================================================================
# low_supply.tcl    good supply and period against supply, as tables
# ============================================================================
# Usage: tclsh scripts/low_supply.tcl RUNS CORNER ..., after make low_supply
# ran the low_supply bench into RUNS/low_supply.CORNER.R at 0 and 70 C for
# R = 1e6 and 1e5. Prints the tables of doc/low_supply.md and writes the
# plot data build/plots/low_supply_CORNER_TEMP_R.dat (supply, period, shift).

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval low_supply {
    variable resistances {1e6 1e5}
    variable temperatures {0 70}
}

# Figures of every run of one corner: a dict keyed by {temperature ohm},
# each a dict of supply_v, good_supply_v and the list of {supply period
# shift}. Both temperatures and both resistances must be there.
proc low_supply::corner_runs {runs corner} {
    variable resistances
    variable temperatures
    set result [dict create]
    foreach folder [glob -nocomplain -type d [file join $runs low_supply.$corner.* spec low_supply ${corner}_*]] {
        if {![regexp {_temp_([0-9.]+)} [file tail $folder] -> temp]} {
            error "low_supply: no temperature in the run name [file tail $folder]"
        }
        set figures [measure::read_figures [file join $folder post.log]]
        set ohm [measure::figure $figures rsense_ohm]
        set points {}
        dict for {name value} $figures {
            if {[regexp {^period_([0-9]+)_us$} $name -> tag]} {
                lappend points [list [expr {$tag / 100.0}] $value [measure::figure $figures shift_${tag}_pct]]
            }
        }
        if {[llength $points] < 2} {
            error "low_supply: fewer than two supplies in [file tail $folder]"
        }
        set key [list [format %.0f $temp] [format %.0e $ohm]]
        if {[dict exists $result $key]} {
            error "low_supply: two runs of $corner at $key"
        }
        dict set result $key [dict create supply_v [measure::figure $figures supply_v] \
            good_supply_v [measure::figure $figures good_supply_v] \
            points [lsort -real -index 0 $points]]
    }
    foreach temp $temperatures {
        foreach ohm $resistances {
            if {![dict exists $result [list $temp [format %.0e $ohm]]]} {
                error "low_supply: no run of $corner at $temp C and $ohm ohm under $runs"
            }
        }
    }
    return $result
}

proc low_supply::main {runs corners} {
    variable resistances
    variable temperatures
    set root [file dirname [file dirname [file normalize [info script]]]]
    set work [file join $root build plots]
    file mkdir $work
    set all [dict create]
    foreach corner $corners {
        dict set all $corner [corner_runs $runs $corner]
    }

    puts "The good supply of a corner is the lowest supply of the sweep from which"
    puts "every 1 MOhm period up to the corner's own supply lies within 0.2 % of the"
    puts "period at that supply (row good_supply, at most 1.50 V). The 100 kOhm"
    puts "column applies the same reading to the 100 kOhm periods, for information."
    puts ""
    puts "| Corner   | Temp (C) | Own (V) | Good, 1 MOhm (V) | Good, 100 kOhm (V) |"
    puts "|----------|----------|---------|------------------|--------------------|"
    foreach corner $corners {
        foreach temp $temperatures {
            set high [dict get $all $corner [list $temp 1e+06]]
            set low [dict get $all $corner [list $temp 1e+05]]
            puts [format "| %-8s | %8s | %7.2f | %16.2f | %18.2f |" $corner $temp \
                [dict get $high supply_v] [dict get $high good_supply_v] [dict get $low good_supply_v]]
        }
    }
    foreach corner $corners {
        foreach temp $temperatures {
            set high [dict get $all $corner [list $temp 1e+06]]
            set low [dict get $all $corner [list $temp 1e+05]]
            puts ""
            puts "Periods at $corner, $temp C:"
            puts ""
            puts "| Supply (V) | 1 MOhm (us) | Shift (%) | 100 kOhm (us) | Shift (%) |"
            puts "|------------|-------------|-----------|---------------|-----------|"
            foreach a [dict get $high points] b [dict get $low points] {
                lassign $a supply period shift
                lassign $b supply_b period_b shift_b
                if {$supply != $supply_b} {
                    error "low_supply: the sweeps of $corner at $temp C differ in supply"
                }
                puts [format "| %-10.2f | %11.3f | %9.3f | %13.4f | %9.3f |" \
                    $supply $period $shift $period_b $shift_b]
            }
            foreach ohm $resistances {
                set handle [open [file join $work low_supply_${corner}_${temp}_[format %.0e $ohm].dat] w]
                foreach point [dict get $all $corner [list $temp [format %.0e $ohm]] points] {
                    puts $handle [join $point " "]
                }
                close $handle
            }
        }
    }
}

lassign $argv runs
set corners [lrange $argv 1 end]
if {$runs eq "" || [llength $corners] == 0} {
    puts stderr "low_supply: usage: tclsh scripts/low_supply.tcl RUNS CORNER ..."
    exit 2
}
if {[catch {low_supply::main $runs $corners} message]} {
    puts stderr $message
    exit 1
}
