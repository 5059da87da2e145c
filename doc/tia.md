# Baseband TIA (I path) — status: CI corners pass, full PVT does not

Cells (xschem/, written by `check/tia_gen.tcl`): `ota_i` (3-stage OTA: PMOS pseudo-diff. pair W=800/L=0.2 per side,
NMOS pair 40/0.5 with diode 20/0.5 + cross-coupled 19.8/0.5 PMOS load, class-A PMOS 88/0.5 + NMOS 16/1 sources,
C_M = 18.5x18.5 um MIM (0.69 pF) with R_M = xhigh_po_1p41 L=1.35 (~2 kohm) per side), `cmfb1_i`, `cmfb2_i`,
`tia_rauch` (R1 = 4 x 400 ohm in parallel, R2 = 10 kohm, C1 = 110 pF MIM across X+/X-, C2 = 2.2 pF), `tia_i`.
Bench: `tb_tia_loop` (differential Tian probe at the OTA output; two copies of the circuit, one per injection, one op + one ac).

| figure | limit | tt_1v80_27 | ss_1v62_125 | ff_1v98_m40 | worst margin |
|---|---|---|---|---|---|
| loop gain at 2 MHz (tia_lg_2m) | >= 30 dB | 33.73 | 30.58 | 34.39 | +0.58 dB |
| phase margin (tia_pm) | >= 45 deg | 50.04 | 63.93 | 46.17 | +1.17 deg |
| crossover | info | 162 MHz | 98 MHz | 233 MHz | |

Current per stage at tt_1v80_27 (one OPAMP): stage 1 1603 uA (bench AI stand-in), stage 2 58.7 uA, stage 3 131.8 uA,
CMFB1 16.6 uA (5 uA amp + injectors), CMFB2 4.7 uA: stages 2+3+CMFBs = 211.7 uA (limit 230). ss_1v62_125: 226.5 uA.

45 PVT points (`make tia-corners`): 16 of 45 (cold and/or 1.62 V) have no valid operating point (CMFB1 cannot sink enough:
the fixed 5 uA sink per side covers a gate-below-output-CM of only 50 mV; the first-stage VSG at 0.8 mA rises to ~1.05 V cold);
of the 29 solved points, worst PM 36.0 deg (tt/fs_1v98_m40), worst LG 28.4 dB (ff_1v62_125). Not signed off.
Bode plots, Q path, tb_tia_ac and tb_tia_noise: not done.
