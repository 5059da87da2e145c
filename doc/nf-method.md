# NF method (issue 6, brief item 4): `.noise` on the chain cells + a stated folding model + a trnoise cross-check

Spec row `nf` (NF at 1 MHz IF, limit 10 dB max), bench `tb_chain_nf`, key `nf` in build/meas/tb_chain_nf__<corner>.meas.
`make nf-test` (mk/nf.mk, in BLOCK_TESTS) = `tclsh check/nf_run.tcl -set ci`: regenerates the benches (check/nf_tb.tcl
netlists xschem/chain.sch and copies its instances net for net), runs them at tt_1v80_27, ss_1v62_125, ff_1v98_m40,
post-processes (check/nf_post.tcl), fails if `nf`, `nf_i`, `nf_q`, `nf_xcheck` or `xcheck_diff_db` is missing or
unparsable or if the cross-check disagrees by more than 1 dB. The limit itself is held by the lead's spec check.
`make nf-tt`: tt only, no transient. `tclsh check/nf_run.tcl -set tt -ys`: adds the switching-LO transient of the
baseband source impedance (slow, not in CI). `tclsh check/nf_plot.tcl` draws doc/nf_contrib_<corner>.svg/.png.

## Benches (xschem/tb_chain_nf_i, _q, _tran, _ys; all the chain's own cells, re-netlisted every run)
The chain's instances (bgr, chain_bias, frontend, tia_i, tia_q, the well resistors) are placed with the same nets as
chain.sch; the balun, supplies and LO are the chain benches' own (taken from check/chain_tb.tcl's `common`/`lo` text).
Bench-only departures:
- static LO for one path: that path's switch gates (frontend pin vg0 for I, vg90 for Q; tied to the half's CM in the
  chain) at CM + 0.75 VDD by an ideal source, the high level of the AC-coupled 0..VDD 25 % LO; the other gates at the CM.
- the on path's baseband pins reach the TIA inputs through 0 V sense sources (`od` = differential current), a DC-short
  inductor (1 H for the impedance measurements, 1 fH otherwise: the op never changes between analyses) and noiseless
  resistors RTP/RTN (the baseband impedance as the RF side sees it, below).
- RSB1 (noiseless) + RSB2 (noisy) across the TIA inputs for the baseband run: the mixer's baseband source impedance.
- 1 Mohm noiseless bleeds from the four mixer RF nodes to their half's CM, attached by hierarchical name: stand-in for
  the DC bleed the mixer cell lacks (doc/chain.md "Short"); without it the op fails at ss/ff. Remove when the cell has it.
- ops: nodesets from a tt seed op of the same bench (build/nf/seed), sanity check + gmin/source-stepping retries as the
  chain benches; op_ok 0 fails every key of the point.

## Folding model
Notation: f_LO = 2.4 GHz, IF 1 MHz, k odd LO harmonics, S in one-sided A^2/Hz, differential quantities.

1. **Switching functions.** The I path sees s_I(t) = +1 (0 deg phase), 0, -1 (180 deg), 0, 25 % each. Its Fourier
   coefficients c_k = (1-(-1)^k) sin(k pi/4)/(k pi): even k vanish, and |c_k|^2 = 2/(pi k)^2 for EVERY odd k (the
   25 % pulse has no missing odd harmonic). With the quadrature pair, s_I + j s_Q has lines only at k = 1, -3, 5, -7, ...,
   so at the complex (I + jQ, image-rejected) IF output each harmonic folds exactly one sideband, with weight 1/k^2
   relative to the signal at k = 1. The bench LO's 15 ps edges multiply |c_k|^2 by e_k = sinc^2(k f_LO t_e)
   (trapezoid), so w_k = (e_k/e_1)/k^2: 1, 0.107, 0.036, 0.017, 0.0087, 0.0048, 0.0027, 0.0015 for k = 1..15.
   If the LNTA output noise current were white over the harmonics and e_k = 1, sum w_k = pi^2/8 (0.91 dB): the factor
   of the hand analysis (analysis/budget.tcl) for the differential 25 % mixer.
2. **RF part (LNTA + balun + source, `.noise` at k f_LO).** The LNTA is a transconductor; in a 4-phase non-overlapping
   mixer each RF terminal always sees exactly one closed switch, so the LNTA's load is time-invariant: 2 Ron (real
   device, gate at the LO high level) in series with the baseband impedance translated to RF,
   Z_in(f_LO + f) = 2 Ron + (4/pi^2) Z_BB(f) (I and Q together; for one switch path 2 |c_1|^2 = 4/pi^2). Z_BB is
   the TIA input impedance at the IF, measured by .ac (about 10 ohm differential: the Rauch TIA is a virtual ground),
   so RTP + RTN = (4/pi^2) Re Z_BB e_k/k^2 at harmonic k (a few ohm; the imaginary part is dropped).
   S_od(k) = output noise of `od` (the RF current into the switches) at f_LO + 1 MHz (k = 1) and k f_LO (k >= 3).
3. **Baseband part (TIA `.noise` at 1 MHz).** The TIA input is a virtual ground at the IF and C1 (110 pF) holds it at
   RF, so the mixer is voltage-driven from the baseband: an IF voltage v at the I inputs is chopped onto the RF node
   (v s_I(t)), drives a current through Z_M(k) = 2 Ron + Z_RF(k f_LO) at every harmonic, and that current is chopped
   back. The baseband therefore sees the source admittance
   Y_S = sum_k (4/pi^2)(e_k/k^2) Re{1/Z_M(k)}, k = 1..15,
   with Z_M(k) measured by .ac from the switches' baseband side (TIA cut off). Z_M falls from ~74 - j283 ohm at f_LO
   to ~25 - j25 ohm at 15 f_LO (the RF node's capacitance), so the harmonics carry most of Y_S: at tt 1/Y_S ~ 1.3 kohm,
   against ~2.9 kohm from k = 1 alone and 48 ohm from the (wrong, current-driven) impedance sum. The switch share
   rho = 2 Ron sum a_k |1/Z_M(k)|^2 / Y_S of the source resistance is a noisy resistor (RSB2), the rest noiseless
   (RSB1: the RF side's noise is in the RF part). S_bb = output noise / |Z_T|^2, referred to a differential current
   at the TIA inputs (IZB). It holds everything at 1 MHz: OTA, R1/R2, CMFB, bias, and the LNTA's low-frequency noise
   that enters the OTA first stage through the current-reuse stack (the CG drain current flows into the OTA's d1 node).
4. **Combination.** Complex output y = I + jQ (ideal combination): the signal adds coherently in I and Q (4x the power of
   one path), the baseband noise of I and Q adds in power (2x), the RF noise folds once per harmonic:
   F = 1 + [ sum_k w_k S_od(k) - S_RS(f_LO) + (pi^2/4) S_bb ] / S_src0,  pi^2/4 = 1/(2 |c_1|^2),
   S_RS = the 50 ohm source's share of S_od at k = 1 (ngspice per-device output), S_src0 = S_RS x 290 K / T (IEEE
   reference source). The source's own noise at the harmonics counts as added noise. The balun loss resistors are
   inside the RF part. `nf` = the worse of the I and Q benches, each computed as if both paths were like it.
5. **Neglected / approximated.**
   - The off path (Q in the I bench) is static-off: its switches' time-varying loading of the RF node between its
     phases is only in Z_M through the RF node it shares; no I/Q noise correlation through the shared RF node.
   - Sidebands: noise at k f_LO +- 1 MHz taken at k f_LO (k >= 3); harmonics above 15 (sum of w_k for k >= 17 is
     < 0.004, and Z_M there is not known better than 2 Ron).
   - Ideal trapezoid conduction (the switch's conductance edge is taken as the LO edge; the gate's AC coupling and
     Vth make it narrower in reality); ideal LO (no LO phase noise, no LO feedthrough, no flicker upconversion).
   - Switch noise counted in full in the baseband part (it only conducts half the time: conservative) and again
     (small) in the RF part.
   - Ideal I/Q combination: a finite image rejection adds the image band's noise (10 log(1 + 1/IRR)).
   - Im Z_BB dropped in RTP/RTN; the RF part is insensitive to it (the load is tens of ohm against a high-impedance
     LNTA output).

## Cross-checks
- **trnoise (brief item 4, in CI at every CI corner), static case.** tb_chain_nf_tran: the I bench at its k = 1 load
  (RTP = (4/pi^2) Re Z_BB / 2 from the .noise run of the same corner), white trnoise on the 50 ohm source's EMF (1 mV rms,
  20 ps samples), 35 ns transient; Hann-windowed DFT of `od` and of the EMF over 2.3-2.5 GHz after the first 5 ns gives
  |H|^2_tran = P_od/P_emf, against |H|^2 from .ac over the same band in the same deck. The device noise cannot be put
  in trnoise (only the source's), so what is cross-checked is the denominator of F (the source's transfer through the
  real, biased devices in the time domain, i.e. linearity and the .ac/.noise small-signal model); the cross-check NF is
  10 log(1 + (F - 1)/ratio). The run fails if |ratio| > 1 dB.
- **Switching-LO baseband source impedance (not in CI, `-ys`).** tb_chain_nf_ys: the chain benches' LO running, a
  1 mV 10 MHz differential tone in series between the I switches and the TIA inputs, its current by sine fit gives
  |Z_BB + Z_S|, against 1/Y_S of the model. This checks the model's most sensitive term.

## Results
**Session 6: design trials, NOT in the design (measured on a work branch that does not land, with `make tia-test`,
`make tia-corners-q`, `make chain-op chain-iq nf-test`; to repeat one, put the sizes below into check/tia_gen.tcl's SQ /
S arrays, or `TIA_OVR="w1 1200 nf1 120 rm_l 1.5" tclsh check/tia_gen.tcl`, then `make chain-sch`).** The committed
cells are still session 5's (table below).
- Q opamp stage-1 NMOS pair 300/0.2 -> 1200/0.2 (SQ w1 1200, nf1 120), R_M L 1.3 -> 1.5 (SQ rm_l 1.5): nf 8.59 / **10.04** / 7.62 dB
  (tt / ss / ff; nf_q at ss 10.54 -> 9.96, but nf_i 9.99 -> 10.04: the 4x drain capacitance on d1q raises the PMOS
  AIs' share 0.34 -> 0.40 and the I switches' 0.60 -> 0.64 per device); trnoise within 0.09 dB. Q block input noise
  3.90 / 4.43 / 3.60 pA/rtHz (inside the 4.58 budget). TIA CI corners pass (Q LG >= 31.54 dB, PM >= 49.1 deg), but
  `make tia-corners-q` falls from 45/45 to 43/45 (LG 29.85 dB at fs_1v62_m40, PM 44.83 deg at ss_1v98_125), and C_M /
  R_M alone do not recover both. Static IRR at ss 48.2 -> 45.5 dB; MC not run. Not merged: the row still fails, and
  the Q loop's PVT margin is lost.
- On top of that, the I pair 800 -> 1600 um (S w1 1600, nf1 160; R_M L 1.6): nf 8.66 / 10.01 / 7.66 dB; gm1 +5.5 % only, and the
  NMOS AIs' share rises 0.65 -> 0.76 (drain capacitance again); with R_M L 1.8 the chain op was lost at tt.
- What is left in I at ss (F-1 9.09 with the 1200 um Q pair): the NMOS input sinks 0.95 each (0.54 RF + 0.41
  baseband, their IF noise reaching d1i through the CG), NMOS AIs 0.65 each, I switches 0.64 each, CG 0.58 each, rsb2
  0.49, PMOS AIs 0.40, PMOS sources 0.35, I pair 0.15. Proposed next: the sinks' IF noise (lower gm at the same current:
  source degeneration by res_xhigh_po within the 0.4-0.5 V the sink has, or a longer device), together with the Q pair
  above, and the Q compensation re-tuned over 45 PVT.

**Session 5 (LNTA round 4, doc/frontend.md): the NMOS CG source AC-coupled, a long low-gm sink.** Same method and
scripts; `tclsh check/nf_run.tcl -set ci` on the chain of this commit (pins <= 0.02 nA in every NF deck).

| corner | nf_i | nf_q | **nf** | margin to 10 dB | RF only (I / Q) | baseband share of F-1 (I / Q) | trnoise - .ac |H|^2 | nf_xcheck (I) |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 8.60 | 9.11 | **9.11** | +0.89 dB | 8.10 / 8.09 | 13 % / 24 % | -0.03 dB | 8.63 |
| ss_1v62_125 | 9.99 | 10.54 | **10.54** | **-0.54 dB (FAIL)** | 9.25 / 9.29 | 17 % / 27 % | -0.06 dB | 10.04 |
| ff_1v98_m40 | 7.59 | 8.17 | **8.17** | +1.83 dB | 7.24 / 7.24 | 9 % / 23 % | -0.02 dB | 7.61 |

Against the session-4 chain (table below): I path -2.37 / -2.30 / -2.44 dB, Q path -0.60 / -0.46 / -0.58 dB.
What changed and why (per-device shares of F-1 at ss_1v62_125, I bench, from build/nf/contrib and the split of the
`.noise` runs into RF and baseband parts):
- The CG NMOS's low-frequency noise (flicker and thermal, 3.15 per device of F-1 = 16.0, 40 % of it) reached the I
  opamp through the stack: its source sat on the balun's secondary, which is a short at 1 MHz, so the device acted as
  a grounded-source amplifier of its own noise into d1. A 20 pF MIM between the balun terminal and the source (3.3 ohm
  at 2.4 GHz) leaves the source on the sink's output resistance at the IF: the device is degenerated (0.01 per device
  after). That alone gave nf_i 11.41 dB at ss (from 12.29).
- Its price: the sink's own low-frequency noise now flows through the stack in full (1.68 per device with the old
  120/0.25 sink, gm 8.8 mS at 0.28 V VDS). The sink became 64/1 (2x the gate area) at 0.50 V VDS (the source level
  raised from 0.2 to 0.4-0.5 V by the reference's v02 resistor; the CG keeps 0.21 V of headroom at ss): gm 3.5 mS; its
  share fell to 0.41 (baseband) + 0.54 (RF, was 1.27) per device.
- Left at ss (I): rsb2 (switches, baseband) 0.49, AI NMOS 0.66 x 2, switches (RF) 0.64 x 2, CG NMOS 0.58 x 2, sink
  0.54 x 2, PMOS source 0.41 x 2. Q: its opamp's NMOS input pair (300/0.2) 1.10 x 2 of F-1 = 10.3 at ss: the
  baseband input noise 1.5x over budget that issue 4 reports. A 600/0.4 pair (4x area) brings the block's input noise
  to 4.22 pA/rtHz at tt (from 6.67) but needs C_M 28 um (PM and loop gain then within 1-2 deg / 1 dB of the limits
  over PVT) and the chain's op at ff_1v98_m40 was not found with it (Newton lands in a non-physical state of the kit
  resistor model): not in this commit.
- Tried and dropped: the PMOS source at L = 0.5 with 0.4 V across it (the chain's op at ff was lost with it; its
  share is 0.41 per device).

**Session 4 (superseded by the above):**
**This session (chain of this commit, every op pinned and checked):** `tclsh check/nf_run.tcl -set ci` (1 min 40 s at
8 jobs). Each NF deck is pinned at the static I/Q bench's settled op of its corner and path (`check/chain_pins.tcl`,
doc/chain.md "One operating point for every analysis"; the NF decks place the chain's cells flat, so the pins' names
lose their `xc.` prefix); the pins' currents in the NF deck's own op must stay <= 20 nA (`pin_max_na_i/_q`, held by
nf_run). They were 0.004-2.3 nA. `nf` = worse of I and Q.

| corner | nf_i | nf_q | **nf** | margin to 10 dB | RF only (I) | RF, k = 1 only (I) | baseband share of F-1 (I / Q) | trnoise - .ac |H|^2 | nf_xcheck (I) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 10.97 | 9.71 | **10.97** | **-0.97 dB (FAIL)** | 8.84 | 7.86 | 42 % / 20 % | -0.07 dB | 11.03 |
| ss_1v62_125 | 12.29 | 10.99 | **12.29** | **-2.29 dB (FAIL)** | 9.93 | 8.98 | 45 % / 23 % | +0.26 dB | 12.05 |
| ff_1v98_m40 | 10.03 | 8.75 | **10.03** | **-0.03 dB (FAIL)** | 7.98 | 7.04 | 42 % / 19 % | -0.07 dB | 10.09 |

Both methods (the `.noise` folding model and the trnoise cross-check on the static case) agree within 0.26 dB. The I
path is the worse: its baseband (PMOS-input OTA, and the CG NMOS flicker reaching it through the stack, below) is twice
the Q path's share. The figures agree with the earlier session's (10.89 / 12.26 dB), which were run on the cells
before the chain's op fixes and are superseded. nf-test stays out of CI: the row fails at all three corners.

Earlier results (cells of commit 97fa9ee, superseded):
Cells of commit 97fa9ee (chain with 9 instances, mixer without its own bleed: the bench stand-in is used), NF scripts
of this commit, run from a clean archive (`git archive 97fa9ee` + check/nf_*.tcl), `-noxcheck` for the table (the
trnoise figures are from the run at 05:28-05:41 on the same cells, whose baseband part had a bug, below; the
cross-check only involves the RF source transfer, which that bug did not touch). `nf` = worse of I and Q.

| corner | nf_i | nf_q | **nf** | margin to 10 dB | RF only (I) | RF, k = 1 only (I) | baseband share of F-1 (I) | 1/Y_S (I) | trnoise - .ac |H|^2 | nf_xcheck (I) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 10.89 | 9.65 | **10.89** | **-0.89 dB (FAIL)** | 8.82 | 7.84 | 41 % | 1.26 kohm | -0.09 dB | 10.97 (= 10.89 + 0.08) |
| ss_1v62_125 | 12.26 | 10.93 | **12.26** | **-2.26 dB (FAIL)** | 9.91 | 8.96 | 44 % | 1.13 kohm | -0.13 dB | ~12.4 (same shift) |
| ff_1v98_m40 | 10.00 | op fail | **missing** | FAIL | 7.98 | 7.04 | 41 % | 1.32 kohm | - | - |

nf_xcheck = 10 log(1 + (F-1)/ratio) with the measured ratio; at tt/ss the ratio is -0.09/-0.13 dB, so the cross-check NF
is 0.08-0.12 dB above the .noise NF. ff: the I bench solved (nf_i 10.00 dB) but the Q bench found no sane op in this
run (in an earlier run it was the other way round); the retries (gmin, source stepping) are not enough there.
BUG found and fixed late: until commit "NF: ... RSB alter" the baseband run never applied RSB1/RSB2 (the alter lines
were lost in an edit), i.e. the TIA saw an open source; the numbers in the lead's commit 1751c68 (tt 9.74, ss 10.85)
are from that bug and are superseded by this table. rho (switch share of 1/Y_S) reaches the 0.99 cap at ss
(Re Z_M < 2 Ron at high harmonics): the switch noise is then counted on the whole source resistance (conservative).

Contributors at tt, session 4's chain (I path, share of F - 1 in units of F; total F - 1 = 11.3; the plots
doc/nf_contrib_tt_1v80_27.png and doc/nf_contrib_ss_1v62_125.png are of session 5's chain, worse path):
1. CG NMOS pair xfe.xl.xmnp/xmnn: 2.50 each (RF 0.36; the rest at the baseband: its 1/f noise at 1 MHz flows into the
   I OTA's first stage through the current-reuse stack, and with the mixer's ~1.3 kohm source the TIA noise gain
   (1 + 2 R2 / 1.3 k ~ 16) amplifies it; its flicker is 8x its white drain noise there, in amplitude)
2. NMOS current sinks under the inputs xfe.xl.xmsnp/xmsnn (120/0.25 at 0.2 V VDS): 1.12 each, RF
3. NMOS active inductors xfe.xanp/xann.xmai: 0.44 each, RF
4. PMOS current sources xfe.xl.xmspp/xmspn: 0.33 each, RF
5. I switches xfe.xm.xsi1/xsi3: 0.29 / 0.26 (RF), plus their baseband share (RSB2) 0.21; PMOS AIs 0.27 each
Balun loss resistors 0.14 + 0.14; OTA input pair 0.09; source noise at the harmonics 0.04.
By harmonic (tt, I, RF part): k = 1 carries 6.12 (incl. the source's own 1.03), k = 3 0.87, k = 5 0.33, k >= 7 0.34.

CI time: tt only, no transient, 18.6 s (NGSPICE_JOBS=3, quiet host); the CI set without transient 220 s at
NGSPICE_JOBS=3 on the shared host (load ~14); with the three 35 ns transients the CI set took 752 s at a load of 14-19.
Under ~3 min at NGSPICE_JOBS=2 is NOT shown. (The lead has taken nf-test out of BLOCK_TESTS, commit 1751c68.)

## Short
- nf fails at all three CI corners: 10.97 dB (tt, -0.97), 12.29 dB (ss, -2.29), 10.03 dB (ff, -0.03); see Results.
- Levers seen: the CG NMOS flicker into the OTA (larger CG gate area; or keep the LNTA's IF noise out of the stack
  node), the input current sinks (lower gm at the same current: longer L, or a resistive bias), the AIs.
- The hand estimate (8.3 dB) had no sink/source noise at the inputs, no CG flicker through the stack, and the mixer
  at pi^2/8 with |Z_x| = 586 ohm; the measured mixer source seen by the TIA is ~1.1-1.3 kohm here, set mostly by the
  LO harmonics 3..15.
- The switching-LO check of 1/Y_S (`-ys`, tb_chain_nf_ys) is written but was not run (time).
- CI time target not demonstrated.
- The previous session's tt re-run (nf_i 28.2 dB) came from an unvalidated op; the NF decks are now pinned at a
  checked op (above), which settles it.

## Issue 13: a seeded noise source, NF in CI
ngspice 45 cannot seed trnoise (its samples come from a pool filled from the process id; `set rndseed`, `setseed` and
`.option seed` do not reach it). The cross-check's source is now the project's own seeded Gaussian PWL at the same 1 mV rms
and 20 ps hold (check/ngspice.tcl `*ngs noise`, ngs::gauss: xorshift64* seeded by splitmix64, Box-Muller; seed 1), joined
linearly as trnoise joins its samples: two runs give identical files and waveforms (tests/t_repro.tcl). nf-test runs in
CI; NF at ss_1v62_125 stands on spec/unmet.spec until issue 16; the agreement |trnoise - .ac| is held by spec/chain.spec
nf_xcheck_diff (1 dB).
