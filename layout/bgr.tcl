# Magic layout of the bandgap (xschem/bgr.sch): placement by gencell, routing, pins, p-tap guard ring; writes build/bgr/layout/bgr.mag/.gds
# usage: cd build/bgr/layout && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/bgr.tcl
# Floor plan (um): pnp 7x7 array (0..45, 0..45) and the W=1.41 resistor row (55..125, 0..122) routed by layout/bgr_route.tcl;
# above them, rows of devices, each with a routing channel above it (met2 risers from every terminal, one met3 track per net),
# joined by met4 trunks right of the guard ring (ports at the trunk tops):
#   row 1: core mirror and every pg-gated pfet   row 2: input pair (dummy A B B A dummy)   row 3: nfets + Msp
#   row 4: 0.35 um resistors (Rz, R5 string, VDD/2 divider)   row 5: compensation MIM, 4 x 30x30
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
    move to ${x}um ${y}um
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
# --- device rows. Each entry: instance gencell-device params {net per terminal}; FET terminals D G S B, resistor P M, MIM c0 c1.
#     Mia/Mib (mult=2) are drawn as two devices each (A/B, common centroid) and merged by netgen as parallel devices;
#     Rz (L=20), Rv1/Rv2 (L=400) as series units (L=10 / 20 x L=20), merged by netgen in series.
set ::rows {}
set r1 {}
foreach {nm w l m d g s} {M1 4 20 2 va pg VDD  M2 4 20 2 vb pg VDD  M3 4 20 2 vbg pg VDD  M4 1 7.4 1 vref_cm1 pg VDD  Mt 1 7.4 1 ts pg VDD
        Mpd 1 7.4 1 pg pg VDD  Mpn 1 7.4 1 nd pg VDD  Mp1 1 7.4 9 ibias_p_5u_1 pg VDD  Mp2 1 7.4 9 ibias_p_5u_2 pg VDD} {
    lappend r1 [list $nm sky130_fd_pr__pfet_01v8 [list w $w l $l m $m] [list $d $g $s VDD]] }
set r2 {}
foreach {nm d g s} {MD1 VDD VDD VDD  MiaA d1 ta ts  MibA o1 tb ts  MibB o1 tb ts  MiaB d1 ta ts  MD2 VDD VDD VDD} {
    lappend r2 [list $nm sky130_fd_pr__pfet_01v8 {w 20 l 4 m 1} [list $d $g $s VDD]] }
set r3 {}
foreach {nm t w l m d g s} {Mla n 2 20 1 d1 d1 VSS  Mlb n 2 20 1 o1 d1 VSS  Mn2 n 1 4 2 pg o1 VSS  Msn n 1 1 1 su vref_cm1 VSS
        Ms n 0.42 8 1 VDD su o1  Msp p 0.42 8 1 su vref_cm1 VDD  Mnd n 1 2 1 nd nd VSS
        Mo1 n 1 2 9 ibias_n_5u_1 nd VSS  Mo2 n 1 2 9 ibias_n_5u_2 nd VSS  Mo3 n 1 2 9 ibias_n_5u_3 nd VSS  Mo4 n 1 2 9 ibias_n_5u_4 nd VSS} {
    lappend r3 [list $nm sky130_fd_pr__${t}fet_01v8 [list w $w l $l m $m] [list $d $g $s [expr {$t eq "n" ? "VSS" : "VDD"}]]] }
# 0.35 um row: series chains, consecutive units joined by met1 at alternate ends; external ends all at the top
set ::rchains {}
set r4 {}
foreach {pre n l top bot} {Rz 2 10 o1 o1z  Re 12 20 vref_cm1 VSS  Rva 20 20 VDD vref_cm2  Rvb 20 20 vref_cm2 VSS} {
    set units {}
    for {set k 1} {$k <= $n} {incr k} {
        set tn [expr {$k == 1 ? $top : "-"}]; set bn [expr {$k == $n ? $bot : "-"}]
        lappend r4 [list $pre$k sky130_fd_pr__res_xhigh_po_0p35 [list l $l guard 0] [list $tn $bn]]
        lappend units $pre$k
    }
    lappend ::rchains $units
}
set r5 {}
# space after each MIM (um): the plates' met3 reaches 1.46 um past the cell box, capm spacing (0.84 um) = space + 0.4
foreach c {Cc1 Cc2 Cc3 Cc4} sp {2.0 2.0 2.0 2.0} { lappend r5 [list $c sky130_fd_pr__cap_mim_m3_1 {w 30 l 30} {o1z VSS} $sp] }
set ::rowdefs [list $r1 2.0 $r2 2.0 $r3 2.0 $r4 1.5 $r5 2.0]
# rows are placed bottom-up; the channel above a row holds one met3 track per net of that row
set ::ch0lo 123.0
proc rownets {row} { set s {}; foreach d $row { foreach n [lindex $d 3] { if {$n ne "-" && $n ni $s} { lappend s $n } } }; return $s }
set ::gapnets {va ta vbg vb tb}
set ::chan [list [list $::ch0lo [expr {$::ch0lo + 1.6 + 1.2*[llength $::gapnets]}]]]
set y [lindex $::chan 0 1]
set ::rowof {}
set k 0
foreach {row gap} $::rowdefs {
    incr k
    set fx 0.0; set ytop $y
    foreach d $row {
        lassign $d nm dev par nets
        set b [place $nm $dev $fx $y {*}$par]
        set fx [expr {round(([lindex $b 2] + ([llength $d] > 4 ? [lindex $d 4] : $gap))*100)/100.0}]
        set ytop [expr {max($ytop, [lindex $b 3])}]
        dict set ::rowof $nm $k
    }
    set lo [expr {$ytop + 1.0}]
    lappend ::chan [list $lo [expr {$lo + 1.6 + 1.2*[llength [rownets $row]]}]]
    set y [expr {[lindex $::chan end 1] + 1.0}]
}
# --- guard ring coordinates: 2 um outside the union of all device boxes
set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
foreach b $::bb { lassign $b a c d e; set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$c)}]; set x2 [expr {max($x2,$d)}]; set y2 [expr {max($y2,$e)}] }
set g 2.0; set w 0.6
set gx1 [expr {$x1-$g-$w}]; set gy1 [expr {$y1-$g-$w}]; set gx2 [expr {$x2+$g+$w}]; set gy2 [expr {$y2+$g+$w}]
set ::ring [list $gx1 $gy1 $gx2 $gy2 $w]
# --- routing (layout/bgr_route.tcl: pnp array, W=1.41 row, device rows, trunks, pins)
if {[catch {source [file join [file dirname [info script]] bgr_route.tcl]} e]} { puts "Error in bgr_route: $::errorInfo"; quit -noprompt }
# --- guard ring: p-tap (psubdiff + licon) with li, mcon and met1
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
select top cell
writeall force bgr {*}$::mine
gds write bgr.gds
quit -noprompt
