# Bias reference (issue 3): schematic/bench generators, CI short form (5 benches x 3 CI corners, 30-seed MC, ref_* + MC check),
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
# layout DRC (both decks) and guard ring, LVS (check/bgr_lvs.tcl: exit 1 unless netgen says "Circuits match uniquely"),
# extraction and the post-layout benches held against the same rows (bgr-post)
bgr-test:
	$(BGR_RUN) -set ci -benches "temp line startup psrr loop"
	$(BGR_RUN) -set mc -nmc ci -benches mc
	$(SPEC_CHECK) -spec spec/reference.spec -expect all -name reference
	$(SPEC_CHECK) -only "$(BGR_REF_ROWS)" -expect all
	$(MAKE) -s bgr-layout
	tclsh check/bgr_lvs.tcl
	$(MAKE) -s bgr-post
# post-layout (after bgr-ring): Magic R+C extraction (check/bgr_pex.tcl), temp/line/startup/loop at the CI corners on the
# extracted netlist -> build/meas_post, held against the ref_* rows and PM (every row and corner required) and the spec table.
# CI drops the 1 ms VDD ramp post-layout (quasi-static: 0 us settling pre and post at every CI corner; it is most of the
# start-up bench's cost); bgr-post-full runs all four ramps.
.PHONY: bgr-post-full
bgr-post-full:
	tclsh check/bgr_pex.tcl
	$(BGR_RUN) -set ci -benches "temp line startup loop" -post 1
	$(SPEC_CHECK) -spec spec/reference.spec -meas build/meas_post -only bgr_pm -expect all
	$(SPEC_CHECK) -meas build/meas_post -only "$(BGR_REF_ROWS)" -expect all
bgr-post:
	tclsh check/bgr_pex.tcl
	$(BGR_RUN) -set ci -benches "temp line startup loop" -post 1 -ramps "1e-6 1e-5 1e-4"
	$(SPEC_CHECK) -spec spec/reference.spec -meas build/meas_post -only bgr_pm -expect all -name reference_post
	$(SPEC_CHECK) -meas build/meas_post -only "$(BGR_REF_ROWS)" -expect all -name brief_post
# full form: 5 process corners x 1.62/1.8/1.98 V, temperature swept -40..125 in each (written to build/meas_bgr45)
bgr-corners:
	$(BGR_RUN) -set bgr45 -benches "temp line" -meas build/meas_bgr45
# Monte Carlo (mismatch, tt_mm, 1.8 V, 27 C): 300 fixed seeds in one ngspice process (the CI form runs 30 in bgr-test)
bgr-mc:
	$(BGR_RUN) -set mc -nmc full -benches mc -meas build/meas_mc
# layout: build by Magic Tcl (layout/bgr.tcl + bgr_route.tcl), Magic drc(full), KLayout sky130A_mr.drc feol+beol, ring check
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: bgr-layout bgr-ring bgr-lvs
bgr-ring:
	mkdir -p build/bgr/layout && rm -f build/bgr/layout/bgr.gds && cd build/bgr/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/bgr.tcl > build.log 2>&1; ! grep -n 'Error' build.log && test -s bgr.gds
	tclsh check/bgr_guardring.tcl
bgr-layout: bgr-ring
	cd build/bgr/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/check/bgr_drc.tcl > drc.log 2>&1; grep DRC_ drc.log; grep -q '^DRC_BOXES: 0$$' drc.log
	klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=$(CURDIR)/build/bgr/layout/bgr.gds -rd top_cell=bgr \
	  -rd report=$(CURDIR)/build/bgr/layout/klayout_drc.lyrdb -rd feol=1 -rd beol=1 > build/bgr/layout/klayout_drc.log 2>&1
	@n=$$(grep -c '<item>' build/bgr/layout/klayout_drc.lyrdb); echo "KLayout DRC items: $$n"; test $$n -eq 0
# LVS alone (after bgr-ring): Magic extraction + netgen against the xschem LVS netlist
bgr-lvs: bgr-ring
	tclsh check/bgr_lvs.tcl
