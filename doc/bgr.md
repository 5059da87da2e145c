# Bias reference (issue 3): Banba bandgap, start-up, distribution — pre-layout status

Sources: `check/bgr_mksch.tcl` (device table -> `xschem/bgr.sch/.sym`), `check/bgr_mktb.tcl` (benches
`xschem/tb_bgr_{temp,line,startup,psrr,loop,mc}.sch`), `check/bgr_run.tcl` (netlist, corner decks, runs, `build/meas`),
`check/bgr_check.tcl` (holds ref_* rows and the loop PM via check/spec.tcl), `mk/bgr.mk`
(`bgr-test` in BLOCK_TESTS, `bgr-corners`, `bgr-mc`, `bgr-sch`).

## Circuit
Banba core: Q1 (1x) and Q2 (8x) pnp_05v5, R1 = xhigh_po L=15.35, R2 strings 8 x L=20 with the opamp inputs tapped
3/8 up (PMOS input pair headroom at 1.62 V), M1..M3 W8/L2 x2. Opamp: PMOS pair W8/L0.5, NMOS mirror W1/L4, tail Mt from
the core gate pg; second stage Mn2 into the diode Mpd. Compensation: Cc = MIM 25x25 um (1.3 pF) from o1 to VSS.
Start-up: inverter (Msp/Msn) on vref_cm1; when vref_cm1 is low a source follower Ms (W0.42/L8, drain VDD, gate su)
charges the opamp output o1, so Mn2 turns on and the loop's own integrator state is set; it releases near the
operating point. (The earlier start-up sank pg: after release o1 was still at 0 V, the core decayed and the start-up
fired again: the limit cycle seen at ff_1v98_m40.) Distribution: 4 NMOS sinks, 2 PMOS sources, vref_cm1 = 1.5 VBG,
vref_cm2 = VDD/2.

Bench notes: resistor TC added in the bench only (tc1 -1.47e-3, tc2 2.7e-6, flow-notes 9.1). Start-up runs from all
nodes at 0 V (`.ic` = 0 with `uic`; before, the nodesets acted as initial conditions and o1 started charged).
Bench-only clamp diodes (is 1e-15) on every DUT node remove the non-physical xhigh_po solutions (nodes at -436 V in the
ff line sweep); all results are also range-checked. The ss_1v62_125 -30 C point was a model artefact of Ms at
W0.42/L20 (8.9 uA through an off device); L=8 removed it.
Loop bench: Tian probe (two DUT copies, voltage and current injection) between o1 and the gate of Mn2, the point
every loop passes; copies are made by bgr_run.tcl from the netlisted subckt.

## Figures (pre-layout, CI corners; `make bgr-test`, 1 min 15 s at NGSPICE_JOBS=2)
| figure | limit | tt_1v80_27 | ss_1v62_125 | ff_1v98_m40 | worst margin |
|---|---|---|---|---|---|
| ref_tempco (ppm/C, -40..125, box) | 50 max | 18.12 | 19.85 | 17.14 | 30.15 |
| ref_linereg (mV/V, 1.62..1.98) | 2 max | 0.68 | 1.56 | 0.07 | 0.44 |
| ref_current (uA, max over T) | 20 max | 16.92 | 16.85 | 17.08 | 2.92 |
| ref_startup (us, worst of 1u/10u/100u/1m ramps) | 20 max | 3.64 | 3.52 | 4.51 | 15.49 |
| bgr_pm (deg) | 45 min | 64.9 | 69.5 | 59.7 | 14.7 |
| loop UGF (kHz) / DC gain (dB) | - | 307 / 34.5 | 248 / 30.4 | 393 / 38.1 | |
| PSRR DC / 1 MHz (dB) | - | -63.4 / -18.4 | -54.6 / -19.9 | -77.9 / -16.7 | |
| VBG at 25 C (V) | - | 0.6146 | 0.6146 | 0.6145 | |

## Monte Carlo (mismatch, tt_mm, 1.8 V, 27 C, fixed seeds)
| | 30 seeds (CI) | 300 seeds (`make bgr-mc`) |
|---|---|---|
| VBG mean / sigma (mV) | 628.2 / 89.7 | 622.7 / 95.6 |
| VBG min / max (V) | 0.451 / 0.856 | 0.378 / 0.856 |
| sink current mean / sigma | 4.82 uA / 14.4 % | 4.78 uA / 16.2 % |
| VDD current max (uA) | | 20.53 |

The mismatch spread is large: the opamp offset is multiplied by the 8/3 tap ratio and by R2/R1 (about 10). A larger
input pair (W16/L1, W32/L2) and mirror (W2/L8) cut sigma to 53..61 mV but lowered the PM (tap-node pole) and brought the
ff_1v98_m40 start-up limit cycle back; not adopted. Needs a design change (offset-insensitive core or a trim).

## Not done
Layout (layout/bgr.tcl), DRC, LVS, guard ring check and its fault, PEX and post-layout re-runs, plots, area.
