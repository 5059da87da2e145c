tclsh check/tia_run.tcl tb_tia_cm ci -meas build/meas_fault_tiacmq && tclsh check/check_spec.tcl -spec spec/baseband.spec -meas build/meas_fault_tiacmq -only tia_cm_ring_q -expect all
