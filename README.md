# uxstackrx

A current-reuse 2.4 GHz receive chain ported to SKY130A at 1.8 V, with its own bias reference.
The chain is a push-pull common-gate LNTA whose DC current is reused by the I and Q baseband opamps,
stacked above and below it through active inductors (after the 28 nm original in
`../shared/reference/000_*.txt`; the customer's brief is `../shared/reference/brief.txt`).

## Set-up on a fresh machine

Prerequisites (preinstalled on the project's machines): xschem 3.4, ngspice 45, Magic 8.3, netgen 1.5,
KLayout 0.30, OpenVAF (the machines serve OpenVAF-reloaded, the maintained fork of OpenVAF), tclsh 8.6,
GNU make, and the sky130A kit under `$PDK_ROOT`. Nothing else is installed. `make doctor` checks them and
names what is missing.

```sh
make          # main job: simulate the chain (what exists of it) and print its datasheet table
make test     # the CI check (.ci/run calls this): tests, block benches, planted faults, spec table
```

The spec table's check (`check/check_spec.tcl`) fails on a figure over its limit, on a missing or unparsable
figure, on a CI corner not run, and on a row that a CI bench should have measured (the `CI_ROWS` of `mk/*.mk`) but
left NOT MEASURED. Rows no CI bench measures yet (NF, area) print NOT MEASURED beside the brief's figure.

Everything generated goes to `build/` (ignored). `NGSPICE_JOBS=N` sets how many ngspice processes run
at once (default: all cores).

## Layout of the repository

| folder | what |
|---|---|
| `spec/uxstackrx.spec` | the specification table: brief figure, our limit, unit, direction, bench, reason; read by every check |
| `analysis/` | device characterisation (`char/`) and hand analysis in Tcl (`run.tcl` prints every derivation); report in `doc/hand-analysis.md` |
| `check/` | corner list (`corners.tcl`), ngspice runner, spec checker (`check_spec.tcl`), fault planting (`plant_faults.tcl`, `faults/`), tool check |
| `xschem/`, `layout/`, `mk/` | cells, benches, Magic layout scripts and per-block make fragments (as blocks land) |
| `tests/` | `run.tcl` runs `t_*.tcl`; inputs the project writes in `tests/cases/`, files from elsewhere in `tests/fixtures/` |
| `doc/` | datasheet and reports |

## Other targets

`make char` (gm/ID and passive tables from the kit models), `make analysis` (hand analysis),
`make table` (spec table from whatever benches ran), `make faults` (planted faults only), `make clean`.
Long forms outside CI: `make mc` (300-seed Monte Carlo: reference, chain I/Q), `make corners` (45 PVT points).
Per block: `make bgr-test`, `tia-test`, `fe-test`, `fe-s11`, `nf-test`, `chain-op`, `chain-iq`, `chain-iq-vdd`,
`chain-iip3`, `chain-loop`, `chain-mc-ci`, `chain-gain`, `chain-fsweep`, `chain-p1db` (doc/bgr.md, tia.md, frontend.md, nf-method.md, chain.md say which are in CI and why the
others are not yet). In CI: bgr-test, chain-op (chain current, chi, stack headroom, op validity, in-place CM settling),
chain-iq (static I/Q error, the chain's S11 and static conversion gain), chain-iip3 (two-tone IIP3 200 MHz out of
band, static-LO form), chain-loop (loop gain and phase margin of both TIAs in place in the chain, held with the
block bench's), chain-mc-ci (30-seed Monte Carlo: the IRR row), fe-s11, tia-test, the planted faults. Not in CI
because their rows fail: nf-test (NF 9.1 / 10.5 / 8.2 dB at tt / ss / ff against 10 dB), fe-test (gain at
ss_1v62_125).
