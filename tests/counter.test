# ============================================================================
# counter.test    known answers for the counter bench's log reading
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

proc case_text {name} {
    global root
    set handle [open [file join $root tests cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

set running [dict get $measure::counter_cases running]
set stopped [dict get $measure::counter_cases stopped]

# ----------------------------------------------------------------------------
# Bench cases
# ----------------------------------------------------------------------------
test counter-known {three failed cases of twelve read 3, not 9} -body {
    measure::counter_failures [case_text counter_known.txt] $running
} -result 3

test counter-order {the same lines in the other order read the same} -body {
    set lines [split [string trim [case_text counter_known.txt]] \n]
    measure::counter_failures [join [lreverse $lines] \n] $running
} -result 3

test counter-all-pass {no failed case reads 0} -body {
    measure::counter_failures "case stop_from_reset pass: two reports\ncase ready_toggle_stopped pass: none held\nsummary: 2 cases, 0 failures" $stopped
} -result 0

test counter-stopped-pass {the stopped group with both cases passed reads 0} -body {
    measure::counter_failures [case_text counter_stopped_pass.txt] $stopped
} -result 0

test counter-stopped-fail {a failed ready_toggle_stopped beside a passed stop_from_reset reads 1} -body {
    measure::counter_failures [case_text counter_stopped_known.txt] $stopped
} -result 1

test counter-stopped-order {the stopped lines in the other order read the same} -body {
    set lines [split [string trim [case_text counter_stopped_known.txt]] \n]
    measure::counter_failures [join [lreverse $lines] \n] $stopped
} -result 1

test counter-hold-verdicts {the two hold cases' verdicts swapped still read 3} -body {
    set text [case_text counter_known.txt]
    set flipped [string map {"case release_from_hold pass:" "case release_from_hold fail:"
                             "case brownout_mid_window fail:" "case brownout_mid_window pass:"} $text]
    list [measure::counter_failures $text $running] [measure::counter_failures $flipped $running]
} -result {3 3}

test counter-hold-both-fail {release_from_hold failed as well reads 4} -body {
    set text [string map {"case release_from_hold pass:" "case release_from_hold fail:"
                          "12 cases, 3 failures" "12 cases, 4 failures"} [case_text counter_known.txt]]
    measure::counter_failures $text $running
} -result 4

test counter-missing {a case line left out fails, though the summary agrees} -body {
    measure::counter_failures [case_text counter_missing.txt] $running
} -returnCodes error -match glob -result {*restart_after_overflow was not printed*}

test counter-garbled {a case line with no verdict text fails} -body {
    measure::counter_failures [case_text counter_garbled.txt] $running
} -returnCodes error -match glob -result {*garbled case line: case words_1m pass}

test counter-stopped-missing {ready_toggle_stopped left out fails, though the summary agrees} -body {
    measure::counter_failures [case_text counter_stopped_missing.txt] $stopped
} -returnCodes error -match glob -result {*ready_toggle_stopped was not printed*}

test counter-stopped-garbled {a ready_toggle_stopped line with no verdict fails} -body {
    measure::counter_failures [case_text counter_stopped_garbled.txt] $stopped
} -returnCodes error -match glob -result {*garbled case line: case ready_toggle_stopped: 0 published*}

test counter-hold-missing {brownout_mid_window left out fails} -body {
    set lines [lsearch -all -inline -not -glob [split [case_text counter_known.txt] \n] {case brownout_mid_window *}]
    measure::counter_failures [string map {"12 cases, 3 failures" "11 cases, 2 failures"} [join $lines \n]] $running
} -returnCodes error -match glob -result {*brownout_mid_window was not printed*}

test counter-hold-garbled {a release_from_hold line with its verdict lost fails} -body {
    set text [string map {"case release_from_hold pass: " "case release_from_hold "} [case_text counter_known.txt]]
    measure::counter_failures $text $running
} -returnCodes error -match glob -result {*garbled case line: case release_from_hold 2 words*}

test counter-no-summary {a log cut before its summary fails} -body {
    set lines [split [string trim [case_text counter_known.txt]] \n]
    measure::counter_failures [join [lrange $lines 0 end-2] \n] $running
} -returnCodes error -match glob -result {*no summary line*}

test counter-summary-odds {a summary at odds with the case lines fails} -body {
    set text [string map {"12 cases, 3 failures" "12 cases, 0 failures"} [case_text counter_known.txt]]
    measure::counter_failures $text $running
} -returnCodes error -match glob -result {*the lines hold 12 cases, 3 failures*}

test counter-twice {a case printed twice fails} -body {
    measure::counter_failures "case stop_from_reset pass: one\ncase stop_from_reset fail: two\nsummary: 2 cases, 1 failures" $stopped
} -returnCodes error -match glob -result {*printed twice*}

test counter-stranger {a case of another group fails} -body {
    measure::counter_failures [case_text counter_known.txt] $stopped
} -returnCodes error -match glob -result {*words_100k is not one of*}

test counter-empty {an empty log fails} -body {
    measure::counter_failures "" $running
} -returnCodes error -match glob -result {*was not printed*}

# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------
test reset-known {3 unknown bits asserted and 5 running read 8} -body {
    measure::reset_unknowns [case_text counter_reset_known.txt]
} -result 8

test reset-missing {a log cut before its summary fails} -body {
    measure::reset_unknowns [case_text counter_reset_missing.txt]
} -returnCodes error -match glob -result {*no reset summary*}

test reset-garbled {a stage line with its sample count lost fails} -body {
    measure::reset_unknowns [case_text counter_reset_garbled.txt]
} -returnCodes error -match glob -result {*garbled reset line: reset running*}

test reset-stage-missing {a stage left out fails} -body {
    measure::reset_unknowns "reset running: 0 unknown bits in 10 samples of 22 bits, 2 words\nreset summary: 0 unknown bits"
} -returnCodes error -match glob -result {*stage asserted was not printed*}

test reset-summary-odds {a summary at odds with the stages fails} -body {
    measure::reset_unknowns [string map {"summary: 8" "summary: 5"} [case_text counter_reset_known.txt]]
} -returnCodes error -match glob -result {*summary 5 unknown bits, but the stages hold 8*}

test reset-no-words {a running stage with no word published fails} -body {
    measure::reset_unknowns [string map {", 11 words" ", 0 words"} [case_text counter_reset_known.txt]]
} -returnCodes error -match glob -result {*published no word*}

test reset-no-samples {a stage with no sample fails} -body {
    measure::reset_unknowns [string map {"in 33 samples" "in 0 samples"} [case_text counter_reset_known.txt]]
} -returnCodes error -match glob -result {*took no sample*}

# ----------------------------------------------------------------------------
# The script when a tool fails
# ----------------------------------------------------------------------------
testConstraint icarus [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]

# runs scripts/counter_bench.tcl with a folder of stand-in tools first on
# PATH; returns its exit status and whether it printed a figure
proc bench_with_tools {tools} {
    global root env
    set folder [makeDirectory counter_tools]
    foreach {name body} $tools {
        set path [file join $folder $name]
        set handle [open $path w]
        puts $handle "#!/bin/sh\n$body"
        close $handle
        file attributes $path -permissions 0755
    }
    set path $env(PATH)
    set run [makeDirectory counter_run]
    set status [catch {exec env PATH=$folder:$path SIGNOFF_DIR=$run \
        [info nameofexecutable] [file join $root scripts counter_bench.tcl] 2>@1} output]
    removeDirectory counter_tools
    removeDirectory counter_run
    return [list $status [regexp -line {^(failures|reset_unknowns) = } $output]]
}

test script-no-iverilog {a compiler that fails gives a non-zero exit and no figure} -constraints icarus -body {
    bench_with_tools {iverilog {echo "iverilog: stand-in failure" >&2; exit 1}}
} -result {1 0}

test script-vvp-fails {a simulator that fails gives a non-zero exit and no figure} -constraints icarus -body {
    bench_with_tools {vvp {echo "case stop_from_reset pass: x"; exit 1}}
} -result {1 0}

test script-vvp-silent {a simulator that prints nothing gives a non-zero exit and no figure} -constraints icarus -body {
    bench_with_tools {vvp {exit 0}}
} -result {1 0}

cleanupTests
