# Magic layout of the bandgap (xschem/bgr.sch): device placement by gencell, p-tap guard ring; writes build/bgr/layout/bgr.mag/.gds
# usage: cd build/bgr/layout && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/bgr.tcl
crashbackups stop
file delete -force bgr.mag
load bgr -silent
snap internal
box 0 0 0 0
set ::bb {}
# place a kit device with its bbox lower-left at (x,y) um; returns {x1 y1 x2 y2} in um
proc place {inst dev x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$dev $inst {*}$args
    select cell $inst
    set b [lmap v [box values] {expr {$v * [cif scale out]}}]
    lappend ::bb $b; set ::pos($inst) $b; puts "BB $inst $b"
    return $b
}
# --- pnp array 7x7 at pitch 6.44 um: Q1 in the centre, the 24 units of Q2 around it, 24 dummies on the outer ring
set x0 0; set y0 0; set p 6.44
for {set i 0} {$i < 7} {incr i} { for {set j 0} {$j < 7} {incr j} {
    set r [expr {max(abs($i-3), abs($j-3))}]
    set nm [expr {$r == 0 ? "Q1" : ($r == 3 ? "QD_${i}_$j" : "Q2_${i}_$j")}]
    place $nm sky130_fd_pr__pnp_05v5_W3p40L3p40 [expr {$x0 + $i*$p}] [expr {$y0 + $j*$p}]
}}
# --- matched resistor array (W=1.41): dummy, Ra/Rb interleaved, Rc, R1, dummy; one row, same orientation
set rx 55; set ry 0
set order {RD1}
for {set k 1} {$k <= 8} {incr k} { lappend order Ra$k Rb$k; if {$k <= 4} { lappend order Rc$k }; if {$k == 4} { lappend order R1 } }
lappend order RD2
foreach r $order {
    set l [expr {$r eq "R1" ? 117.3 : 99.7}]
    set b [place $r sky130_fd_pr__res_xhigh_po_1p41 $rx $ry l $l guard 0]
    set rx [expr {round(([lindex $b 2] + 1.5)*100)/100.0}]
}
# --- opamp input pair common-centroid (dummy A B B A dummy, each W=20 L=4) and mirror, core mirror M1..M3
set fx 0; set fy 60
foreach {nm dev w l} {MD1 pfet 20 4 MiaA pfet 20 4 MibA pfet 20 4 MibB pfet 20 4 MiaB pfet 20 4 MD2 pfet 20 4} {
    set b [place $nm sky130_fd_pr__${dev}_01v8 $fx $fy w $w l $l]
    set fx [expr {round(([lindex $b 2] + 2.0)*100)/100.0}]
}
set fx 0; set fy 128
foreach {nm dev w l m} {M1 pfet 4 20 2 M2 pfet 4 20 2 M3 pfet 4 20 2 M4 pfet 1 7.4 1 Mt pfet 1 7.4 1 Mpd pfet 1 7.4 1 Mpn pfet 1 7.4 1 Mp1 pfet 1 7.4 9 Mp2 pfet 1 7.4 9} {
    set b [place $nm sky130_fd_pr__${dev}_01v8 $fx $fy w $w l $l m $m]
    set fx [expr {round(([lindex $b 2] + 2.0)*100)/100.0}]
}
set fx 0; set fy 158
foreach {nm dev w l m} {Mla nfet 2 20 1 Mlb nfet 2 20 1 Mn2 nfet 1 4 2 Msn nfet 1 1 1 Ms nfet 0.42 8 1 Msp pfet 0.42 8 1 Mnd nfet 1 2 1 Mo1 nfet 1 2 9 Mo2 nfet 1 2 9 Mo3 nfet 1 2 9 Mo4 nfet 1 2 9} {
    set b [place $nm sky130_fd_pr__${dev}_01v8 $fx $fy w $w l $l m $m]
    set fx [expr {round(([lindex $b 2] + 2.0)*100)/100.0}]
}
# --- compensation MIM (4 x 30x30) and the 0.35 um resistors (Rz, R5 string, VDD/2 divider)
place Cc sky130_fd_pr__cap_mim_m3_1 150 40 w 30 l 30 nx 2 ny 2
set rx 110; set ry 190
foreach {r l} {Rz 20 Re1 20 Re2 20 Re3 20 Re4 20 Re5 20 Re6 20 Re7 20 Re8 20 Re9 20 Re10 20 Re11 20 Re12 20} {
    set b [place $r sky130_fd_pr__res_xhigh_po_0p35 $rx $ry l $l guard 0]
    set rx [expr {round(([lindex $b 2] + 1.5)*100)/100.0}]
}
# --- routing (layout/bgr_route.tcl)
source [file join [file dirname [info script]] bgr_route.tcl]
# --- guard ring: p-tap (psubdiff + licon) with li, mcon and met1, 2 um outside the union of all device boxes
set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
foreach b $::bb { lassign $b a c d e; set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$c)}]; set x2 [expr {max($x2,$d)}]; set y2 [expr {max($y2,$e)}] }
set g 2.0; set w 0.6
set gx1 [expr {$x1-$g-$w}]; set gy1 [expr {$y1-$g-$w}]; set gx2 [expr {$x2+$g+$w}]; set gy2 [expr {$y2+$g+$w}]
proc ring {x1 y1 x2 y2 w layer {inset 0}} {
    set a [expr {$x1+$inset}]; set b [expr {$y1+$inset}]; set c [expr {$x2-$inset}]; set d [expr {$y2-$inset}]; set ww [expr {$w-2*$inset}]
    foreach r [list "$a $b $c [expr {$b+$ww}]" "$a [expr {$d-$ww}] $c $d" "$a $b [expr {$a+$ww}] $d" "[expr {$c-$ww}] $b $c $d"] {
        lassign $r p q s t; box ${p}um ${q}um ${s}um ${t}um; paint $layer
    }
}
ring $gx1 $gy1 $gx2 $gy2 $w psubdiff
ring $gx1 $gy1 $gx2 $gy2 $w locali
ring $gx1 $gy1 $gx2 $gy2 $w psubdiffcont 0.21
ring $gx1 $gy1 $gx2 $gy2 $w metal1
ring $gx1 $gy1 $gx2 $gy2 $w mcon 0.21
box ${gx1}um ${gy1}um [expr {$gx1+$w}]um [expr {$gy1+$w}]um
label VSS FreeSans 0.3um 0 0 0 c metal1
route_vss_ring $gx1 $gy1 $gx2 $gy2 $w
puts "bgr layout: [llength $::bb] device cells, ring [format "%.2f %.2f %.2f %.2f" $gx1 $gy1 $gx2 $gy2] um"
# save only the cells generated here (never kit cells)
set mine {}
foreach c [cellname list allcells] { if {$c ne "bgr" && ![string match $::env(PDK_ROOT)* [cellname list filepath $c]]} { lappend mine $c } }
select top cell
writeall force bgr {*}$mine
gds write bgr.gds
quit -noprompt
