# Writes the baseband schematics and symbols (xschem/ota_*, cmfb*_*, tia_*) from the sizes below.
# usage: tclsh check/tia_gen.tcl   (run from anywhere; rewrites the files in xschem/)
source [file join [file dirname [info script]] sch.tcl]
set xs [file normalize [file join [file dirname [info script]] .. xschem]]

# ---- sizes (W, L in um); I path shown, the Q path is its mirror image (device types swapped) ----
array set S {
    w1 800 l1 0.2 nf1 80
    w2 40  l2 0.5  nf2 4
    wt2 4  lt2 1   mt2 12
    wd 40  wx 39.6 ll 0.25
    w3 176 l3 0.25 nf3 16
    wsk 16 lsk 1   nfsk 2
    wb 4   lb 1
    wc 4   lc 1
    cc1_w 20
    cm_w 18.5 rm_l 2.0
    rb_l 5 wbm 8 wpb 4 lpb 2 wpd 4 wtl 40 ltl 8 lref 4 wpt 7.5 wpf2 4.5 lsrc 1 wsrc 24 lnt 4 lnx 2 wyd 2 lyd 1
    rs1_l 27 rs1c_l 40.5 rs2_l 13.6 rs2c_l 15.9 wc2 8 lc2 0.25
}
set Ppins {{VDD inout} {VSS inout} {inp in} {inn in} {outp out} {outn out} {d1p inout} {d1n inout}
           {vref1 in} {ibias in}}

# CMFB1: senses the first-stage output CM (divider to the rail: d1 CM = 1.2 V for vref1 = 0.9 V), compares it with
# vref1 and sets the reference of CMFB2 (cmref), i.e. the output CM. With no DC current in R2, VG = output CM, so the
# loop moves the output CM to wherever the stage-1 devices absorb the AI current (VG = VDD - VSG(I1)): no injection
# current (the paper injects ~40 uA into R2, which SKY130's 0.4 V PVT spread of VSG would turn into +-40 uA).
# d1 high -> cmref high -> output CM and VG high -> stage-1 current down (I path).
proc cmfb1 {x} {
    global S xs
    sch::new
    foreach pn {{VDD inout} {VSS inout} {d1p in} {d1n in} {vref1 in} {nbias in} {cmref out}} { sch::port {*}$pn }
    # sense divider: d1p,d1n -> s (R each), s -> rail of the pair (R)
    sch::res RA 0p35 $S(rs1_l) 1 d1p s VSS
    sch::res RB 0p35 $S(rs1_l) 1 d1n s VSS
    sch::res RC 0p35 $S(rs1c_l) 1 s [expr {$x eq "i" ? "VSS" : "VDD"}] VSS
    # error amp: NMOS pair, PMOS mirror; output cmref rises with s
    sch::fet n MT $S(wb) $S(lb) 1 1 t nbias VSS VSS
    sch::fet n MA $S(wc) $S(lc) 1 1 cmref vref1 t VSS
    sch::fet n MB $S(wc) $S(lc) 1 1 m s t VSS
    sch::fet p MPB $S(wc) $S(lc) 1 1 m m VDD VDD
    sch::fet p MPA $S(wc) $S(lc) 1 1 cmref m VDD VDD
    sch::mim CC1 $S(cc1_w) $S(cc1_w) 1 cmref VSS
    sch::save $xs/cmfb1_$x.sch
    sch::symbol $xs/cmfb1_$x.sym cmfb1_$x $sch::pins
}

# CMFB2: senses the output CM with a resistor adder tapped toward VSS (s = 0.7 x out CM: 0.38 V at an output CM of
# 0.55 V cold at 1.62 V, 0.94 V at 1.34 V hot at 1.98 V, inside a PMOS pair's input range at both ends), compares
# s with cmref from CMFB1 (PMOS pair, NMOS mirror) and drives the third-stage current sources (cm2). I path only.
proc cmfb2 {x} {
    global S xs
    sch::new
    foreach pn {{VDD inout} {VSS inout} {outp in} {outn in} {cmref in} {nbias in} {cm2 out}} { sch::port {*}$pn }
    sch::res RA 0p35 $S(rs2_l) 1 outp s VSS
    sch::res RB 0p35 $S(rs2_l) 1 outn s VSS
    sch::res RC 0p35 $S(rs2c_l) 1 s VSS VSS
    # PMOS tail from the NMOS bias: one unit into a PMOS diode, mirrored
    sch::fet n MBN $S(wb) $S(lb) 1 1 pb nbias VSS VSS
    sch::fet p MBP $S(wb) $S(lb) 1 1 pb pb VDD VDD
    sch::fet p MT $S(wb) $S(lb) 1 1 t pb VDD VDD
    # out CM up -> s up -> MA less -> MB more -> cm2 up -> stage-3 sinks pull the output down
    sch::fet p MA $S(wc2) $S(lc2) 1 1 m s t VDD
    sch::fet p MB $S(wc2) $S(lc2) 1 1 cm2 cmref t VDD
    sch::fet n MNA $S(wc) $S(lc) 1 1 m m VSS VSS
    sch::fet n MNB $S(wc) $S(lc) 1 1 cm2 m VSS VSS
    sch::mim CC2 10 10 1 cm2 VSS
    sch::save $xs/cmfb2_$x.sch
    sch::symbol $xs/cmfb2_$x.sym cmfb2_$x $sch::pins
}

# Stage-2 bias, I path (temperature compensation). LG at 2 MHz ~ A1 gm2 / C_M with gm1 at the fixed LNTA current, so
# both gm fall ~1/T (moderate inversion): a stage-2 tail ~ T^2 makes gm2 ~ T and cancels it. A beta multiplier
# (NMOS 2/2 and 8/2 with xhigh_po R_B) gives Ix ~ T; a weak-inversion translinear loop (Ma+Mb = Mc+Md) squares it
# against Iref from ibias: Id = Ix^2/Iref ~ T^2, mirrored to the NMOS diode nt (the tail gate). The excess over a
# fixed current (ibias mirrored) is returned as PMOS sources (gate ps) beside the stage-2 loads, so the load current,
# hence stage 3 (which mirrors it), stays near its room-temperature value when the tail grows hot.
proc ota_bias_i {} {
    global S xs
    sch::new
    foreach pn {{VDD inout} {VSS inout} {ibias in} {nt out} {ps out}} { sch::port {*}$pn }
    # beta multiplier (NMOS at L=4 and the squarer at L=8: less DIBL, stage-2 tail +15 % from 1.62 to 1.98 V instead of +19 %),
    # start-up by a weak ibias-driven sink on the PMOS diode
    sch::fet n MN1 [expr {2*$S(wbm)}] 4 1 1 a a VSS VSS
    sch::fet n MN2 [expr {8*$S(wbm)}] 4 4 1 pb a r VSS
    sch::res RB 0p35 $S(rb_l) 1 r VSS VSS
    sch::fet p MP1 $S(wpb) $S(lpb) 1 1 a pb VDD VDD
    sch::fet p MP2 $S(wpb) $S(lpb) 1 1 pb pb VDD VDD
    sch::fet n MSU 1 10 1 1 pb ibias VSS VSS
    # Ix into the stacked diodes Ma, Mb; Mc follower sunk by Iref (ibias copy); Md gives Id = Ix^2/Iref
    sch::fet p MP3 $S(wpb) $S(lpb) 1 1 n2 pb VDD VDD
    sch::fet n MA $S(wtl) $S(ltl) 1 1 n1 n1 VSS VSS
    sch::fet n MB $S(wtl) $S(ltl) 1 1 n2 n2 n1 VSS
    sch::fet n MC $S(wtl) $S(ltl) 1 1 VDD n2 n3 VSS
    sch::fet n MR 4 $S(lref) 1 1 n3 ibias VSS VSS
    sch::fet n MD $S(wtl) $S(ltl) 1 1 nd n3 VSS VSS
    # Id -> PMOS diode -> NMOS diode nt (tail gate)
    sch::fet p MPD $S(wpd) $S(lpb) 1 1 nd nd VDD VDD
    sch::fet p MPT $S(wpt) $S(lpb) 1 1 nt nd VDD VDD
    sch::fet n MNT $S(wt2) $S(lnt) 1 1 nt nt VSS VSS
    # excess: y sinks a copy of the tail unit, a fixed PMOS source supplies Ifix, the PMOS diode ps the rest
    sch::fet n MNX $S(wt2) $S(lnx) 1 1 ps nt VSS VSS
    sch::fet n MF1 4 4 1 1 pf ibias VSS VSS
    sch::fet p MPF $S(wpd) $S(lpb) 1 1 pf pf VDD VDD
    sch::fet p MPF2 $S(wpf2) $S(lpb) 1 1 ps pf VDD VDD
    sch::fet p MYD $S(wyd) $S(lyd) 1 1 ps ps VDD VDD
    sch::save $xs/ota_bias_i.sch
    sch::symbol $xs/ota_bias_i.sym ota_bias_i $sch::pins
}

# three-stage OTA, I path
proc ota_i {} {
    global S xs Ppins
    sch::new
    foreach pn $Ppins { sch::port {*}$pn }
    # bias: 5 uA into an NMOS diode
    sch::fet n MB0 $S(wb) $S(lb) 1 1 ibias ibias VSS VSS
    # stage 1: P-type pseudo-differential pair, loaded (outside the cell) by the active inductors
    sch::fet p M1P $S(w1) $S(l1) $S(nf1) 1 d1p inp VDD VDD
    sch::fet p M1N $S(w1) $S(l1) $S(nf1) 1 d1n inn VDD VDD
    # stage 2: NMOS pair, diode + cross-coupled PMOS load (2r0 differential, 1/gm common mode)
    # stage-2 tail ~ T^2 from the bias cell (nt), excess returned beside the loads (ps)
    sch::sub ota_bias_i.sym XB {VDD VDD VSS VSS ibias ibias nt nt ps ps}
    sch::fet n MT2 $S(wt2) $S(lt2) 1 $S(mt2) t2 nt VSS VSS
    sch::fet p MSP $S(wsrc) $S(lsrc) 2 1 o2p ps VDD VDD
    sch::fet p MSN $S(wsrc) $S(lsrc) 2 1 o2n ps VDD VDD
    sch::fet n M2P $S(w2) $S(l2) $S(nf2) 1 o2p d1p t2 VSS
    sch::fet n M2N $S(w2) $S(l2) $S(nf2) 1 o2n d1n t2 VSS
    sch::fet p MDP $S(wd) $S(ll) 1 1 o2p o2p VDD VDD
    sch::fet p MDN $S(wd) $S(ll) 1 1 o2n o2n VDD VDD
    sch::fet p MXP $S(wx) $S(ll) 1 1 o2p o2n VDD VDD
    sch::fet p MXN $S(wx) $S(ll) 1 1 o2n o2p VDD VDD
    # stage 3: class-A PMOS (mirrors the stage-2 load), NMOS sources set by CMFB2
    sch::fet p M3P $S(w3) $S(l3) $S(nf3) 1 outp o2p VDD VDD
    sch::fet p M3N $S(w3) $S(l3) $S(nf3) 1 outn o2n VDD VDD
    sch::fet n MKP $S(wsk) $S(lsk) $S(nfsk) 1 outp cm2 VSS VSS
    sch::fet n MKN $S(wsk) $S(lsk) $S(nfsk) 1 outn cm2 VSS VSS
    # Miller compensation C_M with series R_M across stage 3
    sch::res RMP 1p41 $S(rm_l) 1 o2p mp VSS
    sch::res RMN 1p41 $S(rm_l) 1 o2n mn VSS
    sch::mim CMP $S(cm_w) $S(cm_w) 1 mp outp
    sch::mim CMN $S(cm_w) $S(cm_w) 1 mn outn
    sch::sub cmfb1_i.sym XC1 {VDD VDD VSS VSS d1p d1p d1n d1n vref1 vref1 nbias ibias cmref cmref}
    sch::sub cmfb2_i.sym XC2 {VDD VDD VSS VSS outp outp outn outn cmref cmref nbias ibias cm2 cm2}
    sch::save $xs/ota_i.sch
    sch::symbol $xs/ota_i.sym ota_i $sch::pins
}

# Rauch passive network (half circuit: R1 100 ohm, R2 10k, C1 220 pF as 110 pF across X+/X-, C2 2.2 pF)
proc rauch {} {
    global xs
    sch::new
    foreach pn {{xp inout} {xn inout} {gp inout} {gn inout} {op inout} {on inout} {VSS inout}} { sch::port {*}$pn }
    # R1 = four 400 ohm units in parallel (the kit resistor subckt ignores mult/m)
    foreach k {a b c d} {
        sch::res R1P$k 5p73 1.08 1 xp gp VSS
        sch::res R1N$k 5p73 1.08 1 xn gn VSS
    }
    sch::res R2P 1p41 6.75 1 xp op VSS
    sch::res R2N 1p41 6.75 1 xn on VSS
    sch::mim C1 29 29 65 xp xn
    sch::mim C2P 23.3 23.3 2 gp op
    sch::mim C2N 23.3 23.3 2 gn on
    sch::save $xs/tia_rauch.sch
    sch::symbol $xs/tia_rauch.sym tia_rauch $sch::pins
}

# complete TIA (I path): OTA + Rauch network
proc tia {x} {
    global xs
    sch::new
    foreach pn {{VDD inout} {VSS inout} {xp inout} {xn inout} {outp out} {outn out} {d1p inout} {d1n inout}
                {vref1 in} {ibias in}} { sch::port {*}$pn }
    sch::sub ota_$x.sym XA {VDD VDD VSS VSS inp gp inn gn outp outp outn outn d1p d1p d1n d1n
                            vref1 vref1 ibias ibias}
    sch::sub tia_rauch.sym XR {xp xp xn xn gp gp gn gn op outp on outn VSS VSS}
    sch::save $xs/tia_$x.sch
    sch::symbol $xs/tia_$x.sym tia_$x $sch::pins
}

cmfb1 i; cmfb2 i; ota_bias_i; ota_i; rauch; tia i
puts "tia_gen: wrote schematics in $xs"

# ---- benches ----
# corner.inc (written per corner by check/tia_run.tcl) holds .lib, .temp and .param vdd
proc bench_common {} {
    sch::vsrc VDD 'vdd' VDD 0
}
# I path bench pieces: 5 uA bias into the cell, AI + LNTA stand-in (0.70 mA sink, split port, 20k output resistance)
proc bench_i {sfx} {
    sch::isrc IBI$sfx 5u VDD ibias_i$sfx
    foreach s {p n} {
        # 0.70 mA sink that fades out below ~0.2 V (keeps the operating point physical)
        sch::bsrc BAI$s$sfx I "0.7m*tanh(max(v(d1${s}_i$sfx),0)/0.1)" d1${s}_i$sfx 0
        sch::rid RAI$s$sfx 20k d1${s}_i$sfx vai_i$sfx
    }
    # the AI output resistance returns to the stack node's nominal level (1.2 V)
    sch::vsrc VAI$sfx 1.2 vai_i$sfx 0
    # CMFB1 target: 0.75 x the d1 CM level (1.2 V)
    sch::vsrc VR1I$sfx 0.9 vref1_i$sfx 0
}
# one copy of path x (i|q) for the loop bench: mixer source resistance, differential Tian probe between the OTA
# output (out) and the feedback network (fb), the OTA and the Rauch network. Copy a carries the series voltage
# injection, copy b the shunt current injection, so that a single ac gives both Tian transfer functions.
proc loop_copy {x c} {
    set t $x$c
    bench_$x $c
    foreach s {p n} {
        # mixer source resistance, 1k per side (AC only)
        sch::rid RS$s$t 1k x${s}_$t sx${s}_$t
        sch::cid CS$s$t 1u sx${s}_$t 0
    }
    set v [expr {$c eq "a" ? 1 : 0}]; set i [expr {1 - $v}]
    sch::vsrc VTP$t "dc 0 ac $v" fbp_$t outp_$t
    sch::vsrc VTN$t "dc 0 ac $v 180" fbn_$t outn_$t
    sch::isrc ITP$t "dc 0 ac $i" 0 outp_$t
    sch::isrc ITN$t "dc 0 ac $i 180" 0 outn_$t
    sch::sub ota_$x.sym XA$t [list VDD VDD VSS 0 inp gp_$t inn gn_$t outp outp_$t outn outn_$t d1p d1p_$t d1n d1n_$t \
                              vref1 vref1_$t ibias ibias_$t]
    sch::sub tia_rauch.sym XR$t [list xp xp_$t xn xn_$t gp gp_$t gn gn_$t op fbp_$t on fbn_$t VSS 0]
}
# nominal levels per path (nodesets and the op sanity check): d1 CM, CMFB1 sense tap, internal nodes
proc lev {x what} { dict get {i {d1 1.2 s1 0.9 g 0.9 o2 0.95 cm2 0.75 ga 0.63 s2 0.63} q {d1 0.6 s1 0.9 g 0.9 o2 0.7 cm2 1.05 ga 0.55 s2 0.63}} $x $what }
# device parameter access in the control text: stage-1 and stage-3 supply-side devices are pfet in I, nfet in Q
proc dp {x c dev par {kind main}} {
    set pm [expr {$x eq "i" ? "pfet" : "nfet"}]; set nm [expr {$x eq "i" ? "nfet" : "pfet"}]
    # the parameter is first copied to a vector (ngspice does not index an @ reference directly)
    variable ::dpn; incr ::dpn
    append ::dpl "let dp$::dpn = @m.xa$x$c.$dev.msky130_fd_pr__[expr {$kind eq "main" ? $pm : $nm}]_01v8\[$par\]\n"
    return "dp$::dpn"
}
# op figures of path x, read from device parameters after the ac (so they belong to the operating point the
# ac linearised): CM levels, CMFB2 regulation error, supply current of each stage of one opamp; ok_x = both copies sane
proc op_ctl {x} {
    set ::dpl {}; set ::dpn 0
    # rail the stage-1 and stage-3 sources sit on
    # (ngspice reports a pfet's vds/vgs as source-drain/source-gate magnitudes)
    set r [expr {$x eq "i" ? "vddv -" : "0 +"}]
    set t {}
    foreach c {a b} {
        append t "let vd1$c = $r [dp $x $c xm1p vds]
let vo$c = $r [dp $x $c xm3p vds]
"
    }
    append t "let vg1 = $r [dp $x a xm1p vgs]
let vd1 = vd1a
let vo = voa
let i1 = abs([dp $x a xm1p id]) + abs([dp $x a xm1n id])
let i2 = abs([dp $x a xmt2 id aux])
let i3 = abs([dp $x a xm3p id]) + abs([dp $x a xm3n id])
let ic1 = abs([dp $x a xc1.xmt id aux])
let ic2 = abs([dp $x a xc2.xmt id]) + abs([dp $x a xc2.xmbn id aux])
let dcm2 = [dp $x a xc2.xmb vgs] - [dp $x a xc2.xma vgs]
let ib = [join [lmap bd {xmp1 xmp2 xmp3 xmpd xmpt xmpf xmpf2 xmyd} {format "abs(%s)" [dp $x a xb.$bd id]}] +] + abs([dp $x a xb.xmc id aux])
let ibb = i2 + i3 + ic1 + ic2 + ib
let ok_$x = (abs(vd1a - [lev $x d1]) lt 0.1) and (voa gt 0.3) and (voa lt vddv - 0.3) and (abs(dcm2) lt 0.1) and (abs(vd1b - vd1a) lt 1e-3) and (abs(vob - voa) lt 1e-3)
"
    return "$::dpl$t"
}
proc op_echo {x} {
    set t {}
    foreach {k v} {vd1_cm vd1 vg1_cm vg1 vout_cm vo dcm2 dcm2 i_stage1 i1 i_stage2 i2 i_stage3 i3 i_cmfb1 ic1 i_cmfb2 ic2 i_bias ib i_bb ibb} {
        append t "let e_$v = mean($v)\necho \"${k}_$x \$&e_$v\" >> result.txt\n"
    }
    return $t
}
# nodesets and bench clamp diodes for copy c of path x
proc ns_ctl {x c} {
    set t $x$c
    set d1 [lev $x d1]; set o2 [lev $x o2]; set cm2 [lev $x cm2]
    set ns "+ v(d1p_$t)=$d1 v(d1n_$t)=$d1 v(gp_$t)=0.9 v(gn_$t)=0.9 v(xp_$t)=0.9 v(xn_$t)=0.9\n"
    append ns "+ v(outp_$t)=0.9 v(outn_$t)=0.9 v(xa$t.o2p)=$o2 v(xa$t.o2n)=$o2 v(xa$t.cm2)=$cm2\n"
    append ns "+ v(xa$t.cmref)=[lev $x ga] v(xa$t.xc2.s)=[lev $x s2] v(xa$t.xc1.s)=[lev $x s1]\n"
    set cl {}
    foreach nd {d1p d1n gp gn xp xn outp outn} {
        append cl "DH$nd$t ${nd}_$t VDD dclamp\nDL$nd$t 0 ${nd}_$t dclamp\n"
    }
    # the same on the cells' internal resistor taps and high-impedance nodes (hierarchical node names)
    foreach nd {xc1.s xc2.s cmref o2p o2n cm2 mp mn t2} {
        set k [string map {. _} $nd]
        append cl "DH$k$t xa$t.$nd VDD dclamp\nDL$k$t 0 xa$t.$nd dclamp\n"
    }
    return [list $ns $cl]
}
# control text. The kit xhigh_po body resistance has a voltage coefficient that turns negative far outside the
# rails, so the circuit equations also hold non-physical solutions that plain Newton sometimes lands in: the ac
# (which solves its own op) is tried with Newton from the nodesets, then source stepping, then gmin stepping,
# and the first one whose op is sane in both copies is kept (op_method_<x> records which; 0 = none).
proc loop_ctl {paths} {
    set ns {}; set cl {}; set chk {}; set lg {}; set oe {}
    foreach x $paths {
        foreach c {a b} { lassign [ns_ctl $x $c] n d; append ns $n; append cl $d }
        append chk [op_ctl $x]
        lappend okv ok_$x
        append oe [op_echo $x]
        append lg "let tv = -(v(outp_${x}a)-v(outn_${x}a))/(v(fbp_${x}a)-v(fbn_${x}a))
let isent = -(i(vtp${x}b)-i(vtn${x}b))/2
let ti = -(isent-1)/isent
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac lg2m find tdb at=2e6
meas ac fc when tdb=0 fall=last
meas ac phc find tph when tdb=0 fall=last
let pm = 180 + phc
echo \"tia_lg_2m_$x \$&lg2m\" >> result.txt
echo \"tia_fc_$x \$&fc\" >> result.txt
echo \"tia_pm_$x \$&pm\" >> result.txt
wrdata loop_$x.txt tdb tph
"
    }
    set okall [join $okv " and "]
    set try "ac dec 40 10k 10G\n$chk\nlet okall = $okall\n"
    set ctl "let vddv = @vdd\[dc\]\nlet meth = 1\n$try"
    append ctl "if okall eq 0\n  option noopiter gminsteps=0\n  let meth = 2\n  $try\nend\n"
    append ctl "if okall eq 0\n  option noopiter gminsteps=20 srcsteps=0\n  let meth = 3\n  $try\nend\n"
    append ctl "if okall eq 0\n  let meth = 0\nend\n"
    append ctl "echo \"op_method \$&meth\" >> result.txt\n$oe$lg"
    return ".include corner.inc\n* bench-only clamp diodes (off in normal operation)\n.model dclamp d is=1e-15 n=1\n$cl.nodeset v(vref1_ia)=0.9 v(vref1_ib)=0.9\n$ns.control\necho \"# loop\" > result.txt\n$ctl.endc"
}
proc tb_loop {paths} {
    global xs
    sch::new
    bench_common
    foreach x $paths { loop_copy $x a; loop_copy $x b }
    sch::code CTL [loop_ctl $paths]
    sch::save $xs/tb_tia_loop.sch
}
tb_loop {i}
puts "tia_gen: wrote benches"
