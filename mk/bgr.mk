# Bias reference (issue 3): schematic/bench generators, CI short form (5 benches x 3 CI corners + ref_* check), full corners, MC.
BGR_RUN = tclsh check/bgr_run.tcl
.PHONY: bgr-sch bgr-test bgr-corners bgr-mc
BLOCK_TESTS += bgr-test
# regenerate schematics/benches from their generator tables (the .sch files are tracked)
bgr-sch:
	tclsh check/bgr_mksch.tcl
	tclsh check/bgr_mktb.tcl
# CI short form: temp/line/startup/psrr/loop at the CI corners, then the ref_* rows and the loop PM (check/bgr_check.tcl)
bgr-test:
	$(BGR_RUN) -set ci -benches "temp line startup psrr loop"
	$(BGR_RUN) -set mc -nmc 30 -benches mc
	tclsh check/bgr_check.tcl
# full form: 5 process corners x 1.62/1.8/1.98 V, temperature swept -40..125 in each (written to build/meas_bgr45)
bgr-corners:
	$(BGR_RUN) -set bgr45 -benches "temp line" -meas build/meas_bgr45
# Monte Carlo (mismatch, tt_mm, 1.8 V, 27 C): 300 fixed seeds in one ngspice process (the CI form runs 30 in bgr-test)
bgr-mc:
	$(BGR_RUN) -set mc -nmc 300 -benches mc -meas build/meas_mc
