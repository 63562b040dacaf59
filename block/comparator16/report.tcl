# ROUTED DATABASE AND PARASITICS
# python -m wellsized.block_report sets BLOCK_DIR, LIBS, PERIOD, ACTIVITY and CHECKS_DIR.
read_db $::env(BLOCK_DIR)/6_final.odb
foreach lib $::env(LIBS) {
    read_liberty $lib
}
read_sdc $::env(BLOCK_DIR)/6_final.sdc
read_spef $::env(BLOCK_DIR)/6_final.spef

set block [ord::get_db_block]

# CELLS AND AREAS
# Fill and tap cells are counted apart, as the flow's own report does.
set cells 0
set cell_area 0.0
set taps 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set name [$master getName]
    if {[string match "sky130_fd_sc_hd__fill_*" $name] || [string match "sky130_fd_sc_hd__decap_*" $name]} {
        continue
    }
    if {[string match "sky130_fd_sc_hd__tap*" $name]} {
        incr taps
        continue
    }
    incr cells
    set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set core [$block getCoreArea]
set core_area [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]

# SLACK AT TT
# Taken with the block's own SDC, port budgets and drivers included, before
# the worst path below takes the budgets off. report_checks gives the second
# reading, in files, because its output and puts reach stdout through
# separate buffers.
set setup_slack [sta::worst_slack -max]
set hold_slack [sta::worst_slack -min]
report_checks -path_delay max -digits 4 > $::env(CHECKS_DIR)/setup.rpt
report_checks -path_delay min -digits 4 > $::env(CHECKS_DIR)/hold.rpt

# WORST PATH AT TT
# The ports' budgets are taken off, so the worst slack gives the longest path
# from an input port to an output port, drivers and loads as in the SDC.
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set period [get_property [get_clocks vclk] period]
set worst_delay [expr {$period - [sta::worst_slack -max]}]

# POWER
# Every input toggles with the stated probability in each period of the
# virtual clock, which is set to the energy run's period.
create_clock -name vclk -period $::env(PERIOD)
set_power_activity -input -activity $::env(ACTIVITY)
set power [sta::design_power [sta::cmd_scene]]
set total [lindex $power 3]

puts "REPORT cells $cells"
puts "REPORT taps $taps"
puts "REPORT cell_area_um2 [format %.3f $cell_area]"
puts "REPORT core_area_um2 [format %.3f $core_area]"
puts "REPORT setup_slack_ns [format %.4f $setup_slack]"
puts "REPORT hold_slack_ns [format %.4f $hold_slack]"
puts "REPORT worst_delay_ns [format %.4f $worst_delay]"
puts "REPORT power_uw [format %.4f [expr {$total * 1e6}]]"
puts "REPORT END"
