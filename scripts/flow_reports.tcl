# ============================================================================
# flow_reports.tcl    figures of the counter's flow from its reports
# ============================================================================
# Every procedure raises an error on a missing report, a garbled line or a
# figure that is not there, so the flow bench fails instead of printing a
# figure.

namespace eval flow {}

# Text of a report, which must exist.
proc flow::read_report {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "flow: no report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# True for an ordinary number, false for a word, NaN or infinity.
proc flow::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {$value - $value == 0.0}} same] || !$same} {
        return 0
    }
    return 1
}

# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------

# Violations left by the detailed router: the count of its last iteration in
# the route log (DRT-0199, before DRT-0198), which must equal the entries of
# its final violation report.
proc flow::route_violations {log_path drc_path} {
    set count ""
    set complete 0
    set line_number 0
    foreach line [split [flow::read_report $log_path] \n] {
        incr line_number
        if {[string match {*Number of violations*} $line]} {
            if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} \
                      [string trim $line] -> count]} {
                error "flow: $log_path line $line_number: garbled: $line"
            }
            set complete 0
        } elseif {[string match {*DRT-0198*} $line]} {
            if {$count eq ""} {
                error "flow: $log_path line $line_number: routing complete before any count"
            }
            set complete 1
        }
    }
    if {$count eq ""} {
        error "flow: $log_path: no violation count of the detailed router"
    }
    if {!$complete} {
        error "flow: $log_path: detailed routing did not complete"
    }
    set entries 0
    set line_number 0
    foreach line [split [flow::read_report $drc_path] \n] {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr entries
        } elseif {![regexp {^\s+(srcs:|bbox = |comment:)} $line]} {
            error "flow: $drc_path line $line_number: garbled: $line"
        }
    }
    scan $count %d count
    if {$entries != $count} {
        error "flow: $drc_path lists $entries violations, the route log $count"
    }
    return $count
}

# ----------------------------------------------------------------------------
# Timing at one corner
# ----------------------------------------------------------------------------

# Worst setup and hold slack in ns, as a dict {setup S hold H}, from the log
# of scripts/flow_sta.tcl at the given corner. The log must name that corner
# and the derate, show no warning of check_setup, and leave no driver without
# parasitics unless it drives no net.
proc flow::slacks {path corner} {
    set figures [dict create]
    set corners {}
    set derated 0
    set unloaded {}
    set unannotated {}
    set unannotated_count ""
    set partial_names {}
    set partial ""
    set section ""
    set listing ""
    set line_number 0
    foreach line [split [flow::read_report $path] \n] {
        incr line_number
        set where "$path line $line_number"
        if {$listing ne ""} {
            # names listed under a "Found N ... drivers." line
            if {[regexp {^ (\S+)$} $line -> pin]} {
                lappend $listing [string map {\\ {}} $pin]
                continue
            }
            set listing ""
        }
        if {$section eq "check_setup"} {
            if {$line eq "check_setup end"} {
                set section done
            } elseif {[string trim $line] ne ""} {
                error "flow: $where: check_setup: $line"
            }
            continue
        }
        switch -regexp -matchvar match -- $line {
            {^timing corner: (\S+)$} {
                lappend corners [lindex $match 1]
            }
            {^derate: early 0\.95 late 1\.05$} {
                set derated 1
            }
            {^unloaded driver: (\S+)$} {
                lappend unloaded [string map {\\ {}} [lindex $match 1]]
            }
            {^Found (\d+) unannotated drivers\.$} {
                set unannotated_count [lindex $match 1]
                set listing unannotated
            }
            {^Found (\d+) partially unannotated drivers\.$} {
                set partial [lindex $match 1]
                set listing partial_names
            }
            {^check_setup begin$} {
                set section check_setup
            }
            {^worst slack} {
                if {![regexp {^worst slack (max|min) (\S+)$} [string trim $line] -> kind value]} {
                    error "flow: $where: garbled: $line"
                }
                if {![flow::finite $value]} {
                    error "flow: $where: slack is not a number: $value"
                }
                set name [expr {$kind eq "max" ? "setup" : "hold"}]
                if {[dict exists $figures $name]} {
                    error "flow: $where: second $kind slack"
                }
                dict set figures $name [expr {double($value)}]
            }
        }
    }
    if {$corners ne [list $corner]} {
        error "flow: $path: timed at corner [list $corners], not $corner"
    }
    if {!$derated} {
        error "flow: $path: no 5 % derate"
    }
    if {$section ne "done"} {
        error "flow: $path: no check_setup report"
    }
    if {$unannotated_count eq "" || $partial eq ""} {
        error "flow: $path: no parasitic annotation report"
    }
    if {[llength $unannotated] != $unannotated_count} {
        error "flow: $path: $unannotated_count drivers without parasitics, [llength $unannotated] named"
    }
    if {$partial != 0} {
        error "flow: $path: $partial drivers partly without parasitics"
    }
    foreach pin $unannotated {
        if {$pin ni $unloaded} {
            error "flow: $path: $pin drives a net without parasitics"
        }
    }
    foreach name {setup hold} {
        if {![dict exists $figures $name]} {
            error "flow: $path: no worst $name slack"
        }
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Flow metrics
# ----------------------------------------------------------------------------

# A number from the flow's metrics file (6_report.json).
proc flow::metric {path name} {
    package require json
    set metrics [json::json2dict [flow::read_report $path]]
    if {![dict exists $metrics $name]} {
        error "flow: $path: no metric $name"
    }
    set value [dict get $metrics $name]
    if {![flow::finite $value]} {
        error "flow: $path: metric $name is not a number: $value"
    }
    return $value
}
