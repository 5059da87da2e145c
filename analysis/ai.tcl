# Active inductor: Z_RF of eq. (1) (plain) and eq. (7) (NMOS/PMOS capacitive cross-coupling) of the original paper.
source [file join [file dirname [info script]] lib cplx.tcl]
namespace eval ai {
    variable pi [expr {acos(-1)}]
    # eq (1): Z = (1+sRC)/(g(1+sC/g)) || 1/(sCrf); g is the degenerated gm_AI/(1+gm_AI*Rdeg)
    proc z1 {f g r c crf} {
        variable pi; set s [list 0.0 [expr {2*$pi*$f}]]
        set zai [cx::div [cx::add {1.0 0.0} [cx::mul $s [cx::c [expr {$r*$c}]]]] \
                     [cx::mul [cx::c $g] [cx::add {1.0 0.0} [cx::mul $s [cx::c [expr {$c/$g}]]]]]]
        cx::par $zai [cx::inv [cx::mul $s [cx::c $crf]]]
    }
    # eq (7): common-mode Z with cross-coupling: (1+sRC)/(g(1+2sRC)) || 1/(sCrf)
    proc z7 {f g r c crf} {
        variable pi; set s [list 0.0 [expr {2*$pi*$f}]]
        set zai [cx::div [cx::add {1.0 0.0} [cx::mul $s [cx::c [expr {$r*$c}]]]] \
                     [cx::mul [cx::c $g] [cx::add {1.0 0.0} [cx::mul $s [cx::c [expr {2*$r*$c}]]]]]]
        cx::par $zai [cx::inv [cx::mul $s [cx::c $crf]]]
    }
    # log sweep 1 MHz..3 GHz: list of {f |Z1| |Z7|}
    proc sweep {g r c crf {f0 1e6} {f1 3e9} {ppd 40}} {
        set out {}
        set n [expr {int(round(log10($f1/$f0)*$ppd))}]
        for {set i 0} {$i <= $n} {incr i} {
            set f [expr {$f0*pow(10.0, double($i)/$ppd)}]
            lappend out [list $f [cx::abs [z1 $f $g $r $c $crf]] [cx::abs [z7 $f $g $r $c $crf]]]
        }
        return $out
    }
    # summary: DC value, peak and its frequency (plain), value at 50 MHz and max above 50 MHz (cross-coupled)
    proc summary {g r c crf} {
        set sw [sweep $g $r $c $crf]
        set pk 0; set fpk 0; set x50max 0
        foreach row $sw { lassign $row f a b
            if {$a > $pk} { set pk $a; set fpk $f }
            if {$f >= 50e6 && $b > $x50max} { set x50max $b } }
        dict create z_dc [expr {1.0/$g}] z1_peak $pk f_peak $fpk z7_max_above_50m $x50max \
            z1_rf [cx::abs [z1 2.4e9 $g $r $c $crf]] z7_rf [cx::abs [z7 2.4e9 $g $r $c $crf]] \
            l_eq [expr {$r*$c/$g}]
    }
    proc report {g r c crf} {
        puts [format "  gm_AI,eff = %.3f mS   R_AI = %.0f ohm   C_AI = %.3g F   C_RF = %.3g F   L_eq = R_AI*C_AI/gm = %.3g H" \
                  [expr {$g*1e3}] $r $c $crf [expr {$r*$c/$g}]]
        puts [format "  zero 1/(2pi R C) = %.3g Hz, pole gm/(2pi C) = %.3g Hz" [expr {1/(2*$ai::pi*$r*$c)}] [expr {$g/(2*$ai::pi*$c)}]]
        puts "  f (Hz)        |Z| eq.(1) plain (ohm)   |Z| eq.(7) cross-coupled (ohm)"
        foreach f {1e6 3e6 10e6 30e6 50e6 100e6 200e6 300e6 600e6 1e9 2.4e9 3e9} {
            puts [format "  %-12.3g  %12.1f             %12.1f" $f [cx::abs [z1 $f $g $r $c $crf]] [cx::abs [z7 $f $g $r $c $crf]]]
        }
        set s [summary $g $r $c $crf]
        puts [format "  plain: DC %.0f ohm, peak %.0f ohm at %.3g Hz;  cross-coupled: max above 50 MHz %.0f ohm" \
                  [dict get $s z_dc] [dict get $s z1_peak] [dict get $s f_peak] [dict get $s z7_max_above_50m]]
        return $s
    }
}
