# Complex arithmetic ({re im} lists) and a small complex nodal (MNA) solver for the hand analysis.
namespace eval cx {
    proc c {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
    proc add {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar+$br}] [expr {$ai+$bi}] }
    proc sub {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar-$br}] [expr {$ai-$bi}] }
    proc mul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}] }
    proc div {a b} {
        lassign $a ar ai; lassign $b br bi; set d [expr {$br*$br+$bi*$bi}]
        list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}]
    }
    proc inv {a} { div {1.0 0.0} $a }
    proc abs {a} { lassign $a r i; expr {hypot($r,$i)} }
    proc deg {a} { lassign $a r i; expr {atan2($i,$r)*180.0/acos(-1)} }
    proc db {a} { expr {20.0*log10([abs $a])} }
    # admittance of a capacitor / series R-C / parallel combination at angular frequency w
    proc yc {w c} { list 0.0 [expr {$w*$c}] }
    proc zc {w c} { inv [yc $w $c] }
    proc par {za zb} { div [mul $za $zb] [add $za $zb] }
}

# Nodal solver: nodes are names, "0" is ground. Elements are added to a circuit dict, then solved at one w.
namespace eval mna {
    proc new {} { dict create nodes {} elems {} }
    proc _node {ckt n} { upvar $ckt c; if {$n ne "0" && $n ni [dict get $c nodes]} { dict lappend c nodes $n } }
    # y: admittance between a and b: a command prefix that is called with w appended and returns a complex
    proc y {ckt a b script} { upvar $ckt c; _node c $a; _node c $b; dict lappend c elems [list y $a $b $script] }
    proc r {ckt a b r} { upvar $ckt c; y c $a $b [list apply {{g w} {cx::c $g}} [expr {1.0/$r}]] }
    proc cap {ckt a b cv} { upvar $ckt c; y c $a $b [list apply {{cv w} {cx::yc $w $cv}} $cv] }
    # transconductance: current g*(v(cp)-v(cn)) flows INTO node out (from ground)
    proc gm {ckt out cp cn g} { upvar $ckt c; foreach n [list $out $cp $cn] { _node c $n }; dict lappend c elems [list g $out $cp $cn $g] }
    # independent current INTO node n
    proc isrc {ckt n i} { upvar $ckt c; _node c $n; dict lappend c elems [list i $n $i] }
    proc solve {ckt w} {
        set nodes [dict get $ckt nodes]; set n [llength $nodes]
        set idx {}; set k 0; foreach nd $nodes { dict set idx $nd $k; incr k }
        for {set i 0} {$i < $n} {incr i} { for {set j 0} {$j <= $n} {incr j} { set A($i,$j) {0.0 0.0} } }
        foreach e [dict get $ckt elems] {
            switch [lindex $e 0] {
                y { lassign $e - a b s
                    set yv [{*}$s $w]
                    set ia [expr {$a eq "0" ? -1 : [dict get $idx $a]}]; set ib [expr {$b eq "0" ? -1 : [dict get $idx $b]}]
                    if {$ia >= 0} { set A($ia,$ia) [cx::add $A($ia,$ia) $yv] }
                    if {$ib >= 0} { set A($ib,$ib) [cx::add $A($ib,$ib) $yv] }
                    if {$ia >= 0 && $ib >= 0} { set A($ia,$ib) [cx::sub $A($ia,$ib) $yv]; set A($ib,$ia) [cx::sub $A($ib,$ia) $yv] } }
                g { lassign $e - o p m g
                    if {$o eq "0"} continue
                    set io [dict get $idx $o]
                    # KCL at o: sum of currents leaving = injected; g*(vp-vm) enters o -> -g*vp + g*vm on the left side
                    if {$p ne "0"} { set ip [dict get $idx $p]; set A($io,$ip) [cx::sub $A($io,$ip) [cx::c $g]] }
                    if {$m ne "0"} { set im [dict get $idx $m]; set A($io,$im) [cx::add $A($io,$im) [cx::c $g]] } }
                i { lassign $e - a iv
                    set ia [dict get $idx $a]; set A($ia,$n) [cx::add $A($ia,$n) [cx::c $iv]] }
            }
        }
        # Gaussian elimination with partial pivoting
        for {set col 0} {$col < $n} {incr col} {
            set piv $col; set best [cx::abs $A($col,$col)]
            for {set r [expr {$col+1}]} {$r < $n} {incr r} { if {[cx::abs $A($r,$col)] > $best} { set best [cx::abs $A($r,$col)]; set piv $r } }
            if {$best == 0} { error "mna: singular at node [lindex $nodes $col]" }
            if {$piv != $col} { for {set j 0} {$j <= $n} {incr j} { set t $A($col,$j); set A($col,$j) $A($piv,$j); set A($piv,$j) $t } }
            for {set r [expr {$col+1}]} {$r < $n} {incr r} {
                set f [cx::div $A($r,$col) $A($col,$col)]
                for {set j $col} {$j <= $n} {incr j} { set A($r,$j) [cx::sub $A($r,$j) [cx::mul $f $A($col,$j)]] }
            }
        }
        set v {}
        for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} {
            set s $A($i,$n)
            for {set j [expr {$i+1}]} {$j < $n} {incr j} { set s [cx::sub $s [cx::mul $A($i,$j) $x($j)]] }
            set x($i) [cx::div $s $A($i,$i)]
            dict set v [lindex $nodes $i] $x($i)
        }
        return $v
    }
}
