# Rauch TIA: loop gain from the stage gms, C_M + R_M and the feedback network (return ratio of gm1, nodal solve).
source [file join [file dirname [info script]] lib cplx.tcl]
namespace eval tia {
    variable pi [expr {acos(-1)}]
    # Half circuit. ss: dict gm1 ro1 c1o gm2 ro2 c_n2 gm3 ro3 c_out cm rm r1 r2 c1 c2 rmix.
    # mode loop: gm1 replaced by a unit test injection, returns T = v(m) (return ratio, >0 at DC for negative feedback)
    proc circuit {ss} {
        dict with ss {}
        set c [mna::new]
        mna::r c x 0 $rmix; mna::cap c x 0 $c1; mna::r c x o $r2; mna::r c x m $r1; mna::cap c m o $c2
        mna::isrc c n1 $gm1; mna::r c n1 0 $ro1; mna::cap c n1 0 $c1o
        mna::gm c n2 0 n1 $gm2; mna::r c n2 0 $ro2; mna::cap c n2 0 $c_n2
        mna::gm c o 0 n2 $gm3; mna::r c o 0 $ro3; mna::cap c o 0 $c_out
        if {$cm > 0} { mna::r c n2 k $rm; mna::cap c k o $cm }
        return $c
    }
    proc T {ss f} { variable pi; dict get [mna::solve [circuit $ss] [expr {2*$pi*$f}]] m }
    # sweep 1 kHz..10 GHz; returns dict lg2m fc pm sweep{f dB phase}
    proc loop {ss {ppd 60}} {
        set ckt [circuit $ss]; variable pi
        set sw {}; set prev ""; set off 0.0; set fc ""; set pm ""
        set n [expr {7*$ppd}]
        for {set i 0} {$i <= $n} {incr i} {
            set f [expr {1e3*pow(10.0, double($i)/$ppd)}]
            set t [dict get [mna::solve $ckt [expr {2*$pi*$f}]] m]
            set ph [cx::deg $t]
            if {$prev ne ""} {
                while {$ph + $off - $prev > 180} { set off [expr {$off - 360}] }
                while {$ph + $off - $prev < -180} { set off [expr {$off + 360}] }
            }
            set ph [expr {$ph + $off}]; set db [cx::db $t]
            if {[llength $sw] && [lindex $sw end 1] >= 0 && $db < 0} {
                lassign [lindex $sw end] f0 d0 p0
                set fr [expr {$d0/($d0-$db)}]
                set fc [expr {$f0*pow($f/$f0, $fr)}]; set pm [expr {180.0 + $p0 + $fr*($ph-$p0)}]
            }
            lappend sw [list $f $db $ph]; set prev $ph
        }
        set lg [cx::db [T $ss 2e6]]
        dict create lg2m $lg fc $fc pm $pm sweep $sw
    }
    # closed-loop transimpedance of the Rauch biquad (ideal opamp): -R2/(s^2 R1R2C1C2 + s C2(R1+R2) + 1)
    proc filter {r1 r2 c1 c2} {
        variable pi
        set w0 [expr {1.0/sqrt($r1*$r2*$c1*$c2)}]
        set q [expr {sqrt($r1*$r2*$c1*$c2)/($c2*($r1+$r2))}]
        set out [dict create f0 [expr {$w0/(2*$pi)}] q $q]
        foreach f {1e6 2e6} {
            set w [expr {2*$pi*$f}]
            set d [list [expr {1 - $w*$w*$r1*$r2*$c1*$c2}] [expr {$w*$c2*($r1+$r2)}]]
            dict set out droop_[expr {int($f/1e6)}]m [expr {-[cx::db $d]}]
        }
        return $out
    }
    proc report {ss} {
        dict with ss {}
        puts [format "  stage 1: gm1 %.2f mS, ro1 %.0f ohm -> A1 %.1f dB, pole %.3g Hz" [expr {$gm1*1e3}] $ro1 \
                  [expr {20*log10($gm1*$ro1)}] [expr {1/(2*$tia::pi*$ro1*$c1o)}]]
        puts [format "  stage 2: gm2 %.3f mS, ro2 %.0f ohm;  stage 3: gm3 %.3f mS, ro3 %.0f ohm" \
                  [expr {$gm2*1e3}] $ro2 [expr {$gm3*1e3}] $ro3]
        puts [format "  C_M %.3g F, R_M %.0f ohm: w_U = gm2/C_M -> %.3g Hz; Miller pole ~ %.3g Hz; R_M zero %s" \
                  $cm $rm [expr {$gm2/(2*$tia::pi*$cm)}] [expr {1/(2*$tia::pi*$ro2*$gm3*$ro3*$cm)}] \
                  [expr {$rm > 1.0/$gm3 ? [format "%.3g Hz (LHP)" [expr {1/(2*$tia::pi*$cm*($rm-1.0/$gm3))}]] : "RHP/none"}]]
        puts [format "  feedback: R1 %.0f ohm, R2 %.0f ohm, C1 %.3g F, C2 %.3g F, Rmix %.0f ohm; P0 = 1/(2pi R2 C1) %.3g Hz, P3 = 1/(2pi R1 C2) %.3g Hz" \
                  $r1 $r2 $c1 $c2 $rmix [expr {1/(2*$tia::pi*$r2*$c1)}] [expr {1/(2*$tia::pi*$r1*$c2)}]]
        set fl [filter $r1 $r2 $c1 $c2]
        puts [format "  filter: f0 %.3g Hz, Q %.2f, droop %.2f dB at 1 MHz, %.2f dB at 2 MHz" \
                  [dict get $fl f0] [dict get $fl q] [dict get $fl droop_1m] [dict get $fl droop_2m]]
        set l [loop $ss]
        puts [format "  loop gain at 2 MHz %.1f dB, crossover %s Hz, phase margin %s deg" [dict get $l lg2m] \
                  [spec_fmt [dict get $l fc]] [spec_fmt [dict get $l pm]]]
        return [dict merge $l $fl]
    }
    proc spec_fmt {v} { expr {$v eq "" ? "none" : [format %.3g $v]} }
    # small-signal values of the 28 nm case, from the paper's stated gains and poles
    proc ss_from_paper {P} {
        dict with P {}
        set ro1 2240.0
        set gm1 [expr {pow(10, $a1_db/20.0)/$ro1}]
        dict create gm1 $gm1 ro1 $ro1 c1o [expr {1/(2*acos(-1)*$f_p1st*$ro1)}] gm2 $gm2 ro2 $ro2 c_n2 $c_n2 \
            gm3 $gm3 ro3 $ro3 c_out $c_out cm $cm rm $rm r1 $r1 r2 $r2 c1 $c1 c2 $c2 rmix $rmix
    }
}
