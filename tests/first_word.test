# ============================================================================
# first_word.test    known answers for the counter's first word after a release
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Rows as the start-up deck writes v(q) v(xfix.vdd) v(xfix.ready): time, Q,
# time, VDD (1.8 V), time, READY. READY rises at ready and, where fall is
# given, falls again then; Q stays low until release, then runs the given
# periods, high for each first half. Each time in glitches adds a Q pulse
# of width wide.
proc word_rows {ready release periods {glitches {}} {wide 50e-9} {fall {}}} {
    set step 10e-9
    set edges {}
    set time $release
    foreach period $periods {
        lappend edges [list $time $period]
        set time [expr {$time + $period}]
    }
    set stop [expr {$time + 1e-6}]
    set rows {}
    set count [expr {int(round($stop / $step))}]
    set index 0
    for {set k 0} {$k <= $count} {incr k} {
        set now [expr {$k * $step + 0.5 * $step}]
        set high 0
        while {$index < [llength $edges] - 1 && $now >= [lindex $edges $index+1 0]} {
            incr index
        }
        if {$now >= $release && $now < $time} {
            lassign [lindex $edges $index] begin period
            set high [expr {$now - $begin < 0.5 * $period}]
        }
        foreach glitch $glitches {
            if {$now >= $glitch && $now < $glitch + $wide} {
                set high 1
            }
        }
        set up [expr {$now >= $ready && ($fall eq {} || $now < $fall)}]
        lappend rows [list $now [expr {$high ? 1.8 : 0.0}] $now 1.8 $now [expr {$up ? 1.8 : 0.0}]]
    }
    return $rows
}

# period 1 long (discarded), periods 2 to 9 short by 1 % on average, period
# 10 long by 5 % (outside the word), the last three settled at 3.2 us;
# the edges are read off 10 ns samples, hence the tolerances
set settled 3.2e-6
set periods [list 6e-6]
foreach share {0.98 0.99 0.99 0.99 0.99 0.99 0.99 1.00} {
    lappend periods [expr {$share * $settled}]
}
lappend periods [expr {1.05 * $settled}] $settled $settled $settled
# the word is 7.92 settled periods against 8
set expected [expr {100.0 * (1.0 - 7.92 / 8.0)}]

test word-1.1 {periods 2 to 9 after READY against eight times the last} -body {
    set word [measure::first_word [word_rows 9e-6 10e-6 $periods] 0.81 5]
    list [near [dict get $word error_pct] $expected 0.05] \
         [near [dict get $word word_s] [expr {7.92 * $settled}] 10e-9] \
         [near [dict get $word settled_s] $settled 2e-9] \
         [dict get $word periods] \
         [near [dict get $word ready_s] 9e-6 1e-8]
} -result {1 1 1 12 1}

test word-1.2 {a word long by the same share reads the same magnitude} -body {
    set long [list 6e-6]
    foreach share {1.02 1.01 1.01 1.01 1.01 1.01 1.01 1.00} {
        lappend long [expr {$share * $settled}]
    }
    lappend long [expr {0.95 * $settled}] $settled $settled $settled
    near [dict get [measure::first_word [word_rows 9e-6 10e-6 $long] 0.81 5] error_pct] $expected 0.05
} -result 1

test word-1.3 {a Q rise before READY is not counted: the word moves one period on} -body {
    # READY rises just after the first Q rise, so period 2 is discarded
    # and the word runs over periods 3 to 10, 7.99 settled periods
    set word [measure::first_word [word_rows 10.2e-6 10e-6 $periods] 0.81 5]
    near [dict get $word error_pct] [expr {100.0 * (1.0 - 7.99 / 8.0)}] 0.05
} -result 1

test word-1.4 {a pulse shorter than the minimum is not an edge} -body {
    set word [measure::first_word [word_rows 9e-6 10e-6 $periods {18.2e-6}] 0.81 5]
    near [dict get $word error_pct] $expected 0.05
} -result 1

test word-1.5 {a pulse of the minimum width or more is an edge, and moves the word} -body {
    set word [measure::first_word [word_rows 9e-6 10e-6 $periods {18.2e-6} 300e-9] 0.81 5]
    near [dict get $word error_pct] $expected 0.05
} -result 0

test word-1.6 {ten periods after READY are too few} -body {
    measure::first_word [word_rows 9e-6 10e-6 [lrange $periods 0 10]] 0.81 5
} -returnCodes error -match glob -result {*only 10 periods*}

test word-1.7 {READY that never rises fails} -body {
    measure::first_word [word_rows 1 10e-6 $periods] 0.81 5
} -returnCodes error -match glob -result {*READY never rises*}

test word-1.8 {READY that falls again fails} -body {
    measure::first_word [word_rows 9e-6 10e-6 $periods {} 50e-9 30e-6] 0.81 5
} -returnCodes error -match glob -result {*falls again*}

test word-1.9 {Q that never runs fails} -body {
    measure::first_word [word_rows 9e-6 60e-6 {}] 0.81 5
} -returnCodes error -match glob -result {*only 0 periods*}

test word-1.10 {a garbled data file fails} -body {
    measure::first_word [measure::read_table [file join $root tests cases garbled.txt] 6] 0.81 5
} -returnCodes error -match glob -result {*}

# The start-up post on a run folder: one ramp by case, or three for case 0.
proc write_run {dir ks case} {
    global periods
    file delete -force $dir
    file mkdir $dir
    set log [open [file join $dir run.log] w]
    foreach k $ks {
        set handle [open [file join $dir startup_$k] w]
        foreach row [word_rows 9e-6 10e-6 $periods] {
            lassign $row t q - vdd - ready
            puts $handle [format "%.9e %.6g %.9e %.6g %.9e %.6g" $t $q $t $vdd $t $ready]
        }
        close $handle
        puts $log "ramp$k = 1e-05"
        puts $log "fine$k = 5e-06"
    }
    puts $log "case = $case"
    puts $log "rsense_ohm = 100000"
    close $log
}

proc run_post {dir} {
    global root env
    set env(SIGNOFF_DIR) $dir
    set code [catch {exec tclsh [file join $root scripts post.tcl] startup 2>@1} output]
    return [list $code $output]
}

test post-startup-1.1 {case 3 alone prints the third ramp's word and the worst} -body {
    set dir [file join [temporaryDirectory] startup_case3]
    write_run $dir 3 3
    lassign [run_post $dir] code output
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $code [near [dict get $figures first_word_error3_pct] $expected 0.05] \
        [near [dict get $figures first_word_error_pct] $expected 0.05] \
        [dict get $figures worst_word_ramp] [dict exists $figures first_word_error1_pct]
} -cleanup {
    file delete -force $dir
} -result {0 1 1 3 0}

test post-startup-1.2 {case 0 with one ramp missing fails} -body {
    set dir [file join [temporaryDirectory] startup_case0]
    write_run $dir {1 3} 0
    run_post $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *runs 1 3, not 1 2 3*}

test post-startup-1.3 {case 2 that ran another ramp fails} -body {
    set dir [file join [temporaryDirectory] startup_case2]
    write_run $dir 3 2
    run_post $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *runs 3, not 2*}

cleanupTests
