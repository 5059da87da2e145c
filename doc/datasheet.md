# uxstackrx: 2.4 GHz current-reuse receive chain, SKY130A, 1.8 V: datasheet

Every figure here comes from a bench that ran on the committed sources. The tables are what `make test` (CI) measured
on a clean clone (see "Run" below; `tclsh check/datasheet.tcl` writes them from `build/meas` and `build/meas_post`).
Corners: tt_1v80_27, ss_1v62_125, ff_1v98_m40 (check/corners.tcl). Limits are in spec/uxstackrx.spec, beside the
brief's figure; they were fixed at the first milestone, and one (chi) was revised there for a written reason. UNMET: a
figure past its limit that the list of figures not yet met (spec/unmet.spec) holds; CI prints that list as its last
table, and no release is cut while it holds a row. Post-layout: the reference only (the chain has no layout yet).

## Specification table (CI)

| figure | unit | brief | our limit | typical | worst corner | margin | verdict | post-layout worst | post verdict |
|---|---|---|---|---|---|---|---|---|---|
| Chain current, excluding LO and reference | mA | 3.5 | 3.5 | 2.887 | 2.93 (ff_1v98_m40) | 0.5701 | PASS |  | NOT MEASURED |
| Current-reuse factor I_conv/I_drawn from operating-point currents | - | 2.5 | 1.8 | 1.858 | 1.849 (ss_1v62_125) | 0.0494 | PASS |  | NOT MEASURED |
| S11 across 2.3 to 2.5 GHz | dB | -10 | -10 | -17.98 | -15.01 (ff_1v98_m40) | 5.006 | PASS |  | NOT MEASURED |
| Conversion gain, available input voltage to diff. IF out | dB | 38 | 38 | 41.24 | 40.41 (ss_1v62_125) | 2.406 | PASS |  | NOT MEASURED |
| NF at 1 MHz IF | dB | 10 | 10 | 9.114 | 10.54 (ss_1v62_125) | -0.5352 | UNMET |  | NOT MEASURED |
| IIP3, two tones 200 MHz out of band | dBm | 0 | 0 | 9.353 | 8.729 (ff_1v98_m40) | 8.729 | PASS |  | NOT MEASURED |
| TIA loop gain at 2 MHz | dB | 30 | 30 | 31.04 | 30.33 (ff_1v98_m40/tb_chain_loop) | 0.3334 | PASS |  | NOT MEASURED |
| TIA phase margin, every corner | deg | 45 | 45 | 56.05 | 48.98 (ff_1v98_m40/tb_tia_loop) | 3.981 | PASS |  | NOT MEASURED |
| Image rejection, worst Monte Carlo sample | dB | 30 | 30 |  | 34.65 (mc_tt_1v80_27) | 4.654 | PASS |  | NOT MEASURED |
| Reference tempco (box method, -40 to 125 C) | ppm/C | 50 | 50 | 22.21 | 24.65 (ss_1v62_125) | 25.35 | PASS | 24.63 (ss_1v62_125) | PASS |
| Reference line regulation, 1.62 to 1.98 V | mV/V | 2 | 2 | 0.1722 | 0.7156 (ff_1v98_m40) | 1.284 | PASS | 0.7155 (ff_1v98_m40) | PASS |
| Reference current from VDD | uA | 20 | 20 | 16.57 | 17.01 (ff_1v98_m40) | 2.989 | PASS | 17.02 (ff_1v98_m40) | PASS |
| Reference start-up to 1 % of final | us | 20 | 20 | 9.262 | 10.45 (ss_1v62_125) | 9.552 | PASS | 13.82 (ss_1v62_125) | PASS |
| Laid-out tile area, without balun and pads | mm2 | 0.8 | 0.8 |  |  |  | NOT MEASURED |  | NOT MEASURED |

### Second methods

| figure | independent simulation | agreement (worst over the CI corners) | tolerance |
|---|---|---|---|
| Chain current, excluding LO and reference | I(VDD) mean of the I/Q bench's settling transient against the .op (CI) | 0.0324 % (PASS) | max 2 % |
| Current-reuse factor I_conv/I_drawn from operating-point currents | hand analysis, analysis/budget.tcl: 1.86 (doc/hand-analysis.md) |  |  |
| S11 across 2.3 to 2.5 GHz | reflected wave at the 50 ohm port, DFT of an LO-running transient at tt, 2.3/2.4/2.5 GHz (CI: tb_chain_s11tran) | 0.321 dB (PASS); 0.18 deg (PASS) | max 1 dB; max 8 deg |
| Conversion gain, available input voltage to diff. IF out | LO-running chain transient tb_chain_gain (make chain-gain, ~1 h per corner): static form 0.17-0.20 dB low at all three CI corners (session 4) |  |  |
| NF at 1 MHz IF | seeded noise transient of the static case against the .noise folding model (CI, every CI corner) | 0.06864 dB (PASS) | max 1 dB |
| IIP3, two tones 200 MHz out of band | front end alone, two-level (-24/-18 dBm) two-tone bench tb_fe_iip3 (CI) | 0.9624 dB (PASS) | max 2 dB |
| TIA loop gain at 2 MHz | block bench tb_tia_loop against the loop in place tb_chain_loop (CI); one-copy two-run Tian against two-copy (make tian-check: equal to every printed digit) | 1.377 dB (PASS); 0.7031 dB (PASS) | max 3 dB; max 3 dB |
| TIA phase margin, every corner | one-copy two-run Tian probe against tb_tia_loop's two-copy probe (make tian-check: equal to every printed digit); held on both benches |  |  |
| Image rejection, worst Monte Carlo sample | MC with MC_MM_SWITCH=0 reproduces the nominal static figure exactly; LO-running systematic 52.1 dB against static 60.2 dB at tt (doc/chain.md) |  |  |
| Reference tempco (box method, -40 to 125 C) | none independent yet: the post-layout re-run repeats the method on the extracted netlist |  |  |
| Reference line regulation, 1.62 to 1.98 V | none independent yet: the post-layout re-run repeats the method on the extracted netlist |  |  |
| Reference current from VDD | Monte Carlo mean at 27 C against the tt sweep at 25 C (CI) | 0.6449 % (PASS) | max 5 % |
| Reference start-up to 1 % of final | none independent yet: the post-layout re-run, and the slow ramps of make bgr-full (quasi-static, 0-2.2 us) |  |  |
| Laid-out tile area, without balun and pads | none yet (no tile layout) |  |  |

### Figures not yet met (spec/unmet.spec)

| figure | bench | corner | measured | limit | why |
|---|---|---|---|---|---|
| nf | tb_chain_nf | ss_1v62_125 | 10.54 | 10 | Q baseband input noise at 1 MHz is 1.5x its budget (stage-1 NMOS flicker); the CG NMOS 1/f reaches the I opamp through the stack (doc/nf-method.md); issue 16 |
| tia_in_noise_1m_q | tb_tia_noise | all | 7.15p | 4.576p | Q TIA stage-1 NMOS flicker at 1 MHz (6.58-7.15 pA/rtHz at the CI corners); the chain nf row holds the consequence; issue 16 |
| fault:fe_ai_xcpl_removed | plant_faults | all | not caught | caught | without the AI cross-coupling capacitors the front-end IIP3 at the Z_AI-peak spacing stays far above 0 dBm (doc/frontend.md): the brief's fault needs a bench that sees the Z_AI peak; issue 5 |
| tia_lg_2m | make chain-corners | tt_1v62_27 ff_1v62_125 sf_1v62_125 | 28.78 | 30 | I loop gain in place at 1.62 V: the I pair's VSD in the stack is ~0.23 V (doc/chain.md); issue 15 |
| tia_lg_2m | make tia-corners | ff_1v62_m40 ff_1v62_27 ff_1v62_125 sf_1v62_m40 | 29.48 | 30 | I loop gain of the block bench at 1.62 V: stage-1 VSD = VDD - 1.2 V (doc/tia.md); issue 15 |
| tia_pm | make tia-corners | ss_1v98_125 ss_1v98_m40 | 43.51 | 45 | I phase margin of the block bench at 1.98 V: the supply spread of stage 1 (doc/tia.md); issue 15 |
| op_drift_mv | make chain-corners | ff_1v62_27 ff_1v62_m40 ff_1v80_m40 fs_1v62_m40 fs_1v80_27 fs_1v98_27 sf_1v62_27 sf_1v80_27 sf_1v98_27 sf_1v98_m40 tt_1v98_27 tt_1v98_m40 | no op | 5 | the op search from tt nodesets finds no held op at 12 of 45 points, where plain power-up transients do (the method, not the circuit); issue 14 |
| cm_ring_mv | make chain-corners | tt_1v62_125 ss_1v98_27 sf_1v62_m40 | 45.5 | 1 | in-place CM settling after a 20 mV VDD step rings at 3 of the 33 points with an op (doc/chain.md); issues 14 and 15 |
| stack_headroom | make chain-corners | ff_1v98_125 fs_1v98_125 fs_1v80_125 | -0.043 | 0 | the PMOS AI leaves saturation hot at high VDD with a fast PMOS (doc/chain.md); issue 14 |
| area | make tile-layout (none yet) | all | not measured | 0.8 | no chain block has a layout yet: the tile area is measured when the tile is laid out (issues 18 onwards) |

Run (session 7, issue 13, commit 7c53e64; later commits change docs only): a clean clone beside ../shared, empty HOME,
Issue 14: the same, on a host loaded by the 45-point power-up on its other six cores: green in 64.7 min ("695 passed,
0 failed", 8 values unmet, listed; chain-powerup 23.1 min of it; ~43-48 min estimated quiet, doc/ci.md). Issue 13:
`bash .ci/run` pinned to 2 cores (`taskset -c 0,1`, NGSPICE_JOBS=2) on a quiet host: green in 29.2 min, "607 passed,
0 failed", 5 values unmet (listed), 7 of 8 planted faults caught, the eighth (the AI cross-coupling capacitors removed)
on the unmet list. Stage times: doctor, device tables, unit tests and hand analysis 0.4 min; bgr-test 3.9 (pre-layout
benches and MC 1.4, layout, DRC and LVS 0.3, extraction at three styles and post-layout 2.2); chain-op 1.2; chain-iq
0.9; chain-s11tran 1.6; chain-iip3 3.8; chain-loop 0.35; chain-mc-ci 2.4; fe-test 4.1; nf-test 4.25; tia-test 1.7;
faults 4.5; spec tables 0.1. (The same content before the issue-13 cost cuts, on a host with other jobs: 45.8 min.)

## Rows not held at every corner, with what was measured
- **NF at 1 MHz IF** (doc/nf-method.md; in CI since issue 13): 9.11 dB (tt), 10.54 dB (ss_1v62_125), 8.17 dB
  (ff_1v98_m40) against 10 dB: UNMET at ss by 0.54 dB (the Q path; the I path is 9.99 dB there), on spec/unmet.spec
  until issue 16. The seeded-noise transient agrees with the `.noise` folding model within 0.07 dB at every CI corner.
- **Area:** no tile layout yet (on spec/unmet.spec).

## Over 45 PVT points (long forms, not in CI)
- Power-up and op (`make chain-corners`, issue 14; table in doc/chain.md): the tile powers up into a physical, settled
  state and gives every chain bench its op at 44 of 45 points: settle 21.7-35 us with the 20 us ramp (limit 40 us) and
  7.6-19.2 us with the 1 us ramp, no node past the rails, no negative supply current. At sf_1v62_m40 the I path's d1
  CM oscillates (~1.8 MHz, 254 mV p-p): no op there (unmet list; issue 15). Stack margin >= 50 mV except the PMOS AI
  hot at 1.98 V with a fast PMOS (39 mV at fs_1v98_125, 45 mV at ff_1v98_125; was -43 mV). Q CM loop PM >= 51.7 deg at
  every point; the I CM loop 14.7-41 deg (unmet, issue 15), and its kick rings at ss_1v98_27 (6.6 mV).
- Reference start-up threshold (`make bgr-corners`, doc/bgr.md): 1.20-1.42 V over 45 points (worst sf -40 C, 148 mV
  inside 1.57 V); every ramp from 1 us to 100 ms starts it.
- TIA loops in place (doc/chain.md): I LG below 30 dB at 19 points (1.62 V and cold, down to 8.7 dB at sf_1v80_m40;
  unmet, issue 15); Q >= 30.3 dB. Block benches (doc/tia.md): Q 45/45, I 39/45.

## Chain figures behind the rows (doc/chain.md)
- **Power-up** (tb_chain_powerup, issue 14): settle 26.2 / 27.1 / 24.3 us (20 us ramp) and 10.4 / 12.0 / 8.5 us (1 us
  ramp), trap within 0.0005 us of gear; p-p after settling <= 0.44 mV. Reference start-up threshold 1.32 / 1.25 / 1.38 V.
- **Operating point** (tb_chain_op, from the power-up): chain current 2.890 / 2.898 / 2.935 mA; chi 1.858 / 1.849 / 1.861 (tt / ss /
  ff). Reference and bias draw 0.148-0.159 mA. VBG is 0.611-0.614 V. CM loops in place: Q 55.2 / 58.1 / 52.4 deg
  (was 30.3 / 31.3 / 27.8), I 34.1 / 34.2 / 36.7 deg (unmet).
- **S11** (static: one switch on, as at every instant of the 25 % LO; balun of the benches): -18.0 / -21.4 / -15.0 dB.
- **Conversion gain**, static form: 41.24 / 40.41 / 41.76 dB. Cross-checked on session 4's chain against the
  LO-running transient at each corner (static 0.17-0.20 dB low); not re-run on this chain.
- **Gain and S11 against RF frequency** (`make chain-fsweep`, original Fig. 17): gain flat within 0.5 dB from 1.6 to
  3.2 GHz; over 2.3-2.5 GHz worst 41.22 / 40.37 / 41.74 dB, S11 -17.98 / -21.37 / -15.01 dB.

![gain and S11 against RF frequency](chain_gain_freq.png)

- **IIP3, 200 MHz out of band** (static LO, two levels, 4 ps step / 30-40 ns window since session 6): see the table;
  the front end's switching bench gives +8.43 / +11.28 / +8.97 dBm.
- **OOB 1 dB compression**, blocker 200 MHz away (`make chain-p1db`, original Fig. 20, static LO): P1dB -5.15 / -5.56 / -5.02 dBm
  (tt / ss / ff); no spec row holds it.

![OOB compression](chain_p1db.png)

- **TIA loops in place** (tb_chain_loop, in CI beside the block bench): I LG 31.04 / 30.45 / 30.33 dB (1.3-1.4 dB
  below the block bench: stage 1's VSD is ~0.25 V in the stack), Q 32.89 / 32.59 / 33.29 dB; PM 69-84 deg at
  crossover (the in-band phase dip at 2-3 MHz reaches 30.5-36.3 deg, above -180 deg: not conditionally stable).
- **Image rejection:**
  - Systematic: 61.0 / 48.2 / 57.6 dB.
  - Monte Carlo, 30 fixed seeds (CI): worst 34.65 dB (the row), median 43.96 dB.
  - MC spread: gain error sigma 0.141 dB, phase error sigma 0.169 deg.
  - DC offset sigma at the differential outputs: 0.63 mV (I), 0.95 mV (Q).

![Monte Carlo histograms](chain_mc.png)

Plots elsewhere:
- front end: S11, IIP3 against spacing, compression, Z_AI (doc/frontend.md);
- baseband: Bode plots of the loops, noise (doc/tia.md);
- reference: doc/bgr.md;
- NF contributors: doc/nf-method.md.

Not yet made: NF against RF frequency (the NF decks take f_LO = 2.4 GHz only).
