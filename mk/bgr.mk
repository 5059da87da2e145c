# Bias reference (issue 3): schematic/bench generators, CI short form (6 benches x 3 CI corners, 30-seed MC, ref_* + MC check),
# layout (build, guard ring, Magic + KLayout DRC), LVS, extraction and the post-layout re-run; full corners, MC.
BGR_RUN = tclsh check/bgr_run.tcl
.PHONY: bgr-sch bgr-test bgr-corners bgr-mc bgr-post
BLOCK_TESTS += bgr-test
BGR_REF_ROWS := ref_tempco ref_linereg ref_current ref_startup
CI_ROWS += $(BGR_REF_ROWS)
# regenerate schematics/benches from their generator tables (the .sch files are tracked)
bgr-sch:
	tclsh check/bgr_mksch.tcl
	tclsh check/bgr_mktb.tcl
# CI short form: temp/line/startup/psrr/loop at the CI corners, then the ref_* rows and the loop PM (check/bgr_check.tcl);
# layout DRC (both decks) and guard ring, LVS (check/bgr_lvs.tcl), each held against its spec/layout.spec row (LAY_HOLD below),
# extraction and the post-layout benches held against the same rows (bgr-post)
bgr-test:
	$(BGR_RUN) -set ci -benches "temp line startup psrr loop" -ramps "$(BGR_RAMPS_PRE)"
	$(BGR_RUN) -set ci -benches vmin -vramps "$(BGR_VRAMPS_CI)"
	$(BGR_RUN) -set mc -nmc ci -benches mc
	$(SPEC_CHECK) -spec spec/reference.spec -expect all -name reference
	$(SPEC_CHECK) -only "$(BGR_REF_ROWS)" -expect all
	$(MAKE) -s bgr-layout
	tclsh check/bgr_lvs.tcl
	$(LAY_HOLD) -only bgr_lvs -name layout_lvs
	$(MAKE) -s bgr-post
# post-layout (after bgr-ring): Magic R+C extraction (check/bgr_pex.tcl: one netlist per extraction style of spec/extraction.spec),
# temp/line/startup/loop at the CI corners, each corner on the netlist of its extraction pair (tt: ngspice(), ss: ngspice(hrhc),
# ff: ngspice(lrlc)) -> build/meas_post, held against the ref_* rows and PM (every row and corner required) and the spec table.
# Start-up ramps in CI (issue 13, the CI budget): the row is the slowest settling over the ramps run, and it is set by the
# 1 us and 10 us ramps at every CI corner. The slow ramps are quasi-static: pre-layout the 1 ms ramp settles in 0 / 0 / 0 us
# (tt / ss / ff) against 9.3 / 10.4 / 9.3 us for the row, post-layout the 100 us ramp in 0 / 0 / 2.2 us against 10.5 / 13.9 /
# 11.2 us (session 7, full forms on the same sources). CI drops the 1 ms ramp pre-layout and the 100 us and 1 ms ramps
# post-layout; bgr-full runs all four ramps, pre and post.
BGR_RAMPS_PRE := 1e-6 1e-5 1e-4
BGR_RAMPS_POST := 1e-6 1e-5
.PHONY: bgr-post-full bgr-full
bgr-full: bgr-ring
	$(BGR_RUN) -set ci -benches "startup" -meas build/meas_bgr_full
	$(SPEC_CHECK) -meas build/meas_bgr_full -only ref_startup -expect all
	$(MAKE) -s bgr-post-full
bgr-post-full:
	tclsh check/bgr_pex.tcl
	$(BGR_RUN) -set ci -benches "temp line startup loop vmin" -post 1
	$(SPEC_CHECK) -spec spec/reference.spec -meas build/meas_post -only "bgr_pm $(BGR_VMIN_ROWS)" -expect all
	$(SPEC_CHECK) -meas build/meas_post -only "$(BGR_REF_ROWS)" -expect all
bgr-post:
	tclsh check/bgr_pex.tcl
	$(BGR_RUN) -set ci -benches "temp line startup loop" -post 1 -ramps "$(BGR_RAMPS_POST)"
	$(SPEC_CHECK) -spec spec/reference.spec -meas build/meas_post -only bgr_pm -expect all -name reference_post
	$(SPEC_CHECK) -meas build/meas_post -only "$(BGR_REF_ROWS)" -expect all -name brief_post
# Start-up threshold (issue 14, tb_bgr_vmin, doc/bgr.md): (a) lowest start VDD by bisection of a ramp-and-hold, once per process x
# temperature, (b) VDD ramps 0 -> the point's VDD, the slowest (100 ms, quasi-static) the second method of (a); rows bgr_vstart,
# bgr_vstart_xcheck, bgr_ramp_start of spec/reference.spec. CI (in bgr-test, the CI corners): the 1 ms, 10 ms and 100 ms ramps
# (tb_bgr_startup runs the faster ones), 3 runs, ~22 s each on one core; full form (bgr-corners): 1 us .. 100 ms at all 45 points.
# Post-layout in bgr-post-full only (all six ramps at the CI corners): the CI ramps gave the same bisection levels as the schematic
# at all three CI corners (doc/bgr.md) and cost 92 s on 2 cores.
BGR_VRAMPS_CI := 1e-3 1e-2 1e-1
BGR_VMIN_ROWS := bgr_vstart bgr_vstart_xcheck bgr_ramp_start
# full form: 5 process corners x 1.62/1.8/1.98 V, temperature swept -40..125 in each (written to build/meas_bgr45); the start-up
# threshold at the 45 PVT points (build/meas_bgr_vmin45, every point required)
bgr-corners:
	$(BGR_RUN) -set bgr45 -benches "temp line" -meas build/meas_bgr45
	rm -rf build/meas_bgr_vmin45
	$(BGR_RUN) -set pvt45 -benches vmin -meas build/meas_bgr_vmin45
	$(SPEC_CHECK) -spec spec/reference.spec -meas build/meas_bgr_vmin45 -require pvt45 -only "$(BGR_VMIN_ROWS)" -expect all
# Monte Carlo (mismatch, tt_mm, 1.8 V, 27 C): 300 fixed seeds in one ngspice process (the CI form runs 30 in bgr-test)
bgr-mc:
	$(BGR_RUN) -set mc -nmc full -benches mc -meas build/meas_mc
# layout: build by Magic Tcl (layout/bgr.tcl + bgr_route.tcl), Magic drc(full), KLayout sky130A_mr.drc feol+beol, ring check.
# Layout gates (spec/layout.spec, one judge): each step writes its figure into build/meas/lay_bgr.meas (check/reports.tcl reads
# the tool's report: Magic, KLayout and netgen exit 0 on failure; no, empty or unreadable report -> 'missing') and holds its own
# row with check_spec, so a step fails exactly when its row fails. A rebuilt layout drops the earlier figures (rm LAY_MEAS), and
# each step deletes its old reports before the tool runs; tool exit codes are not the verdict (|| true), the report is.
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAY_MEAS = build/meas/lay_bgr.meas
LAY_HOLD = $(SPEC_CHECK) -spec spec/layout.spec -meas build/meas -require none -expect all
.PHONY: bgr-layout bgr-ring bgr-lvs
bgr-ring:
	mkdir -p build/bgr/layout && rm -f build/bgr/layout/bgr.gds $(LAY_MEAS) && cd build/bgr/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/bgr.tcl > build.log 2>&1; ! grep -n 'Error' build.log && test -s bgr.gds
	tclsh check/bgr_guardring.tcl
	$(LAY_HOLD) -only bgr_guardring -name layout_ring
bgr-layout: bgr-ring
	cd build/bgr/layout && rm -f drc.log klayout_drc.lyrdb && { magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/check/bgr_drc.tcl > drc.log 2>&1 || true; }
	klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=$(CURDIR)/build/bgr/layout/bgr.gds -rd top_cell=bgr \
	  -rd report=$(CURDIR)/build/bgr/layout/klayout_drc.lyrdb -rd feol=1 -rd beol=1 > build/bgr/layout/klayout_drc.log 2>&1 || true
	tclsh check/reports.tcl -meas $(LAY_MEAS) -bench lay_bgr -drc_magic build/bgr/layout/drc.log -drc_klayout build/bgr/layout/klayout_drc.lyrdb
	$(LAY_HOLD) -only "bgr_drc_magic bgr_drc_klayout" -name layout_drc
# LVS alone (after bgr-ring): Magic extraction + netgen against the xschem LVS netlist
bgr-lvs: bgr-ring
	tclsh check/bgr_lvs.tcl
	$(LAY_HOLD) -only bgr_lvs -name layout_lvs
