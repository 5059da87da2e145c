tclsh check/tia_run.tcl tb_tia_loop ci -meas build/meas_fault_tia && tclsh check/check_spec.tcl -bench tb_tia_loop -meas build/meas_fault_tia
