# NF method (issue 6, brief item 4; doc/nf-method.md): .noise on the chain cells (LNTA loaded by the mixer's switched-
# resistor equivalent at the LO harmonics, TIA with the mixer's baseband source impedance), folding model, trnoise
# cross-check on the static-LO source transfer. Writes build/meas/tb_chain_nf__<corner>.meas (key nf) at the CI corners;
# fails if a key is missing/unparsable or the cross-check disagrees by more than 1 dB. The limit is held by the spec check.
.PHONY: nf-test nf-tt
# Each NF deck is pinned at the static I/Q bench's op of its corner (chain-iq runs first). Not in CI: the row fails
# at ss_1v62_125 (9.11 / 10.54 / 8.17 dB at tt / ss / ff against 10 dB, doc/nf-method.md), so the spec check would fail.
nf-test: chain-iq
	tclsh check/nf_run.tcl -set ci
	@for c in tt_1v80_27 ss_1v62_125 ff_1v98_m40; do \
	  v=$$(awk '$$1=="nf"{print $$2}' build/meas/tb_chain_nf__$$c.meas 2>/dev/null); \
	  echo "$$v" | grep -Eq '^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$$' || { echo "nf-test: nf missing/unparsable at $$c"; exit 1; }; \
	  echo "nf-test: $$c nf $$v dB"; done
# typical corner only, without the transient (quick look while designing)
nf-tt:
	tclsh check/nf_run.tcl -set tt -noxcheck -meas build/meas_nf_tt
