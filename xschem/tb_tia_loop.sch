v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 0 0 0 0 {name=VDD value="'vdd'" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} 300 0 0 0 {name=VR1 value="0.9" savecurrent=false}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=vref1}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} 600 0 0 0 {name=VR2 value="'vdd/2'" savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=vref2}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=0}
C {isource.sym} 900 0 0 0 {name=IBI value="5u"}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=ibias_i}
C {isource.sym} 1200 0 0 0 {name=IAIp value="0.8m"}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=d1p_i}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=0}
C {res.sym} 1500 0 0 0 {name=RAIp value=20k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=d1p_i}
C {lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=aip_i}
C {capa.sym} 1800 0 0 0 {name=CAIp value=1u footprint=1206 device=capacitor m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 sig_type=std_logic lab=aip_i}
C {lab_pin.sym} 1800 30 0 0 {name=l14 sig_type=std_logic lab=0}
C {isource.sym} 2100 0 0 0 {name=IAIn value="0.8m"}
C {lab_pin.sym} 2100 -30 0 0 {name=l15 sig_type=std_logic lab=d1n_i}
C {lab_pin.sym} 2100 30 0 0 {name=l16 sig_type=std_logic lab=0}
C {res.sym} 0 300 0 0 {name=RAIn value=20k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=d1n_i}
C {lab_pin.sym} 0 330 0 0 {name=l18 sig_type=std_logic lab=ain_i}
C {capa.sym} 300 300 0 0 {name=CAIn value=1u footprint=1206 device=capacitor m=1}
C {lab_pin.sym} 300 270 0 0 {name=l19 sig_type=std_logic lab=ain_i}
C {lab_pin.sym} 300 330 0 0 {name=l20 sig_type=std_logic lab=0}
C {res.sym} 600 300 0 0 {name=RSp value=1k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 600 270 0 0 {name=l21 sig_type=std_logic lab=xp_i}
C {lab_pin.sym} 600 330 0 0 {name=l22 sig_type=std_logic lab=sxp_i}
C {capa.sym} 900 300 0 0 {name=CSp value=1u footprint=1206 device=capacitor m=1}
C {lab_pin.sym} 900 270 0 0 {name=l23 sig_type=std_logic lab=sxp_i}
C {lab_pin.sym} 900 330 0 0 {name=l24 sig_type=std_logic lab=0}
C {res.sym} 1200 300 0 0 {name=RSn value=1k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l25 sig_type=std_logic lab=xn_i}
C {lab_pin.sym} 1200 330 0 0 {name=l26 sig_type=std_logic lab=sxn_i}
C {capa.sym} 1500 300 0 0 {name=CSn value=1u footprint=1206 device=capacitor m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l27 sig_type=std_logic lab=sxn_i}
C {lab_pin.sym} 1500 330 0 0 {name=l28 sig_type=std_logic lab=0}
C {vsource.sym} 1800 300 0 0 {name=VTP value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 1800 270 0 0 {name=l29 sig_type=std_logic lab=fbp_i}
C {lab_pin.sym} 1800 330 0 0 {name=l30 sig_type=std_logic lab=outp_i}
C {vsource.sym} 2100 300 0 0 {name=VTN value="dc 0 ac 1 180" savecurrent=false}
C {lab_pin.sym} 2100 270 0 0 {name=l31 sig_type=std_logic lab=fbn_i}
C {lab_pin.sym} 2100 330 0 0 {name=l32 sig_type=std_logic lab=outn_i}
C {isource.sym} 0 600 0 0 {name=ITP value="dc 0 ac 0"}
C {lab_pin.sym} 0 570 0 0 {name=l33 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 630 0 0 {name=l34 sig_type=std_logic lab=outp_i}
C {isource.sym} 300 600 0 0 {name=ITN value="dc 0 ac 0 180"}
C {lab_pin.sym} 300 570 0 0 {name=l35 sig_type=std_logic lab=0}
C {lab_pin.sym} 300 630 0 0 {name=l36 sig_type=std_logic lab=outn_i}
C {ota_i.sym} 600 600 0 0 {name=XAI}
C {lab_pin.sym} 500 600 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 620 0 0 {name=l38 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 640 0 0 {name=l39 sig_type=std_logic lab=gp_i}
C {lab_pin.sym} 500 660 0 0 {name=l40 sig_type=std_logic lab=gn_i}
C {lab_pin.sym} 500 680 0 0 {name=l41 sig_type=std_logic lab=outp_i}
C {lab_pin.sym} 500 700 0 0 {name=l42 sig_type=std_logic lab=outn_i}
C {lab_pin.sym} 500 720 0 0 {name=l43 sig_type=std_logic lab=d1p_i}
C {lab_pin.sym} 500 740 0 0 {name=l44 sig_type=std_logic lab=d1n_i}
C {lab_pin.sym} 500 760 0 0 {name=l45 sig_type=std_logic lab=xp_i}
C {lab_pin.sym} 500 780 0 0 {name=l46 sig_type=std_logic lab=xn_i}
C {lab_pin.sym} 500 800 0 0 {name=l47 sig_type=std_logic lab=vref1}
C {lab_pin.sym} 500 820 0 0 {name=l48 sig_type=std_logic lab=vref2}
C {lab_pin.sym} 500 840 0 0 {name=l49 sig_type=std_logic lab=ibias_i}
C {tia_rauch.sym} 900 600 0 0 {name=XRI}
C {lab_pin.sym} 800 600 0 0 {name=l50 sig_type=std_logic lab=xp_i}
C {lab_pin.sym} 800 620 0 0 {name=l51 sig_type=std_logic lab=xn_i}
C {lab_pin.sym} 800 640 0 0 {name=l52 sig_type=std_logic lab=gp_i}
C {lab_pin.sym} 800 660 0 0 {name=l53 sig_type=std_logic lab=gn_i}
C {lab_pin.sym} 800 680 0 0 {name=l54 sig_type=std_logic lab=fbp_i}
C {lab_pin.sym} 800 700 0 0 {name=l55 sig_type=std_logic lab=fbn_i}
C {lab_pin.sym} 800 720 0 0 {name=l56 sig_type=std_logic lab=0}
C {code_shown.sym} -900 -200 0 0 {name=CTL only_toplevel=false value=".include corner.inc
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
echo \\"vd1_cm_i $&vd1\\" > result.txt
echo \\"vg1_cm_i $&vg1\\" >> result.txt
echo \\"vout_cm_i $&vo\\" >> result.txt
echo \\"i_stage1_i_uA $&i1\\" >> result.txt
echo \\"i_stage2_i $&i2\\" >> result.txt
echo \\"i_stage3_i $&i3\\" >> result.txt
echo \\"i_cmfb1_i $&ic1\\" >> result.txt
echo \\"i_cmfb2_i $&ic2\\" >> result.txt
echo \\"i_bb_i $&ibb\\" >> result.txt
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
echo \\"tia_lg_2m_i $&lg2m\\" >> result.txt
echo \\"tia_fc_i $&fc\\" >> result.txt
echo \\"tia_pm_i $&pm\\" >> result.txt
wrdata loop_i.txt tdb tph
.endc"}
