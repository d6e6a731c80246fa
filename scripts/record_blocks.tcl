# ============================================================================
# record_blocks.tcl    collects the block-bench figures of make blocks
# ============================================================================
# Usage: tclsh scripts/record_blocks.tcl FOLDER BENCHES CORNER...; reads the
# run and post logs that make blocks or make crossings copied to
# FOLDER/BENCH.CORNER and prints one table row a figure.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set figures_of {
    integ  {fu_mhz pm_deg lag_ns lag_1m_ns lag_20m_ns stage1_pct current_ua vcm_mv}
    comp   {delay_h_100k_ns delay_h_1m_ns delay_h_20m_ns delay_l_100k_ns
            delay_l_1m_ns delay_l_20m_ns trip_h_mv trip_l_mv current_ua}
    vtoi   {sense_error_100k_mv sense_error_20m_mv current_ua slew_v_per_us settle_us}
    mirror {source_pct_25n sink_pct_25n source_pct_5u sink_pct_5u
            input_node_v_25n input_node_v_5u}
    chain  {delay_h_100k_ns delay_l_100k_ns delay_h_1m_ns delay_l_1m_ns
            delay_h_20m_ns delay_l_20m_ns}
    trip   {trip_h_slow_mv trip_l_slow_mv trip_h_fast_mv trip_l_fast_mv
            l_tail_v h_pair_vds_v l_tail2_v}
    osc    {period_us}
    headroom {worst_margin_100k_mv worst_margin_20m_mv margin_follower_100k_mv
            margin_snk_input_100k_mv margin_snk_input_cascode_20m_mv
            margin_src_output_cascode_100k_mv drop_src_switch_100k_mv
            drop_snk_switch_100k_mv}
}

if {[llength $argv] < 3} {
    puts stderr "record_blocks: usage: tclsh scripts/record_blocks.tcl FOLDER BENCHES CORNER..."
    exit 2
}
set corners [lrange $argv 2 end]
puts "| Bench | Figure | [join $corners { | }] |"
puts "|---|---|[string repeat ---| [llength $corners]]"
if {[catch {
    foreach bench [lindex $argv 1] {
        if {![dict exists $figures_of $bench]} {
            error "no figure list for bench $bench"
        }
        set names [dict get $figures_of $bench]
        set logs {}
        foreach corner $corners {
            set folder [file join [lindex $argv 0] $bench.$corner]
            set figures [measure::read_figures [file join $folder run.log]]
            if {[file exists [file join $folder post.log]]} {
                set figures [dict merge $figures [measure::read_figures [file join $folder post.log]]]
            }
            lappend logs $figures
        }
        foreach name $names {
            set row "| $bench | $name |"
            foreach figures $logs {
                append row " [format %.4g [measure::figure $figures $name]] |"
            }
            puts $row
        }
    }
} message]} {
    puts stderr "record_blocks: $message"
    exit 1
}
