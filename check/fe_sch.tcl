# Writes the RF front-end schematics and symbols (xschem/lnta, ai_n, ai_p, mixer, frontend, frontend_plain): split port of doc/hand-analysis.md.
source [file join [file dirname [info script]] sch.tcl]
set xs [file normalize [file join [file dirname [info script]] .. xschem]]

# ---- sizes (doc/hand-analysis.md, split port; doc/frontend.md states every departure) ----
# MIM C = 2.00 fF/um2 x (W+0.15)(L+0.15): 17.2^2 -> 0.60 pF, 44.6^2 -> 4.00 pF, 28.7^2 x 6 -> 9.99 pF, 25.6^2 x 4 -> 5.30 pF,
# 20^2 x 2 -> 1.62 pF. DEPARTURES from the hand sizes (measured, doc/frontend.md "Gain"): the CG devices are twice the
# hand width at the hand current (gm/ID up: 7.1 / 6.1 mS at tt instead of 4.8 / 4.6 at the hand width), and Cc is
# 6x / 4.8x the hand value (A = 0.6 measured with the hand Cc: the CG's Cgd is Miller-doubled because the drain
# swings with the source); the switches are I 60 um / Q 40 um (wider switches lose more to the off half's node)
# res_xhigh_po_5p73 L=0.76 -> 300 ohm (353 ohm/um + heads), _0p69 L=0.95 -> 2.99 kohm, _0p35 L=20 -> 147 kohm
array set S {
    wn 58 nfn 16  wp 142.1 nfp 28  lcg 0.15
    ccn 17.2  ccp 44.6   rg_l 20
    csrc_w 28.7 csrc_mf 6  csn_mf 12  lbn 10
    wsn 64 nfsn 16 lsn 1   wsp 200 nfsp 40 lsp 0.15
    wain 226 nfain 40 lain 0.25   waip 186 nfaip 36 laip 0.15
    rdeg_l 0.76  ndeg_n 2  ndeg_p 3   rai_l 0.95
    cai_w 25.6  cai_mf 4
    cmb_w 20    cmb_mf 4
    wswi 50 nfswi 10  wswq 50 nfswq 10  lsw 0.15
    clo_w 31.5  rlo_l 1.65
}

# LNTA, split port (per side s): NMOS CG source = in_s (balun), PMOS CG source sp_s joined to it by a 10 pF MIM;
# nfet sink under in_s (gate vbsn), pfet source over sp_s (gate vbsp); cross-coupled feed-forward MIMs to the
# opposite side's sources; CG gates through res_xhigh_po from vbn / vbp. Bodies to source (nfet: isolated p-well
# over deep n-well in layout).
proc lnta {} {
    global xs S
    sch::new
    foreach pn {{inp inout} {inn inout} {dnp inout} {dnn inout} {dpp inout} {dpn inout} {vbn inout} {vbp inout}
                {vbsn inout} {vbsp inout} {vdd inout} {gnd inout}} { sch::port {*}$pn }
    foreach s {p n} o {n p} {
        sch::fet n MN$s $S(wn) $S(lcg) $S(nfn) 1 dn$s gn$s sn$s sn$s
        sch::fet p MP$s $S(wp) $S(lcg) $S(nfp) 1 dp$s gp$s sp$s sp$s
        sch::mim CSRC$s $S(csrc_w) $S(csrc_w) $S(csrc_mf) sp$s in$s
        sch::fet n MSN$s $S(wsn) $S(lsn) $S(nfsn) 1 sn$s vbsn gnd gnd
        sch::mim CSN$s $S(csrc_w) $S(csrc_w) $S(csn_mf) sn$s in$s
        sch::fet n MBN$s 0.42 $S(lbn) 1 1 in$s vdd sn$s gnd
        sch::fet p MSP$s $S(wsp) $S(lsp) $S(nfsp) 1 sp$s vbsp vdd vdd
        sch::mim CCN$s $S(ccn) $S(ccn) 1 gn$s in$o
        sch::mim CCP$s $S(ccp) $S(ccp) 1 gp$s sp$o
        sch::res RGN$s 0p35 $S(rg_l) 1 vbn gn$s gnd
        sch::res RGP$s 0p35 $S(rg_l) 1 vbp gp$s gnd
    }
    sch::save $xs/lnta.sch
    sch::symbol $xs/lnta.sym lnta $sch::pins
}

# Active inductor (t = n: NMOS path, between the NMOS CG drain and the I opamp's first stage; t = p: PMOS path, to the Q opamp's).
# in: LNTA side; out: drain to the opamp's first stage; vb: gate reference through R_AI; x: far end of C_AI
# (the other path's AI input when cross-coupled, Fig. 7 right; own input for the plain AI, Fig. 5). Body to source.
proc ai {t} {
    global xs S
    sch::new
    foreach pn {{in inout} {out inout} {vb inout} {x inout} {gnd inout}} { sch::port {*}$pn }
    set w [expr {$t eq "n" ? $S(wain) : $S(waip)}]; set nf [expr {$t eq "n" ? $S(nfain) : $S(nfaip)}]
    set l [expr {$t eq "n" ? $S(lain) : $S(laip)}]; set nd [expr {$t eq "n" ? $S(ndeg_n) : $S(ndeg_p)}]
    sch::fet $t MAI $w $l $nf 1 out g s s
    # Rdeg (150 ohm NMOS, 100 ohm PMOS) as parallel 300 ohm res_xhigh_po_5p73 (the kit subckt ignores mult)
    for {set k 1} {$k <= $nd} {incr k} { sch::res RD$k 5p73 $S(rdeg_l) 1 in s gnd }
    sch::res RAI 0p69 $S(rai_l) 1 vb g gnd
    sch::mim CAI $S(cai_w) $S(cai_w) $S(cai_mf) g x
    sch::save $xs/ai_$t.sch
    sch::symbol $xs/ai_$t.sym ai_$t $sch::pins
}

# Capacitive combiner (8 MIMs) and split-level 25 % quadrature passive mixer (I half, Q half)
proc mixer {} {
    global xs S
    sch::new
    foreach pn {{dnp inout} {dnn inout} {dpp inout} {dpn inout} {lo0 inout} {lo90 inout} {lo180 inout} {lo270 inout}
                {bip inout} {bin inout} {bqp inout} {bqn inout} {bwi inout} {bwq inout}
                {vg0 inout} {vg90 inout} {vg180 inout} {vg270 inout} {gnd inout}} { sch::port {*}$pn }
    foreach s {p n} {
        foreach h {i q} {
            sch::mim CB${h}n$s $S(cmb_w) $S(cmb_w) $S(cmb_mf) dn$s m$h$s
            sch::mim CB${h}p$s $S(cmb_w) $S(cmb_w) $S(cmb_mf) dp$s m$h$s
        }
    }
    # switch bodies: one isolated p-well (over deep n-well) per half, tied to that half's baseband CM (bwi, bwq):
    # with the body at ground the I switches (source ~0.85 V) had Vth ~1 V against a 0.8-0.94 V gate drive
    # I half 240 um: its CM sits VSG below VDD (0.86 V tt, ~0.83 V ss), so the LO-high drive is 0.79 V at ss/1.62 V
    # (Ron 213 ohm at 40 um); the Q half (CM 0.77 V) 120 um. The ideal LO drives the gates (LO buffers: phase 2).
    # AC-coupled LO (issue 5, round 3): each LO phase drives its two switch gates (net g<phase>) through a 2.0 pF MIM
    # (31.5 x 31.5); the gate DC comes from pin vg<phase> through 5.0 kohm (res_xhigh_po_0p69 L=1.65; tau ~11 ns, 26 LO
    # periods). In the chain vg0 = vg180 = the I half's CM (the bwi net) and vg90 = vg270 = the Q half's (bwq): the gate then
    # swings from V_CM - VDD/4 (off, VGS -0.4 V) to V_CM + 3 VDD/4 (on, VGS 1.22 V at 1.62 V) instead of 0..VDD, whose
    # on-drive VDD - V_CM was 0.79 V for the I half at ss/1.62 V (Ron 142 ohm). Max |VGS| 0.75 VDD = 1.49 V at 1.98 V.
    # Static-LO benches drive vg<phase> to the on / off levels directly.
    foreach a {0 90 180 270} {
        sch::mim CLO$a $S(clo_w) $S(clo_w) 1 lo$a g$a
        sch::res RLO$a 0p69 $S(rlo_l) 1 g$a vg$a gnd
    }
    foreach {h a b} {i g0 g180 q g90 g270} {
        set w $S(wsw$h); set nf $S(nfsw$h)
        sch::fet n S${h}1 $w $S(lsw) $nf 1 m${h}p $a b${h}p bw$h
        sch::fet n S${h}2 $w $S(lsw) $nf 1 m${h}p $b b${h}n bw$h
        sch::fet n S${h}3 $w $S(lsw) $nf 1 m${h}n $a b${h}n bw$h
        sch::fet n S${h}4 $w $S(lsw) $nf 1 m${h}n $b b${h}p bw$h
    }
    # DC bleed of the switch input nodes m<h><s> (combiner MIMs on one side, switches whose gates rest at the CM on the
    # other: with the AC-coupled LO no DC path is left and the chain's operating point did not converge at ss / ff):
    # 1 Mohm (xhigh_po 0.35 x 136) to the half's CM, negligible beside the ~20 ohm RF impedance of the node
    foreach h {i q} { foreach s {p n} { sch::res RBL$h$s 0p35 136 1 m$h$s bw$h gnd } }
    sch::save $xs/mixer.sch
    sch::symbol $xs/mixer.sym mixer $sch::pins
}

# Front end: LNTA + four AIs + combiner/mixer. xcpl 1: C_AI to the other path's AI input (frontend), 0: to its own (frontend_plain)
proc frontend {name xcpl} {
    global xs
    sch::new
    foreach pn {{inp inout} {inn inout} {vbn inout} {vbp inout} {vbsn inout} {vbsp inout} {vbias_ai_n inout} {vbias_ai_p inout}
                {topp inout} {topn inout} {botp inout} {botn inout} {lo0 inout} {lo90 inout} {lo180 inout} {lo270 inout}
                {bip inout} {bin inout} {bqp inout} {bqn inout} {bwi inout} {bwq inout} {vdd inout} {gnd inout}
                {vg0 inout} {vg90 inout} {vg180 inout} {vg270 inout}} { sch::port {*}$pn }
    sch::sub lnta.sym XL {inp inp inn inn dnp dnp dnn dnn dpp dpp dpn dpn vbn vbn vbp vbp vbsn vbsn vbsp vbsp vdd vdd gnd gnd}
    foreach s {p n} {
        set xn [expr {$xcpl ? "dp$s" : "dn$s"}]; set xp [expr {$xcpl ? "dn$s" : "dp$s"}]
        sch::sub ai_n.sym XAN$s [list in dn$s out top$s vb vbias_ai_n x $xn gnd gnd]
        sch::sub ai_p.sym XAP$s [list in dp$s out bot$s vb vbias_ai_p x $xp gnd gnd]
    }
    sch::sub mixer.sym XM {dnp dnp dnn dnn dpp dpp dpn dpn lo0 lo0 lo90 lo90 lo180 lo180 lo270 lo270 bip bip bin bin bqp bqp bqn bqn bwi bwi bwq bwq vg0 vg0 vg90 vg90 vg180 vg180 vg270 vg270 gnd gnd}
    sch::save $xs/$name.sch
    sch::symbol $xs/$name.sym $name $sch::pins
}

if {[info exists argv0] && [file tail $argv0] eq "fe_sch.tcl"} {
    lnta; ai n; ai p; mixer; frontend frontend 1; frontend frontend_plain 0
    puts "fe_sch: wrote lnta, ai_n, ai_p, mixer, frontend, frontend_plain in $xs"
}
