# RF front end (issue 5): fe-test = CI short form (S11 static .ac, Z_AI .ac, two-tone IIP3 at 200 MHz and the Z_AI peak, CI corners), fe-full, fe-sch.
.PHONY: fe-sch fe-test fe-s11 fe-full fe-zai fe-faults fe-p1db fe-plot
# in CI: fe-test (fe-s11 is its S11 and CG-current part alone, for the LNTA half-width fault and a quick look)
BLOCK_TESTS += fe-test
FE_S11_ROWS := fe_s11 fe_in_cg_ma fe_in_cg_ma_max fe_ip_cg_ma fe_ip_cg_ma_max
fe-s11:
	$(TCLSH) check/fe_run.tcl -set ci tb_fe_s11
	$(SPEC_CHECK) -spec spec/frontend.spec -only "$(FE_S11_ROWS)" -expect all
fe-sch:
	$(TCLSH) check/fe_sch.tcl && $(TCLSH) check/fe_tb.tcl
fe-test:
	$(TCLSH) check/fe_run.tcl -set ci tb_fe_s11 tb_fe_zai tb_fe_iip3
	$(SPEC_CHECK) -spec spec/frontend.spec -expect all -name frontend
fe-zai:
	$(TCLSH) check/fe_run.tcl -set ci tb_fe_zai
# out-of-band blocker compression (blocker 200 MHz above the wanted tone, static LO), CI corners; not in CI (10 transients per corner)
fe-p1db:
	$(TCLSH) check/fe_run.tcl -set ci -meas build/meas_fe_p1db tb_fe_p1db
# figures doc/fe_*.svg/png from whatever bench outputs exist in build/fe
fe-plot:
	$(TCLSH) check/fe_plot.tcl
# long forms: S11 and Z_AI over 45 PVT points; IIP3 against spacing 1-600 MHz, cross-coupled and plain, and the switching-LO S11 cross-check at tt
fe-full:
	$(TCLSH) check/fe_run.tcl -set pvt45 -meas build/meas_pvt45 tb_fe_s11 tb_fe_zai
	$(TCLSH) check/fe_run.tcl -set tt -form full -meas build/meas_fe_full tb_fe_iip3 tb_fe_iip3_plain tb_fe_s11sw
fe-faults:
	$(TCLSH) check/plant_faults.tcl fe_lnta_half_width
