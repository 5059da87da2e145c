# Bias reference (issue 3): Banba bandgap, start-up, distribution — status

Sources: `check/bgr_mksch.tcl` (device table -> `xschem/bgr.sch/.sym`), `check/bgr_mktb.tcl` (benches
`xschem/tb_bgr_{temp,line,startup,vmin,psrr,loop,mc}.sch`), `check/bgr_run.tcl` (netlist, corner decks, runs, `build/meas`),
`spec/reference.spec` held by `check/check_spec.tcl` (loop PM, MC limits, start-up threshold; the ref_* rows are in spec/uxstackrx.spec), `layout/bgr.tcl` (Magic layout), `check/bgr_drc.tcl`,
`check/bgr_guardring.tcl`, `check/bgr_lvs.tcl`, `check/bgr_pex.tcl`, `check/bgr_plots.tcl`, `layout/bgr_route.tcl`, `mk/bgr.mk`
(`bgr-test` in BLOCK_TESTS, `bgr-post`, `bgr-post-full`, `bgr-corners`, `bgr-mc`, `bgr-sch`, `bgr-layout`, `bgr-ring`, `bgr-lvs`).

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

## Figures, pre-layout (schematic) and post-layout (extracted R+C), CI corners (`make bgr-test`)
| figure | limit | tt_1v80_27 pre / post | ss_1v62_125 pre / post | ff_1v98_m40 pre / post | worst post, margin |
|---|---|---|---|---|---|
| ref_tempco (ppm/C, -40..125, box) | 50 max | 22.21 / 22.20 | 24.65 / 24.63 | 22.85 / 22.84 | 24.63, 25.37 |
| ref_linereg (mV/V, 1.62..1.98) | 2 max | 0.172 / 0.173 | 0.063 / 0.064 | 0.716 / 0.716 | 0.716, 1.284 |
| ref_current (uA, max over T) | 20 max | 16.57 / 16.58 | 16.24 / 16.25 | 17.01 / 17.02 | 17.02, 2.98 |
| ref_startup (us, worst ramp) | 20 max | 9.26 / 10.54 | 10.45 / 13.90 | 9.29 / 11.22 | 13.90, 6.10 |
| bgr_pm (deg) | 45 min | 66.2 / 62.4 | 66.4 / 63.4 | 60.4 / 55.9 | 55.9, 10.9 |
| loop UGF (kHz) / DC gain (dB) | - | 136 / 126, 56.1 | 96 / 90, 53.2 | 209 / 192, 58.0 | |
| VBG at 25 C (V) | - | 0.6143 / 0.6143 | 0.6143 / 0.6144 | 0.6141 / 0.6141 | |
| NMOS/PMOS output at 25 C (uA), pre | - | 4.65 / 4.62 | 4.49 / 4.47 | 4.80 / 4.77 | |
Pre-layout start-up: worst of the 1 us, 10 us, 100 us, 1 ms VDD ramps; post-layout in CI: 1 us, 10 us, 100 us (the 1 ms ramp
is quasi-static, 0 us settling pre and post at every CI corner, and is most of the bench's cost; `make bgr-post-full` runs it).
DC figures move by less than 0.02 % with the routing's R and C; the routing's C (extracted top-level C on o1 91 fF, pg 74 fF,
d1 63 fF, vbg 112 fF: met3 tracks and met4 trunks) slows the loop (UGF -7 %, PM -4 deg) and the start-up (+1..3.5 us). PSRR is run pre-layout only
(DC -86 / 1 MHz -24 dB at tt). Plots: `doc/bgr_vbg_temp.png` (VBG vs T, pre solid, post dashed), `doc/bgr_startup.png`
(1 us ramp); written by `tclsh check/bgr_plots.tcl` after `make bgr-test`.

![VBG vs temperature](bgr_vbg_temp.png)
![start-up](bgr_startup.png)

## Monte Carlo (mismatch, tt_mm, 1.8 V, 27 C, fixed seeds; schematic, pre-layout)
Re-run with the dummies in the schematic (they take AGAUSS draws too, so the seeds give other samples than before).
| | 30 seeds (CI) | 300 seeds (`make bgr-mc`) | before the dummies (300) | revision 1 (300) |
|---|---|---|---|---|
| VBG mean / sigma (mV) | 617.1 / 8.95 (1.45 %) | 614.8 / 10.09 (1.64 %) | 614.7 / 10.52 (1.71 %) | 622.7 / 95.6 (15 %) |
| VBG min / max (V) | 0.597 / 0.634 | 0.581 / 0.642 | 0.583 / 0.641 | 0.378 / 0.856 |
| NMOS sink mean / sigma | 4.72 uA / 6.5 % | 4.68 uA / 5.5 % | 4.68 uA / 5.6 % | 4.78 uA / 16.2 % |
| PMOS source sigma | 1.4 % | 1.4 % | 1.4 % | |
| VDD current max (uA) | 15.18 | 15.31 | 15.33 | 20.53 |
No post-layout MC (mismatch of the extracted netlist would sample the same device models; not run).

**MC limits in bgr-test** (spec/reference.spec: bgr_mc_sigma, bgr_mc_ivdd, bgr_mc_samples, bgr_mc_bad): 30-seed VBG sigma <= 3 % of the mean, and the worst MC supply current
<= the ref_current limit (20 uA). Reason for 3 %: the reference's users take currents VBG/R; a 3-sigma VBG error of 9 %
keeps the 5 uA bias currents inside +-10 % before the mirrors' own mismatch, and 3 % leaves room for the 30-seed
estimate's own spread (a 30-sample sigma is known to about +-13 %) above the 300-seed 1.7 %. Note the MC runs at 27 C;
the temperature maximum of the supply current is ~0.4 uA above its 27 C value at the corners.
The NMOS sinks (W1/L2 x9) still spread 5.6 %: not a spec row; larger sinks would cut it.

## Full corners (`make bgr-corners`, pre-layout, 5 process corners x 1.62/1.8/1.98 V; temp swept -40..125 in each)
Re-run with the final schematic: 30 runs, all converged. Worst: **ref_tempco 28.85 ppm/C** (sf, 1.62 V; margin 21.15),
**ref_current 17.01 uA** (ff, 1.98 V; margin 2.99), **ref_linereg 0.275 mV/V** (sf; the line bench sweeps 1.62..1.98 V
itself at 27 C, so it repeats per process corner; margin 1.72). Per process (tempco at 1.62/1.8/1.98 V): tt 24.86/22.21/22.17,
ss 24.65/21.57/21.48, ff 25.12/22.87/22.85, sf 28.85/25.11/24.95, fs 22.76/20.96/20.96; line tt 0.172, ss 0.224, ff 0.130,
sf 0.275, fs 0.099 mV/V. Not run post-layout (the CI corners are; DC figures moved < 0.02 % there).

## Layout (`layout/bgr.tcl` placement, `layout/bgr_route.tcl` routing; Magic Tcl, gencell devices)
Floor plan (um): pnp 7x7 common-centroid array with dummy ring (0..45 x 0..45); the W=1.41 resistor row, interdigitated
Ra/Rb with Rc and R1 inside and a dummy at each end (55..125 x 0..122); above them five device rows, each followed by a
routing channel: (1) core mirror M1..M3 and every pg-gated pfet, (2) input pair dummy-A-B-B-A-dummy, (3) nfets and Msp,
(4) the 0.35 um resistors (Rz as 2 x L=10, R5 string 12 x L=20, Rv1/Rv2 as 20 x L=20 each: series units, merged by netgen),
(5) the compensation MIM, 4 separate 30x30 plates. Each device terminal (from the generated cell's li-met1 contacts) gets a
via1 and a met2 riser into the channel above its row; one met3 track per net and channel; nets in more than one channel
and the 11 ports on met4 trunks right of the guard ring (ports labelled at the trunk tops, in schematic order). Body ties:
mcon + via1 on each FET's own tap ring. The W=1.41 row nets leave through met2 risers in the gap left of the row
(va also to Q1's met3 column, ve2 to Q2's spines). VSS: guard ring, tied to the VSS tracks where they cross it.
Every routed net carries its schematic name as a label (so the extracted netlists keep the names). Dummies in the
schematic (QD m=24, MD1/MD2, RD1/RD2, all terminals on a supply, no current) so LVS sees the layout's devices.

- **Area**: 178.2 x 311.3 um = **0.0555 mm2** (GDS bounding box, trunks and pins included; guard ring 143.2 x 308.2 um).
- **DRC**: Magic drc(full), box grown 2 um: **0 boxes**; KLayout sky130A_mr.drc feol+beol: **0 items** (161 categories). Since issue 13 each count is read by check/reports.tcl into build/meas/lay_bgr.meas and held by spec/layout.spec (bgr_drc_magic, bgr_drc_klayout, bgr_lvs, bgr_guardring: max 0 each).
- **Guard ring**: `check/bgr_guardring.tcl` PASS (tap, li, met1 one closed ring around every device; licon cuts).
- **LVS** (`check/bgr_lvs.tcl`, netgen 1.5, kit setup): **"Circuits match uniquely."**, no property errors, 38 devices /
  23 nets each side after parallel/series merging, all 11 pins matched. The script exits 1 unless the final result is that
  line, no property error / pin-matching failure appears, and every port is in the layout netlist (netgen exits 0 always).
- **Extraction** (`check/bgr_pex.tcl`): Magic, C to substrate and coupling (cthresh 0) plus extresist on the routing
  (tolerance 10): 987 C, 302 R. Left out, with reasons: R of VSS (substrate ring and pnp collector mesh, 16.5k of 17k
  resistors, made the benches ~10x slower) and R inside the kit device cells (terminal resistance is in the device models;
  the pnp's base/collector ring mesh was 388 resistors per instance). Device cells stay subcircuits.
- **Faults**: `bgr_guardring_deleted` (ring removed; `make -s bgr-ring` fails on the ring check) and `mim_spacing_cut`
  (Cc4 moved to 0.3 um of Cc3: capm.11 MiM spacing to unrelated metal3 and met3.3d; `make -s bgr-layout` fails): both
  CAUGHT by `tclsh check/plant_faults.tcl` (each passes on a clean copy).
- A bug found on the way: the bench clamp diodes (bench-only) were added inside every subcircuit whose name starts with
  `bgr`, which after the TC-wrapper renaming included the extracted resistor cells; the post-layout operating point then
  fell into a start-up-held state (VBG 0.37 V). Clamps now go only on `bgr` and the loop copies `bgr_lpa/b`.

## CI (`make bgr-test`, NGSPICE_JOBS=2)
Pre-layout benches at the CI corners, 30-seed MC, the reference.spec check, layout build + ring + both DRCs, LVS, extraction, post-layout
temp/line/startup/loop at the CI corners, the spec check on build/meas_post (every row and corner required, no MC) and
check_spec -meas build/meas_post. Measured on a clean copy of the sources: **PASS, 9 min 52 s wall**, user CPU 15.5 min,
on the shared host at load average ~19 (8 cores, 4 workers, another `make test` running). Of that, the post-layout
start-up step alone was 2 min 26 s wall / 3.8 min CPU. The pre-layout part took 1 min 46 s on an idle host earlier, so
CPU times here look ~1.7x inflated by the load; an idle 2-core estimate is ~5 min, not measured.


## Not done / short
- CI time: 9 min 52 s measured under heavy load, ~5 min estimated idle (not measured); the post-layout benches cost ~2.4x
  the schematic ones. CI post-layout start-up drops the 1 ms ramp (`bgr-post-full` has it).
- Extraction leaves out VSS resistance and R inside the kit device cells (reasons above); no post-layout PSRR or MC, and
  the 45-PVT set is pre-layout only.
- Start-up threshold (issue 14): the bisection's 2 ms hold makes bgr_vstart an upper bound (within 3.1 mV plus the unfinished
  near-threshold creep, at most ~10 mV by the 100 ms ramp); post-layout only at the CI corners (bgr-post-full), not at 45
  points; no planted fault for a broken start-up (removing Ms by hand fails the rows, above); the second-method row sits in
  spec/reference.spec, not in spec/xcheck.spec (check/xcheck.tcl is not this block's file).
- Layout is not optimised for area (0.0555 mm2; trunk column and channels are generous) and has no density fill (not
  required for a block); the core mirror M1..M3 sits in one row without common centroid (only the pnp array, the W=1.41
  resistor row and the input pair are matched layouts).

## Issue 13: gates in spec/, extraction corners, start-up ramps in CI
- Layout gates are spec rows (spec/layout.spec): Magic drc(full) boxes, KLayout items, LVS errors (0 only on "Circuits match
  uniquely." with no property error, no unmatched pin, no "Netlists do not match" and every schematic port on the layout's
  top .subckt), guard-ring faults; check/reports.tcl reads each tool's report (a missing or empty report is 'missing': FAIL),
  tests/t_reports.tcl feeds it real reports and one-fault copies. bgr_lvs.tcl and bgr_guardring.tcl write the figure; the
  verdict is the spec check's.
- Post-layout corners use their extraction pair (spec/extraction.spec): tt_1v80_27 on `ngspice()`, ss_1v62_125 on
  `ngspice(hrhc)`, ff_1v98_m40 on `ngspice(lrlc)`. Total parasitic C 1.317 / 1.52 / 1.032 pF (nom / hrhc / lrlc), wire R
  +16 % / -14 %. Post-layout (pre in brackets): tempco 22.20 (22.21) / 24.63 (24.65) / 22.84 (22.85) ppm/C; line reg.
  0.173 / 0.064 / 0.716 mV/V; current 16.58 / 16.25 / 17.02 uA; start-up 10.54 / 13.82 / 10.94 us; PM 62.4 / 64.9 / 56.4
  deg (UGF 126 / 86.4 / 195.6 kHz). hrhc at ss moves the UGF -3.6 % and PM +1.5 deg against the nominal netlist; lrlc at ff
  +1.9 % and +0.5 deg. Worst post-layout margins: start-up 6.18 us, PM 11.4 deg.
- Start-up ramps in CI: pre-layout 1 us / 10 us / 100 us, post-layout 1 us / 10 us (the row is set by the 1 us and 10 us
  ramps at every CI corner; the 1 ms ramp settles in 0 / 0 / 0 us pre-layout and the 100 us ramp in 0 / 0 / 2.2 us
  post-layout). `make bgr-full` runs all four ramps, pre and post.

## Issue 14: start-up threshold (`tb_bgr_vmin`; rows bgr_vstart, bgr_vstart_xcheck, bgr_ramp_start)
The reference alone, every node at 0 V at t = 0 (`.ic` 0, `uic`, as tb_bgr_startup), bench loads as in the other benches.
**Started** = VBG within 1 % of its operating value and each of the six output currents within 10 % of its value (the
+-10 % bias budget of the MC row), judged at the end of the run. Operating values: the `dc` point at 1.8 V for (a) (the
brief: "its final value at 1.8 V"), at the corner's VDD for (b); both range-checked (bgr_vbg_lo/hi) or the corner is void.
- **(a) lowest VDD at which it starts**, per process x temperature: VDD ramped 0 -> V in 1 us and held 2 ms; V bisected
  8 times in 1.0..1.8 V (3.1 mV) after both ends are run (1.0 V must not start, 1.8 V must; otherwise the figure is
  `bracket_failed`, a FAIL). Reported: the lowest level that started (an upper bound, within 3.1 mV).
  Why a hold and why 2 ms: near the threshold the reference does start, but slowly: at low VDD the opamp tail Mt is out of
  saturation (ta + VSG(Mia) is 1.51..1.57 V at -40 C, above the threshold) and the starved pair slews the 7.3 pF
  compensation node; at fs -40 C VBG enters the 1 % band ~1 ms after a 1 us ramp to 1.35 V, 83 us at 1.40 V, 36 us at
  1.45 V. A 300 us hold reads ~20 mV higher there. At tt 27 C, 2 us and 10 us maximum steps gave the same 10 levels (10 us
  is used), and so did reltol 1e-4 against the benches' 1e-6.
- **Second method**: the slowest ramp of (b), 100 ms (18 mV/ms at 1.8 V), read as the VDD from which the (a) criterion holds
  for good. It is the quasi-static limit: over the 45 points a 10 ms ramp reads 22..46 mV higher than the bisection, a
  1 ms ramp 89..118 mV (the creep above), while 100 ms ramps with 20 us or 100 us steps differ by 1 mV (fs -40 C). A third
  check by hand at two -40 C corners: `dc` sweeps down from the started state leave the 1 % band between 1.345 and 1.350 V
  (fs) and 1.420 and 1.425 V (sf), against 1.350 and 1.4219 V by bisection, so starting from 0 V needs no more VDD than
  holding on (no hysteresis: the start-up circuit is not what sets the threshold).
- **(b) slowest ramp that starts it**: VDD 0 -> the point's VDD in 1 us, 10 us, 100 us, 1 ms, 10 ms, 100 ms, each held
  100 us after its end; started against the operating point at that VDD. bgr_ramp_start = the slowest ramp that starts
  with every faster ramp of the list also starting (0 if the fastest fails).

### Results: 45 PVT points (`make bgr-corners`, pre-layout; all 45 runs converged, every row PASS)
| process | T (C) | lowest start VDD, bisection (V) | margin to 1.57 V (mV) | 100 ms ramp reading at 1.62 / 1.80 / 1.98 V (V) | agreement, worst (mV) | slowest ramp started (1.62 / 1.80 / 1.98 V) |
|---|---|---|---|---|---|---|
| tt | -40 | 1.3875 | 183 | 1.3795 / 1.3802 / 1.3802 | 8.0 | 100 ms (all six ramps start) |
| tt | 27 | 1.3219 | 248 | 1.3113 / 1.3215 / 1.3230 | 10.6 | 100 ms |
| tt | 125 | 1.2375 | 332 | 1.2314 / 1.2313 / 1.2307 | 6.8 | 100 ms |
| ss | -40 | 1.4000 | 170 | 1.4025 / 1.4042 / 1.4056 | 5.6 | 100 ms |
| ss | 27 | 1.3344 | 236 | 1.3240 / 1.3331 / 1.3354 | 10.4 | 100 ms |
| ss | 125 | 1.2531 | 317 | 1.2447 / 1.2450 / 1.2449 | 8.4 | 100 ms |
| ff | -40 | 1.3750 | 195 | 1.3681 / 1.3691 / 1.3688 | 6.9 | 100 ms |
| ff | 27 | 1.3094 | 261 | 1.3076 / 1.3089 / 1.3108 | 1.8 | 100 ms |
| ff | 125 | 1.2250 | 345 | 1.2184 / 1.2178 / 1.2170 | 8.0 | 100 ms |
| sf | -40 | **1.4219** | **148** | 1.4294 / 1.4305 / 1.4321 | 10.2 | 100 ms |
| sf | 27 | 1.3594 | 211 | 1.3593 / 1.3610 / 1.3620 | 2.6 | 100 ms |
| sf | 125 | 1.2750 | 295 | 1.2670 / 1.2668 / 1.2670 | 8.2 | 100 ms |
| fs | -40 | 1.3500 | 220 | 1.3477 / 1.3485 / 1.3494 | 2.3 | 100 ms |
| fs | 27 | 1.2844 | 286 | 1.2749 / 1.2744 / 1.2821 | 10.0 | 100 ms |
| fs | 125 | 1.2031 | 367 | 1.1983 / 1.1978 / 1.1974 | 5.7 | 100 ms |

- **Worst: 1.422 V at sf, -40 C, 148 mV inside the 1.57 V limit** (198 mV below 1.62 V). The two methods agree within
  0.1..10.6 mV at all 45 points (limit 25 mV). **It starts up to the slowest ramp tried, 100 ms**, at all 45 points (every
  one of the six ramps starts at every point).
- The colleague's "1.58..1.72 V" is not a threshold: it is the VDD at which VBG had settled on a 100 us ramp (this bench's
  `ramp_1e-4_von`: 1.45..1.73 V over the 45 points), i.e. the ~10 us start-up time times the ramp's 16..20 mV/us. On the
  100 us ramp to 1.62 V at -40 C (all five processes) VBG settles after the ramp ends, hence "after VDD reaches 1.62 V".
- CI corners (bgr-test): 1.322 / 1.253 / 1.375 V (tt_1v80_27 / ss_1v62_125 / ff_1v98_m40), agreement 0.4 / 8.4 / 6.2 mV.
  Post-layout (extracted, each CI corner on its extraction pair; 1 ms, 10 ms, 100 ms ramps): the same bisection levels
  (1.322 / 1.253 / 1.375 V), 100 ms readings within 0.4 mV of the schematic's.
- A broken start-up is caught: with Ms deleted from the tt deck (by hand, not a planted CI fault) no level and no ramp
  starts, VBG stays at 5 uV, 1.8 V does not start, so bgr_vstart is `bracket_failed` and bgr_ramp_start 0: FAIL.

### Hand analysis: what sets the threshold
Three paths between VDD and VSS have to fit:
1. **Core mirror (sets it)**: VDD >= VSG(M1..M3 at the core current) + VDS(Mn2). pg = VDD - VSG, and Mn2 (the opamp's
   second stage) must still sink the diode Mpd's current from pg; it can, in triode, down to pg ~ 20..30 mV with o1 driven
   up towards VDD. VSG = |VTp| + overdrive of the W4/L20 x2 pfets at ~1 uA per branch: |VTp| 0.86..1.18 V (long-channel
   pfet_01v8; highest at -40 C, about -1.45 mV/K) plus 0.22..0.31 V. Op at 1.8 V: VSG(M1) = 1.173 (fs 125 C) .. 1.398 V
   (sf -40 C). **Measured threshold = VSG(M1) + 18..30 mV at all 15 process x temperature pairs** (e.g. sf -40 C: 1.398 V +
   24 mV = 1.422 V). In these models the sf section has the highest pfet |VT| (1.177 V at -40 C against 1.140 V at tt and
   1.103 V at fs), so sf -40 C is the worst point.
2. **Opamp input pair and tail**: ta + VSG(Mia) + VSD(Mt), with ta = va/2 = 0.24..0.39 V and VSG(Mia) 0.90..1.18 V: 1.14..1.57 V
   at 1.8 V, i.e. above the threshold at -40 C. It is a soft limit: Mt leaves saturation, the pair's current and VSG fall
   and the loop still regulates (with less gain); what it costs is the slow creep near the threshold (above).
3. **Start-up path (does not set it)**: while vref_cm1 is below the inverter's trip (Msp W0.42/L8 against Msn W1/L1: a weak
   pull-up, so the trip sits far below the 0.86..0.94 V of vref_cm1 in operation), su = VDD and the follower Ms holds o1
   at VDD - VGS(Ms) (VT(Ms) 0.53..0.79 V with its body effect); Mn2 then pulls pg down from VDD and the core turns on. On
   the slow ramps this happens below the headroom limit (fs -40 C: o1 follows VDD - 0.7 V from VDD ~ 0.8 V, pg leaves VDD
   at ~1.2 V; tt 27 C: at ~1.0 V), and starting from 0 V needs no more VDD than holding on (dc down-sweeps, above). The
   inverter releases early at low VDD (at 1.35 V, fs -40 C, 300 us after the ramp: vref_cm1 0.49 V, su 0.04 V, VBG 0.27 V,
   the output currents at half their value); the core completes on its own loop (the creep).
So the start-up circuit needs no change and no size in its path would move the threshold; only a lower mirror VSG would
(wider or shorter M1..M3/Mpd/Mt: less overdrive, but more pg capacitance or mismatch, issue 3's trade-offs). With 148 mV
of margin at the worst point **no design change was made**; the circuit and layout are unchanged (no before/after).

### CI form and cost
bgr-test runs tb_bgr_vmin at the three CI corners with the 1 ms, 10 ms and 100 ms ramps (tb_bgr_startup runs 1 us..100 us
there) and the bisection at each: **61..66 s on one core** (NGSPICE_JOBS=1, two runs; ~21 s per corner: 10 ramp-and-hold runs
of 2 ms at 10 us steps ~1 s each, three ramps, four seconds of model loading), ~45 s wall on 2 cores. The whole
`make bgr-test` took 3 min 15 s and 3 min 41 s wall on 2 cores (two runs, idle host) with it. The 45-point form is in `make bgr-corners` (part of `make corners`):
bisection at the 15 process x temperature pairs (the first point of each, the others take its figure: `vstart_run`),
six ramps at all 45 points, 13.4 min wall on 2 cores (the whole `make bgr-corners` 13.9 min); it is held with -require
pvt45 (every point must have run).
Post-layout: `bgr-post-full` (all six ramps at the CI corners); not in CI (92 s on 2 cores for levels identical to the
schematic's).
