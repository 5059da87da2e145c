# Baseband (OTA, CMFB1/2, Rauch TIA): regenerate schematics, loop-gain bench at the CI corners or all 45 PVT points.
.PHONY: tia-gen tia-test tia-corners
BLOCK_TESTS += tia-test
tia-gen:
	tclsh check/tia_gen.tcl
tia-test:
	tclsh check/tia_run.tcl tb_tia_loop ci
tia-corners:
	tclsh check/tia_run.tcl tb_tia_loop pvt45 -meas build/meas_pvt45
	tclsh check/check_spec.tcl -meas build/meas_pvt45
