# Baseband (OTA, CMFB1/2, Rauch TIA): regenerate schematics; loop-gain bench (I and Q paths) at the CI corners or all
# 45 PVT points; Q path alone; block benches (transimpedance / swing / currents, noise, CM stability) with their checks.
.PHONY: tia-gen tia-test tia-block tia-corners tia-q tia-corners-q tia-cm-corners
BLOCK_TESTS += tia-test
CI_ROWS += tia_lg_2m tia_pm
TIA_BLOCK_BENCHES = tb_tia_ac tb_tia_noise tb_tia_cm
tia-gen:
	tclsh check/tia_gen.tcl
# CI: loop gain / PM (spec rows) + block benches at the CI corners, held against spec/baseband.spec (a listed row of
# spec/unmet.spec prints UNMET)
tia-test:
	tclsh check/tia_run.tcl tb_tia_loop ci
	for b in $(TIA_BLOCK_BENCHES); do tclsh check/tia_run.tcl $$b ci || exit 1; done
	$(SPEC_CHECK) -spec spec/baseband.spec -expect all -name baseband
# the same block benches in their own folder
tia-block:
	for b in $(TIA_BLOCK_BENCHES); do tclsh check/tia_run.tcl $$b ci -meas build/meas_tia_blk || exit 1; done
	$(SPEC_CHECK) -spec spec/baseband.spec -expect all -meas build/meas_tia_blk
tia-corners:
	tclsh check/tia_run.tcl tb_tia_loop pvt45 -meas build/meas_pvt45
	tclsh check/check_spec.tcl -bench tb_tia_loop -meas build/meas_pvt45
tia-q:
	tclsh check/tia_run.tcl tb_tia_loop_q ci -meas build/meas_tiaq
	tclsh check/check_spec.tcl -bench tb_tia_loop -meas build/meas_tiaq
tia-corners-q:
	tclsh check/tia_run.tcl tb_tia_loop_q pvt45 -meas build/meas_pvt45_q
	tclsh check/check_spec.tcl -bench tb_tia_loop -meas build/meas_pvt45_q
# CM stability over the 45 PVT points
tia-cm-corners:
	tclsh check/tia_run.tcl tb_tia_cm pvt45 -meas build/meas_pvt45_cm
