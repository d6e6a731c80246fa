# ============================================================================
# model_fault.tcl    the model bench on the clean design and under a fault
# ============================================================================
# Usage: tclsh scripts/model_fault.tcl CLEAN_LOG FAULT_LOG
#
# Prints a table of every figure that the model bench printed in the clean
# run, beside the same figure under the fault. A figure missing from either
# log fails.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/model_fault.tcl CLEAN_LOG FAULT_LOG"
    exit 2
}
if {[catch {
    set clean [measure::read_figures [lindex $argv 0]]
    set fault [measure::read_figures [lindex $argv 1]]
    if {[dict size $clean] == 0} {
        error "no figure in [lindex $argv 0]"
    }
    set lines {}
    dict for {name value} $clean {
        lappend lines [format "| %s | %.6g | %.6g |" $name $value [measure::figure $fault $name]]
    }
} message]} {
    puts stderr "model fault: $message"
    exit 1
}
puts "| Figure | Clean | Fault |"
puts "|---|---|---|"
puts [join $lines \n]
