# CI: what `make test` holds, and how it says what does not hold (issue 13)

`bash .ci/run` installs what a fresh machine of this kind lacks (ImageMagick's `convert`, for the PNG plots), works with
an empty HOME, and runs `make test`. `make test` runs every stage with `make -k` (a failing stage does not hide the
others), then `check/ci_summary.tcl` prints, as the last table, the list of figures not yet met against what this run
measured, and last the line `N passed, N failed`. It exits 1 on any failed verdict or stage.

## Stages (in order)
| stage | what | held by |
|---|---|---|
| doctor | tools and the kit (`PDK` must name sky130A: `make doctor PDK=nokit` fails naming it) | check/doctor.tcl |
| unit | tests/t_*.tcl: harness, gates at their edges, consistency, report parsers, summary, fault planting, reproducibility, device tables, hand analysis | tests/run.tcl (a verdict per test) |
| analysis | hand analysis (analysis/run.tcl) | its tests |
| bgr-test | reference benches at the CI corners (start-up: 1 / 10 / 100 us ramps; start-up threshold by bisection and a 100 ms ramp), 30-seed MC, layout build, guard ring, Magic and KLayout DRC, LVS, extraction at the corners' extraction styles, post-layout benches (1 / 10 us ramps) | spec/reference.spec, spec/uxstackrx.spec (ref_*), spec/layout.spec |
| chain-powerup | the tile ramped from 0 V at the CI corners: 20 us and 1 us ramps (gear, 1 ns), the 1 us ramp with trap (second method); settle, limit cycle, supply current, node ranges; each corner's op | spec/chain.spec (pu_*), spec/xcheck.spec (pu_*_xcheck) |
| chain-op | chain op at the CI corners, held at the corner's power-up state (pin currents, quiet and kick transients) | spec/uxstackrx.spec, spec/chain.spec |
| chain-iq | static I/Q error, S11 and static gain (two-pass pinned op) | spec/uxstackrx.spec, spec/chain.spec |
| chain-s11tran | S11 with the LO running at tt (second method of s11) | spec/xcheck.spec |
| chain-iip3 | two-tone IIP3 200 MHz out of band | spec/uxstackrx.spec, spec/chain.spec (slope) |
| chain-loop | TIA loops in place, and their CM loops | spec/uxstackrx.spec (tia_lg_2m, tia_pm with tb_tia_loop), spec/chain.spec (tia_cm_pm_*) |
| chain-mc-ci | 30-seed MC of the I/Q error | spec/uxstackrx.spec (irr), spec/chain.spec |
| fe-test | front end: S11, Z_AI, IIP3 (two levels) | spec/frontend.spec |
| nf-test | NF at the CI corners, seeded-noise transient cross-check | spec/uxstackrx.spec (nf), spec/chain.spec (nf_xcheck_diff) |
| tia-test | TIA loop and block benches | spec/baseband.spec |
| faults | every pair in check/faults/ (clean and faulted copy side by side) | check/plant_faults.tcl |
| spec-tables | the brief's table, the chain gates, the second methods (check/xcheck.tcl) | spec/uxstackrx.spec, spec/chain.spec, spec/xcheck.spec |

## The list of figures not yet met
`spec/unmet.spec`, one Tcl list per row: figure (a spec row id, or `fault:<name>`), bench (or `make <target>` for a long
form outside CI), corner (a name, a list, or `all`), last measured value, limit, why. Every judgement goes through
`spec::judge` (check/spec.tcl): a value past its limit at a listed corner is UNMET (printed, not failing); within its
limit there it fails with the message to remove the row; missing, NaN and infinite values fail whether listed or not.
A planted fault its check does not catch is UNMET when listed, a failure otherwise. The summary fails a listed CI row
that no check of the run measured. `make release` exits 1 naming the rows while the list holds one.

## Gates
Every limit is a row of `spec/*.spec` (8 fields, a 9th for the measurement key when two rows hold the two sides of one
figure): the brief's table (uxstackrx.spec), baseband, frontend, reference, chain, layout, the second methods (xcheck),
the long forms' own (longform). `tests/t_gates.tcl` feeds every row, on its side, a value one unit in the last printed
digit (4 significant digits) past its limit (must fail), one inside and one at it (must pass), and missing / NaN / inf /
-inf (must fail), through spec::gate and end to end through check_spec. The layout reports' parsers are tested on real
reports and one-fault copies (tests/t_reports.tcl). `tests/t_consistency.tcl` holds that no check or make fragment
carries its own limit, corner list, Monte Carlo count or seed, that derived limits follow from their rows, that every
brief row is a CI row or listed, and `tests/t_reports.tcl` that the post-layout corners use their extraction pairs
(spec/extraction.spec: tt nominal, ss `hrhc`, ff `lrlc`).

## Second methods (check/xcheck.tcl, spec/xcheck.spec)
| figure | second method | tolerance |
|---|---|---|
| chain current | mean I(VDD) of the I/Q bench's settling transient against the .op | 2 % |
| S11 | LO-running transient, reflected wave by DFT at the port, 2.3/2.4/2.5 GHz, tt | 1 dB, 8 deg |
| NF | seeded-noise transient of the static case against the .noise folding model | 1 dB |
| IIP3 | front end alone (tb_fe_iip3) against the chain | 2 dB |
| TIA loop gain | block bench against the loop in place (I and Q) | 3 dB |
| reference current | MC mean at 27 C against the sweep at 25 C | 5 % |

## Reproducible, bounded runs
Each ngspice run has its own folder and `.spiceinit` with `set num_threads=1`; MC seeds are 1..N from check/corners.tcl;
the NF cross-check's noise is the project's own seeded Gaussian PWL (ngspice 45 cannot seed trnoise); runs are bounded by
counts (`ngs::limits`: a `stop after N` before every tran, a clear failure naming run, deck and limit). Not bounded by a
count: the steps of a transient before its tstart, and ngspice's transient-op fallback (its work grows with its tstop;
it stays on because tb_chain_op's ops have needed it).

## Time on 2 cores (issue 13's final run)
A clean clone beside ../shared, empty HOME, `taskset -c 0,1`, NGSPICE_JOBS=2, quiet host: 29.2 min. doctor, device
tables, unit tests, hand analysis 0.4; bgr-test 3.9; chain-op 1.2; chain-iq 0.9; chain-s11tran 1.6; chain-iip3 3.8;
chain-loop 0.35; chain-mc-ci 2.4; fe-test 4.1; nf-test 4.25; tia-test 1.7; faults 4.5; spec tables 0.1. The issue's
run of the old content took 60 min 11 s; this session's cuts, each cross-checked once against the form it replaces:
the Monte Carlo in batches of 10 seeds per ngspice process with a 50 ns settle step (per-seed IRR within 0.01 dB), IIP3
released at 0 ns with a 20-30 ns window (within 0.011 dB), the op's tt job taken from the seed run and the gmin variant
only where needed (identical figures), the front end's IIP3 on its top level pair (identical to the pair of the 4-level
run), the quasi-static start-up ramps left to `make bgr-full` (they settle in 0-2.2 us against the row's 9-14 us), the
faults' clean and faulted copies side by side.

## Time on 2 cores (issue 14's run)
A clean clone of afe918f beside ../shared, empty HOME, `taskset -c 0,1`, NGSPICE_JOBS=2, but NOT a quiet host: the
45-point power-up ran on the other six cores throughout. Green ("695 passed, 0 failed", 8 values unmet, listed) in
64.7 min; chain-powerup took 23.1 min of it (1387 s; 1602 s at a 1 ns step in an earlier run under the same load).
The rest took 41.6 min against issue 13's 28 min quiet for nearly the same content (x1.5 from the load); scaled the
same way the whole run is ~43-48 min on a quiet 2-core host. Not yet measured quiet: the next session's first job.
