# Routed gw_cal at one corner
foreach name {GW_CORNER GW_LIB GW_RC_FACTOR GW_RESULTS GW_SDC GW_RCX_RULES GW_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta_corner.tcl: $name is not set" }
}
set corner $::env(GW_CORNER)
set factor $::env(GW_RC_FACTOR)

# load the final layout and this corner's library alone
read_db $::env(GW_RESULTS)/6_final.odb
read_liberty $::env(GW_LIB)

# Extract afresh with R and C scaled for the corner, because the platform has nominal rules only.
define_process_corner -ext_model_index 0 X
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
extract_parasitics -ext_model_file $::env(GW_RCX_RULES)
write_spef $::env(GW_OUT)/gw_cal_$corner.spef
read_spef $::env(GW_OUT)/gw_cal_$corner.spef

# constrain with the tree built and every check on
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1
set ::clock_tree_built 1
read_sdc $::env(GW_SDC)
set_propagated_clock [all_clocks]

# count logic cells, and outputs that drive nothing, which stay unannotated
set idle 0
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
  foreach iterm [$inst getITerms] {
    if {![$iterm isOutputSignal]} continue
    set net [$iterm getNet]
    if {$net eq "NULL" || [llength [$net getITerms]] + [llength [$net getBTerms]] == 1} { incr idle }
  }
}

# report
puts "gw_cal sta corner $corner rc_factor $factor"
puts "Found $idle drivers with no load."
puts "Found $cells logic cells."
report_parasitic_annotation
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -fields {slew cap fanout} -digits 4
report_checks -path_delay min -fields {slew cap fanout} -digits 4
puts "electrical begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical end"
report_design_area
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Keep the netlist once for the transistor-level copy, less the fill and tap cells alone.
# The stock 6_final.v also drops antenna diodes, which hold a device.
if {$corner eq "slow"} {
  set empty {}
  foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
      if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} { lappend empty [$master getName] }
    }
  }
  write_verilog -remove_cells $empty $::env(GW_OUT)/gw_cal_final.v
}
