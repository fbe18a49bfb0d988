# ERLA erla_block sign-off timing at one corner (SPEC S-4, S-8): run by erla/block.py as
#   openroad -no_init -no_splash -exit sta.tcl
# with the environment
#   ERLA_ODB       routed database (6_final.odb)
#   ERLA_SDC       the block SDC (generated from spec/erla.toml)
#   ERLA_LIBS      Liberty files of the corner (kit + ERLA), space-separated
#   ERLA_RC_RULES  OpenRCX rules of the corner (the kit's libs.tech/librelane/openrcx)
#   ERLA_CORNER    corner name (tt, slow)
#   ERLA_OUT       folder for the SPEF, the reports and the written-back SDC
# Results are printed on lines starting with "ERLA " for the runner to parse.

set out $::env(ERLA_OUT)
file mkdir $out
set corner $::env(ERLA_CORNER)

read_db $::env(ERLA_ODB)
foreach lib $::env(ERLA_LIBS) {
  read_liberty $lib
}
read_sdc $::env(ERLA_SDC)
set_propagated_clock [all_clocks]

# Extracted RC (OpenRCX, the kit's rules for this corner), then STA on that SPEF
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(ERLA_RC_RULES)
write_spef $out/erla_block_$corner.spef
read_spef $out/erla_block_$corner.spef

# What OpenSTA understood of the SDC, for the spec comparison
write_sdc -no_timestamp $out/erla_block_$corner.read_back.sdc

report_parasitic_annotation -report_unannotated > $out/annotation_$corner.rpt
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} \
  -digits 4 > $out/setup_$corner.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} \
  -digits 4 > $out/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4 \
  > $out/limits_$corner.rpt

puts "ERLA corner $corner"
puts "ERLA setup_ws [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "ERLA hold_ws [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "ERLA setup_tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts "ERLA hold_tns [sta::format_time [sta::total_negative_slack_cmd min] 4]"
puts "ERLA endpoints [llength [sta::endpoints]]"
puts "ERLA max_slew_violations [sta::max_slew_violation_count]"
puts "ERLA max_cap_violations [sta::max_capacitance_violation_count]"
puts "ERLA max_fanout_violations [sta::max_fanout_violation_count]"
puts "ERLA done 1"
