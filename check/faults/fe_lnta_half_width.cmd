tclsh check/fe_run.tcl -set ci -meas build/meas_fe_fault tb_fe_s11 && tclsh check/fe_check.tcl -meas build/meas_fe_fault fe_s11 fe_in_cg_ma fe_in_cg_ma_max fe_ip_cg_ma fe_ip_cg_ma_max
