# OpenROAD (openroad -exit): sign-off timing of the routed controller at one Liberty corner.
# Environment:
#   CTRL_ODB     the routed design (ORFS 6_final.odb)
#   CTRL_LIB     the corner's Liberty (slow: 1.08 V 125 C, fast: 1.32 V -40 C; typical for power)
#   CTRL_SDC     flow/ctrl.sdc
#   CTRL_RCX     OpenRCX rules (the platform's rcx_patterns.rules, one nominal corner)
#   CTRL_RC      factor on every extracted R and C: 1.11 at slow, 0.89 at fast, 1 at typical
#                (the spread of the kit's corner stacks about nominal)
#   CTRL_OUT     folder for this corner's reports: ctrl.spef, check_setup.rpt, setup.rpt,
#                hold.rpt (every endpoint's worst path, full_clock_expanded), electrical.rpt,
#                worst.rpt
# Only this corner's Liberty is loaded, so every clock latency belongs to it.
foreach v {CTRL_ODB CTRL_LIB CTRL_SDC CTRL_RCX CTRL_RC CTRL_OUT} {
  if {![info exists ::env($v)]} { error "ctrl_sta: $v is not set" }
}
set out $::env(CTRL_OUT)
file mkdir $out

read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_ODB)

# parasitics of the routed layout, scaled to the corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CTRL_RCX)
set f $::env(CTRL_RC)
adjust_rc -res_factor $f -cc_factor $f -gndc_factor $f
write_spef $out/ctrl.spef
read_spef $out/ctrl.spef

read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]

check_setup -verbose > $out/check_setup.rpt
# every endpoint's worst paths, with the latches' borrowing shown
report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 3 \
    -unique_paths_to_endpoint -format full_clock_expanded -digits 4 > $out/setup.rpt
report_checks -path_delay min -group_path_count 100000 -endpoint_path_count 3 \
    -unique_paths_to_endpoint -format full_clock_expanded -digits 4 > $out/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt
set fd [open $out/worst.rpt w]
puts $fd "worst_slack_max [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $fd "worst_slack_min [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $fd "endpoints [llength [sta::endpoints]]"
# cells (every instance but fill, tap and other physical-only cells), core, die and cell area
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set n 0
set a 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set t [$m getType]
  if {[$m isFiller] || ![string match CORE* $t] || $t in {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL}} {
    continue
  }
  incr n
  set a [expr {$a + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
set die [$block getDieArea]
set core_a [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set die_a [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
puts $fd [format "figures %d %.1f %.1f %.1f" $n $core_a $die_a $a]
close $fd
puts "ctrl_sta: done"
