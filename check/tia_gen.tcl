# Writes the baseband schematics and symbols (xschem/ota_*, cmfb*_*, tia_*) from the sizes below.
# usage: tclsh check/tia_gen.tcl   (run from anywhere; rewrites the files in xschem/)
source [file join [file dirname [info script]] tia_sch.tcl]
set xs [file normalize [file join [file dirname [info script]] .. xschem]]

# ---- sizes (W, L in um); I path shown, the Q path is its mirror image (device types swapped) ----
array set S {
    w1 600 l1 0.15 nf1 60
    w2 30  l2 0.3  nf2 6
    wt2 4  lt2 1   mt2 16
    wd 8   wx 6    ll 0.5
    w3 20  l3 0.5  nf3 4
    wsk 10 lsk 1   nfsk 2
    wb 4   lb 1
    wc 4   lc 1
    winj 8 linj 0.5
    cm_w 22.2 rm_l 1.0
    rs1_l 27 rs2_l 13.6
}
set Ppins {{VDD inout} {VSS inout} {inp in} {inn in} {outp out} {outn out} {d1p inout} {d1n inout}
           {injp out} {injn out} {vref1 in} {vref2 in} {ibias in}}

# CMFB1: senses the first-stage output CM (divider to the rail, ratio 1/2), compares with vref1,
# drives current injectors into the Rauch R2 nodes (path x: I or Q)
proc cmfb1 {x} {
    global S xs
    set n [expr {$x eq "i" ? "n" : "p"}]; set p [expr {$x eq "i" ? "p" : "n"}]
    set hi [expr {$x eq "i" ? "VDD" : "VSS"}]; set lo [expr {$x eq "i" ? "VSS" : "VDD"}]
    sch::new
    foreach pn {{VDD inout} {VSS inout} {d1p in} {d1n in} {vref1 in} {nbias in} {injp out} {injn out}} { sch::port {*}$pn }
    # sense divider: d1p,d1n -> s (R each), s -> rail of the pair (R)
    sch::res RA 0p35 $S(rs1_l) 1 d1p s VSS
    sch::res RB 0p35 $S(rs1_l) 1 d1n s VSS
    sch::res RC 0p35 $S(rs1_l) 1 s [expr {$x eq "i" ? "VSS" : "VDD"}] VSS
    # error amp: NMOS pair, PMOS mirror; output g1
    sch::fet n MT $S(wb) $S(lb) 1 2 t nbias VSS VSS
    if {$x eq "i"} {
        sch::fet n MA $S(wc) $S(lc) 1 1 g1 s t VSS
        sch::fet n MB $S(wc) $S(lc) 1 1 m vref1 t VSS
    } else {
        sch::fet n MA $S(wc) $S(lc) 1 1 g1 vref1 t VSS
        sch::fet n MB $S(wc) $S(lc) 1 1 m s t VSS
    }
    sch::fet p MPB $S(wc) $S(lc) 1 1 m m VDD VDD
    sch::fet p MPA $S(wc) $S(lc) 1 1 g1 m VDD VDD
    sch::mim CC1 10 10 1 g1 VDD
    if {$x eq "i"} {
        # PMOS injectors into the R2 nodes, fixed NMOS sinks (one bias unit each) let the net current go negative
        sch::fet p MIP $S(winj) $S(linj) 1 1 injp g1 VDD VDD
        sch::fet p MIN $S(winj) $S(linj) 1 1 injn g1 VDD VDD
        sch::fet n MKP $S(wb) $S(lb) 1 1 injp nbias VSS VSS
        sch::fet n MKN $S(wb) $S(lb) 1 1 injn nbias VSS VSS
    }
    sch::save $xs/cmfb1_$x.sch
    sch::symbol $xs/cmfb1_$x.sym cmfb1_$x $sch::pins
}

# CMFB2: senses the output CM with a resistor adder, compares with vref2 (VDD/2), drives the
# third-stage current sources (cm2)
proc cmfb2 {x} {
    global S xs
    sch::new
    foreach pn {{VDD inout} {VSS inout} {outp in} {outn in} {vref2 in} {nbias in} {cm2 out}} { sch::port {*}$pn }
    sch::res RA 0p35 $S(rs2_l) 1 outp s VSS
    sch::res RB 0p35 $S(rs2_l) 1 outn s VSS
    sch::fet n MT $S(wb) $S(lb) 1 2 t nbias VSS VSS
    if {$x eq "i"} {
        sch::fet n MA $S(wc) $S(lc) 1 1 m s t VSS
        sch::fet n MB $S(wc) $S(lc) 1 1 cm2 vref2 t VSS
    } else {
        sch::fet n MA $S(wc) $S(lc) 1 1 cm2 s t VSS
        sch::fet n MB $S(wc) $S(lc) 1 1 m vref2 t VSS
    }
    sch::fet p MPA $S(wc) $S(lc) 1 1 m m VDD VDD
    sch::fet p MPB $S(wc) $S(lc) 1 1 cm2 m VDD VDD
    sch::mim CC2 10 10 1 cm2 [expr {$x eq "i" ? "VSS" : "VDD"}]
    sch::save $xs/cmfb2_$x.sch
    sch::symbol $xs/cmfb2_$x.sym cmfb2_$x $sch::pins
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
    sch::fet n MT2 $S(wt2) $S(lt2) 1 $S(mt2) t2 ibias VSS VSS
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
    sch::sub cmfb1_i.sym XC1 {VDD VDD VSS VSS d1p d1p d1n d1n vref1 vref1 nbias ibias injp injp injn injn}
    sch::sub cmfb2_i.sym XC2 {VDD VDD VSS VSS outp outp outn outn vref2 vref2 nbias ibias cm2 cm2}
    sch::save $xs/ota_i.sch
    sch::symbol $xs/ota_i.sym ota_i $sch::pins
}

# Rauch passive network (half circuit: R1 100 ohm, R2 10k, C1 220 pF as 110 pF across X+/X-, C2 2.2 pF)
proc rauch {} {
    global xs
    sch::new
    foreach pn {{xp inout} {xn inout} {gp inout} {gn inout} {op inout} {on inout} {VSS inout}} { sch::port {*}$pn }
    sch::res R1P 5p73 1.08 4 xp gp VSS
    sch::res R1N 5p73 1.08 4 xn gn VSS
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
                {vref1 in} {vref2 in} {ibias in}} { sch::port {*}$pn }
    sch::sub ota_$x.sym XA {VDD VDD VSS VSS inp gp inn gn outp outp outn outn d1p d1p d1n d1n injp xp injn xn
                            vref1 vref1 vref2 vref2 ibias ibias}
    sch::sub tia_rauch.sym XR {xp xp xn xn gp gp gn gn op outp on outn VSS VSS}
    sch::save $xs/tia_$x.sch
    sch::symbol $xs/tia_$x.sym tia_$x $sch::pins
}

cmfb1 i; cmfb2 i; ota_i; rauch; tia i
puts "tia_gen: wrote schematics in $xs"

# ---- benches ----
# corner.inc (written per corner by check/tia_run.tcl) holds .lib, .temp and .param vdd
proc bench_common {} {
    sch::vsrc VDD 'vdd' VDD 0
    sch::vsrc VR1 0.9 vref1 0
    sch::vsrc VR2 'vdd/2' vref2 0
}
# I path bench pieces: 5 uA bias into the cell, AI + LNTA stand-in (0.8 mA sink, 20k AC to ground)
proc bench_i {sfx} {
    sch::isrc IBI$sfx 5u VDD ibias_i$sfx
    foreach s {p n} {
        sch::isrc IAI$s$sfx 0.8m d1${s}_i$sfx 0
        sch::rid RAI$s$sfx 20k d1${s}_i$sfx ai${s}_i$sfx
        sch::cid CAI$s$sfx 1u ai${s}_i$sfx 0
    }
}
proc tb_loop {} {
    global xs
    sch::new
    bench_common
    bench_i ""
    # mixer source resistance, 1k per side (AC only)
    foreach s {p n} {
        sch::rid RS$s 1k x${s}_i sx${s}_i
        sch::cid CS$s 1u sx${s}_i 0
    }
    # Tian probe, differential: series V (run 1) and shunt I (run 2) on each output
    sch::vsrc VTP "dc 0 ac 1" fbp_i outp_i
    sch::vsrc VTN "dc 0 ac 1 180" fbn_i outn_i
    sch::isrc ITP "dc 0 ac 0" 0 outp_i
    sch::isrc ITN "dc 0 ac 0 180" 0 outn_i
    sch::sub ota_i.sym XAI {VDD VDD VSS 0 inp gp_i inn gn_i outp outp_i outn outn_i d1p d1p_i d1n d1n_i
                             injp xp_i injn xn_i vref1 vref1 vref2 vref2 ibias ibias_i}
    sch::sub tia_rauch.sym XRI {xp xp_i xn xn_i gp gp_i gn gn_i op fbp_i on fbn_i VSS 0}
    sch::code CTL [string trim {
.include corner.inc
.control
op

let vd1 = (v(d1p_i)+v(d1n_i))/2
let vg1 = (v(gp_i)+v(gn_i))/2
let vo = (v(outp_i)+v(outn_i))/2
let i2 = @m.xai.xmt2.msky130_fd_pr__nfet_01v8[id]
let i3 = -@m.xai.xm3p.msky130_fd_pr__pfet_01v8[id] - @m.xai.xm3n.msky130_fd_pr__pfet_01v8[id]
let ic1 = @m.xai.xc1.xmt.msky130_fd_pr__nfet_01v8[id] - @m.xai.xc1.xmip.msky130_fd_pr__pfet_01v8[id] - @m.xai.xc1.xmin.msky130_fd_pr__pfet_01v8[id]
let ic2 = @m.xai.xc2.xmt.msky130_fd_pr__nfet_01v8[id]
let i1 = -@m.xai.xm1p.msky130_fd_pr__pfet_01v8[id] - @m.xai.xm1n.msky130_fd_pr__pfet_01v8[id]
let ibb = i2 + i3 + ic1 + ic2
echo "vd1_cm_i $&vd1" > result.txt
echo "vg1_cm_i $&vg1" >> result.txt
echo "vout_cm_i $&vo" >> result.txt
echo "i_stage1_i_uA $&i1" >> result.txt
echo "i_stage2_i $&i2" >> result.txt
echo "i_stage3_i $&i3" >> result.txt
echo "i_cmfb1_i $&ic1" >> result.txt
echo "i_cmfb2_i $&ic2" >> result.txt
echo "i_bb_i $&ibb" >> result.txt
ac dec 40 10k 10G
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=1
ac dec 40 10k 10G
let tv = -(ac1.v(outp_i)-ac1.v(outn_i))/(ac1.v(fbp_i)-ac1.v(fbn_i))
let isent = -(ac2.i(vtp)-ac2.i(vtn))/2
let iret = isent - 1
let ti = -iret/isent
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac lg2m find tdb at=2e6
meas ac fc when tdb=0 fall=last
meas ac phc find tph when tdb=0 fall=last
let pm = 180 + phc
echo "tia_lg_2m_i $&lg2m" >> result.txt
echo "tia_fc_i $&fc" >> result.txt
echo "tia_pm_i $&pm" >> result.txt
wrdata loop_i.txt tdb tph
.endc
}]
    sch::save $xs/tb_tia_loop.sch
}
tb_loop
puts "tia_gen: wrote benches"
