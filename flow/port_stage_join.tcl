# BACK ON THE CLK PORT
set block [ord::get_db_block]
set port_net [[$block findBTerm clk] getNet]
set stage_net [$block findNet port_stage_clk]
if {$stage_net eq "NULL"} {
    error "port_stage: no port_stage_clk net, so nothing was kept off the tree"
}
foreach pin [$stage_net getITerms] {
    $pin disconnect
    $pin connect $port_net
}
odb::dbNet_destroy $stage_net

# REPAIR
# The flow's own repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING), so that repair
# sees the stage on the port.
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
