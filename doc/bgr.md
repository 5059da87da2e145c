# Bias reference (issue 3): Banba bandgap, start-up, distribution — status

Sources: `check/bgr_mksch.tcl` (device table -> `xschem/bgr.sch/.sym`), `check/bgr_mktb.tcl` (benches
`xschem/tb_bgr_{temp,line,startup,psrr,loop,mc}.sch`), `check/bgr_run.tcl` (netlist, corner decks, runs, `build/meas`),
`check/bgr_check.tcl` (ref_* rows, loop PM, MC limits), `layout/bgr.tcl` (Magic layout), `check/bgr_drc.tcl`,
`check/bgr_guardring.tcl`, `mk/bgr.mk` (`bgr-test` in BLOCK_TESTS, `bgr-corners`, `bgr-mc`, `bgr-sch`, `bgr-layout`, `bgr-ring`).

## Circuit (revision 2: mismatch fix)
Banba core: Q1 (1x) and Q2 (24x) pnp_05v5 (7x7 array: Q1 centre, Q2 ring, dummy ring), R1 = xhigh_po_1p41 L=117.3,
R2 strings 8 x xhigh_po_1p41 L=99.7 with the opamp inputs at the mid tap (1/2), R4 = 4 units, M1..M3 W4/L20 x2.
Opamp: PMOS pair W20/L4 x2 each, NMOS mirror W2/L20, tail Mt; second stage Mn2 (W1/L4 x2) into the diode Mpd.
Compensation: Cc = 4 x MIM 30x30 (7.3 pF) in series with Rz (xhigh_po_0p35 L=20, 147 k; zero near the pg pole).
Start-up unchanged (inverter on vref_cm1, source follower Ms charges o1). Distribution and bias-side pfets (M4, Mt, Mpd,
Mpn, Mp1/2) W1/L7.4 (same current density as M1..M3 at far less gate area: the pg node pole).

Why (300-seed MC of revision 1: VBG sigma 96 mV, 15 %): a breakdown with one device group at 4x area at a time
(30 seeds) showed the **resistors** were the main term, not the opamp: xhigh_po mismatch is 4.64 %/sqrt(W*L um^2)
(`sw_mm_sky130_fd_pr__res_xhigh_po`), 1.75 % per 0.35x20 unit, and R1 was a single unit. With the core on W=1.41
(0.39 % per unit) the resistor term fell ~4.5x. The rest: opamp offset x2 (mid tap instead of 3/8: 8/3 -> 2) divided by
VT ln 24 instead of VT ln 8 (1.5x), pair and mirror area (~1 mV -> ~0.6 mV), core mirror M1..M3 moved from weak
inversion (W8/L2, gm/Id ~25) to strong inversion (W4/L20, gm/Id ~7): current mismatch 3.5 % -> ~0.4 %.
The larger devices put a pole at pg (19 pF when all mirrors were L20: PM 0); the bias-side pfets at L7.4 and the
Rz zero brought PM back to 60..66 deg.

Bench notes: resistor TC in the bench only (both widths: wrappers `bgr_xhpo_tc`, `bgr_xhpo_tc141` in bgr_run.tcl,
tc1 -1.47e-3, tc2 2.7e-6, flow-notes 9.1). Start-up from all nodes at 0 V (`.ic` 0, `uic`). Bench-only clamp diodes
(is 1e-15) on every DUT node; all results range-checked. Loop bench: Tian probe between o1 and the gate of Mn2.

## Figures (pre-layout, CI corners; `make bgr-test`)
| figure | limit | tt_1v80_27 | ss_1v62_125 | ff_1v98_m40 | worst margin |
|---|---|---|---|---|---|
| ref_tempco (ppm/C, -40..125, box) | 50 max | 22.21 | 24.65 | 22.85 | 25.35 |
| ref_linereg (mV/V, 1.62..1.98) | 2 max | 0.17 | 0.06 | 0.72 | 1.28 |
| ref_current (uA, max over T) | 20 max | 16.57 | 16.24 | 17.01 | 2.99 |
| ref_startup (us, worst of 1u/10u/100u/1m ramps) | 20 max | 9.26 | 10.45 | 9.29 | 9.55 |
| bgr_pm (deg) | 45 min | 66.2 | 66.4 | 60.4 | 15.4 |
| loop UGF (kHz) / DC gain (dB) | - | 136 / 56.1 | 96 / 53.2 | 209 / 58.0 | |
| PSRR DC / 1 MHz (dB) | - | -86.4 / -24.0 | -72.8 / -27.0 | -90.4 / -20.9 | |
| VBG at 25 C (V) | - | 0.6143 | 0.6143 | 0.6141 | |
| NMOS/PMOS output at 25 C (uA) | - | 4.65 / 4.62 | 4.49 / 4.47 | 4.80 / 4.77 | |
Start-up got slower (3.5..4.5 -> 9..10.5 us) with the 7.3 pF Cc; all ramps settle, none stuck.

## Monte Carlo (mismatch, tt_mm, 1.8 V, 27 C, fixed seeds)
| | 30 seeds (CI) | 300 seeds (`make bgr-mc`, 22 s) | revision 1 (300) |
|---|---|---|---|
| VBG mean / sigma (mV) | 616.0 / 8.34 (1.35 %) | 614.7 / 10.52 (1.71 %) | 622.7 / 95.6 (15 %) |
| VBG min / max (V) | 0.594 / 0.633 | 0.583 / 0.641 | 0.378 / 0.856 |
| NMOS sink mean / sigma | 4.72 uA / 6.2 % | 4.68 uA / 5.6 % | 4.78 uA / 16.2 % |
| PMOS source sigma | 1.2 % | 1.4 % | |
| VDD current max (uA) | 15.18 | 15.33 | 20.53 |

**MC limits in bgr-test** (check/bgr_check.tcl): 30-seed VBG sigma <= 3 % of the mean, and the worst MC supply current
<= the ref_current limit (20 uA). Reason for 3 %: the reference's users take currents VBG/R; a 3-sigma VBG error of 9 %
keeps the 5 uA bias currents inside +-10 % before the mirrors' own mismatch, and 3 % leaves room for the 30-seed
estimate's own spread (a 30-sample sigma is known to about +-13 %) above the 300-seed 1.7 %. Note the MC runs at 27 C;
the temperature maximum of the supply current is ~0.4 uA above its 27 C value at the corners.
The NMOS sinks (W1/L2 x9) still spread 5.6 %: not a spec row; larger sinks would cut it.

## Layout (partial)
`layout/bgr.tcl` (Magic, gencell): 112 cells placed (every device except Rv1/Rv2, plus dummies) — pnp 7x7 common-centroid with a dummy ring, the
W=1.41 resistors in one interdigitated row (Ra/Rb alternating, Rc and R1 inside, dummy at each end), the input pair
as dummy-A-B-B-A-dummy, mirror and bias rows, 2x2 MIM, 0.35 um resistor row, and a p-tap guard ring
(psubdiff + licon, li, mcon, met1, 0.6 um wide, 2 um outside all devices). Output: build/bgr/layout/bgr.{mag,gds}.
Magic drc(full) (box grown 2 um): 0 boxes; KLayout sky130A_mr.drc feol+beol: 0 items (161 categories).
`check/bgr_guardring.tcl` (KLayout on the GDS, top-cell shapes): tap, li and met1 each one polygon with one hole that
contains every device instance; licon cuts present. Fault `check/faults/bgr_guardring_deleted` is caught.
`make bgr-layout` (build + routing + 2 DRC + ring) takes ~11 s and is in bgr-test; `make bgr-test` on a clean copy 1 m 46 s (NGSPICE_JOBS=2).

## Routing (partial, `layout/bgr_route.tcl`, sourced by `layout/bgr.tcl`)
Routed, DRC clean on both decks (Magic drc(full) 0, KLayout 0 items):
- pnp array: every base tied to the collector (VSS) by two li bridges per cell; the 24 dummies' emitters to VSS (met1 stub +
  mcon to the collector ring); Q2's 24 emitters on met2 row stripes (row 3 split around Q1) joined by met3 spines at
  columns 2 and 4 (net ve2); Q1's emitter (va) by via stack to a met3 column leaving the array at the top (open end).
- W=1.41 resistor row: the three strings Ra (va..ta..VSS), Rb (vb..tb..VSS), Rc (vbg..VSS) and R1 (ve2 end, vb end joined
  to Rb1): met2 risers over each resistor's own body, met3 tracks (greedy per side); dummies RD1/RD2 both ends to VSS; the
  VSS tracks joined right of RD2 and taken down to the guard ring by met2 + via1.
Extraction confirms these nets (e.g. XRb1/XR1 share the vb node, Rc4/Ra8/Rb8 on VSS, Q2 units on one emitter net).
`make bgr-lvs` (not in bgr-test): xschem LVS netlist + Magic extraction + netgen, parses lvs.out (netgen exits 0),
PASS only on "Circuits match uniquely" without "Property errors". Current result: FAIL, "Top level cell failed pin
matching", devices 15 vs 35 / nets 31 vs 23 after netgen's parallel/series merging (unrouted FETs, MIM, 0.35 row, pnp
ve2-to-R1 and va-to-Ra1 links, no pins yet). `check/bgr_guardring.tcl` now takes the ring as the polygon around all devices
(routing on li/met1 makes other polygons). The build step fails on any Tcl error in build.log or a missing GDS.

## Not done
Routing of the FETs (opamp, mirrors, start-up, outputs), MIM, 0.35 resistors, the links pnp -> resistor row, pins
(`port make` in schematic order); so no passing LVS, no PEX, no post-layout re-runs (`bgr_run.tcl -post 1` is still untested),
no plots. Rv1/Rv2 (L=400) and the vref_cm1 string's placement are in the 0.35 row only as far as Rz/Re go; Rv1/Rv2 not
placed. Area of the placed block: 187 x 219 um (0.041 mm2) incl. ring.
