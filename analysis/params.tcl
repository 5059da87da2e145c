# Design choices of the SKY130 port (not device figures: those come from build/char via devtab).
# Every analysis script reads this dict; tests/cases/paper28.tcl gives the 28 nm original's in the same keys.
set P [dict create \
    case sky130 \
    vdd_nom 1.8  vdd_min 1.62  vdd_max 1.98 \
    f_rf 2.4e9  f_if 1e6 \
    rs 50.0  balun_n2 2.0  balun_loss_db 1.0  balun_k 0.9  balun_l2 40e-9 \
    gm_eff 20e-3  xcpl_a 0.9  gmid_cg_n 7.5  gmid_cg_p 10  l_cg_n 0.15  l_cg_p 0.15 \
    l_ai_n 0.25  l_ai_p 0.15  gmid_ai 18  gmid_ai_p 12  rdeg 150.0  rdeg_p 100.0  r_ai 3000.0  f_z_ai 10e6  c_rf_mix 150e-15  kj 0.3  z_mix_rf 100.0 \
    l_in1 0.25  gmid_in1 14  ro_ai 20e3 \
    r1 100.0  r2 10e3  c1 220e-12  c2 2.2e-12  rmix 1000.0 \
    i2 35e-6  gmid2 18  l2 0.5  gmid2_q 15  l2_q 0.25 \
    i3 50e-6  gmid3 16  l3 0.5 \
    i_cmfb 12e-6  n_cmfb 2 \
    cm 1e-12  rm 2500.0  c_n2 50e-15  c_out 100e-15 \
    vds_margin 0.05  gate_margin 0.05  v_src_rail 0.2  c_src 10e-12 \
    gamma 1.0 \
    area_overhead 2.0  area_bgr 0.02e6 \
]
