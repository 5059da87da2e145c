# Baseband TIA (I and Q paths): status. CI corners pass; Q 45 of 45 PVT, I 39 of 45 PVT; CM loop stabilised; Q input noise over its budget

Cells (xschem/, written by `check/tia_gen.tcl`): `ota_i` (3-stage OTA: PMOS pseudo-diff. pair W=800/L=0.2 per side,
NMOS pair 40/0.5 with diode 40/0.25 + cross-coupled 39.6/0.25 PMOS load, class-A PMOS 176/0.25 + NMOS 16/1 sources,
C_M = 20.5x20.5 um MIM (0.84 pF) with R_M = xhigh_po_1p41 L=1.6 per side; stage-2 tail from `ota_bias_i`), `cmfb1_i`, `cmfb2_i`,
`tia_rauch` (R1 = 4 x 400 ohm in parallel, R2 = 10 kohm, C1 = 110 pF MIM across X+/X-, C2 = 2.2 pF), `tia_i`.

## CM scheme (changed from the paper, and why)
The paper's CMFB1 injects ~40 uA into R2 to set VG = vout_CM + I_inj R2. In SKY130 the stage-1 VSG at 0.70 mA spans
0.60 V (ff, 125 C, 1.98 V) to 1.10 V (ss, -40 C, 1.62 V), so with vout_CM = VDD/2 the injection would have to run
from +38 uA to -30 uA: the fixed-sink version used up to 290 uA per opamp and had no operating point cold.
Now **CMFB1 sets the output CM instead**: it compares the d1 CM (divider, 0.75 x d1) with vref1 (0.9 V) and its output
`cmref` is the reference of CMFB2. With no DC current in R2, VG = vout_CM, so the output CM settles at VDD - VSG(I1):
0.57 V (ss_1v62_m40) to 1.37 V (fs_1v98_125). No injection current at all. CMFB2 senses s = 0.7 x out CM (resistor
adder to VSS) with a PMOS pair, NMOS mirror, driving the stage-3 sinks. The `vref2` and `injp/injn` pins are gone
(tia_i pins: VDD VSS xp xn outp outn d1p d1n vref1 ibias). Cost: the output swing is no longer centred (>= 0.55 V to
either rail at every PVT point). The stage-2 load moved to L = 0.25 (and stage 3 with it, same W/L ratio) because at
L = 0.5 the cold |VSG| of the load left the stage-2 pair in triode at 1.62 V (LG fell to 16 dB).

Bench `tb_tia_loop`: stage-1 stand-in 0.70 mA per side with 20 kohm to 1.2 V, differential Tian probe at the OTA
output, two circuit copies (voltage and current injection) in one `ac`. Bench-only clamp diodes (off in normal
operation) sit on the external nodes and, by hierarchical name, on the cells' resistor taps and high-impedance nodes:
the kit xhigh_po body resistance turns negative beyond ~7 V x L across it, so Newton otherwise finds non-physical
states (a CMFB2 tap at -142 V was seen). The op must pass: d1 CM within 0.1 V of 1.2 V, output CM inside
[0.3, VDD-0.3], CMFB2 regulating (|s - cmref| < 0.1 V), both copies within 1 mV; else source then gmin stepping
(`op_method` 1/2/3), else `opfail` and the point fails.

## Stage-2 bias (cell `ota_bias_i`, inside `ota_i`)
LG at 2 MHz ~ A1 gm2 / C_M, with gm1 at the fixed LNTA current: both gm fall ~1/T, so the tail of stage 2 is made
~T^2 (gm2 ~ T). Beta multiplier (NMOS 16/4 and 64/4, xhigh_po_0p35 L=5, PMOS 4/2 mirrors, weak ibias-driven start-up
sink) gives Ix ~ T^0.75; a weak-inversion translinear loop (4 x NMOS 40/8: Ma+Mb stacked diodes = Mc follower + Md)
gives Id = Ix^2 / Iref (Iref from ibias, MR 4/4), mirrored (PMOS 4/2 -> 5.8/2, was 7.5/2) into the NMOS diode nt (4/4)
that gates the stage-2 tail (4/1 x 12). Since this issue a **constant part** (PMOS MK 0.6/2 from the ibias-derived
diode pf) flows into nt beside the T^2 part: the pure T^2 law over-corrected (LG short cold, PM short hot).
Measured tail 69.6 uA at tt 27 (1.8 V), 99.4 uA at ss_1v62_125, 56.7 uA at ff_1v98_m40. Stage 3 is decoupled: a copy
of the tail unit (4/2) minus a fixed ibias-derived current (PMOS 4.5/2) flows in a PMOS diode (2/1) whose 24/1 copies
sit beside the stage-2 loads, so the load current (which stage 3 mirrors) is capped near its 27 C value.
R_M retuned: xhigh_po_1p41 L=1.6 (was 2.0, 1.35 before); C_M 20.5 um MIM (was 18.5).


## Q path (cells `ota_q`, `ota_bias_q`, `cmfb1_q`, `cmfb2_q`, `tia_q`)
Mirror image of the I path, written by the same procs in `check/tia_gen.tcl` with `mir 1` (every fet n <-> p, rails
swapped on device terminals, resistor bodies on VSS), sizes from `SQ` where they differ: NMOS pseudo-differential first
stage 300/0.2 (nf 30) per side; PMOS stage-2 pair 120/0.25 (nf 12); **PMOS tail 8/2 x 24** (was 4/1 x 12: half the
current density, longer L, Vdsat ~0.09 V cold); NMOS diode + cross-coupled load 40/39.6 at L = 0.25; class-A NMOS
176/0.25 with **PMOS 40/1 (nf 4) sources** from CMFB2 (were 16/1: at ss/-40 C/1.62 V they could not carry the stage-3
current and CMFB2 saturated); C_M = 17.5 um MIM (0.61 pF), R_M = xhigh_po_1p41 L = 1.3.
- **`cmfb1_q` (new): the d1 CM is held at a fixed 0.42 V** (vref1 x 7/15, divider 28 / 24.5 um xhigh_po_0p35, 3 uA from
  vref1), sensed as the plain average of d1p/d1n, with a PMOS pair 20/0.5 (inputs at 0.42 V), PMOS tail from the cell's
  ibias diode, NMOS mirror load. Before, d1 = 0.66 V at 1.62 V and the stage-2 PMOS pair (gate at d1) plus its tail did
  not fit under VDD cold (sf_1v62_m40: tail VDS 13 mV, 6.9 uA instead of ~40, LG 12.9 dB): the pair needs |VGS| ~ 1.0 V
  and the tail ~0.15 V, i.e. d1 <= VDD - 1.2 V. At 0.42 V the stage-1 NMOS keeps VDS = 0.42 V at every VDD (as the
  I path's stage 1 at 1.62 V), so its gds has no supply spread either.
- **`cmfb1_q`, issue 14 (doc/chain.md "Power-up"):** the cmref capacitor (~60 pF) is 7 equal units of 65.4 x 65.4 um,
  4 to VDD and 3 to VSS (was 3 x 100 x 100 um to VSS), so the ramping supply puts cmref at 4/7 VDD, where the loop
  settles (0.54-0.61 VDD), instead of at 0 V (the CM loop had been saturated for 20-28 us at start-up); and each pair
  source is degenerated by 80 kohm (RSDA/RSDB, xhigh_po_0p35 L = 10.8): the CM loop in place had 28-32 deg of phase
  margin (crossover 1.6-1.8 MHz over a ~1 MHz pole of the TIA input's CM node with the switch on), now 52-58 deg at
  ~0.6 MHz. In the chain vref1_q is now 0.395 VDD (d1_Q = 0.184 VDD, 0.30-0.37 V; doc/chain.md), not the block
  bench's 0.9 V.
- **`ota_bias_i` / `ota_bias_q`, issue 14:** a 0.84 pF MIM (CND, 20 x 20 um) from the PMOS diode node nd to VDD: at
  power-up MD's channel forming pushed nd, held until then by an off PMOS diode, 0.30-0.32 V above VDD (the diode's
  drain junction forward-biased, ss_1v62_125); a DC node, no other effect.
- **`ota_bias_q`**: the I path's NMOS beta multiplier and squarer, fed by an NMOS copy of ibias, turned around into the
  PMOS tail diode (8/2 x 2.6/4); a constant part (NMOS MK 0.5/1 from the ibias copy) beside the T^2 part (PMOS 5/2
  copy of Id), i.e. a flatter temperature law than I's; excess source 1.75 x the diode (was 2 x) minus Ifix into the
  NMOS diode whose copies sit beside the stage-2 loads. Tail 74 uA at tt 27, 100 at ss_1v62_125, 64 at ff_1v98_m40.
- Bench: AI stand-in 0.53 mA per side from VDD with 20 kohm to the d1 level (0.42 V); op check d1 CM within 0.1 V of
  0.42 V. Output CM = VGS of the stage-1 nfet: 0.64..0.71 V at the CI corners.
- Op search: the cold sf/ss points had no sane op from the nodesets; the benches now try, after plain Newton, a
  **temperature continuation** (dc sweep of temp from 27 C to the corner, then the ac; `op_method 4`), before source
  and gmin stepping. The op sanity checks are unchanged and every point must pass them (else `opfail`).

## CI corners (`make tia-test`)

| figure | limit | tt_1v80_27 | ss_1v62_125 | ff_1v98_m40 | worst margin |
|---|---|---|---|---|---|
| I loop gain at 2 MHz (tia_lg_2m_i) | >= 30 dB | 32.42 | 31.78 | 31.63 | +1.63 dB |
| I phase margin (tia_pm_i) | >= 45 deg | 57.04 | 56.65 | 57.96 | +11.65 deg |
| Q loop gain at 2 MHz (tia_lg_2m_q) | >= 30 dB | 32.18 | 32.01 | 32.89 | +2.01 dB |
| Q phase margin (tia_pm_q) | >= 45 deg | 56.05 | 53.05 | 48.98 | +3.98 deg |
| crossover I / Q | info | 137 / 168 MHz | 94 / 109 MHz | 193 / 243 MHz | |

Spec keys tia_lg_2m / tia_pm (worse of I and Q): 31.63 dB (ff_1v98_m40, +1.63), 48.98 deg (Q ff_1v98_m40, +3.98).
**In place** (the chain's own op, AI/LNTA/mixer loads; `tb_chain_loop`, `make chain-loop`, doc/chain.md "Loop gain and
phase margin of both TIAs in place"; not in CI): I LG 31.04 / 30.45 / 30.33 dB (tt / ss / ff: 1.3-1.4 dB below this
table, stage 1's VSD ~0.25 V raises its gds by 28-36 %), Q 32.89 / 32.59 / 33.29 dB; PM 69-84 deg (crossover lower);
the in-band phase dip at 2-3 MHz reaches 30.5-36.3 deg (46.6-51.9 here).
Bode plots (loop gain T from the Tian probe) at typical and the worst PVT corners: `doc/tia_bode_i.png`
(tt_1v80_27, worst LG ff_1v62_m40, worst PM ss_1v98_125), `doc/tia_bode_q.png` (tt_1v80_27, worst LG fs_1v62_m40,
worst PM sf_1v98_m40). The shape: OTA pole ~0.5 MHz, LG(2 MHz) on the -20 dB/dec slope, a shelf at ~10 dB from
10 to 100 MHz where the Rauch network's C1/C2 change the feedback factor, crossover on the next slope; the PM is
set by the OTA's high-frequency poles there, not by the 2 MHz figure.

### Current per stage of one opamp (uA; stage 1 = LNTA current reused, 2 sides, not counted in the total)

| path, corner | stage 1 | stage 2 | stage 3 | CMFB1 | CMFB2 | stage-2 bias | total (excl. stage 1) |
|---|---|---|---|---|---|---|---|
| I tt_1v80_27 | 1403 | 69.6 | 97.9 | 4.7 | 9.7 | 16.7 | **198.5** |
| I ss_1v62_125 | 1403 | 99.4 | 85.8 | 4.7 | 9.6 | 20.8 | **220.4** |
| I ff_1v98_m40 | 1403 | 56.7 | 104.2 | 4.6 | 9.8 | 14.8 | **190.1** |
| Q tt_1v80_27 | 1059 | 74.1 | 104.6 | 4.8 | 9.8 | 20.9 | **214.3** |
| Q ss_1v62_125 | 1059 | 99.9 | 83.0 | 4.8 | 9.8 | 25.3 | **222.7** |
| Q ff_1v98_m40 | 1059 | 63.7 | 115.3 | 4.8 | 9.8 | 19.0 | **212.7** |

(The Q CMFB1 no longer has its own ibias copy; Q's ibias 5 uA is drawn through the cell's PMOS diode and is counted by
whoever sources it.)

## Block benches (new): `tb_tia_ac`, `tb_tia_noise`, `tb_tia_cm`, judged by spec/baseband.spec (check/check_spec.tcl)
The complete cells `tia_i` / `tia_q` (the ones the chain instantiates) with the loop bench's bias and AI stand-ins, the
mixer source resistance 1 kohm per side (AC-coupled) and a differential current i_in into xp (out of xn).
- `tb_tia_ac`: Zt = (v(outp) - v(outn)) / i_in at 10 kHz and 1 MHz, -3 dB bandwidth, peaking; output swing = the
  largest differential output (DC sweep 10..70 uA in 10 uA steps, 0.2..1.4 V) whose large-signal Zt stays within 1 %
  of the 10 kHz value with both outputs inside the rails (mask stops at the first failing point, since the kit
  resistors allow non-physical DC states far out), with the single-ended extremes there; op currents per stage.
- `tb_tia_noise`: .noise of v(outp, outn) with i_in as the input: output noise and input-referred noise current at
  1 MHz, output noise integrated 10 kHz..2 MHz; the 1 kohm source resistors and the AI stand-in's 20 kohm are made
  noiseless (`noisy=0`: their noise belongs to the front end in the NF method), so the figures are the TIA's own.
- `tb_tia_cm`: a 5 uA common-mode current pulse (0.3 us) into xp and xn, then the output-CM ringing pk-pk over 6..10 us.

| figure (key, I / Q) | check | tt_1v80_27 | ss_1v62_125 | ff_1v98_m40 |
|---|---|---|---|---|
| Zt at 10 kHz (tia_zt_10k), ohm | info (2 R2 = 20 k) | 19992 / 19980 | 19936 / 19920 | 19981 / 19977 |
| Zt at 1 MHz (tia_zt_1m), ohm | 17.83 k .. 22.44 k (2 R2 +-1 dB) | 20238 / 20224 | 20181 / 20155 | 20233 / 20212 |
| peaking (tia_zt_peak), dB | <= 2 | 1.31 / 1.26 | 1.34 / 1.25 | 1.31 / 1.19 |
| -3 dB bandwidth (tia_bw), MHz | >= 4 | 8.20 / 8.14 | 8.31 / 8.28 | 8.10 / 8.14 |
| swing, diff. peak at 1 % (tia_swing_pk), V | >= 0.6 | 1.40 / 1.20 | 1.20 / 1.19 | 1.20 / 1.20 |
| output extremes there (hi / lo), V | info | I 1.62/0.22, Q 1.28/0.09 | I 1.49/0.30, Q 1.24/0.05 | I 1.61/0.41, Q 1.31/0.11 |
| output CM, V | info | 0.918 / 0.685 | 0.896 / 0.644 | 1.008 / 0.711 |
| d1 CM, V | op check | 1.200 / 0.425 | 1.200 / 0.425 | 1.200 / 0.425 |
| out noise at 1 MHz (tia_out_noise_1m), V/sqrt(Hz) | info | 37.1 n / 134.9 n | 46.1 n / 144.1 n | 31.4 n / 132.9 n |
| in noise at 1 MHz (tia_in_noise_1m), A/sqrt(Hz) | <= 4.58 p | **1.83 p / 6.67 p** | 2.28 p / 7.15 p | 1.55 p / 6.58 p |
| out noise 10 k..2 MHz (tia_out_noise_int), V rms | info | 60.1 u / 224.8 u | 74.2 u / 239.5 u | 51.2 u / 222.1 u |
| CM ringing (tia_cm_ring), V pk-pk | <= 1 mV | 2 n / 6 n | 2 n / 7 n | 2 n / 3 n |

(The swing steps are 0.2 V, so 1.2 means 1.2..1.4 V; the DC sweep ends at 1.4 V.) Plots: `doc/tia_zt.png`,
`doc/tia_noise.png`. The noise budget 4.58 pA/sqrt(Hz) is derived from the hand NF budget (spec/baseband.spec; tests/t_consistency.tcl recomputes it from the nf row):
NF 10 dB minus front end with folding (6.85 dB) and balun (1 dB) leaves F_BB = 3.90; i_n^2 Zt^2 = F_BB G kT0 Rs with
G = 40.3 dB, Rs = 50 ohm, Zt = 20 kohm.
- **Q input noise is over its budget (6.6..7.2 pA/sqrt(Hz), 1.5x)**: at 1 MHz it is the flicker noise of the stage-1
  NMOS (300/0.2: 96 nV/sqrt(Hz) at the output per device, of which 28 nV thermal). The I path's PMOS stage 1
  (800/0.2) has far less 1/f. Fix: ~9x the stage-1 gate area (e.g. L 0.2 -> 0.5 and W 300 -> 1000), which moves the
  d1 and input poles; not done. This row is marked known-short: `make tia-test` prints it as FAIL but does not fail
  on it; `make tia-block` holds every row and fails.
- **The CM loop oscillated** (found by `tb_tia_cm` and a transient of the swing bench): after any kick the output CM
  rang at ~1.7 MHz, 0.2..0.3 V pk-pk, in I and Q at every CI corner. CMFB1 -> cmref -> CMFB2 -> output CM -> stage-1
  gate -> d1 is a loop with gain ~ gm1 x 20 kohm x CMFB1 gain, and cmref had only 0.8 pF. **CC1 (cmref) 20 -> 100 um
  MIM (~20 pF)**: 50 um still rang at Q ff_1v98_m40 (1.2 mV); 100 um: ringing < 10 nV at the CI corners.
  Fault `tia_cmfb1_cap_small` (CC1 back to 20 um in `cmfb1_i`) is caught by this row.

## 45 PVT points (`make tia-corners`: both paths in `tb_tia_loop`; `make tia-corners-q`: Q alone)
- **Q path: 45 of 45 pass** (was 26). Worst LG **30.17 dB at fs_1v62_m40 (+0.17 dB)**; worst PM **45.89 deg at
  sf_1v98_m40 (+0.89 deg)**; max opamp current 252.2 uA at ff_1v98_125. Thin margins: the LG/PM pair is set by C_M
  17.5 um and R_M L 1.3 (16.5/1.5: 43 of 45, hot ss PM 40.6; 17/1.3: 44; 17/1.15: 44).
- **I path: 39 of 45 pass** (was 36). Worst LG **29.48 dB at ff_1v62_m40 (-0.52 dB)**; worst PM **43.51 deg at
  ss_1v98_125 (-1.49 deg)**; max current 245.0 uA at ff_1v98_125 (was 250.2). Failing: LG ff_1v62_m40 29.48,
  ff_1v62_27 29.63, ff_1v62_125 29.87, sf_1v62_m40 29.88; PM ss_1v98_125 43.51, ss_1v98_m40 44.96. What is left is the
  supply spread: stage 1's VSD = VDD - 1.2 V (0.42..0.78 V) with L = 0.2; at 1.62 V LG is short, at 1.98 V PM.
  The Q path does not have it because its d1 is now fixed at 0.42 V above VSS; the I analogue (d1_I lower, e.g.
  1.1 V) would take 0.1 V from the NMOS LNTA/AI stack, whose headroom is the lead's (117 mV at ss/-40 C/1.62 V in the
  hand analysis), so it was not done without the lead.
- Tried for I (45 points): constant part 1.0/2 + T^2 5/2 + C_M 20.5: 35 (cold, 1.98 V PM 35..42); 0.6/2 + 5.8/2 +
  C_M 20.5 + R_M 1.6: 39 (kept). For Q: tail 4/1 x 24 with a 2 um diode (currents +30 %, narrow-width Vth), excess
  1.5 / 1.65 / 1.85 / 2.0 x (stage 3 too large or starved hot), PMOS bias mirrors at L = 4 (VDD spread unchanged),
  R_M as an NMOS in triode with its gate at VDD (PM 28..45: worse).
- CM pulse bench (`tb_tia_cm`) over 29 of the 45 points (all tt, ss at 1.62/1.80 V and 1.98 V extremes, ff/sf/fs at
  1.62/1.98 V x -40/125 C; the full `make tia-cm-corners` was stopped on a loaded host): output-CM ringing <= 0.34 uV
  pk-pk (Q sf_1v62_m40), all others < 12 nV; limit 1 mV.
- `make tia-corners-q` (final): 45 of 45, LG 30.18 dB fs_1v62_m40 (+0.18), PM 45.89 deg sf_1v98_m40 (+0.89); 159 s
  wall at NGSPICE_JOBS=3 (loaded host). `make tia-corners` (both paths): Q as above (30.17 dB in the two-path bench),
  I as above, 357 s.

## Interface (for the chain top level)
Pins unchanged: VDD VSS xp xn outp outn d1p d1n vref1 ibias.
- **ibias**: 5 uA. I cell: sunk into the cell (NMOS diode to VSS, source it from VDD). Q cell: drawn out of the cell
  (PMOS diode from VDD, sink it to VSS). The benches use an ideal constant 5 uA; the stage-2 tail has a
  T^2 part (from its own beta multiplier) plus a constant part copied from ibias, so a PTAT ibias would raise the hot
  currents (check the PM at 125 C if so).
- **vref1 = 0.9 V for both cells** (a high-impedance gate in I; **in Q it also feeds a 300 kohm divider to VSS, 3 uA**).
  I: d1 CM = vref1 / 0.75 = 1.2 V. **Q: d1 CM = vref1 x 7/15 = 0.42 V** (was 0.66..0.54 V, VDD-dependent): the PMOS
  LNTA/AI stack above d1_Q gets 0.18..0.24 V more room at 1.62 V than the earlier plan; the chain must let stage 1 of Q
  sit at 0.42 V.
- d1p/d1n load: 2 x 154 kohm divider (I: to VSS through 231 kohm; Q: plain average) per cell.
- The CM loop includes the d1 node's DC impedance (20 kohm stand-in here); with the real AI the loop gain changes:
  run a CM kick in the chain (as `tb_tia_cm`) once the chain exists.
- Output CM: I 0.90..1.01 V, Q 0.64..0.71 V at the CI corners (set by stage 1, see the CM scheme).

## CI time
`make tia-test` = loop bench + `tb_tia_ac` + `tb_tia_noise` + `tb_tia_cm` at the 3 CI corners + the block check:
101 s wall at NGSPICE_JOBS=3 on a quiet host (loop 4 s, ac 47 s, noise 6 s, cm 15 s); 236 s with the host at load 18.
Faults: `tia_cm_removed` (C_M out: I PM 6.1..13.1 deg, patch regenerated for C_M 20.5 um) and `tia_cmfb1_cap_small` (CC1 20 um: I CM ringing 0.25..0.27 V), both caught (26 s for the two).

Not done / short: I path 6 of 45 PVT points (VDD spread of stage 1); Q input noise 1.5x its budget (stage-1 NMOS 1/f);
Q PVT margins thin (+0.17 dB, +0.89 deg); CM stability only checked with the 20 kohm AI stand-in.
