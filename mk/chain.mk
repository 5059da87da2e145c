# The chain (issue 6): tile schematic (chain = bgr + chain_bias + frontend + tia_i + tia_q) and its benches (doc/chain.md).
# In CI: chain-powerup (the tile ramped from 0 V: settle time, limit cycle, non-physical states, and each corner's op),
# chain-op (chain current, chi, stack headroom, op validity and in-place CM settling at the CI corners), chain-iq
# (static I/Q error, S11 and the static conversion gain at the CI corners), chain-iip3 (the iip3_oob row, static-LO
# two-tone form), chain-loop (loop gain and phase margin of both TIAs in place, held at chain-iq's settled op: the
# tia_lg_2m and tia_pm rows take the worse of it and the block bench tb_tia_loop) and chain-mc-ci (30-seed Monte Carlo
# of the I/Q error: the irr row).
# Not in CI: chain-gain (the LO-running transient, > 1 h per corner), chain-mc (300 seeds), chain-corners.
BLOCK_TESTS += chain-powerup chain-op chain-iq chain-s11tran chain-iip3 chain-loop chain-mc-ci
CI_ROWS += chain_current chi s11 gain iip3_oob irr
.PHONY: chain-sch chain-test chain-powerup chain-op chain-iq chain-s11tran chain-iip3 chain-fsweep chain-p1db chain-loop tian-check chain-iq-vdd chain-gain chain-mc chain-mc-ci chain-corners
# regenerate the chain cells and benches (the .sch files are tracked)
chain-sch:
	tclsh check/chain_sch.tcl && tclsh check/chain_tb.tcl
# op at tt + 2 extremes (chain current, chi from device currents, stack headroom VDS - Vdsat) and the static I/Q mismatch
chain-test: chain-op chain-iq
# power-up at the CI corners (20 us and 1 us ramps with gear, the 1 us ramp with trap as its second method; in
# parallel): each corner's op for every chain bench (check/chain_powerup.tcl). CI time: a 2 ns largest step (the long
# form keeps 1 ns); against 1 ns at the three CI corners every settle time within 0.002 us, p-p within 0.1 %, the chain
# current within 0.003 % (issue 14); the stage took 1387 s against 1602 s at 1 ns (2 cores, other jobs on the host)
PU_CI_TMAX := 2e-9
chain-powerup:
	tclsh check/chain_powerup.tcl -set ci -tmax $(PU_CI_TMAX)
chain-op: chain-powerup
	tclsh check/chain_run.tcl -set ci tb_chain_op
# static I/Q error per path, on the corner's chain op (run chain-op first)
chain-iq: chain-op
	tclsh check/chain_run.tcl -set ci tb_chain_iq
# S11 with the LO running (second method of the s11 row, tt): b/a by DFT of a transient at 2.3/2.4/2.5 GHz, ideal 25 % LO
# 100 MHz below each; held against the static form by spec/xcheck.spec (s11_xcheck, s11_xcheck_phase)
chain-s11tran: chain-iq
	tclsh check/chain_s11tran.tcl -set tt
	$(SPEC_CHECK) -spec spec/xcheck.spec -only "s11_xcheck s11_xcheck_phase" -expect all
# IIP3, two tones 200 MHz out of band (static LO, I+ on, held at chain-iq's settled op; two levels, slope 2.7-3.3)
chain-iip3: chain-iq
	tclsh check/chain_run.tcl -set ci tb_chain_iip3
# loop gain at 2 MHz, crossover and phase margin of tia_i and tia_q in place (Tian probe at the OTA output in a
# bench-only copy of each TIA cell; I+ on deck for I, Q+ on deck for Q; pinned at chain-iq's settled op)
chain-loop: chain-iq
	tclsh check/chain_run.tcl -set ci tb_chain_loop
# block-level cross-check of the one-copy two-run Tian probe against tb_tia_loop's two-copy probe
tian-check:
	tclsh check/tia_run.tcl tb_tia_loop ci
	tclsh check/tia_run.tcl tb_tia_ac ci
	tclsh check/tian_check.tcl ci
# gain and S11 against RF frequency, 1.6-3.2 GHz (original Fig. 17; static form on chain-iq's pinned decks): doc/chain_gain_freq.png
chain-fsweep: chain-iq
	tclsh check/chain_fsweep.tcl -set ci
# OOB 1 dB compression, blocker 200 MHz away (original Fig. 20; static LO, tb_chain_iip3's decks): doc/chain_p1db.png
chain-p1db: chain-iip3
	tclsh check/chain_p1db.tcl -set tt
# the same at tt and VDD +-10 % (each on its own chain op)
chain-iq-vdd:
	tclsh check/chain_powerup.tcl -set vdd10 -forms r20 -meas build/meas_vdd10
	tclsh check/chain_run.tcl -set vdd10 -meas build/meas_vdd10 tb_chain_op
	tclsh check/chain_run.tcl -set vdd10 -meas build/meas_vdd10 tb_chain_iq
# conversion gain with the LO running (long: ~1 h per corner); the cross-check of the static gain (doc/chain.md)
chain-gain:
	tclsh check/chain_powerup.tcl -set tt -forms r20
	tclsh check/chain_run.tcl -set tt tb_chain_op
	tclsh check/chain_run.tcl -set tt tb_chain_iq
	tclsh check/chain_run.tcl -set tt tb_chain_gain
# mismatch Monte Carlo of the I/Q error, IRR and DC offsets (tb_chain_iq per seed): 300 fixed seeds (make mc), or 30
chain-mc:
	tclsh check/chain_run.tcl -set mc -nmc full -meas build/meas_mc tb_chain_iq_mc
chain-mc-ci: chain-op
	tclsh check/chain_run.tcl -set mc -nmc ci tb_chain_iq_mc
# 45 PVT points: power-up (20 us and 1 us ramps: settle, limit cycle, physical checks, the op), op (current, chi,
# headroom, CM settling), static I/Q (S11, gain, systematic IRR), TIA loops in place (each bench runs even where an
# earlier one failed at some points; the target fails if any did), then the table of doc/chain.md and the chain gates
chain-corners:
	@rc=0; tclsh check/chain_powerup.tcl -set pvt45 -meas build/meas_pvt45_chain || rc=1; \
	for b in tb_chain_op tb_chain_iq tb_chain_loop; do \
	  tclsh check/chain_run.tcl -set pvt45 -meas build/meas_pvt45_chain $$b || rc=1; done; \
	tclsh check/chain_table.tcl -meas build/meas_pvt45_chain -out build/chain_pvt45.md || rc=1; \
	$(SPEC_CHECK) -spec spec/chain.spec -meas build/meas_pvt45_chain -require pvt45 -only "$(CHAIN_PVT45_ROWS)" -expect all || rc=1; \
	$(SPEC_CHECK) -meas build/meas_pvt45_chain -require pvt45 -only "chain_current chi s11 gain" -expect all || rc=1; \
	$(SPEC_CHECK) -meas build/meas_pvt45_chain -require pvt45 -bench tb_chain_loop -only "tia_lg_2m tia_pm" -expect all || rc=1; exit $$rc
# the chain gates the 45-point benches measure (power-up, op, I/Q decks, loops)
CHAIN_PVT45_ROWS := pu_settle pu_pp pu_idd_min pu_iddref_min pu_vmin pu_vover pu_vmin_nj pu_vover_nj op_drift_mv cm_ring_mv stack_headroom stack_margin pin_max_na op_repeat_uv tia_cm_pm_q tia_cm_pm_i
