# I/Q error arithmetic of the chain benches (check/chain_post.tcl iqerr, check/chain_run.tcl rawop/pins/pinmax).
source [file join $t::root check chain_post.tcl]
# a known error: H_Q/H_I = g e^(j th) with g = +0.1 dB, th = 1 deg -> IRR = 10 log((1+2g cos+g^2)/(1-2g cos+g^2))
set g [expr {10**(0.1/20.0)}]; set th [expr {acos(-1)/180.0}]
set ref [expr {10*log10((1+2*$g*cos($th)+$g*$g)/(1-2*$g*cos($th)+$g*$g))}]
# split the error between RF (a) and baseband (Zt): a_Q/a_I = g, Zt_Q/Zt_I = e^(j th); |Zt| = 20 kohm
set e [chainpost::iqerr {1e-3 0} {20e3 0} [list [expr {1e-3*$g}] 0] [list [expr {20e3*cos($th)}] [expr {20e3*sin($th)}]]]
check "iqerr: IRR from gain and phase error"     {abs([dict get $e irr_sys_db] - $ref) < 0.01} {[dict get $e irr_sys_db] vs $ref}
check "iqerr: RF part holds the gain error"      {abs([dict get $e iq_rf_gain_err_db] - 0.1) < 1e-3 && abs([dict get $e iq_rf_phase_err_deg]) < 1e-3} {$e}
check "iqerr: baseband part holds the phase"     {abs([dict get $e iq_bb_phase_err_deg] - 1.0) < 1e-3 && abs([dict get $e iq_bb_gain_err_db]) < 1e-3} {$e}
check "iqerr: near 4/(eg^2+th^2) = 39.6 dB"      {abs($ref - 39.6) < 0.1} {$ref}
# a broken TIA op (|Zt| far below 2 R2) gives no result
check "iqerr: |Zt| < 10 kohm -> no result"       {[dict size [chainpost::iqerr {1e-3 0} {20e3 0} {1e-3 0} {120 30}]] == 0} {}
# ideal match: no image at all -> a large finite figure, not an error
check "iqerr: perfect match is finite"           {[dict get [chainpost::iqerr {1e-3 0} {20e3 0} {1e-3 0} {20e3 0}] irr_sys_db] > 200} {}
# chain IIP3 (check/chain_post.tcl hannamp): two tones and a cubic IM3 product on the 200 MHz grid, 2 ps samples over
# 30-50 ns; each amplitude is recovered by the Hann-windowed DFT, and the neighbours (200 MHz away) do not leak in
set t {}; set x {}; set pi [expr {acos(-1)}]
for {set i 0} {$i <= 10000} {incr i} {
    set tt [expr {30e-9 + $i*2e-12}]; lappend t $tt
    lappend x [expr {1e-4*cos(2*$pi*2.6e9*$tt) + 1e-4*cos(2*$pi*2.8e9*$tt + 0.3) + 5e-8*sin(2*$pi*2.4e9*$tt) + 2e-3}]
}
check "hannamp: IM3 amplitude beside 2000x larger tones" {abs([chainpost::hannamp $t $x 30e-9 50e-9 2.4e9]/5e-8 - 1) < 0.01} {[chainpost::hannamp $t $x 30e-9 50e-9 2.4e9]}
check "hannamp: tone amplitude"                   {abs([chainpost::hannamp $t $x 30e-9 50e-9 2.6e9]/1e-4 - 1) < 1e-3} {[chainpost::hannamp $t $x 30e-9 50e-9 2.6e9]}
check "hannamp: empty window is 0"                {[chainpost::hannamp $t $x 60e-9 70e-9 2.4e9] == 0.0} {}
