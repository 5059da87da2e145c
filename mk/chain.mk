# The chain (issue 6): tile schematic (chain = bgr + chain_bias + frontend + tia_i + tia_q) and its benches (doc/chain.md).
# In CI: chain-op (chain current, chi, stack headroom, op validity and in-place CM settling at the CI corners).
# Not in CI: chain-iq (systematic IRR fails), chain-gain (> 1 h per corner), chain-mc (IRR fails by design; doc/chain.md).
BLOCK_TESTS += chain-op
.PHONY: chain-sch chain-test chain-op chain-iq chain-gain chain-mc chain-corners
# regenerate the chain cells and benches (the .sch files are tracked)
chain-sch:
	tclsh check/chain_sch.tcl && tclsh check/chain_tb.tcl
# op at tt + 2 extremes (chain current, chi from device currents, stack headroom VDS - Vdsat) and the static I/Q mismatch
chain-test: chain-op chain-iq
chain-op:
	tclsh check/chain_run.tcl -set ci tb_chain_op
chain-iq:
	tclsh check/chain_run.tcl -set ci tb_chain_iq
# conversion gain with the LO running (long: > 1 h per corner)
chain-gain:
	tclsh check/chain_run.tcl -set tt tb_chain_gain
# mismatch Monte Carlo of the I/Q mismatch, IRR and DC offsets: 300 fixed seeds (make mc)
chain-mc:
	tclsh check/chain_run.tcl -set mc -nmc 300 -meas build/meas_mc tb_chain_iq_mc
chain-corners:
	tclsh check/chain_run.tcl -set pvt45 -meas build/meas_pvt45_chain tb_chain_op
