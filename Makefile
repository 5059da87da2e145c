# uxstackrx: `make` simulates what exists of the chain and prints the datasheet table; `make test` is the CI check.
SHELL := /bin/bash
TCLSH ?= tclsh
export NGSPICE_JOBS ?= $(shell nproc 2>/dev/null || echo 2)
BLOCK_TESTS :=
# spec rows that the BLOCK_TESTS must measure (each mk/*.mk adds the rows of its CI benches): NOT MEASURED fails them
CI_ROWS :=
.DEFAULT_GOAL := all
-include mk/*.mk

.PHONY: all doctor char analysis table test unit faults clean fresh-meas mc corners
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

# CI: tool check, regression and harness tests, every block's short form, planted faults, spec check
test: doctor fresh-meas unit analysis $(BLOCK_TESTS) faults
	$(TCLSH) check/check_spec.tcl -expect "$(CI_ROWS)"

# every figure the final table holds comes from this run: no measurement file survives from an earlier one
fresh-meas:
	rm -rf build/meas build/meas_post

# long forms, outside CI: 300-seed Monte Carlo of every block that has one; all 45 PVT points
mc: bgr-mc chain-mc
corners: bgr-corners tia-corners tia-corners-q chain-corners

clean:
	rm -rf build
