# Hand analysis (milestone 1)

Every figure below is printed by `tclsh analysis/run.tcl` (after `make char`), from the design choices in
`analysis/params.tcl` and the kit-model tables of `analysis/char/run_char.tcl` (no device figure is typed in).
The same scripts fed the 28 nm original's numbers (`tests/cases/paper28.tcl`) reproduce the paper's figures
(`tests/t_analysis_paper28.tcl`). Numbers are from the tt/27 C tables unless a corner is named.

## Device data (analysis/char/run_char.tcl -> build/char)
gm/ID tables for nfet_01v8 and pfet_01v8 at L = 0.15, 0.18, 0.25, 0.5, 1, 2 um (W = 5 um, |VDS| = 0.9 V) at
tt/27, ss/-40, ss/125, ff/-40, ff/125 C; MIM 2.00 fF/um2 (+0.15 fF/um perimeter), res_xhigh_po_0p35 2.58 kohm
per drawn square (2.97 k hh, 2.19 k ll), pnp_05v5 VBE 0.680/0.740 V at 1/10 uA, dVBE/dT -1.92/-1.71 mV/K,
dVBE(10:1) 60.7 mV. The pfet at L = 0.15 peaks at gm/ID 15.3 S/A; long-L pfet |Vth| is 1.02 V (tt), 1.14 V (ss/-40).

## LNTA (analysis/lnta.tcl)
Push-pull common gate, NMOS and PMOS in series per side, I = 0.70 mA per side (I_LNTA = 1.4 mA).
Cross-coupling gain A = Cc/(Cc + Cgate) = 0.9, so gm_eff = (1+A)(gm_n + gm_p) = 20 mS per side: 50 ohm per
side, 100 ohm differential, matched to 50 ohm by a 1:sqrt2 balun. Equal gm_n = gm_p = 5.26 mS (gm/ID 7.5):

| device | W/L (um) | |VGS| | Vdsat | fT | Cgg | Cc |
|---|---|---|---|---|---|---|
| nfet CG | 14.5 / 0.15 | 0.905 V | 0.150 V | 73.7 GHz | 11.4 fF | 0.10 pF |
| pfet CG | 65.6 / 0.15 | 0.926 V | 0.219 V | 13.5 GHz | 61.9 fF | 0.56 pF |

What the PMOS fT costs: f/fT = 0.18 at 2.4 GHz, |gm_p| down 0.13 dB with 10 deg of phase lag (NMOS 1.9 deg),
and its Cgg is 5x the NMOS's: C_in = (1+2A)(Cgg_n + Cgg_p) = 205 fF per side. S11 with an ideal balun is
-22 dB untuned and better than -38 dB across 2.3-2.5 GHz with a 40 nH secondary (1 dB balun loss, k = 0.9,
assumed for the bench balun: a good discrete 2.4 GHz balun, stated in the port note).

## Active inductors, equations (1) and (7) (analysis/ai.tcl)
NMOS AI nfet W/L 225/0.25 at gm/ID 18 (gm 12.6 mS), PMOS AI pfet 301/0.25 at gm/ID 12 (8.4 mS), Rdeg = 150 ohm:
degenerated gm 4.36 mS (N) and 3.72 mS (P). R_AI = 3 kohm, C_AI = 5.31 pF (zero 10 MHz), C_RF ~ 0.24 pF.
Plain form (1): 229 ohm near DC, peak 2.88 kohm at 168 MHz, 280 ohm at 2.4 GHz; cross-coupled form (7):
falls to 1/(2 gm) = 115 ohm above 50 MHz. With a 100 ohm mixer input, 91.5 % of the RF current reaches the
mixer. The AI gate is biased through R_AI from a reference tap, not from its drain (see headroom): eq. (1)
holds for any AC-grounded end of R_AI.

## Headroom of the stack (analysis/headroom.tcl)
Six devices in series per side (top pfet pair, NMOS AI + Rdeg, NMOS CG | input | PMOS CG, PMOS AI + Rdeg,
bottom nfet pair), each needing |VDS| >= Vdsat + 50 mV, plus 2 x I*Rdeg at the hh resistor corner (0.121 V each):

| corner | VDD | needed | slack (gate-biased AI) | slack (paper's AI, VDS = VGS) | I-mixer BB DC | Q-mixer BB DC |
|---|---|---|---|---|---|---|
| tt 27 | 1.62 | 1.340 V | +0.280 | -1.215 | 0.677 | 0.775 |
| ss -40 | 1.62 | 1.228 V | +0.392 | -1.342 | 0.517 | 0.823 |
| ss 125 | 1.62 | 1.540 V | **+0.080** | -1.181 | 0.839 | 0.754 |
| ff -40 | 1.62 | 1.171 V | +0.449 | -1.201 | 0.574 | 0.790 |
| ff 125 | 1.62 | 1.521 V | +0.099 | -1.071 | 0.903 | 0.719 |

**Verdict: both baseband opamps can be stacked, with 80 mV to spare at ss/125 C/1.62 V, only if the active
inductors' gates are biased from a reference (VDS_AI = Vdsat ~ 0.1 V).** The original's gate-to-drain AI
needs VDS = VGS and misses by 1.07-1.34 V at every corner (pfet |Vth| near 1 V): it cannot be ported as drawn.
The first cut at I_LNTA = 1.6 mA with Rdeg = 200 ohm missed by 134 mV at ss/125; 1.4 mA (the original's own
current) with Rdeg = 150 ohm and L = 0.25 pairs and AIs fits. The mixer DC levels follow: the I mixer sits at
the top pair's gate level VDD - VSG (0.52-0.90 V at 1.62 V, up to 1.26 V at 1.98 V), the Q mixer at the bottom
pair's VGS (0.72-0.82 V), so the two halves of the split-level mixer are only ~0.1-0.4 V apart in this port,
not 0.8 V as in the original, and the I half needs its LO high level to give VGS > Vth above ~1 V.

## Rauch TIA (analysis/tia.tcl)
R1 = 100 ohm, R2 = 10 kohm, C1 = 220 pF (half circuit), C2 = 2.2 pF: f0 = 7.2 MHz, Q = 0.99, droop 0.08 dB at
1 MHz and 0.31 dB at 2 MHz, P0 = 72 kHz, P3 = 723 MHz. OTA: first stage gm1 9.8 mS (A1 30.6 dB, pole 160 MHz),
second stage 2 x 35 uA (I path nfet W/L 25/0.5 gm/ID 18, gm2 0.63 mS; Q path pfet 0.25 um at gm/ID 15),
third stage 2 x 50 uA (gm3 0.8 mS), C_M = 1 pF, R_M = 2.5 kohm. Loop gain by the return ratio of gm1 (nodal solve):

| path | tt 27 | ss 125 | ff -40 |
|---|---|---|---|
| I: LG(2 MHz) / PM | 33.1 dB / 74 deg | 30.7 dB / 83 deg | 34.9 dB / 62 deg |
| Q: LG(2 MHz) / PM | 33.6 dB / 85 deg | 31.2 dB / 107 deg | 35.6 dB / 65 deg |

Worst: 30.7 dB (0.7 dB over the limit: the hand model has no layout parasitics, so the bench decides) and 62 deg.

## C1 in MIM and the area (analysis/run.tcl, section 5)
C1 = 220 pF in the half circuit is one 110 pF differential MIM per path: 0.055 mm2 each at 2.00 fF/um2.
All MIM (C1, C2, C_M, Cc, C_AI) 0.128 mm2; x2 for spacing, devices and routing plus 0.02 mm2 reference:
**0.275 mm2** against 0.8 mm2.

## Budgets (analysis/budget.tcl)
- Current: per opamp, not stacked, 70 + 100 + 24 (CMFB) = 194 uA; chi >= 2.5 allows 233 uA with I_LNTA = 1.4 mA.
  Chain 1.79 mA (limit 3.5), **chi = 2.57** (limit 2.5). The paper's own currents (1.4/1.74 mA) give chi = 2.35
  by the brief's formula, not the 2.45 it prints.
- Gain: 20 log(gm_eff (n/2) eta (sqrt2/pi) 2 R2) - 1 dB balun = **40.3 dB** (limit 38).
- NF (own model, the paper's eq. (2) is cut in the text): front end 1 + gamma/(1+A) + 8 (gamma g_AI + 1/R_AI)/gm_eff
  = 5.15 dB, x pi^2/8 for the 25 % mixer's harmonic folding = 6.06 dB, + 1 dB balun, + baseband (OTA noise x
  (1 + R2/|Z_x|), |Z_x| = 586 ohm at 1 MHz) = **7.5 dB** (limit 10). The AI white noise is the largest term.
- IIP3 from the LNTA devices' g1, g3 (numerical derivatives of the tables) with the cross-coupling:
  **+5.5 dBm** (limit 0). The AI mechanism of eq. (6) adds to this and is what the cross-coupling suppresses.

## Limits (spec/uxstackrx.spec)
The hand analysis confirms every limit of the brief; none is revised. The closest are the TIA loop gain
(30.7 dB hand, limit 30), chi (2.57, limit 2.5) and the stack headroom (80 mV at ss/125 C/1.62 V).

## Regression on the original (tests/t_analysis_paper28.tcl)
Fed the 28 nm values (stated ones, and R_AI, C_AI, C_RF, ro2, ro3, Rmix fitted to Fig. 8 and Sec. III.F, marked
as such), the same code gives Z_AI 800 ohm near DC, 3.04 kohm peak at 50 MHz, <= 400 ohm above 50 MHz
cross-coupled; loop gain 31.3 dB at 2 MHz ('more than 32 dB' in the paper), crossover 148 MHz, PM 91 deg
('more than 80'); without C_M the loop is unstable; chi 2.35.
