# uxstackrx: `make` simulates what exists of the chain and prints the datasheet table; `make test` is the CI check.
SHELL := /bin/bash
TCLSH ?= tclsh
SPEC_CHECK = $(TCLSH) check/check_spec.tcl
export NGSPICE_JOBS ?= $(shell nproc 2>/dev/null || echo 2)
BLOCK_TESTS :=
# spec rows that the BLOCK_TESTS must measure (each mk/*.mk adds the rows of its CI benches): NOT MEASURED fails them
CI_ROWS :=
.DEFAULT_GOAL := all
-include mk/*.mk

.PHONY: all doctor char analysis table test ci-stages spec-tables spec-brief spec-chain spec-xcheck release unit faults clean fresh-meas mc corners
all: doctor analysis $(BLOCK_TESTS)
	@$(TCLSH) check/datasheet.tcl -out build/datasheet_table.md
	@echo "(datasheet table in build/datasheet_table.md; make table holds it against spec/)"

doctor:
	@$(TCLSH) check/doctor.tcl

build/char/passives.tbl: analysis/char/run_char.tcl check/ngspice.tcl
	$(TCLSH) analysis/char/run_char.tcl
char: build/char/passives.tbl

analysis: char
	$(TCLSH) analysis/run.tcl | tee build/analysis.txt

table:
	$(TCLSH) check/check_spec.tcl

unit: char
	$(TCLSH) tests/run.tcl

faults:
	$(TCLSH) check/plant_faults.tcl

# CI: tool check, regression and harness tests, every block's short form, planted faults, spec tables; every stage runs
# (make -k) and the last table is the list of figures not yet met (spec/unmet.spec), then "N passed, N failed"
test:
	@rc=0; $(MAKE) -k ci-stages || rc=$$?; $(TCLSH) check/ci_summary.tcl -rc $$rc
ci-stages: doctor fresh-meas unit analysis $(BLOCK_TESTS) faults spec-tables
# the brief's rows (CI_ROWS of mk/*.mk must be measured), the chain's own gates and the second methods (one target each:
# make -k runs all three even when one fails)
spec-tables: spec-brief spec-chain spec-xcheck
spec-brief: $(BLOCK_TESTS)
	$(SPEC_CHECK) -expect "$(CI_ROWS)" -name brief
spec-chain: $(BLOCK_TESTS)
	$(SPEC_CHECK) -spec spec/chain.spec -expect all -name chain
spec-xcheck: $(BLOCK_TESTS)
	$(TCLSH) check/xcheck.tcl
	$(SPEC_CHECK) -spec spec/xcheck.spec -expect all -name xcheck

# no release while spec/unmet.spec holds a row (exit 1, naming them)
release:
	$(TCLSH) check/ci_summary.tcl -release

# every figure the final table holds comes from this run: no measurement file or verdict survives from an earlier one
fresh-meas:
	rm -rf build/meas build/meas_post build/verdicts

# long forms, outside CI: 300-seed Monte Carlo of every block that has one; all 45 PVT points
mc: bgr-mc chain-mc
corners: bgr-corners tia-corners tia-corners-q chain-corners

clean:
	rm -rf build
