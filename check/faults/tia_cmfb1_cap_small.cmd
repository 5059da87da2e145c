tclsh check/tia_run.tcl tb_tia_cm ci -meas build/meas_fault_tiacm && tclsh check/check_spec.tcl -spec spec/baseband.spec -meas build/meas_fault_tiacm -only tia_cm_ring_i -expect all
