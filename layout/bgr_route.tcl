# Routing of the bandgap layout (sourced by layout/bgr.tcl after placement): pnp array (bases, dummies, Q1/Q2 emitters).
proc rect {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
# via stack centred at (cx,cy) um, square of side s: v1 = m1-m2, v2 = m2-m3
proc v1 {cx cy {s 0.8}} { set h [expr {$s/2}]; rect via1 [expr {$cx-$h}] [expr {$cy-$h}] [expr {$cx+$h}] [expr {$cy+$h}]
    rect metal1 [expr {$cx-$h-0.06}] [expr {$cy-$h-0.06}] [expr {$cx+$h+0.06}] [expr {$cy+$h+0.06}]
    rect metal2 [expr {$cx-$h-0.06}] [expr {$cy-$h-0.06}] [expr {$cx+$h+0.06}] [expr {$cy+$h+0.06}] }
proc v2 {cx cy {s 0.8}} { set h [expr {$s/2}]; rect via2 [expr {$cx-$h}] [expr {$cy-$h}] [expr {$cx+$h}] [expr {$cy+$h}]
    rect metal2 [expr {$cx-$h-0.06}] [expr {$cy-$h-0.06}] [expr {$cx+$h+0.06}] [expr {$cy+$h+0.06}]
    rect metal3 [expr {$cx-$h-0.08}] [expr {$cy-$h-0.08}] [expr {$cx+$h+0.08}] [expr {$cy+$h+0.08}] }
# ---- pnp array (cell (i,j) lower-left at i*p, j*p; emitter m1 square 1.825..4.875 local, base li ring top 5.395..5.755,
#      collector li ring top 6.075..6.57)
set p 6.44; set ec 3.35
for {set i 0} {$i < 7} {incr i} { for {set j 0} {$j < 7} {incr j} {
    set x [expr {$i*$p}]; set y [expr {$j*$p}]
    # base -> collector (VSS): li bridge across the gap between the two rings
    rect locali [expr {$x+1.5}] [expr {$y+5.5}] [expr {$x+2.2}] [expr {$y+6.3}]
    rect locali [expr {$x+4.5}] [expr {$y+5.5}] [expr {$x+5.2}] [expr {$y+6.3}]
    if {max(abs($i-3), abs($j-3)) == 3} {
        # dummy: emitter -> collector ring by a met1 stub and mcons
        rect metal1 [expr {$x+3.0}] [expr {$y+4.8}] [expr {$x+3.7}] [expr {$y+6.5}]
        rect mcon [expr {$x+3.1}] [expr {$y+6.2}] [expr {$x+3.6}] [expr {$y+6.4}]
    }
}}
# Q2 emitters: met2 row stripes (row 3 split around Q1), met3 spines at columns 2 and 4
for {set j 1} {$j <= 5} {incr j} {
    set yc [expr {$j*$p+$ec}]
    set segs [expr {$j == 3 ? {{1 2} {4 5}} : {{1 5}}}]
    foreach s $segs { lassign $s a b
        rect metal2 [expr {$a*$p+$ec-0.5}] [expr {$yc-0.5}] [expr {$b*$p+$ec+0.5}] [expr {$yc+0.5}] }
    for {set i 1} {$i <= 5} {incr i} { if {$i == 3 && $j == 3} continue; v1 [expr {$i*$p+$ec}] $yc }
    foreach i {2 4} { v2 [expr {$i*$p+$ec}] $yc }
}
foreach i {2 4} { rect metal3 [expr {$i*$p+$ec-0.5}] [expr {1*$p+$ec-0.5}] [expr {$i*$p+$ec+0.5}] [expr {5*$p+$ec+0.5}] }
# Q1 emitter (va): via stack to a met3 column leaving the array at the top
set q1x [expr {3*$p+$ec}]; set q1y [expr {3*$p+$ec}]
v1 $q1x $q1y; v2 $q1x $q1y
rect metal3 [expr {$q1x-0.5}] [expr {$q1y-0.5}] [expr {$q1x+0.5}] [expr {7*$p+2.0}]
# ---- W=1.41 resistor row: series chains, each resistor's two m1 end contacts (2.1 um bands at the bbox ends); per net a
#      met2 riser in the resistor's own column (over its body) and a met3 track (tracks over the bodies, greedy per side)
proc rterm {r side} { lassign $::pos($r) x1 y1 x2 y2; list [expr {($x1+$x2)/2}] [expr {$side eq "bot" ? $y1+1.08 : $y2-1.08}] }
set chains {Ra {va a1 a2 a3 ta a5 a6 a7 VSS} bot Rb {vb b1 b2 b3 tb b5 b6 b7 VSS} top Rc {vbg c1 c2 c3 VSS} bot}
set terms {}
foreach {pre nets s0} $chains {
    for {set k 1} {$k < [llength $nets]} {incr k} {
        set s1 [expr {($k % 2) == 1 ? $s0 : ($s0 eq "bot" ? "top" : "bot")}]
        set s2 [expr {$s1 eq "bot" ? "top" : "bot"}]
        lappend terms [lindex $nets [expr {$k-1}]] $pre$k $s1 [lindex $nets $k] $pre$k $s2
    }
}
lappend terms ve2 R1 bot vb R1 top VSS RD1 bot VSS RD1 top VSS RD2 bot VSS RD2 top
set nets {}
foreach {n r s} $terms { dict lappend nets "$n $s" [rterm $r $s] }
set used {bot {} top {}}
set ::rtrack {}
dict for {ns pts} $nets {
    lassign $ns n s
    set xs [lsort -real [lmap pt $pts {lindex $pt 0}]]; set a [expr {[lindex $xs 0]-0.4}]; set b [expr {[lindex $xs end]+0.4}]
    # lowest free track on this side whose occupied intervals do not overlap [a-1, b+1]
    for {set t 0} {1} {incr t} { set ok 1
        foreach {tt ta0 tb0} [dict get $used $s] { if {$tt == $t && !($b+1 < $ta0 || $a-1 > $tb0)} { set ok 0 } }
        if {$ok} break }
    dict lappend used $s $t $a $b
    set ty [expr {$s eq "bot" ? 4.0 + 1.4*$t : 99.0 - 1.4*$t}]
    rect metal3 $a [expr {$ty-0.35}] $b [expr {$ty+0.35}]
    foreach pt $pts { lassign $pt x y
        v1 $x $y
        rect metal2 [expr {$x-0.4}] [expr {min($y,$ty)-0.4}] [expr {$x+0.4}] [expr {max($y,$ty)+0.4}]
        v2 $x $ty 0.5 }
    dict set ::rtrack "$n $s" [list $a $b $ty]
}
# VSS: the two VSS tracks joined by a met2 riser right of RD2, then down to the guard ring (called after the ring is drawn)
proc route_vss_ring {gx1 gy1 gx2 gy2 w} {
    lassign [dict get $::rtrack "VSS bot"] a b yb; lassign [dict get $::rtrack "VSS top"] a2 b2 yt
    set x [expr {max($b,$b2)+1.2}]
    rect metal3 [expr {$b-0.2}] [expr {$yb-0.35}] [expr {$x+0.5}] [expr {$yb+0.35}]
    rect metal3 [expr {$b2-0.2}] [expr {$yt-0.35}] [expr {$x+0.5}] [expr {$yt+0.35}]
    v2 $x $yb 0.5; v2 $x $yt 0.5
    rect metal2 [expr {$x-0.4}] [expr {$gy1+0.1}] [expr {$x+0.4}] [expr {$yt+0.4}]
    v1 $x [expr {$gy1+$w/2}] 0.4
}
