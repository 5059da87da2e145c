# Baseband TIA (I path): status. The CI corners pass; the full PVT set does not

Cells (xschem/, written by `check/tia_gen.tcl`): `ota_i` (3-stage OTA: PMOS pseudo-diff. pair W=800/L=0.2 per side,
NMOS pair 40/0.5 with diode 20/0.5 + cross-coupled 19.8/0.5 PMOS load, class-A PMOS 88/0.5 + NMOS 16/1 sources,
C_M = 18.5x18.5 um MIM (0.69 pF) with R_M = xhigh_po_1p41 L=1.35 (~2 kohm) per side), `cmfb1_i`, `cmfb2_i`,
`tia_rauch` (R1 = 4 x 400 ohm in parallel, R2 = 10 kohm, C1 = 110 pF MIM across X+/X-, C2 = 2.2 pF), `tia_i`.
The cells are unchanged from the previous commit.

Bench `tb_tia_loop`: the stage-1 stand-in is now **0.70 mA per side** (split port, doc/hand-analysis.md; was 0.8 mA),
a sink that fades out below 0.2 V with 20 kohm to 1.2 V. Differential Tian probe at the OTA output. There are two copies of the circuit, one for each
injection, so that a single `ac` gives both transfer functions. The operating-point figures are read from device parameters after that
`ac`, so they are the point the ac linearised. Both copies must agree within 1 mV and be on target (d1 CM within
0.1 V of 1.2 V, output CM within 0.1 V of VDD/2). If they are not, the ac is retried with source stepping and then with gmin stepping
(`op_method` 1/2/3 in the .meas; 0 = no sane op found, and the figures are reported as `opfail`). The retries are needed because
the kit's xhigh_po body resistance has a voltage coefficient that turns negative far outside the rails. The
equations therefore also have non-physical solutions, and plain Newton sometimes lands in one (seen as "singular matrix at a
divider node", or nodes at +-1e15 V).

## CI corners (`make tia-test`, 6.5 s at NGSPICE_JOBS=3, 11.7 s at NGSPICE_JOBS=2)

| figure | limit | tt_1v80_27 | ss_1v62_125 | ff_1v98_m40 | worst margin |
|---|---|---|---|---|---|
| loop gain at 2 MHz (tia_lg_2m) | >= 30 dB | 33.57 | 30.44 | 34.27 | +0.44 dB |
| phase margin (tia_pm) | >= 45 deg | 50.40 | 63.94 | 46.67 | +1.67 deg |
| crossover | info | 154 MHz | 94 MHz | 222 MHz | |

Current per stage for one opamp (supply current; stage 1 is the bench stand-in):

| corner | stage 1 | stage 2 | stage 3 | CMFB1 | CMFB2 | 2+3+CMFBs (limit 230 tt / 250 worst) |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 1403 uA | 58.7 | 131.8 | 18.4 | 4.7 | 213.5 uA |
| ss_1v62_125 | 1403 uA | 59.2 | 133.1 | 32.0 | 4.6 | 228.8 uA |
| ff_1v98_m40 | 1403 uA | 58.2 | 131.1 | 18.5 | 4.7 | 212.5 uA |

## 45 PVT points (`make tia-corners`, 214 s at NGSPICE_JOBS=6): NOT signed off
31 of 45 points solve. The 14 that do not are all at -40 C and/or 1.62 V: tt/ss/ff/sf/fs at 1.62 V and -40 C, plus points such as tt_1v62_27,
ss_1v62_27, sf_1v62_27, tt/ss/ff/sf_1v80_m40 and ss/sf_1v98_m40. CMFB1's fixed 5 uA sink per side covers an OTA input CM of only
50 mV below the output CM, and cold the stage-1 VSG needs 15-30 uA of sink. Worst of the 31 solved points:
LG 28.28 dB (ff_1v62_125, -1.72 dB), PM 36.95 deg (fs_1v98_m40, -8.05 deg). The worst current is 290 uA (fs_1v98_125; the
PMOS injectors source 2 x 38 uA hot at 1.98 V, against a limit of 250).
The loop gain spread is ~9 dB between -40 C and 125 C: gm1 and gm2 at fixed bias currents, ideal 5 uA here. Cold corners have
high LG, a high crossover (210-230 MHz) and low PM. Hot/1.62 V corners have low LG.

## Tried, not landed (stopped by the convergence trap above)
A CMFB1 with two ratioed 5-transistor amps on the d1 divider tap. Amp A drives PMOS sources, amp B drives NMOS sinks.
Between their thresholds is a ~40 mV dead band with both injectors off, so only the injection a corner needs flows, in either direction,
with no standing injector current. With it, every point that solved held d1 CM and used 195-290 uA. About 10 of the 45 points still fell into non-physical
xhigh_po solutions at the divider tap, including tt_1v80_27 at times, so it is not in the tree. A
resistor-free d1 CM sense (a difference-difference amp on d1p/d1n directly) does not fit 1.62 V cold: PMOS-mirror VSG
(~1.1 V) + NMOS VGS + tail > 1.62 V with the inputs at 1.2 V. The power-up transient with the bench's 1 uF AC-coupling cap
settles in ms, so a transient op is not a usable workaround either.
Not done: Q path, tb_tia_ac, tb_tia_noise, Bode plots.
