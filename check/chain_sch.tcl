# Writes the chain cells xschem/chain_bias.sch/.sym (front-end bias and CMFB1 targets) and xschem/chain.sch/.sym (the tile).
source [file join [file dirname [info script]] sch.tcl]
set xs [file normalize [file join [file dirname [info script]] .. xschem]]
# instance of one of our symbols with the pin positions read from its .sym (B 5 pin boxes), pins given by name
proc symsub {sym name portnets} {
    set f [open $::xs/$sym]; set t [read $f]; close $f
    set offs {}
    foreach {- x1 y1 x2 y2 pn} [regexp -all -inline {B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) } $t] {
        dict set offs $pn [list [expr {($x1+$x2)/2}] [expr {($y1+$y2)/2}]]
    }
    foreach {p net} $portnets { if {![dict exists $offs $p]} { error "$sym has no pin $p" } }
    if {[dict size $offs] != [llength $portnets]/2} { error "$sym: [dict size $offs] pins, [expr {[llength $portnets]/2}] given" }
    sch::inst $sym $offs "name=$name" $portnets
}

# ---- chain_bias: kit devices only. Inputs: one reference sink current (iref_n: the bandgap pulls ~4.6 uA out of it)
# and one source current (iref_p: the bandgap pushes ~4.6 uA into it). Outputs: the LNTA gate voltages.
# Each LNTA half has a replica stack, one finger of the cell's devices at the cell's current per finger:
#   NMOS: sink 8/1 nf 2 (1/8 of the cell's 64/1, gate vbsn) under a CG finger (3.625/0.15, gate vbn) at in_cg/8 = 87.5 uA;
#   PMOS: source finger (5/0.15, gate vbsp) over a CG finger (5.075/0.15, gate vbp) at ip_cg/40 = 13.25 uA.
# The CG finger's gate is its drain through 0.2 V (R x I), so it runs at VDS = VGS - 0.2 V (the cell's VDS ~0.7 V),
# and a small OTA drives the sink (source) gate so the replica's source node sits 0.4 V above VSS (NMOS; round 4, for
# a low-gm long sink, doc/frontend.md) or 0.2 V below VDD (PMOS), as in the cell.
# CMFB1 target of the stacked I first stage: vref1_i = 0.645 VDD (d1 = VDD - 0.23..0.28 V), so the NMOS AI drain keeps
# the stack's headroom at every supply. Q: vref1_q = 0.395 VDD (0.71 V at 1.8 V: d1 = vref1 x 7/15 = 0.33 V) from its
# own string, sized with tia_q's CMFB1 input divider (387 kohm to VSS) as its load.
sch::new
foreach {n d} {VDD inout VSS inout iref_n inout iref_p inout vbn out vbp out vbsn out vbsp out vref1_i out vref1_q out} { sch::port $n $d }
# reference current in: PMOS diode (bandgap sink) and NMOS diode (bandgap source), L = 2 mirrors
sch::fet p MPD 4 2 1 1   iref_n iref_n VDD VDD
sch::fet n MND 4 2 1 1   iref_p iref_p VSS VSS
# NMOS replica: 87.5 uA from VDD (PMOS copy x19) into vbn, 0.2 V across RN to the CG finger's drain
sch::fet p MPRN 76 2 19 1 vbn iref_n VDD VDD
sch::res RN 0p69 0.60 1 vbn rnd VSS
sch::fet n MCGN 3.625 0.15 1 1 rnd vbn rns VSS
sch::fet n MSKN 8 1 2 1  rns vbsn VSS VSS
# PMOS replica: 13.25 uA out of vbp to VSS (NMOS copy x2.9 as 4 x 2.9/2), 0.2 V across RP from the CG finger's drain
sch::fet n MNRP 11.6 2 4 1 vbp iref_p VSS VSS
sch::res RP 0p35 2.05 1 rpd vbp VSS
sch::fet p MCGP 5.075 0.15 1 1 rpd vbp rps VDD
sch::fet p MSRP 5 0.15 1 1   rps vbsp VDD VDD
# source-level references: 4.6 uA copies into 86 kohm (v02: 0.4 V, xhigh_po 0.35 x 11.6) and 43 kohm (vd02: VDD - 0.2 V)
sch::fet p MPR2 4 2 1 1      v02 iref_n VDD VDD
sch::res R02 0p35 11.6 1 v02 VSS VSS
sch::fet n MNR2 4 2 1 1      vd02 iref_p VSS VSS
sch::res RD02 0p35 5.8 1 VDD vd02 VSS
# OTA N (PMOS pair, inputs near 0.4 V): drives vbsn up when rns is above v02
sch::fet p MTN 8 2 2 1       tn iref_n VDD VDD
sch::fet p MAN1 8 1 2 1      an1 rns tn VDD
sch::fet p MAN2 8 1 2 1      vbsn v02 tn VDD
sch::fet n MLN1 4 2 1 1      an1 an1 VSS VSS
sch::fet n MLN2 4 2 1 1      vbsn an1 VSS VSS
sch::mim CN 20 20 1 vbsn VSS
# OTA P: the replica source node (near VDD - 0.2 V) and its reference are divided by 0.3 (2 Mohm strings, 0.8 uA)
# so that a PMOS pair like OTA N's can compare them and its NMOS-mirror output reaches vbsp (~VDD - 0.8 V): an NMOS pair
# at VDD - 0.2 V puts its tail at ~1 V, above the vbsp it must drive. vbsp rises when rps is above vd02.
sch::res RSP1 0p35 190 1 rps rpsd VSS
sch::res RSP2 0p35 81.4 1 rpsd VSS VSS
sch::res RSR1 0p35 190 1 vd02 vd02d VSS
sch::res RSR2 0p35 81.4 1 vd02d VSS VSS
sch::fet p MTP 8 2 2 1       tp iref_n VDD VDD
sch::fet p MAP1 8 1 2 1      ap1 rpsd tp VDD
sch::fet p MAP2 8 1 2 1      vbsp vd02d tp VDD
sch::fet n MLP1 4 2 1 1      ap1 ap1 VSS VSS
sch::fet n MLP2 4 2 1 1      vbsp ap1 VSS VSS
sch::mim CP 20 20 1 vbsp VDD
# CMFB1 target of the I path: vref1_i = 0.645 VDD (tia_i holds d1 = vref1/0.75 = VDD - 0.23..0.28 V), 0.355 : 0.645
# string of ~400 kohm (tia_i's vref1 is a gate: no load).
sch::res RV1 0p35 19.3 1 VDD vref1_i VSS
sch::res RV2 0p35 35.0 1 vref1_i VSS VSS
# CMFB1 target of the Q path: 354 k over 576 k || 387 k (tia_q's cmfb1_q divider vref1 -> vr -> VSS) = 0.395 VDD, so
# d1_Q = 0.184 VDD (0.30 / 0.33 / 0.37 V at 1.62 / 1.8 / 1.98 V). The PMOS AI above d1_Q has its gate at VSS, so its
# source sits at its VSG whatever VDD is, and its VDS = VSG - d1_Q shrinks as d1_Q rises with VDD: at 0.511 VDD
# (d1_Q 0.47 V at 1.98 V) it left saturation hot with a fast PMOS (|VDS| - Vdsat -43 mV, fs_1v98_125). Issue 14: 0.18 VDD
# gives it ~0.1 V more there (stack_margin, 50 mV at every PVT point); the Q pair below keeps VDS = d1_Q >= 0.3 V.
# (Not the bandgap's vref_cm1: that node is the start-up circuit's sense node, and the 387 k load held it low, so the
# start-up never released and the reference ran at VBG 1.5 V in the chain.)
sch::res RQ1 0p35 48.0 1 VDD vref1_q VSS
sch::res RQ2 0p35 78.0 1 vref1_q VSS VSS
sch::save $xs/chain_bias.sch
sch::symbol $xs/chain_bias.sym chain_bias $sch::pins

# ---- chain: the tile. Supplies: VDD (chain) and VDDREF (bandgap and bias, so the chain current is measured alone).
sch::new
foreach {n d} {VDD inout VDDREF inout VSS inout inp inout inn inout lo0 inout lo90 inout lo180 inout lo270 inout
               outip out outin out outqp out outqn out vbg out} { sch::port $n $d }
symsub bgr.sym XREF {VDD VDDREF VSS VSS vbg vbg vref_cm1 nc_cm1 vref_cm2 vref_cm2 ibias_n_5u_1 ib_tq ibias_n_5u_2 ib_bn
    ibias_n_5u_3 nc_n3 ibias_n_5u_4 nc_n4 ibias_p_5u_1 ib_ti ibias_p_5u_2 ib_bp}
symsub chain_bias.sym XBIAS {VDD VDDREF VSS VSS iref_n ib_bn iref_p ib_bp vbn vbn vbp vbp vbsn vbsn vbsp vbsp
    vref1_i vref1_i vref1_q vref1_q}
# switch gate bias of the AC-coupled LO (frontend vg*): the half's baseband CM (bwi, bwq)
# AI gate references at the rails (the bench's VDD - 50 mV / 50 mV needs no source of its own)
symsub frontend.sym XFE {inp inp inn inn vbn vbn vbp vbp vbsn vbsn vbsp vbsp vbias_ai_n VDD vbias_ai_p VSS
    topp d1ip topn d1in botp d1qp botn d1qn lo0 lo0 lo90 lo90 lo180 lo180 lo270 lo270 bip xip bin xin bqp xqp bqn xqn
    bwi bwi bwq bwq vdd VDD gnd VSS vg0 bwi vg90 bwq vg180 bwi vg270 bwq}
symsub tia_i.sym XTI {VDD VDD VSS VSS xp xip xn xin outp outip outn outin d1p d1ip d1n d1in vref1 vref1_i ibias ib_ti}
symsub tia_q.sym XTQ {VDD VDD VSS VSS xp xqp xn xqn outp outqp outn outqn d1p d1qp d1n d1qn vref1 vref1_q ibias ib_tq}
# mixer switch wells at their half's baseband CM (100 kohm from each virtual-ground node)
sch::res RWI1 0p35 13.6 1 xip bwi VSS
sch::res RWI2 0p35 13.6 1 xin bwi VSS
sch::res RWQ1 0p35 13.6 1 xqp bwq VSS
sch::res RWQ2 0p35 13.6 1 xqn bwq VSS
# LO decoupling of the switch-gate bias nets (each vg pin carries LO current through the mixer's 5 kohm): 4 pF MIM each
sch::mim CDI 45 45 1 bwi VSS
sch::mim CDQ 45 45 1 bwq VSS
sch::save $xs/chain.sch
sch::symbol $xs/chain.sym chain $sch::pins
puts "chain_sch: wrote chain_bias and chain"
