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
# nets leaving the W=1.41 row to the left (gap between the pnp array and RD1): met2 riser at a fixed x per net
set ::gapx [dict create {va bot} 46.3 {ta bot} 47.5 {vbg bot} 48.7 {vb top} 49.9 {tb top} 51.1 {ve2 bot} 52.3]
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
    if {[dict exists $::gapx $ns]} { set a [expr {[dict get $::gapx $ns]-0.4}] }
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
# ---- links of the W=1.41 row to the pnp array and to channel 0 (above the row, below device row 1)
# ve2: R1's bottom track -> riser at x 52.3 -> met3 at row 5 of the array to Q2's met3 spine (column 4)
set ::pins {}
proc pin {net x y lay ch} { lappend ::pins [list $net $x $y $lay $ch] }
lassign [dict get $::rtrack "ve2 bot"] a b ty
set yq [expr {5*$p+$ec}]
v2 52.3 $ty 0.5; v2 52.3 $yq 0.5
rect metal2 52.1 $ty 52.5 $yq
rect metal3 [expr {4*$p+$ec-0.5}] [expr {$yq-0.35}] 52.6 [expr {$yq+0.35}]
box 40.0um [expr {$yq-0.35}]um 40.6um [expr {$yq+0.35}]um; label ve2 FreeSans 0.3um 0 0 0 c metal3
# va: Q1's met3 column -> met3 at y 46.6 -> the va riser
rect metal3 [expr {$q1x-0.5}] 46.25 46.6 46.95
foreach {ns} {{va bot} {ta bot} {vbg bot} {vb top} {tb top}} {
    lassign [dict get $::rtrack $ns] a b ty
    set x [dict get $::gapx $ns]
    v2 $x $ty 0.5
    if {$ns eq {va bot}} { v2 $x 46.6 0.5 }
    pin [lindex $ns 0] $x $ty metal2 0
}
# ---- device rows: terminal geometry from the generated cells (write them, read their .mag)
set ::mine {}
foreach c [cellname list allcells] { if {$c ni {bgr (UNNAMED)} && ![string match $::env(PDK_ROOT)* [cellname list filepath $c]]} { lappend ::mine $c } }
select top cell
writeall force bgr {*}$::mine
proc readmag {file} {
    set f [open $file]; set lay ""; set d {}
    foreach l [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $l -> lay]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c e]} { dict lappend d $lay [list $a $b $c $e] }
    }
    close $f; return $d
}
set f [open bgr.mag]; set cur ""
foreach l [split [read $f] \n] {
    if {[regexp {^use (\S+)\s+(\S+)} $l -> cell inst]} { set cur $inst; set ::cellof($inst) $cell }
    if {$cur ne "" && [regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $l -> ta tb tc td te tf]} {
        if {$ta != 1 || $te != 1} { error "bgr_route: $cur rotated" }
        set ::org($cur) [list [expr {$tc*0.005}] [expr {$tf*0.005}]]; set cur ""
    }
}
close $f
proc geom {inst} {
    set c $::cellof($inst)
    if {![info exists ::geo($c)]} { set ::geo($c) [readmag $c.mag] }
    return $::geo($c)
}
# rect in um of the instance, centre
proc rc {inst r} { lassign $::org($inst) ox oy; lassign $r a b c d
    list [expr {$ox+($a+$c)*0.0025}] [expr {$oy+($b+$d)*0.0025}] [expr {($c-$a)*0.005}] [expr {($d-$b)*0.005}] }
proc v1p {x y} { set h 0.13; rect via1 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    set h 0.19; rect metal1 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]; rect metal2 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc v2p {x y} { set h 0.15; rect via2 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    set h 0.21; rect metal2 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]; set h 0.23; rect metal3 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc v3p {x y} { set h 0.2; rect via3 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    set h 0.28; rect metal3 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]; rect metal4 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc mconp {x y} { set h 0.085; rect viali [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
set k 0
foreach {row gap} $::rowdefs {
    incr k
    foreach d $row {
        lassign $d inst dev par nets
        set g [geom $inst]
        if {[string match *fet* $dev]} {
            lassign $nets nd ng ns nb
            set S {}; set D {}; set G {}
            foreach r [dict get $g viali] { lassign [rc $inst $r] x y w h
                if {$h > $w} { lappend [expr {$x < [lindex $::org($inst) 0] ? "S" : "D"}] [list $x $y] } else { lappend G [list $x $y] } }
            foreach t {S D G} net [list $ns $nd $ng] {
                set ys {}
                foreach pt [set $t] { lassign $pt x y; v1p $x $y; lappend ys $y }
                pin $net $x [tcl::mathfunc::min {*}$ys] metal2 $k
            }
            # body: mcon + via1 on the bottom-left corner of the device's own tap ring
            set tl [expr {[dict exists $g nsubdiffcont] ? "nsubdiffcont" : "psubdiffcont"}]
            set bx 1e9; set by 1e9
            foreach r [dict get $g $tl] { lassign [rc $inst $r] x y w h; if {$h > $w} { set bx [expr {min($bx,$x)}] } else { set by [expr {min($by,$y)}] } }
            mconp $bx $by; v1p $bx $by
            pin $nb $bx $by metal2 $k
        } elseif {[string match *res* $dev]} {
            set ys [lmap r [dict get $g viali] {lindex [rc $inst $r] 1}]
            set top {}; set bot {}
            foreach r [dict get $g viali] { lassign [rc $inst $r] x y w h; lappend [expr {$y > [lindex $::org($inst) 1] ? "top" : "bot"}] [list $x $y] }
            set ::rterm($inst) [list [lindex $top 0] [lindex $bot 0]]
        } else {
            # MIM: c0 = top plate (met4 over the mimcap contact), riser from its top edge at the centre; c1 = the met4 strip
            # right of the plate (via3 to the met3 bottom plate), riser from its top
            lassign [rc $inst [lindex [dict get $g mimcapcontact] 0]] x y w h
            pin [lindex $nets 0] $x [expr {$y+$h/2-0.3}] metal4 $k
            set best {}
            foreach r [dict get $g metal4] { lassign [rc $inst $r] x y w h; if {$best eq "" || $x+$w/2 > [lindex $best 0]+[lindex $best 2]/2 + 1e-6 || (abs($x+$w/2-[lindex $best 0]-[lindex $best 2]/2) < 1e-6 && $y > [lindex $best 1])} { set best [list $x $y $w $h] } }
            lassign $best x y w h
            pin [lindex $nets 1] [expr {$x+$w/2-0.24}] [expr {$y}] metal4 $k
        }
    }
}
# 0.35 um chains: joined at alternate ends by met1; the free ends (top of the first and of the last unit) are pins
foreach ch $::rchains nets {{o1 o1z} {vref_cm1 VSS} {VDD vref_cm2} {vref_cm2 VSS}} {
    set n [llength $ch]
    for {set i 0} {$i < $n-1} {incr i} {
        set s [expr {$i % 2 == 0 ? 1 : 0}]
        lassign [lindex $::rterm([lindex $ch $i]) $s] xa ya; lassign [lindex $::rterm([lindex $ch [expr {$i+1}]]) $s] xb yb
        rect metal1 [expr {$xa-0.1}] [expr {$ya-0.15}] [expr {$xb+0.1}] [expr {$yb+0.15}]
    }
    if {$n % 2} { error "bgr_route: chain $ch has an odd count" }
    foreach u [list [lindex $ch 0] [lindex $ch end]] net $nets {
        lassign [lindex $::rterm($u) 0] x y; v1p $x $y; pin $net $x $y metal2 [dict get $::rowof $u]
    }
}
# ---- channels: one met3 track per net; risers from every pin; nets in more than one channel, and ports, on met4 trunks
set ::ports {VDD VSS vbg vref_cm1 vref_cm2 ibias_n_5u_1 ibias_n_5u_2 ibias_n_5u_3 ibias_n_5u_4 ibias_p_5u_1 ibias_p_5u_2}
set chnets {}; set pxs {}; set where {}
foreach pn $::pins { lassign $pn net x y lay ch; dict lappend chnets $ch $net; dict lappend pxs "$ch $net" $x }
set trunk {}
set allnets {}
dict for {ch ns} $chnets { foreach n [lsort -unique $ns] { dict lappend where $n $ch; if {$n ni $allnets} { lappend allnets $n } } }
lassign $::ring gx1 gy1 gx2 gy2 w
set xt [expr {$gx2 + 2.5}]
foreach n $allnets { if {[llength [dict get $where $n]] > 1 || $n in $::ports} { dict set trunk $n $xt; set xt [expr {$xt + 1.6}] } }
set ::ty {}
dict for {ch ns} $chnets {
    set t 0
    foreach n [lsort -unique $ns] {
        set y [expr {[lindex $::chan $ch 0] + 0.9 + 1.2*$t}]; incr t
        if {$y > [lindex $::chan $ch 1] - 0.6} { error "bgr_route: channel $ch full" }
        dict set ::ty "$ch $n" $y
        set xl [lsort -real [dict get $pxs "$ch $n"]]
        set a [expr {[lindex $xl 0]-0.3}]; set b [expr {[dict exists $trunk $n] ? [dict get $trunk $n]+0.3 : [lindex $xl end]+0.3}]
        rect metal3 $a [expr {$y-0.3}] $b [expr {$y+0.3}]
        # net name on the track (internal nets keep their schematic names in the extracted netlists)
        if {$n ni $::ports} { box ${a}um [expr {$y-0.3}]um [expr {$a+0.6}]um [expr {$y+0.3}]um; label $n FreeSans 0.3um 0 0 0 c metal3 }
        if {[dict exists $trunk $n]} { v3p [dict get $trunk $n] $y }
        if {$n eq "VSS"} { set xr [expr {$gx2-$w/2}]; v2p $xr $y; v1p $xr $y }
    }
}
foreach pn $::pins {
    lassign $pn net x y lay ch
    set yt [dict get $::ty "$ch $net"]
    if {$lay eq "metal2"} { rect metal2 [expr {$x-0.15}] [expr {min($y,$yt)}] [expr {$x+0.15}] [expr {max($y,$yt)}]; v2p $x $yt } \
    else { rect metal4 [expr {$x-0.26}] [expr {min($y,$yt)}] [expr {$x+0.26}] [expr {max($y,$yt)}]; v3p $x $yt }
}
set ptop [expr {$gy2 + 3.0}]
dict for {n x} $trunk {
    set ys [lmap ch [dict get $where $n] {dict get $::ty "$ch $n"}]
    set lo [tcl::mathfunc::min {*}$ys]; set hi [expr {$n in $::ports ? $ptop : [tcl::mathfunc::max {*}$ys]}]
    rect metal4 [expr {$x-0.3}] [expr {$lo-0.3}] [expr {$x+0.3}] [expr {$hi}]
}
# pins in the schematic's port order, on the trunk tops (met4)
foreach n $::ports {
    set x [dict get $trunk $n]
    box [expr {$x-0.3}]um [expr {$ptop-0.6}]um [expr {$x+0.3}]um ${ptop}um
    label $n FreeSans 0.3um 0 0 0 c metal4
    port make
}
puts "bgr_route: [llength $::pins] pins, [dict size $trunk] trunks, channels $::chan"
