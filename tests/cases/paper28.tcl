# The 28 nm original's figures (000_*.txt), in the analysis parameter keys, for the regression test.
# Stated in the paper: gm_eff 20 mS, I_LNTA 1.4 mA, I_BB 1.74 mA each, R2 10 kohm, C1 220 pF,
#   C2 2.23 pF with R1 90 ohm (the 'series 2.23 pF and 90 ohm' load), CM 1 pF, gm2 0.8 mS, gm3 1 mS,
#   A1 27 dB with a first-stage pole near 150 MHz, Miller pole near 1 MHz, RM zero near 300 MHz.
# Not stated, fitted to Fig. 8 and Sec. III.F (marked 'fit'): gm_ai_eff, r_ai, c_ai, c_rf, ro2, ro3, rmix.
set P [dict create \
    case paper28 \
    gm_ai_eff [expr {1.0/800}]  r_ai 3300.0  c_ai 6e-12  c_rf 0.6e-12 \
    i_lnta 1.4e-3  i_bb 1.74e-3 \
    r1 90.0  r2 10e3  c1 220e-12  c2 2.23e-12  rmix 1000.0 \
    a1_db 27.0  f_p1st 150e6  gm2 0.8e-3  gm3 1e-3  ro2 40e3  ro3 20e3 \
    cm 1e-12  rm 1530.0  c_n2 50e-15  c_out 100e-15 \
]
