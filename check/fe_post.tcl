# Front-end post-processing (sourced by fe_run.tcl): IIP3 from the two-tone sweep, Z_AI against the hand curves (CSV + SVG).
namespace eval fepost {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # sweep.txt lines "iip3 d_MHz pin_dBm |I(f1)| |I(f2)| |I(IM3)|" -> keys (IIP3 of the pair with slope nearest 3); writes iip3_sweep.csv
    proc iip3 {dir} {
        set f [file join $dir sweep.txt]
        if {![file exists $f]} { return {} }
        set fh [open $f]; set rows {}
        foreach l [split [read $fh] \n] {
            if {[lindex $l 0] ne "iip3" || [llength $l] != 6} continue
            lassign $l - d pin a b c
            if {![string is double -strict $c] || $c <= 0} continue
            set fund [expr {20*log10(($a+$b)/2.0)}]; set im3 [expr {20*log10($c)}]
            dict lappend rows [format %.3f $d] [list $pin [expr {$pin + ($fund-$im3)/2.0}] $im3]
        }
        close $fh
        set out {}; set csv "spacing_mhz,then per level: pin_dbm,iip3_dbm,im3_dbA\n"
        dict for {d lv} $rows {
            set lv [lsort -real -index 0 $lv]
            set tag [expr {abs($d-200.0) < 0.5 ? "200m" : (abs($d-171.429) < 0.5 ? "peak" : "[string map {. p} [format %g $d]]m")}]
            # adjacent level pairs: IM3 slope (dB/dB); keep the pair nearest 3 (the small-signal region: below it the
            # transient's floor flattens the slope, above it 5th-order terms steepen it); an extrapolation from a
            # slope outside the IM3 slope window (spec/chain.spec) is not an IIP3, so the key is then left out (fe_run reports it MISSING: fail)
            set best {}; set bdev 1e9
            for {set i 0} {$i < [llength $lv]-1} {incr i} {
                lassign [lindex $lv $i] p0 i0 m0; lassign [lindex $lv [expr {$i+1}]] p1 i1 m1
                set sl [expr {($m1-$m0)/($p1-$p0)}]
                if {abs($sl-3.0) < $bdev} { set bdev [expr {abs($sl-3.0)}]; set best [list $sl $p0 $p1 [expr {min($i0,$i1)}] $i0 $i1] }
            }
            if {[llength $best]} {
                lassign $best sl p0 p1 v i0 i1
                dict set out fe_iip3_${tag}_slope $sl
                dict set out fe_iip3_${tag}_pin_lo_dbm $p0
                dict set out fe_iip3_${tag}_pin_hi_dbm $p1
                # both extrapolations of the kept pair (from its lower and its upper level); the row takes the lower
                dict set out fe_iip3_${tag}_at_lo_dbm $i0
                dict set out fe_iip3_${tag}_at_hi_dbm $i1
                # the slope window is the chain's (spec/chain.spec iip3_slope, iip3_slope_max)
                if {[spec::ok $sl iip3_slope iip3_slope_max]} {
                    dict set out fe_iip3_${tag}_dbm $v
                } else { dict set out fe_iip3_${tag}_dbm "slope_out_of_window" }
            }
            append csv [format "%s,%s\n" $d [join [concat {*}[lmap r $lv {lrange $r 0 2}]] ,]]
        }
        set fh [open [file join $dir iip3_sweep.csv] w]; puts -nonewline $fh $csv; close $fh
        return $out
    }
    # Z_AI: zai.dat (f |Z| plain-CM, f |Z| xcpl-CM, f |Z| xcpl-diff, f |Z| plain PMOS) vs ai::z1 / ai::z7 of the hand
    # analysis (build/analysis/results.tcl); writes zai.csv and zai.svg in dir, returns keys
    proc zai {dir} {
        variable root
        set f [file join $dir zai.dat]; set res [file join $root build analysis results.tcl]
        if {![file exists $f] || ![file exists $res]} { return {} }
        uplevel #0 [list source [file join $root analysis ai.tcl]]
        set A [dict get [namespace eval ::fepost::res [list source $res]; set ::fepost::res::R] ai]; set g [dict get $A n geff]; set c [dict get $A c_ai]; set crf [dict get $A n crf]
        set r 3000.0
        set fh [open $f]; set pts {}
        foreach l [split [read $fh] \n] { if {[llength $l] >= 8} { lappend pts [list [lindex $l 0] [lindex $l 1] [lindex $l 3] [lindex $l 5]] } }
        close $fh
        set csv "f_hz,z_plain_sim,z_xcpl_cm_sim,z_xcpl_diff_sim,z1_hand,z7_hand\n"; set rows {}
        foreach p $pts {
            lassign $p fr a b d
            set h1 [cx::abs [ai::z1 $fr $g $r $c $crf]]; set h7 [cx::abs [ai::z7 $fr $g $r $c $crf]]
            append csv [format "%.6g,%.4g,%.4g,%.4g,%.4g,%.4g\n" $fr $a $b $d $h1 $h7]
            lappend rows [list $fr $a $b $h1 $h7]
        }
        set fh [open [file join $dir zai.csv] w]; puts -nonewline $fh $csv; close $fh
        svg [file join $dir zai.svg] $rows
        set s [ai::summary $g $r $c $crf]
        return [dict create fe_zai_hand_peak_ohm [dict get $s z1_peak] fe_zai_hand_fpeak_hz [dict get $s f_peak] \
                    fe_zai_hand_xcpl_max50m_ohm [dict get $s z7_max_above_50m]]
    }
    # small log-log SVG: columns 1.. of rows against column 0
    proc svg {file rows} {
        set W 640; set H 400; set x0 60; set y0 20; set pw 560; set ph 340
        set fmin 1e6; set fmax 3e9; set zmin 50.0; set zmax 5000.0
        set X {apply {{f fmin fmax x0 pw} {expr {$x0 + $pw*log10($f/$fmin)/log10($fmax/$fmin)}}}}
        set Y {apply {{z zmin zmax y0 ph} {expr {$y0 + $ph*(1-log10(max($z,$zmin)/$zmin)/log10($zmax/$zmin))}}}}
        set o "<svg xmlns='http://www.w3.org/2000/svg' width='$W' height='$H' font-family='DejaVu Sans' font-size='11'>\n"
        append o "<rect x='$x0' y='$y0' width='$pw' height='$ph' fill='none' stroke='black'/>\n"
        foreach f {1e6 1e7 1e8 1e9} { set x [{*}$X $f $fmin $fmax $x0 $pw]
            append o "<line x1='$x' y1='$y0' x2='$x' y2='[expr {$y0+$ph}]' stroke='#ddd'/><text x='$x' y='[expr {$y0+$ph+14}]'>[format %g $f] Hz</text>\n" }
        foreach z {100 1000} { set y [{*}$Y $z $zmin $zmax $y0 $ph]
            append o "<line x1='$x0' y1='$y' x2='[expr {$x0+$pw}]' y2='$y' stroke='#ddd'/><text x='5' y='$y'>$z ohm</text>\n" }
        foreach col {1 2 3 4} color {red blue orange green} dash {{} {} {4,3} {4,3}} name {{plain (sim)} {cross-coupled CM (sim)} {eq. (1) hand} {eq. (7) hand}} {
            set d "M"
            foreach r $rows { append d " [format %.1f [{*}$X [lindex $r 0] $fmin $fmax $x0 $pw]],[format %.1f [{*}$Y [lindex $r $col] $zmin $zmax $y0 $ph]]" }
            append o "<path d='$d' fill='none' stroke='$color' stroke-dasharray='$dash'/>\n"
            append o "<text x='[expr {$x0+10}]' y='[expr {$y0+14*$col}]' fill='$color'>$name</text>\n"
        }
        append o "</svg>\n"
        set fh [open $file w]; puts -nonewline $fh $o; close $fh
    }
}
namespace eval fepost {
    # least-squares fit of a + b cos(wt) + c sin(wt) to columns (t, y) over the data: returns {amplitude sqrt(b^2+c^2),
    # phase atan2(-c, b)} (also used by check/chain_post.tcl)
    # (a 3-parameter fit, so the window need not hold whole periods)
    proc sinefit {ts ys f} {
        set w [expr {2*acos(-1)*$f}]
        foreach k {11 12 13 22 23 33 1 2 3} { set S$k 0.0 }
        foreach t $ts y $ys {
            set c [expr {cos($w*$t)}]; set s [expr {sin($w*$t)}]
            set S11 [expr {$S11+1}]; set S12 [expr {$S12+$c}]; set S13 [expr {$S13+$s}]
            set S22 [expr {$S22+$c*$c}]; set S23 [expr {$S23+$c*$s}]; set S33 [expr {$S33+$s*$s}]
            set S1 [expr {$S1+$y}]; set S2 [expr {$S2+$y*$c}]; set S3 [expr {$S3+$y*$s}]
        }
        # Cramer's rule on the 3x3 normal equations
        set M [list [list $S11 $S12 $S13] [list $S12 $S22 $S23] [list $S13 $S23 $S33]]
        set r [list $S1 $S2 $S3]
        set D [det3 $M]
        set out {}
        foreach col {1 2} {
            set Mc $M
            foreach i {0 1 2} { lset Mc $i $col [lindex $r $i] }
            lappend out [expr {[det3 $Mc]/$D}]
        }
        lassign $out b c
        return [list [expr {sqrt($b*$b+$c*$c)}] [expr {atan2(-$c,$b)}]]
    }
    proc det3 {m} {
        lassign $m r0 r1 r2; lassign $r0 a b c; lassign $r1 d e f; lassign $r2 g h i
        expr {$a*($e*$i-$f*$h) - $b*($d*$i-$f*$g) + $c*($d*$h-$e*$g)}
    }
}
namespace eval fepost {
    # tb_fe_p1db: sweep.txt lines "p1db blocker_dBm |I(wanted)| |I(blocker)|" -> fe_p1db_dbm (blocker level where the wanted
    # tone's current is 1 dB below its value at the smallest blocker, interpolated in dB); writes p1db_sweep.csv
    proc p1db {dir} {
        set f [file join $dir sweep.txt]
        if {![file exists $f]} { return {} }
        set fh [open $f]; set rows {}
        foreach l [split [read $fh] \n] {
            if {[lindex $l 0] ne "p1db" || [llength $l] != 4} continue
            lassign $l - pb w b
            if {[string is double -strict $w] && $w > 0} { lappend rows [list $pb [expr {20*log10($w)}]] }
        }
        close $fh
        set rows [lsort -real -index 0 $rows]
        if {[llength $rows] < 3} { return {} }
        set ref [lindex $rows 0 1]
        set csv "blocker_dbm,wanted_gain_change_db\n"
        foreach r $rows { append csv [format "%s,%.4f\n" [lindex $r 0] [expr {[lindex $r 1]-$ref}]] }
        set fh [open [file join $dir p1db_sweep.csv] w]; puts -nonewline $fh $csv; close $fh
        set out [dict create fe_p1db_ref_dba $ref]
        for {set i 1} {$i < [llength $rows]} {incr i} {
            lassign [lindex $rows [expr {$i-1}]] p0 g0; lassign [lindex $rows $i] p1 g1
            set d0 [expr {$g0-$ref}]; set d1 [expr {$g1-$ref}]
            if {$d1 <= -1.0} {
                dict set out fe_p1db_dbm [expr {$p0 + ($p1-$p0)*(-1.0-$d0)/($d1-$d0)}]
                break
            }
        }
        return $out
    }
}
