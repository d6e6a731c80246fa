# ============================================================================
# all.tcl    runs every test file and prints the closing count
# ============================================================================
package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 \
    -tmpdir [file join [pwd] build tests]
file mkdir [file join [pwd] build tests]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
if {![testConstraint ngspice]} {
    puts stderr "ngspice is not on PATH: the Tian test cannot run"
    exit 1
}

proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total_passed $numTests(Passed)
    set ::total_failed $numTests(Failed)
    set ::total_skipped $numTests(Skipped)
}
set total_passed 0
set total_failed 0
set total_skipped 0
# runAllTests answers 1 where a test failed or a test file stopped with an
# error, which leaves the rest of that file's tests unrun
set troubled [runAllTests]
puts "tests: $total_passed passed, $total_failed failed"
if {$troubled} {
    puts "tests: a test file stopped with an error or held a failure"
}
if {$troubled || $total_failed > 0 || $total_skipped > 0 || $total_passed == 0} {
    exit 1
}
