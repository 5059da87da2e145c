tclsh check/tia_run.tcl tb_tia_cm ci -meas build/meas_fault_tiacm && tclsh check/tia_check.tcl -meas build/meas_fault_tiacm tia_cm_ring
