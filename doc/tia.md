# Baseband TIA (I path): status. CI corners pass, all 45 PVT points solve, 18 of 45 fail LG or PM (temperature spread)

Cells (xschem/, written by `check/tia_gen.tcl`): `ota_i` (3-stage OTA: PMOS pseudo-diff. pair W=800/L=0.2 per side,
NMOS pair 40/0.5 with diode 40/0.25 + cross-coupled 39.6/0.25 PMOS load, class-A PMOS 176/0.25 + NMOS 16/1 sources,
C_M = 18.5x18.5 um MIM (0.69 pF) with R_M = xhigh_po_1p41 L=1.35 (~2 kohm) per side), `cmfb1_i`, `cmfb2_i`,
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

## CI corners (`make tia-test`, 7.5 s wall at NGSPICE_JOBS=2)

| figure | limit | tt_1v80_27 | ss_1v62_125 | ff_1v98_m40 | worst margin |
|---|---|---|---|---|---|
| loop gain at 2 MHz (tia_lg_2m) | >= 30 dB | 33.18 | 30.42 | 33.62 | +0.42 dB |
| phase margin (tia_pm) | >= 45 deg | 51.83 | 65.25 | 46.82 | +1.82 deg |
| crossover | info | 167 MHz | 103 MHz | 243 MHz | |
| output CM | info | 0.918 V | 0.897 V | 1.008 V | |

Current of one opamp (stage 1 = bench stand-in 1403 uA): stage 2 58.7, stage 3 137.6, CMFB1 4.7, CMFB2 9.7 =
**210.6 uA at tt** (limit 230).

## 45 PVT points (`make tia-corners`, 215 s at NGSPICE_JOBS=6)
All 45 solve (op_method 1 at every point). Current 2+3+CMFBs: 206-214 uA (worst sf_1v62_125, limit 250).
27 of 45 pass both limits. Worst: **LG 27.74 dB at ff_1v62_125 (-2.26 dB)**, **PM 32.25 deg at ss_1v98_m40
(-12.75 deg)**. Failing (18): hot LG at ff_1v62/1v80/1v98_125, fs_1v62_125, sf_1v62_125, tt_1v62_125; cold PM at
tt, ss and fs at 1v62/1v80/1v98_m40, sf_1v80/1v98_m40, and ss_1v98_27 (42.6 deg).
Process and VDD now matter little: the spread
is temperature. LG at 2 MHz ~ A1 gm2 / C_M with gm1 (fixed 0.70 mA) and gm2 (fixed 5 uA bias) both ~1/T in moderate
inversion: LG is ~8 dB higher and the crossover 2.5x higher (250 vs 100 MHz) cold, where the PM falls.

Measured lever (bench bias scaled by hand, not in the tree): ibias = 5 uA x (T/300 K)^n.
n = 1: ff_1v62_125 LG 30.01 dB, ss_1v98_m40 PM 42.6 deg, hot current 279 uA. n = 2: LG 32.1 dB, PM 51.0 deg, but hot
current 366 uA (stage 3 mirrors stage 2). A T^2 stage-2 bias fixes both figures; the current limit then needs stage 3
decoupled from the stage-2 current (e.g. PMOS current sources carrying the PTAT excess beside the stage-2 load).

Not done: temperature-compensated bias, Q path, tb_tia_ac, tb_tia_noise, Bode plots, CM-loop stability bench.
