# ============================================================================
# flow_sta.tcl    worst slack of the routed counter at one corner
# ============================================================================
# Usage: openroad -no_init -no_splash -exit scripts/flow_sta.tcl, with
#   FLOW_CORNER  corner name (slow or fast)
#   FLOW_LIB     that corner's Liberty of sky130_fd_sc_hd
#   FLOW_RULES   that corner's OpenRCX rules (max RC slow, min RC fast)
#   FLOW_ODB     the flow's final database (6_final.odb)
#   FLOW_SDC     flow/constraint.sdc
#   FLOW_SPEF    where the extracted parasitics are written
# One corner is loaded. Its lines are read by flow::slacks in
# scripts/flow_reports.tcl.

foreach name {FLOW_CORNER FLOW_LIB FLOW_RULES FLOW_ODB FLOW_SDC FLOW_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "flow_sta: $name is not set"
    }
}
foreach name {FLOW_LIB FLOW_RULES FLOW_ODB FLOW_SDC} {
    if {![file readable $::env($name)]} {
        error "flow_sta: no file $::env($name) ($name)"
    }
}
set corner $::env(FLOW_CORNER)
puts "timing corner: $corner"
puts "liberty: $::env(FLOW_LIB)"
puts "parasitics: $::env(FLOW_RULES)"

# design
define_corners $corner
read_liberty -corner $corner $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# routed parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
puts "derate: early 0.95 late 1.05"

# outputs that drive no net carry no parasitics
foreach inst [[ord::get_db_block] getInsts] {
    foreach iterm [$inst getITerms] {
        if {[$iterm getIoType] eq "OUTPUT" && [$iterm getNet] eq "NULL"} {
            puts "unloaded driver: [$inst getName]/[[$iterm getMTerm] getName]"
        }
    }
}
report_parasitic_annotation -report_unannotated

# constraints
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# paths
report_checks -path_delay max -group_path_count 2 -digits 4
report_checks -path_delay min -group_path_count 2 -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
