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
make test     # the CI check (.ci/run calls this): tests, block benches, planted faults, spec tables, unmet list
make release  # refuses (exit 1, naming the rows) while spec/unmet.spec lists a figure not yet met
```

`make test` runs every stage even when one fails (`make -k`), then prints, as its last table, the list of figures not
yet met (`spec/unmet.spec`: figure, bench, corner, last measured value, limit, why) against what this run measured,
and last the line `N passed, N failed`. The checks (`check/check_spec.tcl` over each table of `spec/`, the planted
faults) fail on a figure past its limit, on a missing, NaN or infinite figure, on a CI corner not run, and on a row a
CI bench should have measured but left NOT MEASURED; a figure past its limit that `spec/unmet.spec` lists is UNMET
(printed, not failing), and a listed figure that meets its limit fails with the message to remove its row, so the list
stays true. Every limit lives in `spec/` (the brief's rows in `spec/uxstackrx.spec`, block gates in
`spec/<block>.spec`, second-method tolerances in `spec/xcheck.spec`); `tests/t_gates.tcl` feeds every row a value
one printed digit past its limit, one inside, and missing / NaN / inf.

Everything generated goes to `build/` (ignored). `NGSPICE_JOBS=N` sets how many ngspice processes run
at once (default: all cores). On a fresh machine `.ci/run` installs ImageMagick (`convert`, for the PNG plots) and
works with an empty HOME.

## Layout of the repository

| folder | what |
|---|---|
| `spec/uxstackrx.spec` | the specification table: brief figure, our limit, unit, direction, bench, reason; read by every check |
| `spec/*.spec` | block gates (`baseband`, `frontend`, `reference`, `chain`, `layout`), second-method tolerances (`xcheck`), extraction-corner pairs (`extraction`), and `unmet.spec`: the one list of figures not yet met |
| `analysis/` | device characterisation (`char/`) and hand analysis in Tcl (`run.tcl` prints every derivation); report in `doc/hand-analysis.md` |
| `check/` | corner list and MC counts (`corners.tcl`), ngspice runner, spec checker (`check_spec.tcl`, `spec.tcl`), second methods (`xcheck.tcl`), CI summary (`ci_summary.tcl`), fault planting (`plant_faults.tcl`, `faults/`: every fault runs in CI), tool check |
| `xschem/`, `layout/`, `mk/` | cells, benches, Magic layout scripts and per-block make fragments (as blocks land) |
| `tests/` | `run.tcl` runs `t_*.tcl`; inputs the project writes in `tests/cases/`, files from elsewhere in `tests/fixtures/` |
| `doc/` | datasheet and reports |

## Other targets

`make char` (gm/ID and passive tables from the kit models), `make analysis` (hand analysis),
`make table` (spec table from whatever benches ran), `make faults` (planted faults only), `make clean`.
Long forms outside CI: `make mc` (300-seed Monte Carlo: reference, chain I/Q), `make corners` (45 PVT points).
Per block: `make bgr-test`, `tia-test`, `fe-test`, `fe-s11`, `nf-test`, `chain-powerup`, `chain-op`, `chain-iq`, `chain-iq-vdd`,
`chain-iip3`, `chain-loop`, `chain-mc-ci`, `chain-gain`, `chain-fsweep`, `chain-p1db` (doc/bgr.md, tia.md, frontend.md,
nf-method.md, chain.md). In CI: bgr-test (with the reference's start-up threshold), chain-powerup (the tile ramped from
0 V in 20 us and 1 us: settle time, limit cycle, non-physical states, trap as the second method; its final state is
each corner's op), chain-op (chain current, chi, stack headroom and margin, op validity, in-place CM settling), chain-iq (static I/Q error, the chain's S11 and static conversion gain), chain-iip3 (two-tone IIP3 200 MHz
out of band, static-LO form), chain-loop (loop gain and phase margin of both TIAs in place, held with the block
bench's), chain-mc-ci (30-seed Monte Carlo: the irr row), fe-test (S11, Z_AI, IIP3 of the front end), nf-test (NF at
the CI corners with its noise-transient cross-check), tia-test, every planted fault, the spec tables and the second
methods (`check/xcheck.tcl`). Long forms outside CI: `make mc`, `make corners`, `chain-gain`, `chain-fsweep`,
`chain-p1db`, `fe-full`, `bgr-post-full`.
