# Hand analysis of the SKY130 port: prints each derivation and writes build/analysis/results.tcl.
# usage: tclsh analysis/run.tcl ?params.tcl?
set here [file dirname [file normalize [info script]]]
foreach f {lnta headroom ai tia budget cmloop} { source [file join $here $f.tcl] }
source [expr {[llength $argv] ? [lindex $argv 0] : [file join $here params.tcl]}]
dict with P {}
set pi [expr {acos(-1)}]
set R [dict create]
proc rule {t} { puts "\n== $t" }

rule "1. LNTA (analysis/lnta.tcl)"
set L [lnta::size $P]
dict set R lnta $L

rule "2. Active inductors, eq. (1) and (7) (analysis/ai.tcl)"
set c_ai [expr {1.0/(2*$pi*$r_ai*$f_z_ai)}]
set ai {}
foreach side {n p} dev {nfet pfet} l [list $l_ai_n $l_ai_p] g [list $gmid_ai $gmid_ai_p] rdeg [list $rdeg $rdeg_p] {
    set i [dict get $L $dev i]
    set d [devtab::at_gmid $dev tt_27 $l $g]
    set w [expr {$i/[dict get $d idw]}]
    set gm [expr {$g*$i}]
    set geff [expr {$gm/(1.0+$gm*$rdeg)}]
    set crf [expr {$kj*([dict get $L ${dev} cgg] + [dict get $d cggw]*$w) + $c_rf_mix}]
    puts [format "  %s AI: %s L=%.2f gm/ID %g -> W = %.0f um, gm_AI %.2f mS, Rdeg %.0f ohm -> gm_AI/(1+gm_AI Rdeg) = %.2f mS; C_RF = kj(Cgg_CG + Cgg_AI) + C_mix = %.0f fF" \
              [string toupper $side] $dev $l $g $w [expr {$gm*1e3}] $rdeg [expr {$geff*1e3}] [expr {$crf*1e15}]]
    dict set ai $side [dict create w $w gm $gm geff $geff crf $crf]
}
puts [format "  R_AI = %.0f ohm (res_xhigh_po), C_AI = 1/(2pi R_AI f_z) = %.2f pF for the zero at %.3g Hz" $r_ai [expr {$c_ai*1e12}] $f_z_ai]
puts "  NMOS-path AI:"
set s [ai::report [dict get $ai n geff] $r_ai $c_ai [dict get $ai n crf]]
set zrf [ai::z1 $f_rf [dict get $ai n geff] $r_ai $c_ai [dict get $ai n crf]]
set eta [expr {[cx::abs $zrf]/[cx::abs [cx::add $zrf [cx::c $z_mix_rf]]]}]
puts [format "  RF current reaching the mixer (Z_mix,in %.0f ohm): eta = |Z_AI|/|Z_AI+Z_mix| = %.3f (%.2f dB)" $z_mix_rf $eta [expr {20*log10($eta)}]]
dict set ai c_ai $c_ai; dict set ai summary $s; dict set ai eta $eta
dict set R ai $ai

rule "3. Headroom (analysis/headroom.tcl)"
set H [headroom::run $P $L]
dict set R headroom [dict remove $H rows]

rule "4. Rauch TIA (analysis/tia.tcl)"
proc tia_ss {P L H corner path} {
    dict with P {}
    set i [dict get $L [expr {$path eq "I" ? "nfet" : "pfet"}] i]
    set W [dict get $H widths]
    set pair [expr {$path eq "I" ? "pair_top" : "pair_bot"}]
    set d1dev [expr {$path eq "I" ? "pfet" : "nfet"}]
    set d2dev [expr {$path eq "I" ? "nfet" : "pfet"}]
    set w1 [dict get $W $pair]
    set o1 [op::at_idw $d1dev $corner $l_in1 [expr {$i/$w1}]]
    # 2nd and 3rd stage widths from the typical gm/ID; other corners at the same current density
    if {$path eq "Q"} { set l2 $l2_q; set gmid2 $gmid2_q }
    set w2 [expr {$i2/[dict get [devtab::at_gmid $d2dev tt_27 $l2 $gmid2] idw]}]
    set w3 [expr {$i3/[dict get [devtab::at_gmid $d1dev tt_27 $l3 $gmid3] idw]}]
    set o2 [op::at_idw $d2dev $corner $l2 [expr {$i2/$w2}]]
    set o3 [op::at_idw $d1dev $corner $l3 [expr {$i3/$w3}]]
    set gm1 [expr {[dict get $o1 gm_id]*$i}]
    set ro1 [expr {1.0/([dict get $o1 gdsw]*$w1 + 1.0/$ro_ai)}]
    set c1o [expr {[dict get $o2 cggw]*$w2 + $kj*[dict get $o1 cggw]*$w1}]
    set gm2 [expr {[dict get $o2 gm_id]*$i2}]
    set ro2 [expr {1.0/(1.5*[dict get $o2 gdsw]*$w2)}]
    set c_n2x [expr {$c_n2 + [dict get $o3 cggw]*$w3}]
    set gm3 [expr {[dict get $o3 gm_id]*$i3}]
    set ro3 [expr {1.0/(2.0*[dict get $o3 gdsw]*$w3)}]
    dict create gm1 $gm1 ro1 $ro1 c1o $c1o gm2 $gm2 ro2 $ro2 c_n2 $c_n2x gm3 $gm3 ro3 $ro3 c_out $c_out \
        cm $cm rm $rm r1 $r1 r2 $r2 c1 $c1 c2 $c2 rmix $rmix w2 $w2 w3 $w3
}
set T {}
foreach path {I Q} {
    foreach corner {tt_27 ss_125 ff_m40} {
        puts "  $path path, $corner:"
        set ss [tia_ss $P $L $H $corner $path]
        if {$corner eq "tt_27"} { puts [format "  2nd stage W = %.0f um, 3rd stage W = %.0f um" [dict get $ss w2] [dict get $ss w3]] }
        dict set T $path $corner [tia::report [dict remove $ss w2 w3]]
    }
}
set lgs {}; set pms {}
dict for {p cs} $T { dict for {c r} $cs { lappend lgs [dict get $r lg2m]; lappend pms [dict get $r pm] } }
puts [format "  worst of I/Q x {tt_27 ss_125 ff_m40}: loop gain at 2 MHz %.1f dB, phase margin %.1f deg" \
          [tcl::mathfunc::min {*}$lgs] [tcl::mathfunc::min {*}$pms]]
dict set R tia [dict create lg2m_worst [tcl::mathfunc::min {*}$lgs] pm_worst [tcl::mathfunc::min {*}$pms] \
                    f0 [dict get $T I tt_27 f0] q [dict get $T I tt_27 q]]

rule "5. C1 in MIM and the area budget"
set dens [devtab::passive mim_cap_density]
set mims [list \
    [list "C1 (half-circuit 220 pF = 110 pF differential), I and Q" 2 [expr {$c1/2}]] \
    [list "C2, 2 per TIA"                                       4 $c2] \
    [list "C_M, 2 per OTA"                                      4 $cm] \
    [list "LNTA Cc, NMOS and PMOS, 2 sides"                     2 [dict get $L nfet cc]] \
    [list ""                                                     2 [dict get $L pfet cc]] \
    [list "C_AI, NMOS and PMOS AI, 2 sides"                     4 $c_ai] \
    [list "split port: NMOS-PMOS source coupling, 2 sides"      2 $c_src]]
set amim 0.0
foreach m $mims { lassign $m t n c
    set a [expr {$n*$c*1e15/$dens}]; set amim [expr {$amim + $a}]
    if {$t ne ""} { puts [format "  %-52s %d x %7.2f pF = %8.0f um2" $t $n [expr {$c*1e12}] $a] } else { puts [format "  %-52s %d x %7.2f pF = %8.0f um2" "" $n [expr {$c*1e12}] $a] }
}
set atot [expr {($amim*$area_overhead + $area_bgr)/1e6}]
puts [format "  MIM density %.3f fF/um2 (kit model) -> MIM %.3f mm2; x%.1f for spacing, devices and routing, + reference %.3f mm2 = %.3f mm2 (limit 0.8)" \
          $dens [expr {$amim/1e6}] $area_overhead [expr {$area_bgr/1e6}] $atot]
dict set R area [dict create mim_mm2 [expr {$amim/1e6}] total_mm2 $atot c1_mm2_each [expr {$c1/2*1e15/$dens/1e6}]]

rule "6. Budgets (analysis/budget.tcl)"
set x [expr {2*$i2 + 2*$i3 + $n_cmfb*$i_cmfb}]
# split port: the NMOS CGs (2 sides) feed the I opamp's first stage, the PMOS CGs the Q opamp's
set in [dict get $L nfet i]; set ip [dict get $L pfet i]
set i_lnta [expr {2*($in + $ip)}]
set ibbi [expr {2*$in + $x}]; set ibbq [expr {2*$ip + $x}]
set itot [expr {$i_lnta + 2*$x}]
set chi [budget::chi_port $i_lnta $ibbi $ibbq $itot]
set chi_formula [budget::chi $i_lnta $ibbi $ibbq]
puts [format "  per opamp, not stacked: 2nd stage %.0f uA + 3rd stage %.0f uA + CMFB %.0f uA = %.0f uA (chi >= 2.5 allows %.0f uA)" \
          [expr {2*$i2*1e6}] [expr {2*$i3*1e6}] [expr {$n_cmfb*$i_cmfb*1e6}] [expr {$x*1e6}] [expr {[budget::x_max [expr {2*$in}] 2.5]*1e6}]]
puts [format "  original double stacking (I_LNTA %.2f mA reused twice): chi would be %.3f" [expr {2*$in*1e3}] [budget::chi [expr {2*$in}] [expr {2*$in+$x}] [expr {2*$in+$x}]]]
puts [format "  split port: I_LNTA = 2 x (%.3f + %.3f) = %.2f mA, each half reused once; chain current I_LNTA + 2x = %.3f mA (limit 3.5); I_BBI %.3f mA, I_BBQ %.3f mA" \
          [expr {$in*1e3}] [expr {$ip*1e3}] [expr {$i_lnta*1e3}] [expr {$itot*1e3}] [expr {$ibbi*1e3}] [expr {$ibbq*1e3}]]
puts [format "  chi = I_conv/I_stacked = (I_LNTA + I_BBI + I_BBQ)/I_drawn = %.3f  (the brief's formula, which assumes double reuse, would print %.3f: not used)" $chi $chi_formula]
set g [budget::gain_db $gm_eff $balun_n2 $eta $r2 $balun_loss_db]
puts [format "  conversion gain = 20log(gm_eff n/2 * eta * sqrt2/pi * 2 R2) - balun loss = %.1f dB (limit 38)" $g]
set gm1 [expr {$gmid_in1*min($in, $ip)}]
set zx [cx::abs [cx::par [cx::c $rmix] [cx::zc [expr {2*$pi*$f_if}] $c1]]]
# split port: a current source per CG source node, strong inversion at Vdsat = v_src_rail: g = 2 I / v_src_rail
set g_src [expr {2.0*($in + $ip)/$v_src_rail}]
set nfr [budget::nf $gamma $xcpl_a $gm_eff [expr {[dict get $ai n geff]/2+[dict get $ai p geff]/2}] $r_ai $balun_loss_db $gm1 $r2 $zx $g $rs $g_src]
puts [format "  split-port input current sources: g = 2I/V = %.1f mS per side in all" [expr {$g_src*1e3}]]
puts [format "  NF: front end %.2f dB (1 + gamma/(1+A) + AI terms + current sources), with 25 %% mixer folding pi^2/8 %.2f dB, + balun %.1f dB, + baseband (|Z_x| %.0f ohm at 1 MHz, F_BB %.3f) = %.2f dB (limit 10)" \
          [dict get $nfr nf_fe] [dict get $nfr nf_mix] $balun_loss_db $zx [dict get $nfr f_bb] [dict get $nfr nf]]
lassign [op::g13 nfet tt_27 $l_cg_n [dict get $L nfet w] [dict get $L nfet vgs]] g1n g3n
lassign [op::g13 pfet tt_27 $l_cg_p [dict get $L pfet w] [dict get $L pfet vgs]] g1p g3p
set iip3 [budget::iip3_dbm [expr {$g1n+$g1p}] [expr {$g3n+$g3p}] $xcpl_a $balun_n2 $rs]
puts [format "  IIP3 (LNTA devices only, out of band): g1 %.2f+%.2f mS, g3 %.3g%+.3g A/V3 -> %.1f dBm (limit 0); the AI term of eq. (6) is reduced by the cross-coupling" \
          [expr {$g1n*1e3}] [expr {$g1p*1e3}] $g3n $g3p $iip3]
dict set R budget [dict create i_chain_mA [expr {$itot*1e3}] chi $chi gain_db $g nf_db [dict get $nfr nf] iip3_dbm $iip3 x_uA [expr {$x*1e6}]]

rule "7. CM loops of the TIAs in the chain: start-up slew and phase margin (analysis/cmloop.tcl)"
dict set R cmloop [cmloop::run]

rule "Summary"
foreach {k v} [list "chain current (mA)" [dict get $R budget i_chain_mA] chi $chi "gain (dB)" $g "NF (dB)" [dict get $nfr nf] \
                   "IIP3 LNTA (dBm)" $iip3 "S11 worst (dB)" [dict get $L s11_worst] "TIA LG 2 MHz worst (dB)" [dict get $R tia lg2m_worst] \
                   "TIA PM worst (deg)" [dict get $R tia pm_worst] "area (mm2)" $atot "headroom slack worst (V)" [dict get $H worst_slack]] {
    puts [format "  %-28s %8.3f" $k $v]
}
file mkdir [file join $here .. build analysis]
set f [open [file join $here .. build analysis results.tcl] w]; puts $f [list set R $R]; close $f
