v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 0 0 0 0 {name=VDD value="'vdd'" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} 300 0 0 0 {name=VSW value="0" savecurrent=false}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=sw}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {isource.sym} 600 0 0 0 {name=IBIa value="5u"}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=ibias_ia}
C {bsource.sym} 900 0 0 0 {name=BAIpa VAR=I FUNC="0.7m*tanh(max(v(d1p_ia),0)/0.1)" m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=d1p_ia}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=0}
C {res.sym} 1200 0 0 0 {name=RAIpa value=20k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=d1p_ia}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=vai_ia}
C {bsource.sym} 1500 0 0 0 {name=BAIna VAR=I FUNC="0.7m*tanh(max(v(d1n_ia),0)/0.1)" m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=d1n_ia}
C {lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=0}
C {res.sym} 1800 0 0 0 {name=RAIna value=20k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 sig_type=std_logic lab=d1n_ia}
C {lab_pin.sym} 1800 30 0 0 {name=l14 sig_type=std_logic lab=vai_ia}
C {vsource.sym} 2100 0 0 0 {name=VAIa value="1.2" savecurrent=false}
C {lab_pin.sym} 2100 -30 0 0 {name=l15 sig_type=std_logic lab=vai_ia}
C {lab_pin.sym} 2100 30 0 0 {name=l16 sig_type=std_logic lab=0}
C {vsource.sym} 0 300 0 0 {name=VR1Ia value="0.9" savecurrent=false}
C {lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=vref1_ia}
C {lab_pin.sym} 0 330 0 0 {name=l18 sig_type=std_logic lab=0}
C {res.sym} 300 300 0 0 {name=RSpia value=1k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 300 270 0 0 {name=l19 sig_type=std_logic lab=xp_ia}
C {lab_pin.sym} 300 330 0 0 {name=l20 sig_type=std_logic lab=sxp_ia}
C {capa.sym} 600 300 0 0 {name=CSpia value=1u footprint=1206 device=capacitor m=1}
C {lab_pin.sym} 600 270 0 0 {name=l21 sig_type=std_logic lab=sxp_ia}
C {lab_pin.sym} 600 330 0 0 {name=l22 sig_type=std_logic lab=0}
C {res.sym} 900 300 0 0 {name=RSnia value=1k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 900 270 0 0 {name=l23 sig_type=std_logic lab=xn_ia}
C {lab_pin.sym} 900 330 0 0 {name=l24 sig_type=std_logic lab=sxn_ia}
C {capa.sym} 1200 300 0 0 {name=CSnia value=1u footprint=1206 device=capacitor m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l25 sig_type=std_logic lab=sxn_ia}
C {lab_pin.sym} 1200 330 0 0 {name=l26 sig_type=std_logic lab=0}
C {isource.sym} 1500 300 0 0 {name=IINia value="dc 0 ac 1"}
C {lab_pin.sym} 1500 270 0 0 {name=l27 sig_type=std_logic lab=xn_ia}
C {lab_pin.sym} 1500 330 0 0 {name=l28 sig_type=std_logic lab=xp_ia}
C {bsource.sym} 1800 300 0 0 {name=BSWia VAR=I FUNC="v(sw)*1e-4" m=1}
C {lab_pin.sym} 1800 270 0 0 {name=l29 sig_type=std_logic lab=xn_ia}
C {lab_pin.sym} 1800 330 0 0 {name=l30 sig_type=std_logic lab=xp_ia}
C {tia_i.sym} 2100 300 0 0 {name=XTia}
C {lab_pin.sym} 2000 300 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 320 0 0 {name=l32 sig_type=std_logic lab=0}
C {lab_pin.sym} 2000 340 0 0 {name=l33 sig_type=std_logic lab=xp_ia}
C {lab_pin.sym} 2000 360 0 0 {name=l34 sig_type=std_logic lab=xn_ia}
C {lab_pin.sym} 2000 380 0 0 {name=l35 sig_type=std_logic lab=outp_ia}
C {lab_pin.sym} 2000 400 0 0 {name=l36 sig_type=std_logic lab=outn_ia}
C {lab_pin.sym} 2000 420 0 0 {name=l37 sig_type=std_logic lab=d1p_ia}
C {lab_pin.sym} 2000 440 0 0 {name=l38 sig_type=std_logic lab=d1n_ia}
C {lab_pin.sym} 2000 460 0 0 {name=l39 sig_type=std_logic lab=vref1_ia}
C {lab_pin.sym} 2000 480 0 0 {name=l40 sig_type=std_logic lab=ibias_ia}
C {isource.sym} 0 600 0 0 {name=IBQa value="5u"}
C {lab_pin.sym} 0 570 0 0 {name=l41 sig_type=std_logic lab=ibias_qa}
C {lab_pin.sym} 0 630 0 0 {name=l42 sig_type=std_logic lab=0}
C {bsource.sym} 300 600 0 0 {name=BAQpa VAR=I FUNC="0.53m*tanh(max(v(VDD)-v(d1p_qa),0)/0.1)" m=1}
C {lab_pin.sym} 300 570 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 630 0 0 {name=l44 sig_type=std_logic lab=d1p_qa}
C {res.sym} 600 600 0 0 {name=RAQpa value=20k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 600 570 0 0 {name=l45 sig_type=std_logic lab=d1p_qa}
C {lab_pin.sym} 600 630 0 0 {name=l46 sig_type=std_logic lab=vai_qa}
C {bsource.sym} 900 600 0 0 {name=BAQna VAR=I FUNC="0.53m*tanh(max(v(VDD)-v(d1n_qa),0)/0.1)" m=1}
C {lab_pin.sym} 900 570 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 630 0 0 {name=l48 sig_type=std_logic lab=d1n_qa}
C {res.sym} 1200 600 0 0 {name=RAQna value=20k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l49 sig_type=std_logic lab=d1n_qa}
C {lab_pin.sym} 1200 630 0 0 {name=l50 sig_type=std_logic lab=vai_qa}
C {vsource.sym} 1500 600 0 0 {name=VAQa value="0.42" savecurrent=false}
C {lab_pin.sym} 1500 570 0 0 {name=l51 sig_type=std_logic lab=vai_qa}
C {lab_pin.sym} 1500 630 0 0 {name=l52 sig_type=std_logic lab=0}
C {vsource.sym} 1800 600 0 0 {name=VR1Qa value="0.9" savecurrent=false}
C {lab_pin.sym} 1800 570 0 0 {name=l53 sig_type=std_logic lab=vref1_qa}
C {lab_pin.sym} 1800 630 0 0 {name=l54 sig_type=std_logic lab=0}
C {res.sym} 2100 600 0 0 {name=RSpqa value=1k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 2100 570 0 0 {name=l55 sig_type=std_logic lab=xp_qa}
C {lab_pin.sym} 2100 630 0 0 {name=l56 sig_type=std_logic lab=sxp_qa}
C {capa.sym} 0 900 0 0 {name=CSpqa value=1u footprint=1206 device=capacitor m=1}
C {lab_pin.sym} 0 870 0 0 {name=l57 sig_type=std_logic lab=sxp_qa}
C {lab_pin.sym} 0 930 0 0 {name=l58 sig_type=std_logic lab=0}
C {res.sym} 300 900 0 0 {name=RSnqa value=1k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 300 870 0 0 {name=l59 sig_type=std_logic lab=xn_qa}
C {lab_pin.sym} 300 930 0 0 {name=l60 sig_type=std_logic lab=sxn_qa}
C {capa.sym} 600 900 0 0 {name=CSnqa value=1u footprint=1206 device=capacitor m=1}
C {lab_pin.sym} 600 870 0 0 {name=l61 sig_type=std_logic lab=sxn_qa}
C {lab_pin.sym} 600 930 0 0 {name=l62 sig_type=std_logic lab=0}
C {isource.sym} 900 900 0 0 {name=IINqa value="dc 0 ac 1"}
C {lab_pin.sym} 900 870 0 0 {name=l63 sig_type=std_logic lab=xn_qa}
C {lab_pin.sym} 900 930 0 0 {name=l64 sig_type=std_logic lab=xp_qa}
C {bsource.sym} 1200 900 0 0 {name=BSWqa VAR=I FUNC="v(sw)*1e-4" m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l65 sig_type=std_logic lab=xn_qa}
C {lab_pin.sym} 1200 930 0 0 {name=l66 sig_type=std_logic lab=xp_qa}
C {tia_q.sym} 1500 900 0 0 {name=XTqa}
C {lab_pin.sym} 1400 900 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 920 0 0 {name=l68 sig_type=std_logic lab=0}
C {lab_pin.sym} 1400 940 0 0 {name=l69 sig_type=std_logic lab=xp_qa}
C {lab_pin.sym} 1400 960 0 0 {name=l70 sig_type=std_logic lab=xn_qa}
C {lab_pin.sym} 1400 980 0 0 {name=l71 sig_type=std_logic lab=outp_qa}
C {lab_pin.sym} 1400 1000 0 0 {name=l72 sig_type=std_logic lab=outn_qa}
C {lab_pin.sym} 1400 1020 0 0 {name=l73 sig_type=std_logic lab=d1p_qa}
C {lab_pin.sym} 1400 1040 0 0 {name=l74 sig_type=std_logic lab=d1n_qa}
C {lab_pin.sym} 1400 1060 0 0 {name=l75 sig_type=std_logic lab=vref1_qa}
C {lab_pin.sym} 1400 1080 0 0 {name=l76 sig_type=std_logic lab=ibias_qa}
C {code_shown.sym} -900 -200 0 0 {name=CTL only_toplevel=false value=".include corner.inc
* bench-only clamp diodes (off in normal operation)
.model dclamp d is=1e-15 n=1
DHd1pia d1p_ia VDD dclamp
DLd1pia 0 d1p_ia dclamp
DHd1nia d1n_ia VDD dclamp
DLd1nia 0 d1n_ia dclamp
DHgpia xtia.gp VDD dclamp
DLgpia 0 xtia.gp dclamp
DHgnia xtia.gn VDD dclamp
DLgnia 0 xtia.gn dclamp
DHxpia xp_ia VDD dclamp
DLxpia 0 xp_ia dclamp
DHxnia xn_ia VDD dclamp
DLxnia 0 xn_ia dclamp
DHoutpia outp_ia VDD dclamp
DLoutpia 0 outp_ia dclamp
DHoutnia outn_ia VDD dclamp
DLoutnia 0 outn_ia dclamp
DHxc1_sia xtia.xa.xc1.s VDD dclamp
DLxc1_sia 0 xtia.xa.xc1.s dclamp
DHxc2_sia xtia.xa.xc2.s VDD dclamp
DLxc2_sia 0 xtia.xa.xc2.s dclamp
DHcmrefia xtia.xa.cmref VDD dclamp
DLcmrefia 0 xtia.xa.cmref dclamp
DHo2pia xtia.xa.o2p VDD dclamp
DLo2pia 0 xtia.xa.o2p dclamp
DHo2nia xtia.xa.o2n VDD dclamp
DLo2nia 0 xtia.xa.o2n dclamp
DHcm2ia xtia.xa.cm2 VDD dclamp
DLcm2ia 0 xtia.xa.cm2 dclamp
DHmpia xtia.xa.mp VDD dclamp
DLmpia 0 xtia.xa.mp dclamp
DHmnia xtia.xa.mn VDD dclamp
DLmnia 0 xtia.xa.mn dclamp
DHt2ia xtia.xa.t2 VDD dclamp
DLt2ia 0 xtia.xa.t2 dclamp
DHd1pqa d1p_qa VDD dclamp
DLd1pqa 0 d1p_qa dclamp
DHd1nqa d1n_qa VDD dclamp
DLd1nqa 0 d1n_qa dclamp
DHgpqa xtqa.gp VDD dclamp
DLgpqa 0 xtqa.gp dclamp
DHgnqa xtqa.gn VDD dclamp
DLgnqa 0 xtqa.gn dclamp
DHxpqa xp_qa VDD dclamp
DLxpqa 0 xp_qa dclamp
DHxnqa xn_qa VDD dclamp
DLxnqa 0 xn_qa dclamp
DHoutpqa outp_qa VDD dclamp
DLoutpqa 0 outp_qa dclamp
DHoutnqa outn_qa VDD dclamp
DLoutnqa 0 outn_qa dclamp
DHxc1_sqa xtqa.xa.xc1.s VDD dclamp
DLxc1_sqa 0 xtqa.xa.xc1.s dclamp
DHxc2_sqa xtqa.xa.xc2.s VDD dclamp
DLxc2_sqa 0 xtqa.xa.xc2.s dclamp
DHcmrefqa xtqa.xa.cmref VDD dclamp
DLcmrefqa 0 xtqa.xa.cmref dclamp
DHo2pqa xtqa.xa.o2p VDD dclamp
DLo2pqa 0 xtqa.xa.o2p dclamp
DHo2nqa xtqa.xa.o2n VDD dclamp
DLo2nqa 0 xtqa.xa.o2n dclamp
DHcm2qa xtqa.xa.cm2 VDD dclamp
DLcm2qa 0 xtqa.xa.cm2 dclamp
DHmpqa xtqa.xa.mp VDD dclamp
DLmpqa 0 xtqa.xa.mp dclamp
DHmnqa xtqa.xa.mn VDD dclamp
DLmnqa 0 xtqa.xa.mn dclamp
DHt2qa xtqa.xa.t2 VDD dclamp
DLt2qa 0 xtqa.xa.t2 dclamp
.nodeset v(vref1_ia)=0.9
+ v(d1p_ia)=1.2 v(d1n_ia)=1.2 v(xtia.gp)=0.9 v(xtia.gn)=0.9 v(xp_ia)=0.9 v(xn_ia)=0.9
+ v(outp_ia)=0.9 v(outn_ia)=0.9 v(xtia.xa.o2p)=0.95 v(xtia.xa.o2n)=0.95 v(xtia.xa.cm2)=0.75
+ v(xtia.xa.cmref)=0.63 v(xtia.xa.xc2.s)=0.63 v(xtia.xa.xc1.s)=0.9
+ v(d1p_qa)=0.42 v(d1n_qa)=0.42 v(xtqa.gp)=0.7 v(xtqa.gn)=0.7 v(xp_qa)=0.7 v(xn_qa)=0.7
+ v(outp_qa)=0.7 v(outn_qa)=0.7 v(xtqa.xa.o2p)=0.62 v(xtqa.xa.o2n)=0.62 v(xtqa.xa.cm2)=0.3
+ v(xtqa.xa.cmref)=1.05 v(xtqa.xa.xc2.s)=1.0 v(xtqa.xa.xc1.s)=0.42
.control
echo \\"# ac_meas\\" > result.txt
let vddv = @vdd[dc]
let meth = 1
ac dec 20 1k 1G
let dp1 = @m.xtia.xa.xm1p.msky130_fd_pr__pfet_01v8[vds]
let dp2 = @m.xtia.xa.xm3p.msky130_fd_pr__pfet_01v8[vds]
let dp3 = @m.xtia.xa.xm1p.msky130_fd_pr__pfet_01v8[vgs]
let dp4 = @m.xtia.xa.xm1p.msky130_fd_pr__pfet_01v8[id]
let dp5 = @m.xtia.xa.xm1n.msky130_fd_pr__pfet_01v8[id]
let dp6 = @m.xtia.xa.xmt2.msky130_fd_pr__nfet_01v8[id]
let dp7 = @m.xtia.xa.xm3p.msky130_fd_pr__pfet_01v8[id]
let dp8 = @m.xtia.xa.xm3n.msky130_fd_pr__pfet_01v8[id]
let dp9 = @m.xtia.xa.xc1.xmt.msky130_fd_pr__nfet_01v8[id]
let dp10 = @m.xtia.xa.xc2.xmt.msky130_fd_pr__pfet_01v8[id]
let dp11 = @m.xtia.xa.xc2.xmbn.msky130_fd_pr__nfet_01v8[id]
let dp12 = @m.xtia.xa.xc2.xmb.msky130_fd_pr__pfet_01v8[vgs]
let dp13 = @m.xtia.xa.xc2.xma.msky130_fd_pr__pfet_01v8[vgs]
let dp14 = @m.xtia.xa.xb.xmp1.msky130_fd_pr__pfet_01v8[id]
let dp15 = @m.xtia.xa.xb.xmp2.msky130_fd_pr__pfet_01v8[id]
let dp16 = @m.xtia.xa.xb.xmp3.msky130_fd_pr__pfet_01v8[id]
let dp17 = @m.xtia.xa.xb.xmpd.msky130_fd_pr__pfet_01v8[id]
let dp18 = @m.xtia.xa.xb.xmpt.msky130_fd_pr__pfet_01v8[id]
let dp19 = @m.xtia.xa.xb.xmpf.msky130_fd_pr__pfet_01v8[id]
let dp20 = @m.xtia.xa.xb.xmpf2.msky130_fd_pr__pfet_01v8[id]
let dp21 = @m.xtia.xa.xb.xmyd.msky130_fd_pr__pfet_01v8[id]
let dp22 = @m.xtia.xa.xb.xmc.msky130_fd_pr__nfet_01v8[id]
let vd1a = vddv - dp1
let voa = vddv - dp2
let vd1b = vd1a
let vob = voa
let vg1 = vddv - dp3
let vd1 = vd1a
let vo = voa
let i1 = abs(dp4) + abs(dp5)
let i2 = abs(dp6)
let i3 = abs(dp7) + abs(dp8)
let ic1 = abs(dp9)
let ic2 = abs(dp10) + abs(dp11)
let dcm2 = dp12 - dp13
let ib = abs(dp14)+abs(dp15)+abs(dp16)+abs(dp17)+abs(dp18)+abs(dp19)+abs(dp20)+abs(dp21) + abs(dp22)
let ibb = i2 + i3 + ic1 + ic2 + ib
let ok_i = (abs(vd1a - 1.2) lt 0.1) and (voa gt 0.3) and (voa lt vddv - 0.3) and (abs(dcm2) lt 0.1) and (abs(vd1b - vd1a) lt 1e-3) and (abs(vob - voa) lt 1e-3)
let vd1_i = vd1
let vg1_i = vg1
let vo_i = vo
let dcm2_i = dcm2
let i1_i = i1
let i2_i = i2
let i3_i = i3
let ic1_i = ic1
let ic2_i = ic2
let ib_i = ib
let ibb_i = ibb
let dp1 = @m.xtqa.xa.xm1p.msky130_fd_pr__nfet_01v8[vds]
let dp2 = @m.xtqa.xa.xm3p.msky130_fd_pr__nfet_01v8[vds]
let dp3 = @m.xtqa.xa.xm1p.msky130_fd_pr__nfet_01v8[vgs]
let dp4 = @m.xtqa.xa.xm1p.msky130_fd_pr__nfet_01v8[id]
let dp5 = @m.xtqa.xa.xm1n.msky130_fd_pr__nfet_01v8[id]
let dp6 = @m.xtqa.xa.xmt2.msky130_fd_pr__pfet_01v8[id]
let dp7 = @m.xtqa.xa.xm3p.msky130_fd_pr__nfet_01v8[id]
let dp8 = @m.xtqa.xa.xm3n.msky130_fd_pr__nfet_01v8[id]
let dp9 = @m.xtqa.xa.xc1.xmt.msky130_fd_pr__pfet_01v8[id]
let dp10 = @m.xtqa.xa.xc2.xmt.msky130_fd_pr__nfet_01v8[id]
let dp11 = @m.xtqa.xa.xc2.xmbn.msky130_fd_pr__pfet_01v8[id]
let dp12 = @m.xtqa.xa.xc2.xmb.msky130_fd_pr__nfet_01v8[vgs]
let dp13 = @m.xtqa.xa.xc2.xma.msky130_fd_pr__nfet_01v8[vgs]
let dp14 = @m.xtqa.xa.xb.xmib.msky130_fd_pr__pfet_01v8[id]
let dp15 = @m.xtqa.xa.xb.xmp1.msky130_fd_pr__pfet_01v8[id]
let dp16 = @m.xtqa.xa.xb.xmp2.msky130_fd_pr__pfet_01v8[id]
let dp17 = @m.xtqa.xa.xb.xmp3.msky130_fd_pr__pfet_01v8[id]
let dp18 = @m.xtqa.xa.xb.xmpd.msky130_fd_pr__pfet_01v8[id]
let dp19 = @m.xtqa.xa.xb.xmpt.msky130_fd_pr__pfet_01v8[id]
let dp20 = @m.xtqa.xa.xb.xmpq.msky130_fd_pr__pfet_01v8[id]
let dp21 = @m.xtqa.xa.xb.xmpx.msky130_fd_pr__pfet_01v8[id]
let dp22 = @m.xtqa.xa.xb.xmc.msky130_fd_pr__nfet_01v8[id]
let vd1a = 0 + dp1
let voa = 0 + dp2
let vd1b = vd1a
let vob = voa
let vg1 = 0 + dp3
let vd1 = vd1a
let vo = voa
let i1 = abs(dp4) + abs(dp5)
let i2 = abs(dp6)
let i3 = abs(dp7) + abs(dp8)
let ic1 = abs(dp9)
let ic2 = abs(dp10) + abs(dp11)
let dcm2 = dp12 - dp13
let ib = abs(dp14)+abs(dp15)+abs(dp16)+abs(dp17)+abs(dp18)+abs(dp19)+abs(dp20)+abs(dp21) + abs(dp22)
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

let okall = ok_i and ok_q
if okall eq 0
  dc temp 27 @TCOR@ @TSTEP@
  option temp=@TCOR@
  let meth = 4
  ac dec 20 1k 1G
let dp1 = @m.xtia.xa.xm1p.msky130_fd_pr__pfet_01v8[vds]
let dp2 = @m.xtia.xa.xm3p.msky130_fd_pr__pfet_01v8[vds]
let dp3 = @m.xtia.xa.xm1p.msky130_fd_pr__pfet_01v8[vgs]
let dp4 = @m.xtia.xa.xm1p.msky130_fd_pr__pfet_01v8[id]
let dp5 = @m.xtia.xa.xm1n.msky130_fd_pr__pfet_01v8[id]
let dp6 = @m.xtia.xa.xmt2.msky130_fd_pr__nfet_01v8[id]
let dp7 = @m.xtia.xa.xm3p.msky130_fd_pr__pfet_01v8[id]
let dp8 = @m.xtia.xa.xm3n.msky130_fd_pr__pfet_01v8[id]
let dp9 = @m.xtia.xa.xc1.xmt.msky130_fd_pr__nfet_01v8[id]
let dp10 = @m.xtia.xa.xc2.xmt.msky130_fd_pr__pfet_01v8[id]
let dp11 = @m.xtia.xa.xc2.xmbn.msky130_fd_pr__nfet_01v8[id]
let dp12 = @m.xtia.xa.xc2.xmb.msky130_fd_pr__pfet_01v8[vgs]
let dp13 = @m.xtia.xa.xc2.xma.msky130_fd_pr__pfet_01v8[vgs]
let dp14 = @m.xtia.xa.xb.xmp1.msky130_fd_pr__pfet_01v8[id]
let dp15 = @m.xtia.xa.xb.xmp2.msky130_fd_pr__pfet_01v8[id]
let dp16 = @m.xtia.xa.xb.xmp3.msky130_fd_pr__pfet_01v8[id]
let dp17 = @m.xtia.xa.xb.xmpd.msky130_fd_pr__pfet_01v8[id]
let dp18 = @m.xtia.xa.xb.xmpt.msky130_fd_pr__pfet_01v8[id]
let dp19 = @m.xtia.xa.xb.xmpf.msky130_fd_pr__pfet_01v8[id]
let dp20 = @m.xtia.xa.xb.xmpf2.msky130_fd_pr__pfet_01v8[id]
let dp21 = @m.xtia.xa.xb.xmyd.msky130_fd_pr__pfet_01v8[id]
let dp22 = @m.xtia.xa.xb.xmc.msky130_fd_pr__nfet_01v8[id]
let vd1a = vddv - dp1
let voa = vddv - dp2
let vd1b = vd1a
let vob = voa
let vg1 = vddv - dp3
let vd1 = vd1a
let vo = voa
let i1 = abs(dp4) + abs(dp5)
let i2 = abs(dp6)
let i3 = abs(dp7) + abs(dp8)
let ic1 = abs(dp9)
let ic2 = abs(dp10) + abs(dp11)
let dcm2 = dp12 - dp13
let ib = abs(dp14)+abs(dp15)+abs(dp16)+abs(dp17)+abs(dp18)+abs(dp19)+abs(dp20)+abs(dp21) + abs(dp22)
let ibb = i2 + i3 + ic1 + ic2 + ib
let ok_i = (abs(vd1a - 1.2) lt 0.1) and (voa gt 0.3) and (voa lt vddv - 0.3) and (abs(dcm2) lt 0.1) and (abs(vd1b - vd1a) lt 1e-3) and (abs(vob - voa) lt 1e-3)
let vd1_i = vd1
let vg1_i = vg1
let vo_i = vo
let dcm2_i = dcm2
let i1_i = i1
let i2_i = i2
let i3_i = i3
let ic1_i = ic1
let ic2_i = ic2
let ib_i = ib
let ibb_i = ibb
let dp1 = @m.xtqa.xa.xm1p.msky130_fd_pr__nfet_01v8[vds]
let dp2 = @m.xtqa.xa.xm3p.msky130_fd_pr__nfet_01v8[vds]
let dp3 = @m.xtqa.xa.xm1p.msky130_fd_pr__nfet_01v8[vgs]
let dp4 = @m.xtqa.xa.xm1p.msky130_fd_pr__nfet_01v8[id]
let dp5 = @m.xtqa.xa.xm1n.msky130_fd_pr__nfet_01v8[id]
let dp6 = @m.xtqa.xa.xmt2.msky130_fd_pr__pfet_01v8[id]
let dp7 = @m.xtqa.xa.xm3p.msky130_fd_pr__nfet_01v8[id]
let dp8 = @m.xtqa.xa.xm3n.msky130_fd_pr__nfet_01v8[id]
let dp9 = @m.xtqa.xa.xc1.xmt.msky130_fd_pr__pfet_01v8[id]
let dp10 = @m.xtqa.xa.xc2.xmt.msky130_fd_pr__nfet_01v8[id]
let dp11 = @m.xtqa.xa.xc2.xmbn.msky130_fd_pr__pfet_01v8[id]
let dp12 = @m.xtqa.xa.xc2.xmb.msky130_fd_pr__nfet_01v8[vgs]
let dp13 = @m.xtqa.xa.xc2.xma.msky130_fd_pr__nfet_01v8[vgs]
let dp14 = @m.xtqa.xa.xb.xmib.msky130_fd_pr__pfet_01v8[id]
let dp15 = @m.xtqa.xa.xb.xmp1.msky130_fd_pr__pfet_01v8[id]
let dp16 = @m.xtqa.xa.xb.xmp2.msky130_fd_pr__pfet_01v8[id]
let dp17 = @m.xtqa.xa.xb.xmp3.msky130_fd_pr__pfet_01v8[id]
let dp18 = @m.xtqa.xa.xb.xmpd.msky130_fd_pr__pfet_01v8[id]
let dp19 = @m.xtqa.xa.xb.xmpt.msky130_fd_pr__pfet_01v8[id]
let dp20 = @m.xtqa.xa.xb.xmpq.msky130_fd_pr__pfet_01v8[id]
let dp21 = @m.xtqa.xa.xb.xmpx.msky130_fd_pr__pfet_01v8[id]
let dp22 = @m.xtqa.xa.xb.xmc.msky130_fd_pr__nfet_01v8[id]
let vd1a = 0 + dp1
let voa = 0 + dp2
let vd1b = vd1a
let vob = voa
let vg1 = 0 + dp3
let vd1 = vd1a
let vo = voa
let i1 = abs(dp4) + abs(dp5)
let i2 = abs(dp6)
let i3 = abs(dp7) + abs(dp8)
let ic1 = abs(dp9)
let ic2 = abs(dp10) + abs(dp11)
let dcm2 = dp12 - dp13
let ib = abs(dp14)+abs(dp15)+abs(dp16)+abs(dp17)+abs(dp18)+abs(dp19)+abs(dp20)+abs(dp21) + abs(dp22)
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

let okall = ok_i and ok_q

end
if okall eq 0
  option noopiter gminsteps=0
  let meth = 2
  ac dec 20 1k 1G
let dp1 = @m.xtia.xa.xm1p.msky130_fd_pr__pfet_01v8[vds]
let dp2 = @m.xtia.xa.xm3p.msky130_fd_pr__pfet_01v8[vds]
let dp3 = @m.xtia.xa.xm1p.msky130_fd_pr__pfet_01v8[vgs]
let dp4 = @m.xtia.xa.xm1p.msky130_fd_pr__pfet_01v8[id]
let dp5 = @m.xtia.xa.xm1n.msky130_fd_pr__pfet_01v8[id]
let dp6 = @m.xtia.xa.xmt2.msky130_fd_pr__nfet_01v8[id]
let dp7 = @m.xtia.xa.xm3p.msky130_fd_pr__pfet_01v8[id]
let dp8 = @m.xtia.xa.xm3n.msky130_fd_pr__pfet_01v8[id]
let dp9 = @m.xtia.xa.xc1.xmt.msky130_fd_pr__nfet_01v8[id]
let dp10 = @m.xtia.xa.xc2.xmt.msky130_fd_pr__pfet_01v8[id]
let dp11 = @m.xtia.xa.xc2.xmbn.msky130_fd_pr__nfet_01v8[id]
let dp12 = @m.xtia.xa.xc2.xmb.msky130_fd_pr__pfet_01v8[vgs]
let dp13 = @m.xtia.xa.xc2.xma.msky130_fd_pr__pfet_01v8[vgs]
let dp14 = @m.xtia.xa.xb.xmp1.msky130_fd_pr__pfet_01v8[id]
let dp15 = @m.xtia.xa.xb.xmp2.msky130_fd_pr__pfet_01v8[id]
let dp16 = @m.xtia.xa.xb.xmp3.msky130_fd_pr__pfet_01v8[id]
let dp17 = @m.xtia.xa.xb.xmpd.msky130_fd_pr__pfet_01v8[id]
let dp18 = @m.xtia.xa.xb.xmpt.msky130_fd_pr__pfet_01v8[id]
let dp19 = @m.xtia.xa.xb.xmpf.msky130_fd_pr__pfet_01v8[id]
let dp20 = @m.xtia.xa.xb.xmpf2.msky130_fd_pr__pfet_01v8[id]
let dp21 = @m.xtia.xa.xb.xmyd.msky130_fd_pr__pfet_01v8[id]
let dp22 = @m.xtia.xa.xb.xmc.msky130_fd_pr__nfet_01v8[id]
let vd1a = vddv - dp1
let voa = vddv - dp2
let vd1b = vd1a
let vob = voa
let vg1 = vddv - dp3
let vd1 = vd1a
let vo = voa
let i1 = abs(dp4) + abs(dp5)
let i2 = abs(dp6)
let i3 = abs(dp7) + abs(dp8)
let ic1 = abs(dp9)
let ic2 = abs(dp10) + abs(dp11)
let dcm2 = dp12 - dp13
let ib = abs(dp14)+abs(dp15)+abs(dp16)+abs(dp17)+abs(dp18)+abs(dp19)+abs(dp20)+abs(dp21) + abs(dp22)
let ibb = i2 + i3 + ic1 + ic2 + ib
let ok_i = (abs(vd1a - 1.2) lt 0.1) and (voa gt 0.3) and (voa lt vddv - 0.3) and (abs(dcm2) lt 0.1) and (abs(vd1b - vd1a) lt 1e-3) and (abs(vob - voa) lt 1e-3)
let vd1_i = vd1
let vg1_i = vg1
let vo_i = vo
let dcm2_i = dcm2
let i1_i = i1
let i2_i = i2
let i3_i = i3
let ic1_i = ic1
let ic2_i = ic2
let ib_i = ib
let ibb_i = ibb
let dp1 = @m.xtqa.xa.xm1p.msky130_fd_pr__nfet_01v8[vds]
let dp2 = @m.xtqa.xa.xm3p.msky130_fd_pr__nfet_01v8[vds]
let dp3 = @m.xtqa.xa.xm1p.msky130_fd_pr__nfet_01v8[vgs]
let dp4 = @m.xtqa.xa.xm1p.msky130_fd_pr__nfet_01v8[id]
let dp5 = @m.xtqa.xa.xm1n.msky130_fd_pr__nfet_01v8[id]
let dp6 = @m.xtqa.xa.xmt2.msky130_fd_pr__pfet_01v8[id]
let dp7 = @m.xtqa.xa.xm3p.msky130_fd_pr__nfet_01v8[id]
let dp8 = @m.xtqa.xa.xm3n.msky130_fd_pr__nfet_01v8[id]
let dp9 = @m.xtqa.xa.xc1.xmt.msky130_fd_pr__pfet_01v8[id]
let dp10 = @m.xtqa.xa.xc2.xmt.msky130_fd_pr__nfet_01v8[id]
let dp11 = @m.xtqa.xa.xc2.xmbn.msky130_fd_pr__pfet_01v8[id]
let dp12 = @m.xtqa.xa.xc2.xmb.msky130_fd_pr__nfet_01v8[vgs]
let dp13 = @m.xtqa.xa.xc2.xma.msky130_fd_pr__nfet_01v8[vgs]
let dp14 = @m.xtqa.xa.xb.xmib.msky130_fd_pr__pfet_01v8[id]
let dp15 = @m.xtqa.xa.xb.xmp1.msky130_fd_pr__pfet_01v8[id]
let dp16 = @m.xtqa.xa.xb.xmp2.msky130_fd_pr__pfet_01v8[id]
let dp17 = @m.xtqa.xa.xb.xmp3.msky130_fd_pr__pfet_01v8[id]
let dp18 = @m.xtqa.xa.xb.xmpd.msky130_fd_pr__pfet_01v8[id]
let dp19 = @m.xtqa.xa.xb.xmpt.msky130_fd_pr__pfet_01v8[id]
let dp20 = @m.xtqa.xa.xb.xmpq.msky130_fd_pr__pfet_01v8[id]
let dp21 = @m.xtqa.xa.xb.xmpx.msky130_fd_pr__pfet_01v8[id]
let dp22 = @m.xtqa.xa.xb.xmc.msky130_fd_pr__nfet_01v8[id]
let vd1a = 0 + dp1
let voa = 0 + dp2
let vd1b = vd1a
let vob = voa
let vg1 = 0 + dp3
let vd1 = vd1a
let vo = voa
let i1 = abs(dp4) + abs(dp5)
let i2 = abs(dp6)
let i3 = abs(dp7) + abs(dp8)
let ic1 = abs(dp9)
let ic2 = abs(dp10) + abs(dp11)
let dcm2 = dp12 - dp13
let ib = abs(dp14)+abs(dp15)+abs(dp16)+abs(dp17)+abs(dp18)+abs(dp19)+abs(dp20)+abs(dp21) + abs(dp22)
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

let okall = ok_i and ok_q

end
if okall eq 0
  option noopiter gminsteps=20 srcsteps=0
  let meth = 3
  ac dec 20 1k 1G
let dp1 = @m.xtia.xa.xm1p.msky130_fd_pr__pfet_01v8[vds]
let dp2 = @m.xtia.xa.xm3p.msky130_fd_pr__pfet_01v8[vds]
let dp3 = @m.xtia.xa.xm1p.msky130_fd_pr__pfet_01v8[vgs]
let dp4 = @m.xtia.xa.xm1p.msky130_fd_pr__pfet_01v8[id]
let dp5 = @m.xtia.xa.xm1n.msky130_fd_pr__pfet_01v8[id]
let dp6 = @m.xtia.xa.xmt2.msky130_fd_pr__nfet_01v8[id]
let dp7 = @m.xtia.xa.xm3p.msky130_fd_pr__pfet_01v8[id]
let dp8 = @m.xtia.xa.xm3n.msky130_fd_pr__pfet_01v8[id]
let dp9 = @m.xtia.xa.xc1.xmt.msky130_fd_pr__nfet_01v8[id]
let dp10 = @m.xtia.xa.xc2.xmt.msky130_fd_pr__pfet_01v8[id]
let dp11 = @m.xtia.xa.xc2.xmbn.msky130_fd_pr__nfet_01v8[id]
let dp12 = @m.xtia.xa.xc2.xmb.msky130_fd_pr__pfet_01v8[vgs]
let dp13 = @m.xtia.xa.xc2.xma.msky130_fd_pr__pfet_01v8[vgs]
let dp14 = @m.xtia.xa.xb.xmp1.msky130_fd_pr__pfet_01v8[id]
let dp15 = @m.xtia.xa.xb.xmp2.msky130_fd_pr__pfet_01v8[id]
let dp16 = @m.xtia.xa.xb.xmp3.msky130_fd_pr__pfet_01v8[id]
let dp17 = @m.xtia.xa.xb.xmpd.msky130_fd_pr__pfet_01v8[id]
let dp18 = @m.xtia.xa.xb.xmpt.msky130_fd_pr__pfet_01v8[id]
let dp19 = @m.xtia.xa.xb.xmpf.msky130_fd_pr__pfet_01v8[id]
let dp20 = @m.xtia.xa.xb.xmpf2.msky130_fd_pr__pfet_01v8[id]
let dp21 = @m.xtia.xa.xb.xmyd.msky130_fd_pr__pfet_01v8[id]
let dp22 = @m.xtia.xa.xb.xmc.msky130_fd_pr__nfet_01v8[id]
let vd1a = vddv - dp1
let voa = vddv - dp2
let vd1b = vd1a
let vob = voa
let vg1 = vddv - dp3
let vd1 = vd1a
let vo = voa
let i1 = abs(dp4) + abs(dp5)
let i2 = abs(dp6)
let i3 = abs(dp7) + abs(dp8)
let ic1 = abs(dp9)
let ic2 = abs(dp10) + abs(dp11)
let dcm2 = dp12 - dp13
let ib = abs(dp14)+abs(dp15)+abs(dp16)+abs(dp17)+abs(dp18)+abs(dp19)+abs(dp20)+abs(dp21) + abs(dp22)
let ibb = i2 + i3 + ic1 + ic2 + ib
let ok_i = (abs(vd1a - 1.2) lt 0.1) and (voa gt 0.3) and (voa lt vddv - 0.3) and (abs(dcm2) lt 0.1) and (abs(vd1b - vd1a) lt 1e-3) and (abs(vob - voa) lt 1e-3)
let vd1_i = vd1
let vg1_i = vg1
let vo_i = vo
let dcm2_i = dcm2
let i1_i = i1
let i2_i = i2
let i3_i = i3
let ic1_i = ic1
let ic2_i = ic2
let ib_i = ib
let ibb_i = ibb
let dp1 = @m.xtqa.xa.xm1p.msky130_fd_pr__nfet_01v8[vds]
let dp2 = @m.xtqa.xa.xm3p.msky130_fd_pr__nfet_01v8[vds]
let dp3 = @m.xtqa.xa.xm1p.msky130_fd_pr__nfet_01v8[vgs]
let dp4 = @m.xtqa.xa.xm1p.msky130_fd_pr__nfet_01v8[id]
let dp5 = @m.xtqa.xa.xm1n.msky130_fd_pr__nfet_01v8[id]
let dp6 = @m.xtqa.xa.xmt2.msky130_fd_pr__pfet_01v8[id]
let dp7 = @m.xtqa.xa.xm3p.msky130_fd_pr__nfet_01v8[id]
let dp8 = @m.xtqa.xa.xm3n.msky130_fd_pr__nfet_01v8[id]
let dp9 = @m.xtqa.xa.xc1.xmt.msky130_fd_pr__pfet_01v8[id]
let dp10 = @m.xtqa.xa.xc2.xmt.msky130_fd_pr__nfet_01v8[id]
let dp11 = @m.xtqa.xa.xc2.xmbn.msky130_fd_pr__pfet_01v8[id]
let dp12 = @m.xtqa.xa.xc2.xmb.msky130_fd_pr__nfet_01v8[vgs]
let dp13 = @m.xtqa.xa.xc2.xma.msky130_fd_pr__nfet_01v8[vgs]
let dp14 = @m.xtqa.xa.xb.xmib.msky130_fd_pr__pfet_01v8[id]
let dp15 = @m.xtqa.xa.xb.xmp1.msky130_fd_pr__pfet_01v8[id]
let dp16 = @m.xtqa.xa.xb.xmp2.msky130_fd_pr__pfet_01v8[id]
let dp17 = @m.xtqa.xa.xb.xmp3.msky130_fd_pr__pfet_01v8[id]
let dp18 = @m.xtqa.xa.xb.xmpd.msky130_fd_pr__pfet_01v8[id]
let dp19 = @m.xtqa.xa.xb.xmpt.msky130_fd_pr__pfet_01v8[id]
let dp20 = @m.xtqa.xa.xb.xmpq.msky130_fd_pr__pfet_01v8[id]
let dp21 = @m.xtqa.xa.xb.xmpx.msky130_fd_pr__pfet_01v8[id]
let dp22 = @m.xtqa.xa.xb.xmc.msky130_fd_pr__nfet_01v8[id]
let vd1a = 0 + dp1
let voa = 0 + dp2
let vd1b = vd1a
let vob = voa
let vg1 = 0 + dp3
let vd1 = vd1a
let vo = voa
let i1 = abs(dp4) + abs(dp5)
let i2 = abs(dp6)
let i3 = abs(dp7) + abs(dp8)
let ic1 = abs(dp9)
let ic2 = abs(dp10) + abs(dp11)
let dcm2 = dp12 - dp13
let ib = abs(dp14)+abs(dp15)+abs(dp16)+abs(dp17)+abs(dp18)+abs(dp19)+abs(dp20)+abs(dp21) + abs(dp22)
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

let okall = ok_i and ok_q

end
if okall eq 0
  let meth = 0
end
echo \\"op_method $&meth\\" >> result.txt
let e_vd1 = mean(vd1_i)
echo \\"vd1_cm_i $&e_vd1\\" >> result.txt
let e_vg1 = mean(vg1_i)
echo \\"vg1_cm_i $&e_vg1\\" >> result.txt
let e_vo = mean(vo_i)
echo \\"vout_cm_i $&e_vo\\" >> result.txt
let e_dcm2 = mean(dcm2_i)
echo \\"dcm2_i $&e_dcm2\\" >> result.txt
let e_i1 = mean(i1_i)
echo \\"i_stage1_i $&e_i1\\" >> result.txt
let e_i2 = mean(i2_i)
echo \\"i_stage2_i $&e_i2\\" >> result.txt
let e_i3 = mean(i3_i)
echo \\"i_stage3_i $&e_i3\\" >> result.txt
let e_ic1 = mean(ic1_i)
echo \\"i_cmfb1_i $&e_ic1\\" >> result.txt
let e_ic2 = mean(ic2_i)
echo \\"i_cmfb2_i $&e_ic2\\" >> result.txt
let e_ib = mean(ib_i)
echo \\"i_bias_i $&e_ib\\" >> result.txt
let e_ibb = mean(ibb_i)
echo \\"i_bb_i $&e_ibb\\" >> result.txt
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
let zt = v(outp_ia)-v(outn_ia)
let ztdb = db(zt)
meas ac zdb10k find ztdb at=1e4
meas ac zdb1m find ztdb at=1e6
meas ac zdbpk max ztdb
let zn = ztdb - zdb10k
meas ac bw when zn=-3 fall=1
let z10k = 10^(zdb10k/20)
let z1m = 10^(zdb1m/20)
let zpk = zdbpk - zdb10k
echo \\"tia_zt_10k_i $&z10k\\" >> result.txt
echo \\"tia_zt_1m_i $&z1m\\" >> result.txt
echo \\"tia_zt_peak_i $&zpk\\" >> result.txt
echo \\"tia_bw_i $&bw\\" >> result.txt
let e_vocm = mean(vo_i)
set vocm_i = \\"$&e_vocm\\"
set z10k_i = \\"$&z10k\\"
wrdata zt_i.txt ztdb
let zt = v(outp_qa)-v(outn_qa)
let ztdb = db(zt)
meas ac zdb10k find ztdb at=1e4
meas ac zdb1m find ztdb at=1e6
meas ac zdbpk max ztdb
let zn = ztdb - zdb10k
meas ac bw when zn=-3 fall=1
let z10k = 10^(zdb10k/20)
let z1m = 10^(zdb1m/20)
let zpk = zdbpk - zdb10k
echo \\"tia_zt_10k_q $&z10k\\" >> result.txt
echo \\"tia_zt_1m_q $&z1m\\" >> result.txt
echo \\"tia_zt_peak_q $&zpk\\" >> result.txt
echo \\"tia_bw_q $&bw\\" >> result.txt
let e_vocm = mean(vo_q)
set vocm_q = \\"$&e_vocm\\"
set z10k_q = \\"$&z10k\\"
wrdata zt_q.txt ztdb
dc vsw 0.1 0.7 0.1
let vod = v(outp_ia)-v(outn_ia)
let vop = v(outp_ia)
let von = v(outn_ia)
let rat = abs(vod)/($z10k_i*v(sw)*1e-4)
let okm = (rat ge 0.99) and (vop gt -0.02) and (von gt -0.02) and (vop lt vddv+0.02) and (von lt vddv+0.02)
let okc = okm
let nsw = length(okm)
let isw = 1
while isw < nsw
  let okc[isw] = okc[isw-1]*okm[isw]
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
let sok = (abs((vop[0]+von[0])/2 - $vocm_i) lt 0.02) and (rat[0] gt 0.98) and (okm[0] gt 0)
if sok eq 0
  echo \\"tia_swing_pk_i opfail\\" >> result.txt
else
  echo \\"tia_swing_pk_i $&swa\\" >> result.txt
  echo \\"tia_swing_hi_i $&shi\\" >> result.txt
  echo \\"tia_swing_lo_i $&slo\\" >> result.txt
end
let vod = v(outp_qa)-v(outn_qa)
let vop = v(outp_qa)
let von = v(outn_qa)
let rat = abs(vod)/($z10k_q*v(sw)*1e-4)
let okm = (rat ge 0.99) and (vop gt -0.02) and (von gt -0.02) and (vop lt vddv+0.02) and (von lt vddv+0.02)
let okc = okm
let nsw = length(okm)
let isw = 1
while isw < nsw
  let okc[isw] = okc[isw-1]*okm[isw]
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
let sok = (abs((vop[0]+von[0])/2 - $vocm_q) lt 0.02) and (rat[0] gt 0.98) and (okm[0] gt 0)
if sok eq 0
  echo \\"tia_swing_pk_q opfail\\" >> result.txt
else
  echo \\"tia_swing_pk_q $&swa\\" >> result.txt
  echo \\"tia_swing_hi_q $&shi\\" >> result.txt
  echo \\"tia_swing_lo_q $&slo\\" >> result.txt
end
.endc"}
