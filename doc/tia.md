# Baseband TIA (I path): status. CI corners pass; temperature-compensating stage-2 bias in the OTA; 36 of 45 PVT points pass (VDD spread left)

Cells (xschem/, written by `check/tia_gen.tcl`): `ota_i` (3-stage OTA: PMOS pseudo-diff. pair W=800/L=0.2 per side,
NMOS pair 40/0.5 with diode 40/0.25 + cross-coupled 39.6/0.25 PMOS load, class-A PMOS 176/0.25 + NMOS 16/1 sources,
C_M = 18.5x18.5 um MIM (0.69 pF) with R_M = xhigh_po_1p41 L=2.0 per side; stage-2 tail from `ota_bias_i`), `cmfb1_i`, `cmfb2_i`,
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
gives Id = Ix^2 / Iref (Iref from ibias, MR 4/4), mirrored (PMOS 4/2 -> 7.5/2) into the NMOS diode nt (4/4) that
gates the stage-2 tail (4/1 x 12). Measured tail 61.5 uA at tt 27 (1.8 V), 30..130 uA over PVT (tt 27 / -40..125 C). Stage 3 is decoupled: a copy
of the tail unit (4/2) minus a fixed ibias-derived current (PMOS 4.5/2) flows in a PMOS diode (2/1) whose 24/1 copies
sit beside the stage-2 loads, so the load current (which stage 3 mirrors) is capped near its 27 C value.
R_M retuned: xhigh_po_1p41 L=2.0 (was 1.35); C_M unchanged (18.5 um MIM).

## CI corners (`make tia-test`, 7.8 s wall at NGSPICE_JOBS=2)

| figure | limit | tt_1v80_27 | ss_1v62_125 | ff_1v98_m40 | worst margin |
|---|---|---|---|---|---|
| loop gain at 2 MHz (tia_lg_2m) | >= 30 dB | 33.02 | 33.38 | 30.88 | +0.88 dB |
| phase margin (tia_pm) | >= 45 deg | 54.13 | 53.05 | 62.79 | +8.05 deg |
| crossover | info | 149 MHz | 112 MHz | 166 MHz | |

Current of one opamp at tt (stage 1 = bench stand-in, 1.40 mA both sides, not counted): stage 2 61.5, stage 3 97.5,
CMFB1 4.7, CMFB2 9.7, stage-2 bias 16.6 = **190.1 uA** (limit 230); ss_1v62_125 224.2, ff_1v98_m40 167.2.

## 45 PVT points (`make tia-corners`, 64 s at NGSPICE_JOBS=6)
All 45 solve. **36 of 45 pass.** Where the VDD spread comes from (tt 27 C, 1.62 -> 1.98 V, measured device by device):
LG +2.7 dB = stage-1 gds (L = 0.2, VSD = VDD - 1.2 V: 0.42 -> 0.78 V) +1.3 dB, plus gm2 +1.3 dB (stage-2 tail +19 %
and the stage-2 pair leaving triode: its VDS is 0.30 V at 1.62 V, 0.66 V at 1.98 V). The tail's +19 % was Ix +4.5 %
(beta multiplier DIBL), doubled by the squarer, plus DIBL of the squarer's Mc/Md. The beta-multiplier NMOS moved
to L = 4 and the squarer to L = 8 (same W/L): tail +15 %, 35 -> 36 of 45, every worst figure better but not enough.
Worst LG **28.18 dB at ff_1v62_m40 (-1.82 dB)**; worst PM **41.66 deg at ss_1v98_125 (-3.34 deg)**; worst current
**250.17 uA at ff_1v98_125 (limit 250, -0.17 uA)**. Failing (9): LG at ff_1v62_m40 28.18, fs_1v62_m40 29.01,
sf_1v62_m40 29.30, tt_1v62_m40 29.65, ff_1v80_m40 29.81, ff_1v62_27 29.998; PM at ss_1v98_125 41.66, sf_1v98_125 44.47;
current at ff_1v98_125.
Tried and not kept (45-point fails): stage-2 loads and stage 3 1.5x wider 15; stage 1 1000/0.25 19; both 21;
bias PMOS mirrors at L = 3 (W x1.5) 13 (LG 29.33 but PM 39.9); R_M L = 1.6 / 2.4 / 2.8 with the new bias 13 / 12 / 18
(2.0 stays). C_M alone cannot close it: LG is short cold at 1.62 V and PM hot at 1.98 V at the same time.
Next lever: half the spread is stage 1's VSD (bench d1 CM fixed at 1.2 V), which a bias cannot remove; a stage-2
tail that falls with VDD (a VDD-proportional current subtracted at nt) or a cascoded stage-2 pair would be needed.

## Q path (cells `ota_q`, `ota_bias_q`, `cmfb1_q`, `cmfb2_q`, `tia_q`)
Mirror image of the I path, written by the same procs in `check/tia_gen.tcl` with `mir 1` (every fet n <-> p, rails
swapped on device terminals, resistor bodies on VSS): NMOS pseudo-differential first stage 300/0.2 (nf 30) per side,
sources at VSS, loaded from above by the PMOS AI; PMOS stage-2 pair 120/0.25 (nf 12) with PMOS tail 4/1 x 12; NMOS
diode + cross-coupled load 40/39.6 at L = 0.25; class-A NMOS 176/0.25 with PMOS 16/1 sources from CMFB2; sinks 24/1
beside the loads; C_M = 15.5 x 15.5 um MIM (0.48 pF, was 18.5 in I) with R_M = xhigh_po_1p41 L = 2.0.
Not mirrored, and why: **`ota_bias_q`** keeps the I path's NMOS beta multiplier and squarer (two stacked PMOS diodes at
long L need ~2 V), fed by an NMOS copy (nb) of ibias, and turns Id around into a PMOS tail diode (1/4 tail unit);
the excess (half a tail unit minus a fixed nb copy) goes into the NMOS diode of the sinks beside the loads.
**`cmfb1_q`** keeps the NMOS pair (a PMOS pair at 0.9 V has no tail headroom: its tail ran at 0.15 uA) with the
divider tapped toward VDD (s = d1 + 0.25 (VDD - d1) = 0.9 V at d1 = 0.6 V, 1.8 V) and its own ibias copy.
`cmfb2_q` is the mirror (NMOS pair, tap toward VDD, drives the stage-3 PMOS sources). ibias (5 uA) is drawn out of
the Q cell (PMOS diode); vref1 = 0.9 V as for I, so the d1 CM target moves with VDD: 0.66 V at 1.62 V, 0.54 V at 1.98 V.
Bench (`tb_tia_loop` holds both paths; `tb_tia_loop_q` is the Q path alone): 0.53 mA per side sourced from VDD with
20 kohm to 0.6 V; op check d1 CM within 0.1 V of 0.6 V. Output CM = VGS of the stage-1 nfet: 0.64..0.71 V at CI corners.

| figure (Q path) | limit | tt_1v80_27 | ss_1v62_125 | ff_1v98_m40 | worst margin |
|---|---|---|---|---|---|
| loop gain at 2 MHz (tia_lg_2m_q) | >= 30 dB | 33.26 | 30.52 | 32.04 | +0.52 dB |
| phase margin (tia_pm_q) | >= 45 deg | 50.30 | 46.87 | 52.01 | +1.87 deg |
| crossover | info | 178 MHz | 61 MHz | 206 MHz | |

Q current of one opamp at tt (stage 1 = bench stand-in, 1.06 mA both sides, not counted): stage 2 65.7, stage 3 96.1,
CMFB1 9.7 (incl. its 5 uA ibias copy), CMFB2 9.8, stage-2 bias 21.4 = **202.6 uA** (limit 230); ss_1v62_125 174.6,
ff_1v98_m40 183.9. C_M tried: 18.5 um: LG 28.60 dB at ss_1v62_125 (fail), PM >= 55; 16.5: 29.98 / 49.5; 16: 30.25 / 48.1;
15.5 kept. Stage-1 L = 0.25 (W 375) gave +4 dB LG but PM 19..31 deg, not recoverable by C_M 22 or R_M L 2.6 in one try.
The ss_1v62_125 crossover at 61 MHz (vs 178 at tt) suggests a low-frequency doublet or a second crossing: not yet looked at.

Spec keys tia_lg_2m / tia_pm in `tb_tia_loop` are the worse of I and Q (`make tia-test`, 12.2 s wall at NGSPICE_JOBS=2):
LG worst 30.52 dB (Q, ss_1v62_125, +0.52), PM worst 46.87 deg (Q, ss_1v62_125, +1.87).

Q path over 45 PVT points (`make tia-corners-q`, 92 s wall at NGSPICE_JOBS=4): all 45 solve, **26 of 45 pass**.
Worst LG **12.93 dB at sf_1v62_m40** (ss_1v62_m40 17.79, tt_1v62_m40 20.81, ff_1v62_m40 23.83, fs_1v62_m40 24.96,
sf_1v62_27 26.00, sf_1v62_125 28.09, ss_1v62_27 29.16, tt_1v62_27 29.61, fs_1v80_m40 29.91): cold at 1.62 V the
stage-2 PMOS pair (gate at d1 = 0.66 V) plus its tail do not fit under VDD (|VGS| ~ 1 V), the headroom problem
predicted for the mirror. Worst PM **39.44 deg at ss_1v98_125** (8 points 39.4..44.7, all at 1.98 V or 125 C).
Worst current 265.9 uA at sf_1v98_125 (3 points over 250). Next levers: raise the Q d1 level (or the stage-1
stand-in's level) for stage-2 headroom, a lower-|VGS| stage-2 pair (shorter L, wider), then C_M/R_M for hot PM.

Not done: VDD-insensitive design (I: 9 PVT points short), tb_tia_ac, tb_tia_noise, Bode plots, CM-loop stability bench.
