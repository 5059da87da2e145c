# NF method (issue 6, brief item 4; doc/nf-method.md): .noise on the chain cells (LNTA loaded by the mixer's switched-
# resistor equivalent at the LO harmonics, TIA with the mixer's baseband source impedance), folding model, trnoise
# cross-check on the static-LO source transfer. Writes build/meas/tb_chain_nf__<corner>.meas (key nf) at the CI corners;
# fails if a key is missing/unparsable; the limits (nf, the cross-check's agreement) are held by the spec checks.
.PHONY: nf-test nf-tt
# Each NF deck is pinned at the static I/Q bench's op of its corner (chain-iq runs first). In CI: the nf row at the CI
# corners (NF at ss, 1.62 V, 125 C is on spec/unmet.spec until issue 16), its pin currents and the trnoise cross-check
# (spec/chain.spec nf_xcheck_diff, pin_max_na).
BLOCK_TESTS += nf-test
CI_ROWS += nf
nf-test: chain-iq
	tclsh check/nf_run.tcl -set ci
	$(SPEC_CHECK) -only nf -expect all
	$(SPEC_CHECK) -spec spec/chain.spec -only nf_xcheck_diff -expect all
# typical corner only, without the transient (quick look while designing)
nf-tt:
	tclsh check/nf_run.tcl -set tt -noxcheck -meas build/meas_nf_tt
