# Writes the baseband schematics and symbols (xschem/ota_*, cmfb*_*, tia_*) from the sizes below.
# usage: tclsh check/tia_gen.tcl   (run from anywhere; rewrites the files in xschem/)
source [file join [file dirname [info script]] sch.tcl]
source [file join [file dirname [info script]] tian.tcl]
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
    cc1_w 100 cc1q_w 65.4 cc1q_nb 3 cc1q_nt 4 rsd_l 10.8
    cm_w 20.5 rm_l 1.6 wkp 0.6 lkp 2
    rb_l 5 wbm 8 wpb 4 lpb 2 wpd 4 wtl 40 ltl 8 lref 4 wpt 5.8 wpf2 4.5 lsrc 1 wsrc 24 lnt 4 lnx 2 wyd 2 lyd 1
    rq_a 28 rq_b 24.5 wcq 20 lcq 0.5
    rs1_l 27 rs1c_l 40.5 rs2_l 13.6 rs2c_l 15.9 wc2 8 lc2 0.25
}

# Q path = mirror image of the I path: inside a cell written with ::mir 1, every fet changes type (n <-> p) and the
# rails swap on device terminals (VDD <-> VSS; resistor bodies stay on VSS); sizes come from SQ where it differs.
set mir 0
array set SQ {
    w1 300 nf1 30 cm_w 17.5 rm_l 1.3
    w2 120 l2 0.25 nf2 12
    wsk 40 nfsk 4
    mt2 24 wt2 8 lt2 2 kq 2.6 kx 1.75
    wk 0.5 lk 1 wpt 5
}
# exploration hook: TIA_OVR="key value ..." overrides SQ entries, "S.key value" S entries (not used by make targets)
if {[info exists ::env(TIA_OVR)]} {
    foreach {k v} $::env(TIA_OVR) { if {[string match S.* $k]} { set S([string range $k 2 end]) $v } else { set SQ($k) $v } }
}
proc z {k} { if {$::mir && [info exists ::SQ($k)]} { return $::SQ($k) }; return $::S($k) }
proc rl {n} { if {$::mir} { return [string map {VDD VSS VSS VDD} $n] }; return $n }
proc F {t name W L nf mult D G S B} {
    if {$::mir} { set t [expr {$t eq "n" ? "p" : "n"}] }
    sch::fet $t $name $W $L $nf $mult [rl $D] [rl $G] [rl $S] [rl $B]
}
proc R {name w L mult P M B} { sch::res $name $w $L $mult [rl $P] [rl $M] $B }
proc C {name W L MF c0 c1} { sch::mim $name $W $L $MF [rl $c0] [rl $c1] }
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
    # Q path: not mirrored (a PMOS pair at 0.9 V has no tail headroom); the divider is tapped toward VDD instead
    # (s = d1 + 0.25 (VDD - d1): 0.9 V for d1 = 0.6 V at 1.8 V), and the bias is an NMOS copy of ibias (nb)
    set rc [expr {$x eq "q" ? "VDD" : "VSS"}]
    if {$x eq "q"} {
        F p MIB [z wb] [z lb] 1 1 nb nbias VDD VDD
        F n MNB [z wb] [z lb] 1 1 nb nb VSS VSS
        set nbias nb
    } else { set nbias nbias }
    # sense divider: d1p,d1n -> s (R each), s -> rail of the pair (R)
    R RA 0p35 [z rs1_l] 1 d1p s VSS
    R RB 0p35 [z rs1_l] 1 d1n s VSS
    R RC 0p35 [z rs1c_l] 1 s $rc VSS
    # error amp: NMOS pair, PMOS mirror; output cmref rises with s (not degenerated, unlike cmfb1_q: 80 kohm per side
    # took the tail's VDS to ~0.1 V with vref1 = 0.9 V in the block benches, whose op then failed at ff_1v98_m40; the
    # I CM loop in place keeps 34-36 deg at the CI corners, doc/chain.md)
    F n MT [z wb] [z lb] 1 1 t $nbias VSS VSS
    F n MA [z wc] [z lc] 1 1 cmref vref1 t VSS
    F n MB [z wc] [z lc] 1 1 m s t VSS
    F p MPB [z wc] [z lc] 1 1 m m VDD VDD
    F p MPA [z wc] [z lc] 1 1 cmref m VDD VDD
    C CC1 [z cc1_w] [z cc1_w] 1 cmref VSS
    sch::save $xs/cmfb1_$x.sch
    sch::symbol $xs/cmfb1_$x.sym cmfb1_$x $sch::pins
}

# CMFB1, Q path: the d1 CM is held at a fixed 0.42 V (vref1 x 7/15), not at a VDD-dependent level: the stage-2
# PMOS pair (gate at d1) and its tail hang from VDD and need ~1.2 V cold in sf (|VGS| ~ 1.05 V + tail), i.e. d1 <=
# VDD - 1.2 V at 1.62 V; the stage-1 NMOS keeps VDS = 0.42 V at every VDD (as the I path's stage 1 at 1.62 V).
# Sense: plain average of d1p/d1n (s); reference vr = vref1 x Rb/(Ra+Rb) (3 uA from vref1); PMOS pair (inputs at
# 0.42 V), PMOS tail from the cell's ibias diode (gate nbias), NMOS mirror load; cmref rises with s.
proc cmfb1_q {} {
    global S xs
    sch::new
    foreach pn {{VDD inout} {VSS inout} {d1p in} {d1n in} {vref1 in} {nbias in} {cmref out}} { sch::port {*}$pn }
    sch::res RA 0p35 $S(rs1_l) 1 d1p s VSS
    sch::res RB 0p35 $S(rs1_l) 1 d1n s VSS
    sch::res RRA 0p35 $S(rq_a) 1 vref1 vr VSS
    sch::res RRB 0p35 $S(rq_b) 1 vr VSS VSS
    # PMOS pair (weak inversion, gm/ID ~25), each source degenerated by RSD (80 kohm, gm R ~ 3.3): the CM loop in place
    # crossed at 1.6-1.8 MHz with 28-32 deg of phase margin, above the ~1 MHz pole of the TIA input's CM node with the
    # switch on; at ~0.6 MHz it has ~55 deg (issue 14, doc/chain.md). 0.18 V drop: the tail keeps >= 0.3 V at 1.62 V cold.
    sch::fet p MT $S(wb) $S(lb) 1 1 t nbias VDD VDD
    sch::fet p MA $S(wcq) $S(lcq) 1 1 m s sa VDD
    sch::fet p MB $S(wcq) $S(lcq) 1 1 cmref vr sb VDD
    sch::res RSDA 0p35 $S(rsd_l) 1 sa t VSS
    sch::res RSDB 0p35 $S(rsd_l) 1 sb t VSS
    sch::fet n MNA $S(wc) $S(lc) 1 1 m m VSS VSS
    sch::fet n MNB $S(wc) $S(lc) 1 1 cmref m VSS VSS
    # ~60 pF on cmref: with the stacked PMOS AI at d1 (not the block bench's ideal source) the Q CM loop oscillated in
    # the chain with 20 pF (d1q 0.4 V p-p after a 20 mV supply step, ss) and rang slowly with 40 pF (doc/chain.md).
    # Split between the rails (issue 14, doc/chain.md "Power-up"): 4 of 7 equal units (65.4 x 65.4 um, 8.6 pF) to VDD,
    # 3 to VSS, so the ramping supply puts cmref at 4/7 VDD = 0.57 VDD, where the loop settles (0.54-0.61 VDD over the
    # corners), instead of at 0 V: all to VSS, the 4.6 uA tail slewed 60 pF by ~1 V for 20-28 us with the CM loop
    # saturated (d1_Q swinging 0-1.6 V). Both halves are AC ground: the CM loop's pole, gain and phase margin are as before.
    sch::mim CC1 $S(cc1q_w) $S(cc1q_w) $S(cc1q_nb) cmref VSS
    sch::mim CC1T $S(cc1q_w) $S(cc1q_w) $S(cc1q_nt) cmref VDD
    sch::save $xs/cmfb1_q.sch
    sch::symbol $xs/cmfb1_q.sym cmfb1_q $sch::pins
}

# CMFB2: senses the output CM with a resistor adder tapped toward VSS (s = 0.7 x out CM: 0.38 V at an output CM of
# 0.55 V cold at 1.62 V, 0.94 V at 1.34 V hot at 1.98 V, inside a PMOS pair's input range at both ends), compares
# s with cmref from CMFB1 (PMOS pair, NMOS mirror) and drives the third-stage current sources (cm2). I path only.
proc cmfb2 {x} {
    global S xs
    sch::new
    foreach pn {{VDD inout} {VSS inout} {outp in} {outn in} {cmref in} {nbias in} {cm2 out}} { sch::port {*}$pn }
    R RA 0p35 [z rs2_l] 1 outp s VSS
    R RB 0p35 [z rs2_l] 1 outn s VSS
    R RC 0p35 [z rs2c_l] 1 s VSS VSS
    # PMOS tail from the NMOS bias: one unit into a PMOS diode, mirrored
    F n MBN [z wb] [z lb] 1 1 pb nbias VSS VSS
    F p MBP [z wb] [z lb] 1 1 pb pb VDD VDD
    F p MT [z wb] [z lb] 1 1 t pb VDD VDD
    # out CM up -> s up -> MA less -> MB more -> cm2 up -> stage-3 sinks pull the output down
    F p MA [z wc2] [z lc2] 1 1 m s t VDD
    F p MB [z wc2] [z lc2] 1 1 cm2 cmref t VDD
    F n MNA [z wc] [z lc] 1 1 m m VSS VSS
    F n MNB [z wc] [z lc] 1 1 cm2 m VSS VSS
    C CC2 10 10 1 cm2 VSS
    sch::save $xs/cmfb2_$x.sch
    sch::symbol $xs/cmfb2_$x.sym cmfb2_$x $sch::pins
}

# Stage-2 bias, I path (temperature compensation). LG at 2 MHz ~ A1 gm2 / C_M with gm1 at the fixed LNTA current, so
# both gm fall ~1/T (moderate inversion): a stage-2 tail ~ T^2 makes gm2 ~ T and cancels it. A beta multiplier
# (NMOS 2/2 and 8/2 with xhigh_po R_B) gives Ix ~ T; a weak-inversion translinear loop (Ma+Mb = Mc+Md) squares it
# against Iref from ibias: Id = Ix^2/Iref ~ T^2, mirrored to the NMOS diode nt (the tail gate). The excess over a
# fixed current (ibias mirrored) is returned as PMOS sources (gate ps) beside the stage-2 loads, so the load current,
# hence stage 3 (which mirrors it), stays near its room-temperature value when the tail grows hot.
proc ota_bias {x} {
    global S xs
    sch::new
    foreach pn {{VDD inout} {VSS inout} {ibias in} {nt out} {ps out}} { sch::port {*}$pn }
    # beta multiplier (NMOS at L=4 and the squarer at L=8: less DIBL, stage-2 tail +15 % from 1.62 to 1.98 V instead of +19 %),
    # start-up by a weak ibias-driven sink on the PMOS diode
    F n MN1 [expr {2*[z wbm]}] 4 1 1 a a VSS VSS
    F n MN2 [expr {8*[z wbm]}] 4 4 1 pb a r VSS
    R RB 0p35 [z rb_l] 1 r VSS VSS
    F p MP1 [z wpb] [z lpb] 1 1 a pb VDD VDD
    F p MP2 [z wpb] [z lpb] 1 1 pb pb VDD VDD
    F n MSU 1 10 1 1 pb ibias VSS VSS
    # Ix into the stacked diodes Ma, Mb; Mc follower sunk by Iref (ibias copy); Md gives Id = Ix^2/Iref
    F p MP3 [z wpb] [z lpb] 1 1 n2 pb VDD VDD
    F n MA [z wtl] [z ltl] 1 1 n1 n1 VSS VSS
    F n MB [z wtl] [z ltl] 1 1 n2 n2 n1 VSS
    F n MC [z wtl] [z ltl] 1 1 VDD n2 n3 VSS
    F n MR 4 [z lref] 1 1 n3 ibias VSS VSS
    F n MD [z wtl] [z ltl] 1 1 nd n3 VSS VSS
    # Id -> PMOS diode -> NMOS diode nt (tail gate)
    F p MPD [z wpd] [z lpb] 1 1 nd nd VDD VDD
    # 0.84 pF to VDD on nd: as ota_bias_q's CND (MD's channel forming at power-up pushed nd 0.30 V above VDD at ss_1v62_125)
    C CND 20 20 1 nd VDD
    F p MPT [z wpt] [z lpb] 1 1 nt nd VDD VDD
    F n MNT [z wt2] [z lnt] 1 1 nt nt VSS VSS
    # excess: y sinks a copy of the tail unit, a fixed PMOS source supplies Ifix, the PMOS diode ps the rest
    F n MNX [z wt2] [z lnx] 1 1 ps nt VSS VSS
    F n MF1 4 4 1 1 pf ibias VSS VSS
    F p MPF [z wpd] [z lpb] 1 1 pf pf VDD VDD
    F p MPF2 [z wpf2] [z lpb] 1 1 ps pf VDD VDD
    F p MYD [z wyd] [z lyd] 1 1 ps ps VDD VDD
    # a constant part (pf copy, MK) beside the T^2 part in the tail diode: a flatter temperature law
    if {[info exists S(wkp)]} { F p MK $S(wkp) $S(lkp) 1 1 nt pf VDD VDD }
    sch::save $xs/ota_bias_$x.sch
    sch::symbol $xs/ota_bias_$x.sym ota_bias_$x $sch::pins
}

# Stage-2 bias, Q path. A mirrored squarer does not fit: two stacked PMOS diodes (|VGS| ~ 1 V each at long L) exceed
# 1.8 V. So the I path's NMOS core is kept (same devices, same T^2 law), fed by an NMOS diode nb that copies ibias
# (which the Q OTA draws out through a PMOS diode), and its output turned around: Id -> NMOS diode -> PMOS diode nt
# (W = 1/4 of a tail unit: tail = 4 x 12 x that current, as in I). The excess (half a tail unit minus a fixed
# ibias-derived current) goes into the NMOS diode ps whose copies sit beside the stage-2 NMOS loads.
# size lookup of ota_bias_q: SQ overrides S
proc qv {k} { if {[info exists ::SQ($k)]} { return $::SQ($k) }; return $::S($k) }
proc ota_bias_q {} {
    global S xs
    sch::new
    foreach pn {{VDD inout} {VSS inout} {ibias in} {nt out} {ps out}} { sch::port {*}$pn }
    sch::fet p MIB [qv wb] [qv lb] 1 1 nb ibias VDD VDD
    sch::fet n MNB [qv wb] [qv lb] 1 1 nb nb VSS VSS
    sch::fet n MN1 [expr {2*[qv wbm]}] 4 1 1 a a VSS VSS
    sch::fet n MN2 [expr {8*[qv wbm]}] 4 4 1 pb a r VSS
    sch::res RB 0p35 [qv rb_l] 1 r VSS VSS
    sch::fet p MP1 [qv wpb] [qv lpb] 1 1 a pb VDD VDD
    sch::fet p MP2 [qv wpb] [qv lpb] 1 1 pb pb VDD VDD
    sch::fet n MSU 1 10 1 1 pb nb VSS VSS
    sch::fet p MP3 [qv wpb] [qv lpb] 1 1 n2 pb VDD VDD
    sch::fet n MA [qv wtl] [qv ltl] 1 1 n1 n1 VSS VSS
    sch::fet n MB [qv wtl] [qv ltl] 1 1 n2 n2 n1 VSS
    sch::fet n MC [qv wtl] [qv ltl] 1 1 VDD n2 n3 VSS
    sch::fet n MR 4 [qv lref] 1 1 n3 nb VSS VSS
    sch::fet n MD [qv wtl] [qv ltl] 1 1 nd n3 VSS VSS
    sch::fet p MPD [qv wpd] [qv lpb] 1 1 nd nd VDD VDD
    # nd holds ~0.15 pF and, until MD conducts, only a PMOS diode that is off: at power-up MD's 2.7 pF channel forming
    # (n3 rising as the bias starts) pushed nd 0.32 V above VDD (ss_1v62_125, the drain junction of MPD forward
    # biased; issue 14's power-up bench). 0.84 pF to VDD keeps it below VDD + 0.1 V; a DC node, no other effect.
    sch::mim CND 20 20 1 nd VDD
    sch::fet p MPT [qv wpt] [qv lpb] 1 1 nn nd VDD VDD
    sch::fet n MNT $::S(wt2) [qv lnt] 1 1 nn nn VSS VSS
    # turn-around into the PMOS tail diode (1/4 of the tail unit 4/1)
    sch::fet n MNQ $::S(wt2) [qv lnt] 1 1 nt nn VSS VSS
    # the Q tail has SQ(mt2) units (24: half the current density of I's 12, Vdsat ~0.09 V at 1.62 V cold); the
    # diode and the excess source are k times the I design's (k = SQ(kq) = 2.6, not 2: the old 1 um diode's narrow-
    # width Vth shift had lowered the effective ratio; 2.6 keeps the tail at ~67 uA at tt)
    set k $::SQ(kq)
    set wq [expr {[info exists ::SQ(wt2)] ? $::SQ(wt2) : [qv wt2]}]; set lq [expr {[info exists ::SQ(lt2)] ? $::SQ(lt2) : [qv lt2]}]
    sch::fet p MPQ [expr {$wq/4.0*$k}] $lq 1 1 nt nt VDD VDD
    # a constant part (nb copy, MK) beside the T^2 part in the tail diode: a flatter temperature law for Q
    if {[info exists ::SQ(wk)]} { sch::fet n MK $::SQ(wk) $::SQ(lk) 1 1 nt nb VSS VSS }
    # excess: half a tail unit minus Ifix (nb copy) into the NMOS diode ps
    sch::fet p MPX [expr {$wq/4.0*$k*$::SQ(kx)}] $lq 1 1 ps nt VDD VDD
    sch::fet n MF1 [qv wpf2] 4 1 1 ps nb VSS VSS
    sch::fet n MYD [qv wyd] [qv lyd] 1 1 ps ps VSS VSS
    sch::save $xs/ota_bias_q.sch
    sch::symbol $xs/ota_bias_q.sym ota_bias_q $sch::pins
}

# three-stage OTA, I path
proc ota {x} {
    global S xs Ppins
    sch::new
    foreach pn $Ppins { sch::port {*}$pn }
    # bias: 5 uA into an NMOS diode
    F n MB0 [z wb] [z lb] 1 1 ibias ibias VSS VSS
    # stage 1: P-type pseudo-differential pair, loaded (outside the cell) by the active inductors
    F p M1P [z w1] [z l1] [z nf1] 1 d1p inp VDD VDD
    F p M1N [z w1] [z l1] [z nf1] 1 d1n inn VDD VDD
    # stage 2: NMOS pair, diode + cross-coupled PMOS load (2r0 differential, 1/gm common mode)
    # stage-2 tail ~ T^2 from the bias cell (nt), excess returned beside the loads (ps)
    sch::sub ota_bias_$x.sym XB [list VDD VDD VSS VSS ibias ibias nt nt ps ps]
    F n MT2 [z wt2] [z lt2] 1 [z mt2] t2 nt VSS VSS
    F p MSP [z wsrc] [z lsrc] 2 1 o2p ps VDD VDD
    F p MSN [z wsrc] [z lsrc] 2 1 o2n ps VDD VDD
    F n M2P [z w2] [z l2] [z nf2] 1 o2p d1p t2 VSS
    F n M2N [z w2] [z l2] [z nf2] 1 o2n d1n t2 VSS
    F p MDP [z wd] [z ll] 1 1 o2p o2p VDD VDD
    F p MDN [z wd] [z ll] 1 1 o2n o2n VDD VDD
    F p MXP [z wx] [z ll] 1 1 o2p o2n VDD VDD
    F p MXN [z wx] [z ll] 1 1 o2n o2p VDD VDD
    # stage 3: class-A PMOS (mirrors the stage-2 load), NMOS sources set by CMFB2
    F p M3P [z w3] [z l3] [z nf3] 1 outp o2p VDD VDD
    F p M3N [z w3] [z l3] [z nf3] 1 outn o2n VDD VDD
    F n MKP [z wsk] [z lsk] [z nfsk] 1 outp cm2 VSS VSS
    F n MKN [z wsk] [z lsk] [z nfsk] 1 outn cm2 VSS VSS
    # Miller compensation C_M with series R_M across stage 3
    R RMP 1p41 [z rm_l] 1 o2p mp VSS
    R RMN 1p41 [z rm_l] 1 o2n mn VSS
    C CMP [z cm_w] [z cm_w] 1 mp outp
    C CMN [z cm_w] [z cm_w] 1 mn outn
    sch::sub cmfb1_$x.sym XC1 [list VDD VDD VSS VSS d1p d1p d1n d1n vref1 vref1 nbias ibias cmref cmref]
    sch::sub cmfb2_$x.sym XC2 [list VDD VDD VSS VSS outp outp outn outn cmref cmref nbias ibias cm2 cm2]
    sch::save $xs/ota_$x.sch
    sch::symbol $xs/ota_$x.sym ota_$x $sch::pins
}

# Rauch passive network (half circuit: R1 100 ohm, R2 10k, C1 220 pF as 110 pF across X+/X-, C2 2.2 pF)
proc rauch {} {
    global xs
    sch::new
    foreach pn {{xp inout} {xn inout} {gp inout} {gn inout} {op inout} {on inout} {VSS inout}} { sch::port {*}$pn }
    # R1 = four 400 ohm units in parallel (the kit resistor subckt ignores mult/m)
    foreach k {a b c d} {
        R R1P$k 5p73 1.08 1 xp gp VSS
        R R1N$k 5p73 1.08 1 xn gn VSS
    }
    R R2P 1p41 6.75 1 xp op VSS
    R R2N 1p41 6.75 1 xn on VSS
    C C1 29 29 65 xp xn
    C C2P 23.3 23.3 2 gp op
    C C2N 23.3 23.3 2 gn on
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

cmfb1 i; cmfb2 i; ota_bias i; ota i; rauch; tia i
ota_bias_q
cmfb1_q
set mir 1; cmfb2 q; ota q; set mir 0; tia q
puts "tia_gen: wrote schematics in $xs"

# ---- benches ----
# bench resistor value; noise bench: the stand-ins for the AI output resistance and the mixer source resistance are
# made noiseless (their noise belongs to the front end, which the NF method adds separately)
set rnz 0
proc rv {v} { expr {$::rnz ? "\"$v noisy=0\"" : $v} }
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
        sch::rid RAI$s$sfx [rv 20k] d1${s}_i$sfx vai_i$sfx
    }
    # the AI output resistance returns to the stack node's nominal level (1.2 V)
    sch::vsrc VAI$sfx 1.2 vai_i$sfx 0
    # CMFB1 target: 0.75 x the d1 CM level (1.2 V)
    sch::vsrc VR1I$sfx 0.9 vref1_i$sfx 0
}
# Q path bench pieces (mirror image): 5 uA bias drawn out of the cell, PMOS AI stand-in sourcing 0.53 mA per side
# from VDD with 20k to the stack node's nominal level (0.6 V above VSS); CMFB1 target 0.9 V (as I: d1 = 0.6 V at 1.8 V)
proc bench_q {sfx} {
    sch::isrc IBQ$sfx 5u ibias_q$sfx 0
    foreach s {p n} {
        sch::bsrc BAQ$s$sfx I "0.53m*tanh(max(v(VDD)-v(d1${s}_q$sfx),0)/0.1)" VDD d1${s}_q$sfx
        sch::rid RAQ$s$sfx [rv 20k] d1${s}_q$sfx vai_q$sfx
    }
    sch::vsrc VAQ$sfx [lev q d1] vai_q$sfx 0
    sch::vsrc VR1Q$sfx 0.9 vref1_q$sfx 0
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
proc lev {x what} { dict get {i {d1 1.2 s1 0.9 g 0.9 o2 0.95 cm2 0.75 ga 0.63 s2 0.63} q {d1 0.42 s1 0.42 g 0.7 o2 0.62 cm2 0.3 ga 1.05 s2 1.0}} $x $what }
# hierarchy of the bench: ::cellmode 0 = OTA + Rauch placed separately (XA<t>, XR<t>: loop bench, probe between them),
# 1 = the complete cell tia_<x> placed as XT<t> (ac and noise benches: the cell the chain instantiates)
set cellmode 0
# circuit copies per path in the bench (loop: a = voltage, b = current injection)
set copies {a b}
proc hp {t} { expr {$::cellmode ? "xt$t.xa" : "xa$t"} }
# bench-level name of node nd of copy t (the OTA inputs gp/gn are internal to the tia cell)
proc gn {nd t} { expr {$::cellmode && $nd in {gp gn} ? "xt$t.$nd" : "${nd}_$t"} }
# device parameter access in the control text: stage-1 and stage-3 supply-side devices are pfet in I, nfet in Q
proc dp {x c dev par {kind main}} {
    set pm [expr {$x eq "i" ? "pfet" : "nfet"}]; set nm [expr {$x eq "i" ? "nfet" : "pfet"}]
    # the parameter is first copied to a vector (ngspice does not index an @ reference directly)
    variable ::dpn; incr ::dpn
    append ::dpl "let dp$::dpn = @m.[hp $x$c].$dev.msky130_fd_pr__[expr {$kind eq "main" ? $pm : $nm}]_01v8\[$par\]\n"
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
    foreach c $::copies {
        append t "let vd1$c = $r [dp $x $c xm1p vds]
let vo$c = $r [dp $x $c xm3p vds]
"
    }
    if {[llength $::copies] == 1} { append t "let vd1b = vd1a\nlet vob = voa\n" }
    append t "let vg1 = $r [dp $x a xm1p vgs]
let vd1 = vd1a
let vo = voa
let i1 = abs([dp $x a xm1p id]) + abs([dp $x a xm1n id])
let i2 = abs([dp $x a xmt2 id aux])
let i3 = abs([dp $x a xm3p id]) + abs([dp $x a xm3n id])
let ic1 = abs([dp $x a xc1.xmt id aux])
let ic2 = abs([dp $x a xc2.xmt id]) + abs([dp $x a xc2.xmbn id aux])
let dcm2 = [dp $x a xc2.xmb vgs] - [dp $x a xc2.xma vgs]
let ib = [ibias_sum $x]
let ibb = i2 + i3 + ic1 + ic2 + ib
let ok_$x = (abs(vd1a - [lev $x d1]) lt 0.1) and (voa gt 0.3) and (voa lt vddv - 0.3) and (abs(dcm2) lt 0.1) and (abs(vd1b - vd1a) lt 1e-3) and (abs(vob - voa) lt 1e-3)
[join [lmap v {vd1 vg1 vo dcm2 i1 i2 i3 ic1 ic2 ib ibb} {format "let %s_%s = %s" $v $x $v}] \n]
"
    return "$::dpl$t"
}
# supply current of the stage-2 bias cell: its VDD-side devices (pfet; ota_bias_q keeps an NMOS core, so there the
# pfet are the "aux" kind) plus the follower Mc (nfet, drain at VDD)
proc ibias_sum {x} {
    if {$x eq "i"} {
        set ds {xmp1 xmp2 xmp3 xmpd xmpt xmpf xmpf2 xmyd}; set k main; set kc aux
    } else {
        set ds {xmib xmp1 xmp2 xmp3 xmpd xmpt xmpq xmpx}; set k aux; set kc main
    }
    return "[join [lmap bd $ds {format "abs(%s)" [dp $x a xb.$bd id $k]}] +] + abs([dp $x a xb.xmc id $kc])"
}
proc op_echo {x} {
    set t {}
    foreach {k v} {vd1_cm vd1 vg1_cm vg1 vout_cm vo dcm2 dcm2 i_stage1 i1 i_stage2 i2 i_stage3 i3 i_cmfb1 ic1 i_cmfb2 ic2 i_bias ib i_bb ibb} {
        append t "let e_$v = mean(${v}_$x)\necho \"${k}_$x \$&e_$v\" >> result.txt\n"
    }
    return $t
}
# nodesets and bench clamp diodes for copy c of path x
proc ns_ctl {x c} {
    set t $x$c
    set d1 [lev $x d1]; set o2 [lev $x o2]; set cm2 [lev $x cm2]
    set g [lev $x g]
    set a [hp $t]
    set ns "+ v(d1p_$t)=$d1 v(d1n_$t)=$d1 v([gn gp $t])=$g v([gn gn $t])=$g v(xp_$t)=$g v(xn_$t)=$g\n"
    append ns "+ v(outp_$t)=$g v(outn_$t)=$g v($a.o2p)=$o2 v($a.o2n)=$o2 v($a.cm2)=$cm2\n"
    append ns "+ v($a.cmref)=[lev $x ga] v($a.xc2.s)=[lev $x s2] v($a.xc1.s)=[lev $x s1]\n"
    set cl {}
    foreach nd {d1p d1n gp gn xp xn outp outn} {
        append cl "DH$nd$t [gn $nd $t] VDD dclamp\nDL$nd$t 0 [gn $nd $t] dclamp\n"
    }
    # the same on the cells' internal resistor taps and high-impedance nodes (hierarchical node names)
    foreach nd {xc1.s xc2.s cmref o2p o2n cm2 mp mn t2} {
        set k [string map {. _} $nd]
        append cl "DH$k$t $a.$nd VDD dclamp\nDL$k$t 0 $a.$nd dclamp\n"
    }
    return [list $ns $cl]
}
# control text. The kit xhigh_po body resistance has a voltage coefficient that turns negative far outside the
# rails, so the circuit equations also hold non-physical solutions that plain Newton sometimes lands in: the ac
# (which solves its own op) is tried with Newton from the nodesets, then source stepping, then gmin stepping,
# and the first one whose op is sane in both copies is kept (op_method_<x> records which; 0 = none).
proc loop_meas {x} {
    return "let tv = -(v(outp_${x}a)-v(outn_${x}a))/(v(fbp_${x}a)-v(fbn_${x}a))
let isent = -(i(vtp${x}b)-i(vtn${x}b))/2
[tian::reduce $x]"
}
# control text of a bench: acspec = the ac sweep whose op is checked, meas = proc giving the per-path measurement
# text after it, tail = text run after all paths (further analyses)
proc bench_ctl {paths acspec meas {tail ""}} {
    set ns {}; set cl {}; set chk {}; set lg {}; set oe {}
    foreach x $paths {
        foreach c $::copies { lassign [ns_ctl $x $c] n d; append ns $n; append cl $d }
        append chk [op_ctl $x]
        lappend okv ok_$x
        append oe [op_echo $x]
        append lg [$meas $x]
    }
    set okall [join $okv " and "]
    set try "ac $acspec\n$chk\nlet okall = $okall\n"
    set ctl "let vddv = @vdd\[dc\]\nlet meth = 1\n$try"
    # 4 (tried second): temperature continuation: a dc sweep from 27 C to the corner temperature (@TCOR@, @TSTEP@
    # put in by check/tia_run.tcl), whose end point is the starting guess of the ac's op (cold sf/ss points need it)
    append ctl "if okall eq 0\n  dc temp 27 @TCOR@ @TSTEP@\n  option temp=@TCOR@\n  let meth = 4\n  $try\nend\n"
    append ctl "if okall eq 0\n  option noopiter gminsteps=0\n  let meth = 2\n  $try\nend\n"
    append ctl "if okall eq 0\n  option noopiter gminsteps=20 srcsteps=0\n  let meth = 3\n  $try\nend\n"
    append ctl "if okall eq 0\n  let meth = 0\nend\n"
    append ctl "echo \"op_method \$&meth\" >> result.txt\n$oe$lg$tail"
    set nsv [join [lmap c $::copies {format "v(vref1_%s%s)=0.9" [lindex $paths 0] $c}]]
    return ".include corner.inc\n* bench-only clamp diodes (off in normal operation)\n.model dclamp d is=1e-15 n=1\n$cl.nodeset $nsv\n$ns.control\necho \"# $meas\" > result.txt\n$ctl.endc"
}
proc loop_ctl {paths} { bench_ctl $paths "dec 40 10k 10G" loop_meas }
proc tb_loop {name paths} {
    global xs
    sch::new
    bench_common
    foreach x $paths { loop_copy $x a; loop_copy $x b }
    sch::code CTL [loop_ctl $paths]
    sch::save $xs/$name.sch
}
# ---- transimpedance / swing and noise benches: the complete cell tia_<x> (XT<x>a) ----
# copy a of path x: bias and AI stand-ins as in the loop bench, mixer source resistance 1k per side (AC-coupled),
# a differential ac current IIN<x>a into xp (out of xn); the ac bench adds a DC current BSW<x>a = 100 uA/V x v(sw)
# (swept by dc vsw; zero in the ac) for the output swing
proc tia_copy {x swing} {
    set t ${x}a
    bench_$x a
    foreach s {p n} {
        sch::rid RS$s$t [rv 1k] x${s}_$t sx${s}_$t
        sch::cid CS$s$t 1u sx${s}_$t 0
    }
    sch::isrc IIN$t "dc 0 ac 1" xn_$t xp_$t
    if {$swing} { sch::bsrc BSW$t I "v(sw)*1e-4" xn_$t xp_$t }
    sch::sub tia_$x.sym XT$t [list VDD VDD VSS 0 xp xp_$t xn xn_$t outp outp_$t outn outn_$t d1p d1p_$t d1n d1n_$t \
                              vref1 vref1_$t ibias ibias_$t]
}
# transimpedance Zt = (v(outp) - v(outn)) / i_in (ohm, differential): at 10 kHz (DC value, 2 R2 by design), at 1 MHz,
# -3 dB bandwidth, peaking over the 10 kHz value
proc ac_meas {x} {
    return "let zt = v(outp_${x}a)-v(outn_${x}a)
let ztdb = db(zt)
meas ac zdb10k find ztdb at=1e4
meas ac zdb1m find ztdb at=1e6
meas ac zdbpk max ztdb
let zn = ztdb - zdb10k
meas ac bw when zn=-3 fall=1
let z10k = 10^(zdb10k/20)
let z1m = 10^(zdb1m/20)
let zpk = zdbpk - zdb10k
echo \"tia_zt_10k_$x \$&z10k\" >> result.txt
echo \"tia_zt_1m_$x \$&z1m\" >> result.txt
echo \"tia_zt_peak_$x \$&zpk\" >> result.txt
echo \"tia_bw_$x \$&bw\" >> result.txt
let e_vocm = mean(vo_$x)
set vocm_$x = \"\$&e_vocm\"
set z10k_$x = \"\$&z10k\"
wrdata zt_$x.txt ztdb
"
}
# output swing: DC differential input current swept (vsw 0.1 -> 0.7 V in 0.1 V steps = 10 -> 70 uA, 0.2 -> 1.4 V differential at
# 2 R2); swing_pk = the largest differential output whose large-signal transimpedance |vod| / i is within 1 % of the
# 10 kHz value with both outputs inside the rails (every point from the first that is not is masked: the kit
# resistors allow non-physical DC states far out), hi / lo = the single-ended output extremes inside it. The first point must
# sit on the ac op's output CM, else the path reports opfail.
proc swing_meas {x} {
    return "let vod = v(outp_${x}a)-v(outn_${x}a)
let vop = v(outp_${x}a)
let von = v(outn_${x}a)
let rat = abs(vod)/(\$z10k_$x*v(sw)*1e-4)
let okm = (rat ge 0.99) and (vop gt -0.02) and (von gt -0.02) and (vop lt vddv+0.02) and (von lt vddv+0.02)
let okc = okm
let nsw = length(okm)
let isw = 1
while isw < nsw
  let okc\[isw\] = okc\[isw-1\]*okm\[isw\]
  let isw = isw + 1
end
let okm = okc
let swa = vecmax(abs(vod)*okm)
let shi = vecmax(vop*okm)
let shn = vecmax(von*okm)
let shi = (shi+shn)/2 + abs(shi-shn)/2
let slo = vecmin(vop*okm + 9*(1-okm))
let sln = vecmin(von*okm + 9*(1-okm))
let slo = (slo+sln)/2 - abs(slo-sln)/2
let sok = (abs((vop\[0\]+von\[0\])/2 - \$vocm_$x) lt 0.02) and (rat\[0\] gt 0.98) and (okm\[0\] gt 0)
if sok eq 0
  echo \"tia_swing_pk_$x opfail\" >> result.txt
else
  echo \"tia_swing_pk_$x \$&swa\" >> result.txt
  echo \"tia_swing_hi_$x \$&shi\" >> result.txt
  echo \"tia_swing_lo_$x \$&slo\" >> result.txt
end
"
}
proc tb_ac {name paths} {
    global xs
    set ::cellmode 1; set ::copies a
    sch::new
    bench_common
    sch::vsrc VSW 0 sw 0
    foreach x $paths { tia_copy $x 1 }
    set tail "dc vsw 0.1 0.7 0.1\n"
    foreach x $paths { append tail [swing_meas $x] }
    sch::code CTL [bench_ctl $paths "dec 20 1k 1G" ac_meas $tail]
    sch::save $xs/$name.sch
    set ::cellmode 0; set ::copies {a b}
}
# noise: differential output noise v(outp, outn) and input-referred noise current (A/sqrt(Hz), referred to IIN,
# i.e. to the differential current into xp/xn with the 1k-per-side source resistance present but noiseless) at 1 MHz;
# integrated output noise 10 kHz .. 2 MHz (IF band); the spectrum 1 kHz .. 100 MHz for the plot
proc noise_meas {x} {
    return "noise v(outp_${x}a,outn_${x}a) iin${x}a lin 1 1e6 1e6
let on1 = mean(onoise_spectrum)
let in1 = mean(inoise_spectrum)
echo \"tia_out_noise_1m_$x \$&on1\" >> result.txt
echo \"tia_in_noise_1m_$x \$&in1\" >> result.txt
noise v(outp_${x}a,outn_${x}a) iin${x}a dec 10 1e4 2e6
let ont = onoise_total
echo \"tia_out_noise_int_$x \$&ont\" >> result.txt
noise v(outp_${x}a,outn_${x}a) iin${x}a dec 10 1e3 1e8
setplot previous
wrdata noise_$x.txt onoise_spectrum inoise_spectrum
"
}
proc tb_noise {name paths} {
    global xs
    set ::cellmode 1; set ::copies a; set ::rnz 1
    sch::new
    bench_common
    foreach x $paths { tia_copy $x 0 }
    sch::code CTL [bench_ctl $paths "lin 1 1e6 1e6" noise_meas]
    sch::save $xs/$name.sch
    set ::cellmode 0; set ::copies {a b}; set ::rnz 0
}
# common-mode stability (the loop benches probe the differential loop only): a 5 uA common-mode current pulse into
# xp and xn (0.3 us), then the output CM ringing: peak-to-peak over 6..10 us (tia_cm_ring, V) and the largest CM
# excursion during the whole run (tia_cm_dev, V, info)
proc cm_meas {x} { return "" }
proc tb_cm {name paths} {
    global xs
    set ::cellmode 1; set ::copies a
    sch::new
    bench_common
    foreach x $paths {
        tia_copy $x 0
        foreach s {p n} { sch::isrc ICM$s$x "dc 0 pulse(0 5u 0.2u 10n 10n 0.3u 1)" 0 x${s}_${x}a }
    }
    set tail "tran 5n 10u 0 10n\n"
    foreach x $paths {
        append tail "let vcm = (v(outp_${x}a)+v(outn_${x}a))/2
meas tran cmpp pp vcm from=6u to=10u
meas tran cmmax max vcm from=0.1u to=10u
meas tran cmmin min vcm from=0.1u to=10u
meas tran cm0 avg vcm from=0 to=0.1u
let cmdev = (cmmax-cm0)/2 + abs(cmmax-cm0)/2 + (cm0-cmmin)/2 + abs(cm0-cmmin)/2
echo \"tia_cm_ring_$x \$&cmpp\" >> result.txt
echo \"tia_cm_dev_$x \$&cmdev\" >> result.txt
"
    }
    sch::code CTL [bench_ctl $paths "lin 1 1e6 1e6" cm_meas $tail]
    sch::save $xs/$name.sch
    set ::cellmode 0; set ::copies {a b}
}
tb_ac tb_tia_ac {i q}
tb_cm tb_tia_cm {i q}
tb_noise tb_tia_noise {i q}
tb_loop tb_tia_loop {i q}
# Q path alone (tia-q, tia-corners-q): per-path view of the same figures
tb_loop tb_tia_loop_q {q}
puts "tia_gen: wrote benches"
