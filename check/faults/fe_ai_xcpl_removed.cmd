tclsh check/fe_run.tcl -set ci -meas build/meas_fe_fault tb_fe_iip3 && tclsh check/check_spec.tcl -spec spec/frontend.spec -meas build/meas_fe_fault -only fe_iip3_peak_dbm -expect all
