# Regression: the analysis scripts, fed the 28 nm original's numbers (tests/cases/paper28.tcl), give the paper's figures.
foreach f {ai tia budget} { source [file join $t::root analysis $f.tcl] }
source [file join $t::root tests cases paper28.tcl]
dict with P {}
# Active inductor, Fig. 8: ~800 ohm near DC, peak ~3 kohm near 50 MHz (plain), <= 400 ohm above 50 MHz (cross-coupled)
set s [ai::summary $gm_ai_eff $r_ai $c_ai $c_rf]
check "AI eq.(1): Z near DC = 800 ohm"        {[near [lindex [ai::sweep $gm_ai_eff $r_ai $c_ai $c_rf 1e5 1e5] 0 1] 800 0.05]} {got [lindex [ai::sweep $gm_ai_eff $r_ai $c_ai $c_rf 1e5 1e5] 0 1]}
check "AI eq.(1): peak about 3 kohm"          {[near [dict get $s z1_peak] 3000 0.12]} {got [dict get $s z1_peak]}
check "AI eq.(1): peak near 50 MHz"           {[dict get $s f_peak] > 30e6 && [dict get $s f_peak] < 80e6} {got [dict get $s f_peak]}
check "AI eq.(7): <= 400 ohm above 50 MHz"    {[dict get $s z7_max_above_50m] <= 400.0*1.02} {got [dict get $s z7_max_above_50m]}
check "AI eq.(7): 1/(2 gm) at high frequency" {[near [cx::abs [ai::z7 300e6 $gm_ai_eff $r_ai $c_ai 1e-18]] 400 0.03]} {}
check "AI eq.(7) below eq.(1) at 50 MHz"      {[cx::abs [ai::z7 50e6 $gm_ai_eff $r_ai $c_ai $c_rf]] < 0.2*[cx::abs [ai::z1 50e6 $gm_ai_eff $r_ai $c_ai $c_rf]]} {}
# Rauch loop, sec. III.F: > 30 dB at 2 MHz (paper: 'more than 32 dB'), ~100 MHz GBW, > 80 deg PM
set l [tia::loop [tia::ss_from_paper $P]]
check "TIA loop gain at 2 MHz 30..36 dB"      {[dict get $l lg2m] > 30 && [dict get $l lg2m] < 36} {got [dict get $l lg2m]}
check "TIA crossover 70..200 MHz"             {[dict get $l fc] > 70e6 && [dict get $l fc] < 200e6} {got [dict get $l fc]}
check "TIA phase margin > 80 deg"             {[dict get $l pm] > 80} {got [dict get $l pm]}
set fl [tia::filter $r1 $r2 $c1 $c2]
check "Rauch double zero / f0 near 8 MHz"     {[dict get $fl f0] > 7e6 && [dict get $fl f0] < 9e6} {got [dict get $fl f0]}
# Without C_M the same loop is unstable (the brief's planted fault, checked here on the hand model)
set l0 [tia::loop [tia::ss_from_paper [dict replace $P cm 0]]]
check "TIA without C_M: PM < 45 deg"          {[dict get $l0 pm] eq "" || [dict get $l0 pm] < 45} {got [dict get $l0 pm]}
# chi from the paper's currents: the formula gives 2.35 (the paper prints 2.45, 4 % higher; see doc/hand-analysis.md)
set chi [budget::chi $i_lnta $i_bb $i_bb]
check "chi from 1.4 mA / 1.74 mA = 2.35"      {[near $chi 2.346 0.005]} {got $chi}
check "chi within 5 % of the paper's 2.45"    {[near $chi 2.45 0.05]} {got $chi}
check "chi = 3 when I_BB = I_LNTA"            {[near [budget::chi 1e-3 1e-3 1e-3] 3.0 1e-9]} {}
check "x_max inverts chi"                     {[near [budget::chi 1.6e-3 [expr {1.6e-3+[budget::x_max 1.6e-3 2.5]}] [expr {1.6e-3+[budget::x_max 1.6e-3 2.5]}]] 2.5 1e-9]} {}
