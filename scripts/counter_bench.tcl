# ============================================================================
# counter_bench.tcl    counter bench and reset test in Icarus, and their figures
# ============================================================================
# Usage: tclsh scripts/counter_bench.tcl. Works in $SIGNOFF_DIR when signoff
# runs it, else in build/counter. Compiles benches/counter_tb.sv and
# benches/counter_reset_tb.sv with the counter and the model (iverilog
# -g2012), runs the bench's two groups and the reset test at once (vvp),
# keeps each log there, echoes the case and stage lines, and prints
#
#   failures = N         failed cases of the bench
#   reset_unknowns = N   unknown output bits in the reset test
#
# A compile or run that fails, or a log with a case, stage or summary line
# missing or garbled, exits 1 with no figure printed.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

set sources [lmap path {rtl/goomho_counter.sv model/goomho_model.sv} {file join $root $path}]

proc run_folder {} {
    global env root
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build counter]
    }
    file mkdir $folder
    return $folder
}

# Compiles bench with the sources to NAME.vvp in folder; the compiler's
# words go to NAME.compile.log.
proc compile {folder name bench} {
    global root sources
    set image [file join $folder $name.vvp]
    file delete $image
    set status [catch {exec iverilog -g2012 -Wall -o $image [file join $root $bench] {*}$sources 2>@1} message]
    set handle [open [file join $folder $name.compile.log] w]
    puts $handle $message
    close $handle
    if {$status || ![file exists $image]} {
        error "iverilog failed on $bench:\n$message"
    }
    return $image
}

# Starts vvp on an image with plusargs; its output goes to a pipe.
proc start {image args} {
    return [open |[list vvp -n $image {*}$args 2>@1] r]
}

# Reads a started run to its end into folder/NAME.log and returns the text;
# a non-zero exit fails.
proc finish {channel folder name} {
    set text [read $channel]
    set status [catch {close $channel} message]
    set handle [open [file join $folder $name.log] w]
    puts -nonewline $handle $text
    close $handle
    if {$status} {
        error "vvp failed on $name (log in [file join $folder $name.log]):\n$text$message"
    }
    return $text
}

# Lines of text that match pattern.
proc lines_of {text pattern} {
    return [lsearch -all -inline -regexp [split $text \n] $pattern]
}

proc main {} {
    set folder [run_folder]
    set bench [compile $folder counter_tb benches/counter_tb.sv]
    set reset [compile $folder counter_reset_tb benches/counter_reset_tb.sv]

    # the two bench groups and the reset test at once, one thread each
    set runs [dict create]
    foreach group [dict keys $measure::counter_cases] {
        dict set runs counter_$group [start $bench +group=$group]
    }
    dict set runs counter_reset [start $reset]
    set logs [dict create]
    set failed {}
    dict for {name channel} $runs {
        if {[catch {finish $channel $folder $name} text]} {
            lappend failed $text
        } else {
            dict set logs $name $text
        }
    }
    if {[llength $failed] > 0} {
        error [join $failed \n]
    }

    # every log is read before anything is printed
    set failures 0
    set lines {}
    dict for {group cases} $measure::counter_cases {
        set text [dict get $logs counter_$group]
        if {[catch {measure::counter_failures $text $cases} count]} {
            error "group $group: $count"
        }
        incr failures $count
        lappend lines {*}[lines_of $text {^(case|summary)}]
    }
    set text [dict get $logs counter_reset]
    set unknowns [measure::reset_unknowns $text]
    lappend lines {*}[lines_of $text {^reset}]

    puts [join $lines \n]
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[catch main message]} {
    puts stderr "counter_bench: $message"
    exit 1
}
