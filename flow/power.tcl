# Power of the routed pll_ctrl
set results $::env(RESULTS_DIR)
set typical $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Load the typical view and the final layout
puts "power.tcl: reading $typical"
read_liberty $typical
puts "power.tcl: reading $results/6_final.odb"
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)

# Run the clocks as in integer lock: fb at the reference rate with N = 12, and the counter stopped
create_clock -name fb -period 10.0 [get_ports fb]
delete_clock [get_clocks calcnt_msb]
set_propagated_clock [all_clocks]

# Use extracted wires where the flow wrote them
if { [file exists $results/6_final.spef] } {
    puts "power.tcl: reading $results/6_final.spef"
    read_spef $results/6_final.spef
    puts "power_parasitics = spef"
} else {
    puts "power.tcl: no SPEF, estimating wires from the placement"
    estimate_parasitics -placement
    puts "power_parasitics = placement"
}

# Apply activity "lock10": every net toggles 0.1 times a refclk cycle, with the clocks above
set_power_activity -global -density [expr 0.1 / [get_property [get_clocks refclk] period]]
puts "power_activity = lock10"
report_power
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "power_total_mw = %.4f" [expr $total * 1e3]]

# Compare with "lock0", where the data inputs stand still and only the clocks and what they
# propagate toggle
unset_power_activity -global
set_power_activity -input -density 0.0
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "power_lock0_mw = %.4f" [expr $total * 1e3]]
