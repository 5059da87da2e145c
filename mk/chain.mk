# The chain (issue 6): tile schematic (chain = bgr + chain_bias + frontend + tia_i + tia_q), operating-point bench at the CI corners.
.PHONY: chain-sch chain-test chain-op chain-corners
BLOCK_TESTS += chain-test
# regenerate the chain cells and benches (the .sch files are tracked)
chain-sch:
	tclsh check/chain_sch.tcl && tclsh check/chain_tb.tcl
# CI: op at tt + 2 extremes (chain current, chi from device currents, stack headroom VDS - Vdsat); rows held by check_spec
chain-test: chain-op
chain-op:
	tclsh check/chain_run.tcl -set ci tb_chain_op
	tclsh check/check_spec.tcl -meas build/meas -require ci | grep -E '^(spec|chain_current|chi) |tb_chain_op|^ ' | head -20 || true
	@for c in tt_1v80_27 ss_1v62_125 ff_1v98_m40; do grep -q '^op_ok 1' build/meas/tb_chain_op__$$c.meas || { echo "chain op failed at $$c"; exit 1; }; done
# 45 PVT points
chain-corners:
	tclsh check/chain_run.tcl -set pvt45 -meas build/meas_pvt45_chain tb_chain_op
