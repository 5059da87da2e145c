# Baseband (OTA, CMFB1/2, Rauch TIA): regenerate schematics, loop-gain bench (I and Q paths) at the CI corners or all 45 PVT points; Q path alone.
.PHONY: tia-gen tia-test tia-corners tia-q tia-corners-q
BLOCK_TESTS += tia-test
tia-gen:
	tclsh check/tia_gen.tcl
tia-test:
	tclsh check/tia_run.tcl tb_tia_loop ci
tia-corners:
	tclsh check/tia_run.tcl tb_tia_loop pvt45 -meas build/meas_pvt45
	tclsh check/check_spec.tcl -meas build/meas_pvt45
tia-q:
	tclsh check/tia_run.tcl tb_tia_loop_q ci -meas build/meas_tiaq
	tclsh check/check_spec.tcl -meas build/meas_tiaq
tia-corners-q:
	tclsh check/tia_run.tcl tb_tia_loop_q pvt45 -meas build/meas_pvt45_q
	tclsh check/check_spec.tcl -meas build/meas_pvt45_q
