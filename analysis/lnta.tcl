# LNTA: push-pull common gate with cross-coupled feed-forward capacitors, sized for 20 mS effective gm and a 50 ohm match.
source [file join [file dirname [info script]] lib op.tcl]
source [file join [file dirname [info script]] lib cplx.tcl]
namespace eval lnta {
    variable pi [expr {acos(-1)}]
    proc size {P} {
        variable pi
        dict with P {}
        puts "LNTA (push-pull CG; split port: the NMOS and PMOS CG carry their own currents, set by their gm/ID)"
        puts [format "  cross-coupling gain A = Cc/(Cc+Cgate) = %.2f  ->  gm_eff = (1+A)(gm_n+gm_p) = %.1f mS" $xcpl_a [expr {$gm_eff*1e3}]]
        set gsum [expr {$gm_eff/(1.0+$xcpl_a)}]
        set gm [expr {$gsum/2.0}]
        puts [format "  equal NMOS/PMOS gm for push-pull symmetry: gm_n = gm_p = %.2f mS; gm/ID %.1f (NMOS) and %.1f (PMOS)" [expr {$gm*1e3}] $gmid_cg_n $gmid_cg_p]
        set r [dict create gm $gm]
        foreach dev {nfet pfet} L [list $l_cg_n $l_cg_p] gmid [list $gmid_cg_n $gmid_cg_p] {
            set i [expr {$gm/$gmid}]
            set d [devtab::at_gmid $dev tt_27 $L $gmid]
            set w [expr {$i/[dict get $d idw]}]
            set cgg [expr {[dict get $d cggw]*$w}]
            set cc [expr {$xcpl_a/(1.0-$xcpl_a)*$cgg}]
            puts [format "  %s L=%.2f, ID = %.3f mA: ID/W %.2f uA/um -> W = %.1f um; |VGS| %.3f V, Vdsat %.3f V, fT %.1f GHz, Cgg %.1f fF, Cc = A/(1-A) Cgg = %.2f pF" \
                      $dev $L [expr {$i*1e3}] [expr {[dict get $d idw]*1e6}] $w [dict get $d vgs] [dict get $d vdsat] \
                      [expr {[dict get $d ft]/1e9}] [expr {$cgg*1e15}] [expr {$cc*1e12}]]
            dict set r $dev [dict merge $d [dict create L $L w $w cgg $cgg cc $cc i $i]]
        }
        set fp [dict get $r pfet ft]
        puts [format "  PMOS fT cost at %.1f GHz: f/fT = %.3f -> |gm_p| down %.2f dB, phase lag %.1f deg (NMOS: %.1f deg)" \
                  [expr {$f_rf/1e9}] [expr {$f_rf/$fp}] [expr {10*log10(1+pow($f_rf/$fp,2))}] \
                  [expr {atan($f_rf/$fp)*180/$pi}] [expr {atan($f_rf/[dict get $r nfet ft])*180/$pi}]]
        # input node: own Cgs sees (1+A)v; the other side's gate is fed through Cc -> C_in ~ (1+2A)(Cgg_n+Cgg_p)
        set cin [expr {(1+2*$xcpl_a)*([dict get $r nfet cgg]+[dict get $r pfet cgg])}]
        set l1 [expr {$balun_l2/$balun_n2}]
        puts [format "  input per side: G = %.1f mS (R = %.1f ohm), C_in = (1+2A)(Cgg_n+Cgg_p) = %.0f fF; differential %.1f ohm || %.0f fF" \
                  [expr {$gm_eff*1e3}] [expr {1/$gm_eff}] [expr {$cin*1e15}] [expr {2/$gm_eff}] [expr {$cin/2*1e15}]]
        puts [format "  balun 1:n, n^2 = %.1f (50 ohm -> %.0f ohm differential): secondary L2 = %.1f nH, primary L1 = %.1f nH, k = %.2f, loss %.1f dB" \
                  $balun_n2 [expr {$rs*$balun_n2}] [expr {$balun_l2*1e9}] [expr {$l1*1e9}] $balun_k $balun_loss_db]
        set s11max -1e9
        foreach f {2.3e9 2.4e9 2.5e9} {
            set s11 [s11_db $f $gm_eff $cin $balun_l2 $balun_n2 $rs]
            puts [format "  S11 at %.1f GHz: %.1f dB (ideal 1:n transformer with L2 across the secondary; no tuning: %.1f dB)" \
                      [expr {$f/1e9}] $s11 [s11_db $f $gm_eff $cin 1.0 $balun_n2 $rs]]
            if {$s11 > $s11max} { set s11max $s11 }
        }
        set l2 $balun_l2
        dict set r cin $cin; dict set r l2 $l2; dict set r l1 $l1; dict set r s11_worst $s11max
        return $r
    }
    # S11 of the matched LNTA seen through an ideal 1:n transformer whose secondary inductance L2 is in parallel
    proc s11_db {f g cin l2 n2 rs} {
        variable pi; set w [expr {2*$pi*$f}]
        set y [cx::c [expr {$g/2.0}] [expr {$w*$cin/2.0 - 1.0/($w*$l2)}]]
        set zin [cx::div [cx::inv $y] [cx::c $n2]]
        expr {max(-60.0, [cx::db [cx::div [cx::sub $zin [cx::c $rs]] [cx::add $zin [cx::c $rs]]]])}
    }
}
