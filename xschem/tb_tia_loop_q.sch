v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 0 0 0 0 {name=VDD value="'vdd'" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {isource.sym} 300 0 0 0 {name=IBQa value="5u"}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=ibias_qa}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {bsource.sym} 600 0 0 0 {name=BAQpa VAR=I FUNC="0.53m*tanh(max(v(VDD)-v(d1p_qa),0)/0.1)" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=d1p_qa}
C {res.sym} 900 0 0 0 {name=RAQpa value=20k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=d1p_qa}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=vai_qa}
C {bsource.sym} 1200 0 0 0 {name=BAQna VAR=I FUNC="0.53m*tanh(max(v(VDD)-v(d1n_qa),0)/0.1)" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=d1n_qa}
C {res.sym} 1500 0 0 0 {name=RAQna value=20k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=d1n_qa}
C {lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=vai_qa}
C {vsource.sym} 1800 0 0 0 {name=VAQa value="0.42" savecurrent=false}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 sig_type=std_logic lab=vai_qa}
C {lab_pin.sym} 1800 30 0 0 {name=l14 sig_type=std_logic lab=0}
C {vsource.sym} 2100 0 0 0 {name=VR1Qa value="0.9" savecurrent=false}
C {lab_pin.sym} 2100 -30 0 0 {name=l15 sig_type=std_logic lab=vref1_qa}
C {lab_pin.sym} 2100 30 0 0 {name=l16 sig_type=std_logic lab=0}
C {res.sym} 0 300 0 0 {name=RSpqa value=1k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=xp_qa}
C {lab_pin.sym} 0 330 0 0 {name=l18 sig_type=std_logic lab=sxp_qa}
C {capa.sym} 300 300 0 0 {name=CSpqa value=1u footprint=1206 device=capacitor m=1}
C {lab_pin.sym} 300 270 0 0 {name=l19 sig_type=std_logic lab=sxp_qa}
C {lab_pin.sym} 300 330 0 0 {name=l20 sig_type=std_logic lab=0}
C {res.sym} 600 300 0 0 {name=RSnqa value=1k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 600 270 0 0 {name=l21 sig_type=std_logic lab=xn_qa}
C {lab_pin.sym} 600 330 0 0 {name=l22 sig_type=std_logic lab=sxn_qa}
C {capa.sym} 900 300 0 0 {name=CSnqa value=1u footprint=1206 device=capacitor m=1}
C {lab_pin.sym} 900 270 0 0 {name=l23 sig_type=std_logic lab=sxn_qa}
C {lab_pin.sym} 900 330 0 0 {name=l24 sig_type=std_logic lab=0}
C {vsource.sym} 1200 300 0 0 {name=VTPqa value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 1200 270 0 0 {name=l25 sig_type=std_logic lab=fbp_qa}
C {lab_pin.sym} 1200 330 0 0 {name=l26 sig_type=std_logic lab=outp_qa}
C {vsource.sym} 1500 300 0 0 {name=VTNqa value="dc 0 ac 1 180" savecurrent=false}
C {lab_pin.sym} 1500 270 0 0 {name=l27 sig_type=std_logic lab=fbn_qa}
C {lab_pin.sym} 1500 330 0 0 {name=l28 sig_type=std_logic lab=outn_qa}
C {isource.sym} 1800 300 0 0 {name=ITPqa value="dc 0 ac 0"}
C {lab_pin.sym} 1800 270 0 0 {name=l29 sig_type=std_logic lab=0}
C {lab_pin.sym} 1800 330 0 0 {name=l30 sig_type=std_logic lab=outp_qa}
C {isource.sym} 2100 300 0 0 {name=ITNqa value="dc 0 ac 0 180"}
C {lab_pin.sym} 2100 270 0 0 {name=l31 sig_type=std_logic lab=0}
C {lab_pin.sym} 2100 330 0 0 {name=l32 sig_type=std_logic lab=outn_qa}
C {ota_q.sym} 0 600 0 0 {name=XAqa}
C {lab_pin.sym} -100 600 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 620 0 0 {name=l34 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 640 0 0 {name=l35 sig_type=std_logic lab=gp_qa}
C {lab_pin.sym} -100 660 0 0 {name=l36 sig_type=std_logic lab=gn_qa}
C {lab_pin.sym} -100 680 0 0 {name=l37 sig_type=std_logic lab=outp_qa}
C {lab_pin.sym} -100 700 0 0 {name=l38 sig_type=std_logic lab=outn_qa}
C {lab_pin.sym} -100 720 0 0 {name=l39 sig_type=std_logic lab=d1p_qa}
C {lab_pin.sym} -100 740 0 0 {name=l40 sig_type=std_logic lab=d1n_qa}
C {lab_pin.sym} -100 760 0 0 {name=l41 sig_type=std_logic lab=vref1_qa}
C {lab_pin.sym} -100 780 0 0 {name=l42 sig_type=std_logic lab=ibias_qa}
C {tia_rauch.sym} 300 600 0 0 {name=XRqa}
C {lab_pin.sym} 200 600 0 0 {name=l43 sig_type=std_logic lab=xp_qa}
C {lab_pin.sym} 200 620 0 0 {name=l44 sig_type=std_logic lab=xn_qa}
C {lab_pin.sym} 200 640 0 0 {name=l45 sig_type=std_logic lab=gp_qa}
C {lab_pin.sym} 200 660 0 0 {name=l46 sig_type=std_logic lab=gn_qa}
C {lab_pin.sym} 200 680 0 0 {name=l47 sig_type=std_logic lab=fbp_qa}
C {lab_pin.sym} 200 700 0 0 {name=l48 sig_type=std_logic lab=fbn_qa}
C {lab_pin.sym} 200 720 0 0 {name=l49 sig_type=std_logic lab=0}
C {isource.sym} 600 600 0 0 {name=IBQb value="5u"}
C {lab_pin.sym} 600 570 0 0 {name=l50 sig_type=std_logic lab=ibias_qb}
C {lab_pin.sym} 600 630 0 0 {name=l51 sig_type=std_logic lab=0}
C {bsource.sym} 900 600 0 0 {name=BAQpb VAR=I FUNC="0.53m*tanh(max(v(VDD)-v(d1p_qb),0)/0.1)" m=1}
C {lab_pin.sym} 900 570 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 630 0 0 {name=l53 sig_type=std_logic lab=d1p_qb}
C {res.sym} 1200 600 0 0 {name=RAQpb value=20k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l54 sig_type=std_logic lab=d1p_qb}
C {lab_pin.sym} 1200 630 0 0 {name=l55 sig_type=std_logic lab=vai_qb}
C {bsource.sym} 1500 600 0 0 {name=BAQnb VAR=I FUNC="0.53m*tanh(max(v(VDD)-v(d1n_qb),0)/0.1)" m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 630 0 0 {name=l57 sig_type=std_logic lab=d1n_qb}
C {res.sym} 1800 600 0 0 {name=RAQnb value=20k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1800 570 0 0 {name=l58 sig_type=std_logic lab=d1n_qb}
C {lab_pin.sym} 1800 630 0 0 {name=l59 sig_type=std_logic lab=vai_qb}
C {vsource.sym} 2100 600 0 0 {name=VAQb value="0.42" savecurrent=false}
C {lab_pin.sym} 2100 570 0 0 {name=l60 sig_type=std_logic lab=vai_qb}
C {lab_pin.sym} 2100 630 0 0 {name=l61 sig_type=std_logic lab=0}
C {vsource.sym} 0 900 0 0 {name=VR1Qb value="0.9" savecurrent=false}
C {lab_pin.sym} 0 870 0 0 {name=l62 sig_type=std_logic lab=vref1_qb}
C {lab_pin.sym} 0 930 0 0 {name=l63 sig_type=std_logic lab=0}
C {res.sym} 300 900 0 0 {name=RSpqb value=1k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 300 870 0 0 {name=l64 sig_type=std_logic lab=xp_qb}
C {lab_pin.sym} 300 930 0 0 {name=l65 sig_type=std_logic lab=sxp_qb}
C {capa.sym} 600 900 0 0 {name=CSpqb value=1u footprint=1206 device=capacitor m=1}
C {lab_pin.sym} 600 870 0 0 {name=l66 sig_type=std_logic lab=sxp_qb}
C {lab_pin.sym} 600 930 0 0 {name=l67 sig_type=std_logic lab=0}
C {res.sym} 900 900 0 0 {name=RSnqb value=1k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 900 870 0 0 {name=l68 sig_type=std_logic lab=xn_qb}
C {lab_pin.sym} 900 930 0 0 {name=l69 sig_type=std_logic lab=sxn_qb}
C {capa.sym} 1200 900 0 0 {name=CSnqb value=1u footprint=1206 device=capacitor m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l70 sig_type=std_logic lab=sxn_qb}
C {lab_pin.sym} 1200 930 0 0 {name=l71 sig_type=std_logic lab=0}
C {vsource.sym} 1500 900 0 0 {name=VTPqb value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 1500 870 0 0 {name=l72 sig_type=std_logic lab=fbp_qb}
C {lab_pin.sym} 1500 930 0 0 {name=l73 sig_type=std_logic lab=outp_qb}
C {vsource.sym} 1800 900 0 0 {name=VTNqb value="dc 0 ac 0 180" savecurrent=false}
C {lab_pin.sym} 1800 870 0 0 {name=l74 sig_type=std_logic lab=fbn_qb}
C {lab_pin.sym} 1800 930 0 0 {name=l75 sig_type=std_logic lab=outn_qb}
C {isource.sym} 2100 900 0 0 {name=ITPqb value="dc 0 ac 1"}
C {lab_pin.sym} 2100 870 0 0 {name=l76 sig_type=std_logic lab=0}
C {lab_pin.sym} 2100 930 0 0 {name=l77 sig_type=std_logic lab=outp_qb}
C {isource.sym} 0 1200 0 0 {name=ITNqb value="dc 0 ac 1 180"}
C {lab_pin.sym} 0 1170 0 0 {name=l78 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 1230 0 0 {name=l79 sig_type=std_logic lab=outn_qb}
C {ota_q.sym} 300 1200 0 0 {name=XAqb}
C {lab_pin.sym} 200 1200 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 1220 0 0 {name=l81 sig_type=std_logic lab=0}
C {lab_pin.sym} 200 1240 0 0 {name=l82 sig_type=std_logic lab=gp_qb}
C {lab_pin.sym} 200 1260 0 0 {name=l83 sig_type=std_logic lab=gn_qb}
C {lab_pin.sym} 200 1280 0 0 {name=l84 sig_type=std_logic lab=outp_qb}
C {lab_pin.sym} 200 1300 0 0 {name=l85 sig_type=std_logic lab=outn_qb}
C {lab_pin.sym} 200 1320 0 0 {name=l86 sig_type=std_logic lab=d1p_qb}
C {lab_pin.sym} 200 1340 0 0 {name=l87 sig_type=std_logic lab=d1n_qb}
C {lab_pin.sym} 200 1360 0 0 {name=l88 sig_type=std_logic lab=vref1_qb}
C {lab_pin.sym} 200 1380 0 0 {name=l89 sig_type=std_logic lab=ibias_qb}
C {tia_rauch.sym} 600 1200 0 0 {name=XRqb}
C {lab_pin.sym} 500 1200 0 0 {name=l90 sig_type=std_logic lab=xp_qb}
C {lab_pin.sym} 500 1220 0 0 {name=l91 sig_type=std_logic lab=xn_qb}
C {lab_pin.sym} 500 1240 0 0 {name=l92 sig_type=std_logic lab=gp_qb}
C {lab_pin.sym} 500 1260 0 0 {name=l93 sig_type=std_logic lab=gn_qb}
C {lab_pin.sym} 500 1280 0 0 {name=l94 sig_type=std_logic lab=fbp_qb}
C {lab_pin.sym} 500 1300 0 0 {name=l95 sig_type=std_logic lab=fbn_qb}
C {lab_pin.sym} 500 1320 0 0 {name=l96 sig_type=std_logic lab=0}
C {code_shown.sym} -900 -200 0 0 {name=CTL only_toplevel=false value=".include corner.inc
* bench-only clamp diodes (off in normal operation)
.model dclamp d is=1e-15 n=1
DHd1pqa d1p_qa VDD dclamp
DLd1pqa 0 d1p_qa dclamp
DHd1nqa d1n_qa VDD dclamp
DLd1nqa 0 d1n_qa dclamp
DHgpqa gp_qa VDD dclamp
DLgpqa 0 gp_qa dclamp
DHgnqa gn_qa VDD dclamp
DLgnqa 0 gn_qa dclamp
DHxpqa xp_qa VDD dclamp
DLxpqa 0 xp_qa dclamp
DHxnqa xn_qa VDD dclamp
DLxnqa 0 xn_qa dclamp
DHoutpqa outp_qa VDD dclamp
DLoutpqa 0 outp_qa dclamp
DHoutnqa outn_qa VDD dclamp
DLoutnqa 0 outn_qa dclamp
DHxc1_sqa xaqa.xc1.s VDD dclamp
DLxc1_sqa 0 xaqa.xc1.s dclamp
DHxc2_sqa xaqa.xc2.s VDD dclamp
DLxc2_sqa 0 xaqa.xc2.s dclamp
DHcmrefqa xaqa.cmref VDD dclamp
DLcmrefqa 0 xaqa.cmref dclamp
DHo2pqa xaqa.o2p VDD dclamp
DLo2pqa 0 xaqa.o2p dclamp
DHo2nqa xaqa.o2n VDD dclamp
DLo2nqa 0 xaqa.o2n dclamp
DHcm2qa xaqa.cm2 VDD dclamp
DLcm2qa 0 xaqa.cm2 dclamp
DHmpqa xaqa.mp VDD dclamp
DLmpqa 0 xaqa.mp dclamp
DHmnqa xaqa.mn VDD dclamp
DLmnqa 0 xaqa.mn dclamp
DHt2qa xaqa.t2 VDD dclamp
DLt2qa 0 xaqa.t2 dclamp
DHd1pqb d1p_qb VDD dclamp
DLd1pqb 0 d1p_qb dclamp
DHd1nqb d1n_qb VDD dclamp
DLd1nqb 0 d1n_qb dclamp
DHgpqb gp_qb VDD dclamp
DLgpqb 0 gp_qb dclamp
DHgnqb gn_qb VDD dclamp
DLgnqb 0 gn_qb dclamp
DHxpqb xp_qb VDD dclamp
DLxpqb 0 xp_qb dclamp
DHxnqb xn_qb VDD dclamp
DLxnqb 0 xn_qb dclamp
DHoutpqb outp_qb VDD dclamp
DLoutpqb 0 outp_qb dclamp
DHoutnqb outn_qb VDD dclamp
DLoutnqb 0 outn_qb dclamp
DHxc1_sqb xaqb.xc1.s VDD dclamp
DLxc1_sqb 0 xaqb.xc1.s dclamp
DHxc2_sqb xaqb.xc2.s VDD dclamp
DLxc2_sqb 0 xaqb.xc2.s dclamp
DHcmrefqb xaqb.cmref VDD dclamp
DLcmrefqb 0 xaqb.cmref dclamp
DHo2pqb xaqb.o2p VDD dclamp
DLo2pqb 0 xaqb.o2p dclamp
DHo2nqb xaqb.o2n VDD dclamp
DLo2nqb 0 xaqb.o2n dclamp
DHcm2qb xaqb.cm2 VDD dclamp
DLcm2qb 0 xaqb.cm2 dclamp
DHmpqb xaqb.mp VDD dclamp
DLmpqb 0 xaqb.mp dclamp
DHmnqb xaqb.mn VDD dclamp
DLmnqb 0 xaqb.mn dclamp
DHt2qb xaqb.t2 VDD dclamp
DLt2qb 0 xaqb.t2 dclamp
.nodeset v(vref1_qa)=0.9 v(vref1_qb)=0.9
+ v(d1p_qa)=0.42 v(d1n_qa)=0.42 v(gp_qa)=0.7 v(gn_qa)=0.7 v(xp_qa)=0.7 v(xn_qa)=0.7
+ v(outp_qa)=0.7 v(outn_qa)=0.7 v(xaqa.o2p)=0.62 v(xaqa.o2n)=0.62 v(xaqa.cm2)=0.3
+ v(xaqa.cmref)=1.05 v(xaqa.xc2.s)=1.0 v(xaqa.xc1.s)=0.42
+ v(d1p_qb)=0.42 v(d1n_qb)=0.42 v(gp_qb)=0.7 v(gn_qb)=0.7 v(xp_qb)=0.7 v(xn_qb)=0.7
+ v(outp_qb)=0.7 v(outn_qb)=0.7 v(xaqb.o2p)=0.62 v(xaqb.o2n)=0.62 v(xaqb.cm2)=0.3
+ v(xaqb.cmref)=1.05 v(xaqb.xc2.s)=1.0 v(xaqb.xc1.s)=0.42
.control
echo \\"# loop_meas\\" > result.txt
let vddv = @vdd[dc]
let meth = 1
ac dec 40 10k 10G
let dp1 = @m.xaqa.xm1p.msky130_fd_pr__nfet_01v8[vds]
let dp2 = @m.xaqa.xm3p.msky130_fd_pr__nfet_01v8[vds]
let dp3 = @m.xaqb.xm1p.msky130_fd_pr__nfet_01v8[vds]
let dp4 = @m.xaqb.xm3p.msky130_fd_pr__nfet_01v8[vds]
let dp5 = @m.xaqa.xm1p.msky130_fd_pr__nfet_01v8[vgs]
let dp6 = @m.xaqa.xm1p.msky130_fd_pr__nfet_01v8[id]
let dp7 = @m.xaqa.xm1n.msky130_fd_pr__nfet_01v8[id]
let dp8 = @m.xaqa.xmt2.msky130_fd_pr__pfet_01v8[id]
let dp9 = @m.xaqa.xm3p.msky130_fd_pr__nfet_01v8[id]
let dp10 = @m.xaqa.xm3n.msky130_fd_pr__nfet_01v8[id]
let dp11 = @m.xaqa.xc1.xmt.msky130_fd_pr__pfet_01v8[id]
let dp12 = @m.xaqa.xc2.xmt.msky130_fd_pr__nfet_01v8[id]
let dp13 = @m.xaqa.xc2.xmbn.msky130_fd_pr__pfet_01v8[id]
let dp14 = @m.xaqa.xc2.xmb.msky130_fd_pr__nfet_01v8[vgs]
let dp15 = @m.xaqa.xc2.xma.msky130_fd_pr__nfet_01v8[vgs]
let dp16 = @m.xaqa.xb.xmib.msky130_fd_pr__pfet_01v8[id]
let dp17 = @m.xaqa.xb.xmp1.msky130_fd_pr__pfet_01v8[id]
let dp18 = @m.xaqa.xb.xmp2.msky130_fd_pr__pfet_01v8[id]
let dp19 = @m.xaqa.xb.xmp3.msky130_fd_pr__pfet_01v8[id]
let dp20 = @m.xaqa.xb.xmpd.msky130_fd_pr__pfet_01v8[id]
let dp21 = @m.xaqa.xb.xmpt.msky130_fd_pr__pfet_01v8[id]
let dp22 = @m.xaqa.xb.xmpq.msky130_fd_pr__pfet_01v8[id]
let dp23 = @m.xaqa.xb.xmpx.msky130_fd_pr__pfet_01v8[id]
let dp24 = @m.xaqa.xb.xmc.msky130_fd_pr__nfet_01v8[id]
let vd1a = 0 + dp1
let voa = 0 + dp2
let vd1b = 0 + dp3
let vob = 0 + dp4
let vg1 = 0 + dp5
let vd1 = vd1a
let vo = voa
let i1 = abs(dp6) + abs(dp7)
let i2 = abs(dp8)
let i3 = abs(dp9) + abs(dp10)
let ic1 = abs(dp11)
let ic2 = abs(dp12) + abs(dp13)
let dcm2 = dp14 - dp15
let ib = abs(dp16)+abs(dp17)+abs(dp18)+abs(dp19)+abs(dp20)+abs(dp21)+abs(dp22)+abs(dp23) + abs(dp24)
let ibb = i2 + i3 + ic1 + ic2 + ib
let ok_q = (abs(vd1a - 0.42) lt 0.1) and (voa gt 0.3) and (voa lt vddv - 0.3) and (abs(dcm2) lt 0.1) and (abs(vd1b - vd1a) lt 1e-3) and (abs(vob - voa) lt 1e-3)
let vd1_q = vd1
let vg1_q = vg1
let vo_q = vo
let dcm2_q = dcm2
let i1_q = i1
let i2_q = i2
let i3_q = i3
let ic1_q = ic1
let ic2_q = ic2
let ib_q = ib
let ibb_q = ibb

let okall = ok_q
if okall eq 0
  dc temp 27 @TCOR@ @TSTEP@
  option temp=@TCOR@
  let meth = 4
  ac dec 40 10k 10G
let dp1 = @m.xaqa.xm1p.msky130_fd_pr__nfet_01v8[vds]
let dp2 = @m.xaqa.xm3p.msky130_fd_pr__nfet_01v8[vds]
let dp3 = @m.xaqb.xm1p.msky130_fd_pr__nfet_01v8[vds]
let dp4 = @m.xaqb.xm3p.msky130_fd_pr__nfet_01v8[vds]
let dp5 = @m.xaqa.xm1p.msky130_fd_pr__nfet_01v8[vgs]
let dp6 = @m.xaqa.xm1p.msky130_fd_pr__nfet_01v8[id]
let dp7 = @m.xaqa.xm1n.msky130_fd_pr__nfet_01v8[id]
let dp8 = @m.xaqa.xmt2.msky130_fd_pr__pfet_01v8[id]
let dp9 = @m.xaqa.xm3p.msky130_fd_pr__nfet_01v8[id]
let dp10 = @m.xaqa.xm3n.msky130_fd_pr__nfet_01v8[id]
let dp11 = @m.xaqa.xc1.xmt.msky130_fd_pr__pfet_01v8[id]
let dp12 = @m.xaqa.xc2.xmt.msky130_fd_pr__nfet_01v8[id]
let dp13 = @m.xaqa.xc2.xmbn.msky130_fd_pr__pfet_01v8[id]
let dp14 = @m.xaqa.xc2.xmb.msky130_fd_pr__nfet_01v8[vgs]
let dp15 = @m.xaqa.xc2.xma.msky130_fd_pr__nfet_01v8[vgs]
let dp16 = @m.xaqa.xb.xmib.msky130_fd_pr__pfet_01v8[id]
let dp17 = @m.xaqa.xb.xmp1.msky130_fd_pr__pfet_01v8[id]
let dp18 = @m.xaqa.xb.xmp2.msky130_fd_pr__pfet_01v8[id]
let dp19 = @m.xaqa.xb.xmp3.msky130_fd_pr__pfet_01v8[id]
let dp20 = @m.xaqa.xb.xmpd.msky130_fd_pr__pfet_01v8[id]
let dp21 = @m.xaqa.xb.xmpt.msky130_fd_pr__pfet_01v8[id]
let dp22 = @m.xaqa.xb.xmpq.msky130_fd_pr__pfet_01v8[id]
let dp23 = @m.xaqa.xb.xmpx.msky130_fd_pr__pfet_01v8[id]
let dp24 = @m.xaqa.xb.xmc.msky130_fd_pr__nfet_01v8[id]
let vd1a = 0 + dp1
let voa = 0 + dp2
let vd1b = 0 + dp3
let vob = 0 + dp4
let vg1 = 0 + dp5
let vd1 = vd1a
let vo = voa
let i1 = abs(dp6) + abs(dp7)
let i2 = abs(dp8)
let i3 = abs(dp9) + abs(dp10)
let ic1 = abs(dp11)
let ic2 = abs(dp12) + abs(dp13)
let dcm2 = dp14 - dp15
let ib = abs(dp16)+abs(dp17)+abs(dp18)+abs(dp19)+abs(dp20)+abs(dp21)+abs(dp22)+abs(dp23) + abs(dp24)
let ibb = i2 + i3 + ic1 + ic2 + ib
let ok_q = (abs(vd1a - 0.42) lt 0.1) and (voa gt 0.3) and (voa lt vddv - 0.3) and (abs(dcm2) lt 0.1) and (abs(vd1b - vd1a) lt 1e-3) and (abs(vob - voa) lt 1e-3)
let vd1_q = vd1
let vg1_q = vg1
let vo_q = vo
let dcm2_q = dcm2
let i1_q = i1
let i2_q = i2
let i3_q = i3
let ic1_q = ic1
let ic2_q = ic2
let ib_q = ib
let ibb_q = ibb

let okall = ok_q

end
if okall eq 0
  option noopiter gminsteps=0
  let meth = 2
  ac dec 40 10k 10G
let dp1 = @m.xaqa.xm1p.msky130_fd_pr__nfet_01v8[vds]
let dp2 = @m.xaqa.xm3p.msky130_fd_pr__nfet_01v8[vds]
let dp3 = @m.xaqb.xm1p.msky130_fd_pr__nfet_01v8[vds]
let dp4 = @m.xaqb.xm3p.msky130_fd_pr__nfet_01v8[vds]
let dp5 = @m.xaqa.xm1p.msky130_fd_pr__nfet_01v8[vgs]
let dp6 = @m.xaqa.xm1p.msky130_fd_pr__nfet_01v8[id]
let dp7 = @m.xaqa.xm1n.msky130_fd_pr__nfet_01v8[id]
let dp8 = @m.xaqa.xmt2.msky130_fd_pr__pfet_01v8[id]
let dp9 = @m.xaqa.xm3p.msky130_fd_pr__nfet_01v8[id]
let dp10 = @m.xaqa.xm3n.msky130_fd_pr__nfet_01v8[id]
let dp11 = @m.xaqa.xc1.xmt.msky130_fd_pr__pfet_01v8[id]
let dp12 = @m.xaqa.xc2.xmt.msky130_fd_pr__nfet_01v8[id]
let dp13 = @m.xaqa.xc2.xmbn.msky130_fd_pr__pfet_01v8[id]
let dp14 = @m.xaqa.xc2.xmb.msky130_fd_pr__nfet_01v8[vgs]
let dp15 = @m.xaqa.xc2.xma.msky130_fd_pr__nfet_01v8[vgs]
let dp16 = @m.xaqa.xb.xmib.msky130_fd_pr__pfet_01v8[id]
let dp17 = @m.xaqa.xb.xmp1.msky130_fd_pr__pfet_01v8[id]
let dp18 = @m.xaqa.xb.xmp2.msky130_fd_pr__pfet_01v8[id]
let dp19 = @m.xaqa.xb.xmp3.msky130_fd_pr__pfet_01v8[id]
let dp20 = @m.xaqa.xb.xmpd.msky130_fd_pr__pfet_01v8[id]
let dp21 = @m.xaqa.xb.xmpt.msky130_fd_pr__pfet_01v8[id]
let dp22 = @m.xaqa.xb.xmpq.msky130_fd_pr__pfet_01v8[id]
let dp23 = @m.xaqa.xb.xmpx.msky130_fd_pr__pfet_01v8[id]
let dp24 = @m.xaqa.xb.xmc.msky130_fd_pr__nfet_01v8[id]
let vd1a = 0 + dp1
let voa = 0 + dp2
let vd1b = 0 + dp3
let vob = 0 + dp4
let vg1 = 0 + dp5
let vd1 = vd1a
let vo = voa
let i1 = abs(dp6) + abs(dp7)
let i2 = abs(dp8)
let i3 = abs(dp9) + abs(dp10)
let ic1 = abs(dp11)
let ic2 = abs(dp12) + abs(dp13)
let dcm2 = dp14 - dp15
let ib = abs(dp16)+abs(dp17)+abs(dp18)+abs(dp19)+abs(dp20)+abs(dp21)+abs(dp22)+abs(dp23) + abs(dp24)
let ibb = i2 + i3 + ic1 + ic2 + ib
let ok_q = (abs(vd1a - 0.42) lt 0.1) and (voa gt 0.3) and (voa lt vddv - 0.3) and (abs(dcm2) lt 0.1) and (abs(vd1b - vd1a) lt 1e-3) and (abs(vob - voa) lt 1e-3)
let vd1_q = vd1
let vg1_q = vg1
let vo_q = vo
let dcm2_q = dcm2
let i1_q = i1
let i2_q = i2
let i3_q = i3
let ic1_q = ic1
let ic2_q = ic2
let ib_q = ib
let ibb_q = ibb

let okall = ok_q

end
if okall eq 0
  option noopiter gminsteps=20 srcsteps=0
  let meth = 3
  ac dec 40 10k 10G
let dp1 = @m.xaqa.xm1p.msky130_fd_pr__nfet_01v8[vds]
let dp2 = @m.xaqa.xm3p.msky130_fd_pr__nfet_01v8[vds]
let dp3 = @m.xaqb.xm1p.msky130_fd_pr__nfet_01v8[vds]
let dp4 = @m.xaqb.xm3p.msky130_fd_pr__nfet_01v8[vds]
let dp5 = @m.xaqa.xm1p.msky130_fd_pr__nfet_01v8[vgs]
let dp6 = @m.xaqa.xm1p.msky130_fd_pr__nfet_01v8[id]
let dp7 = @m.xaqa.xm1n.msky130_fd_pr__nfet_01v8[id]
let dp8 = @m.xaqa.xmt2.msky130_fd_pr__pfet_01v8[id]
let dp9 = @m.xaqa.xm3p.msky130_fd_pr__nfet_01v8[id]
let dp10 = @m.xaqa.xm3n.msky130_fd_pr__nfet_01v8[id]
let dp11 = @m.xaqa.xc1.xmt.msky130_fd_pr__pfet_01v8[id]
let dp12 = @m.xaqa.xc2.xmt.msky130_fd_pr__nfet_01v8[id]
let dp13 = @m.xaqa.xc2.xmbn.msky130_fd_pr__pfet_01v8[id]
let dp14 = @m.xaqa.xc2.xmb.msky130_fd_pr__nfet_01v8[vgs]
let dp15 = @m.xaqa.xc2.xma.msky130_fd_pr__nfet_01v8[vgs]
let dp16 = @m.xaqa.xb.xmib.msky130_fd_pr__pfet_01v8[id]
let dp17 = @m.xaqa.xb.xmp1.msky130_fd_pr__pfet_01v8[id]
let dp18 = @m.xaqa.xb.xmp2.msky130_fd_pr__pfet_01v8[id]
let dp19 = @m.xaqa.xb.xmp3.msky130_fd_pr__pfet_01v8[id]
let dp20 = @m.xaqa.xb.xmpd.msky130_fd_pr__pfet_01v8[id]
let dp21 = @m.xaqa.xb.xmpt.msky130_fd_pr__pfet_01v8[id]
let dp22 = @m.xaqa.xb.xmpq.msky130_fd_pr__pfet_01v8[id]
let dp23 = @m.xaqa.xb.xmpx.msky130_fd_pr__pfet_01v8[id]
let dp24 = @m.xaqa.xb.xmc.msky130_fd_pr__nfet_01v8[id]
let vd1a = 0 + dp1
let voa = 0 + dp2
let vd1b = 0 + dp3
let vob = 0 + dp4
let vg1 = 0 + dp5
let vd1 = vd1a
let vo = voa
let i1 = abs(dp6) + abs(dp7)
let i2 = abs(dp8)
let i3 = abs(dp9) + abs(dp10)
let ic1 = abs(dp11)
let ic2 = abs(dp12) + abs(dp13)
let dcm2 = dp14 - dp15
let ib = abs(dp16)+abs(dp17)+abs(dp18)+abs(dp19)+abs(dp20)+abs(dp21)+abs(dp22)+abs(dp23) + abs(dp24)
let ibb = i2 + i3 + ic1 + ic2 + ib
let ok_q = (abs(vd1a - 0.42) lt 0.1) and (voa gt 0.3) and (voa lt vddv - 0.3) and (abs(dcm2) lt 0.1) and (abs(vd1b - vd1a) lt 1e-3) and (abs(vob - voa) lt 1e-3)
let vd1_q = vd1
let vg1_q = vg1
let vo_q = vo
let dcm2_q = dcm2
let i1_q = i1
let i2_q = i2
let i3_q = i3
let ic1_q = ic1
let ic2_q = ic2
let ib_q = ib
let ibb_q = ibb

let okall = ok_q

end
if okall eq 0
  let meth = 0
end
echo \\"op_method $&meth\\" >> result.txt
let e_vd1 = mean(vd1_q)
echo \\"vd1_cm_q $&e_vd1\\" >> result.txt
let e_vg1 = mean(vg1_q)
echo \\"vg1_cm_q $&e_vg1\\" >> result.txt
let e_vo = mean(vo_q)
echo \\"vout_cm_q $&e_vo\\" >> result.txt
let e_dcm2 = mean(dcm2_q)
echo \\"dcm2_q $&e_dcm2\\" >> result.txt
let e_i1 = mean(i1_q)
echo \\"i_stage1_q $&e_i1\\" >> result.txt
let e_i2 = mean(i2_q)
echo \\"i_stage2_q $&e_i2\\" >> result.txt
let e_i3 = mean(i3_q)
echo \\"i_stage3_q $&e_i3\\" >> result.txt
let e_ic1 = mean(ic1_q)
echo \\"i_cmfb1_q $&e_ic1\\" >> result.txt
let e_ic2 = mean(ic2_q)
echo \\"i_cmfb2_q $&e_ic2\\" >> result.txt
let e_ib = mean(ib_q)
echo \\"i_bias_q $&e_ib\\" >> result.txt
let e_ibb = mean(ibb_q)
echo \\"i_bb_q $&e_ibb\\" >> result.txt
let tv = -(v(outp_qa)-v(outn_qa))/(v(fbp_qa)-v(fbn_qa))
let isent = -(i(vtpqb)-i(vtnqb))/2
let ti = -(isent-1)/isent
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac lg2m find tdb at=2e6
meas ac fc when tdb=0 fall=last
meas ac phc find tph when tdb=0 fall=last
let pm = 180 + phc
echo \\"tia_lg_2m_q $&lg2m\\" >> result.txt
echo \\"tia_fc_q $&fc\\" >> result.txt
echo \\"tia_pm_q $&pm\\" >> result.txt
wrdata loop_q.txt tdb tph
.endc"}
