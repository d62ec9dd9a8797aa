# One corner of the routed logic in a session of its own, as sign-off times it. bench/flow.py
# sets the environment below and reads the reports that this writes.
read_liberty $::env(CORNER_LIB)
read_db $::env(CORNER_ODB)
read_sdc $::env(CORNER_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
# The kit's extraction rules hold one nominal set, which is scaled to the corner's RC.
set rc $::env(CORNER_RC)
set out $::env(CORNER_OUT)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RULES)
adjust_rc -res_factor $rc -cc_factor $rc -gndc_factor $rc
write_spef $out/corner.spef
read_spef $out/corner.spef

# TIMING
report_checks -path_delay max -format end -group_path_count 1 -digits 4 > $out/timing.rpt
report_checks -path_delay min -format end -group_path_count 1 -digits 4 >> $out/timing.rpt
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 > $out/setup_paths.rpt
report_checks -path_delay min -group_path_count 3 -digits 3 > $out/hold_paths.rpt
check_setup -verbose > $out/check_setup.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt

# POWER
# Every input toggles 0.1 times a clock cycle with a duty of 0.5, carried through the logic by
# the timer, while both clocks run at 125 MHz.
set_power_activity -input -activity 0.1 -duty 0.5
report_power -digits 6 > $out/power.rpt
