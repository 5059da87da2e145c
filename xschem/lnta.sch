v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=inp}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=inn}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=dnp}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=dnn}
C {iopin.sym} -400 -360 0 0 {name=p4 lab=dpp}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=dpn}
C {iopin.sym} -400 -440 0 0 {name=p6 lab=vbn}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vbp}
C {iopin.sym} -400 -520 0 0 {name=p8 lab=vbsn}
C {iopin.sym} -400 -560 0 0 {name=p9 lab=vbsp}
C {iopin.sym} -400 -600 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -640 0 0 {name=p11 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNp W=58 L=0.15 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=dnp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=snp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=snp}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPp W=142.1 L=0.15 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=dpp}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=spp}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=spp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CSRCp model=cap_mim_m3_1 W=28.7 L=28.7 MF=6 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=spp}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=inp}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MSNp W=64 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l11 sig_type=std_logic lab=snp}
C {lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=vbsn}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 920 0 0 0 {name=l14 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CSNp model=cap_mim_m3_1 W=28.7 L=28.7 MF=12 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 sig_type=std_logic lab=snp}
C {lab_pin.sym} 1200 30 0 0 {name=l16 sig_type=std_logic lab=inp}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MBNp W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1480 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l19 sig_type=std_logic lab=snp}
C {lab_pin.sym} 1520 0 0 0 {name=l20 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MSPp W=200 L=0.15 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l21 sig_type=std_logic lab=spp}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=vbsp}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CCNp model=cap_mim_m3_1 W=17.2 L=17.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l25 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 2100 30 0 0 {name=l26 sig_type=std_logic lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CCPp model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l27 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 0 330 0 0 {name=l28 sig_type=std_logic lab=spn}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 300 0 0 {name=RGNp L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 300 330 0 0 {name=l30 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 280 300 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 300 0 0 {name=RGPp L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 600 330 0 0 {name=l33 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 580 300 0 0 {name=l34 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MNn W=58 L=0.15 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l35 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 880 300 0 0 {name=l36 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 920 330 0 0 {name=l37 sig_type=std_logic lab=snn}
C {lab_pin.sym} 920 300 0 0 {name=l38 sig_type=std_logic lab=snn}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPn W=142.1 L=0.15 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l39 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 1180 300 0 0 {name=l40 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 1220 270 0 0 {name=l41 sig_type=std_logic lab=spn}
C {lab_pin.sym} 1220 300 0 0 {name=l42 sig_type=std_logic lab=spn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=CSRCn model=cap_mim_m3_1 W=28.7 L=28.7 MF=6 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l43 sig_type=std_logic lab=spn}
C {lab_pin.sym} 1500 330 0 0 {name=l44 sig_type=std_logic lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MSNn W=64 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l45 sig_type=std_logic lab=snn}
C {lab_pin.sym} 1780 300 0 0 {name=l46 sig_type=std_logic lab=vbsn}
C {lab_pin.sym} 1820 330 0 0 {name=l47 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1820 300 0 0 {name=l48 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=CSNn model=cap_mim_m3_1 W=28.7 L=28.7 MF=12 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 0 {name=l49 sig_type=std_logic lab=snn}
C {lab_pin.sym} 2100 330 0 0 {name=l50 sig_type=std_logic lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MBNn W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l51 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l53 sig_type=std_logic lab=snn}
C {lab_pin.sym} 20 600 0 0 {name=l54 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MSPn W=200 L=0.15 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l55 sig_type=std_logic lab=spn}
C {lab_pin.sym} 280 600 0 0 {name=l56 sig_type=std_logic lab=vbsp}
C {lab_pin.sym} 320 570 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CCNn model=cap_mim_m3_1 W=17.2 L=17.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l59 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 600 630 0 0 {name=l60 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CCPn model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l61 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 900 630 0 0 {name=l62 sig_type=std_logic lab=spp}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 600 0 0 {name=RGNn L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l63 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1200 630 0 0 {name=l64 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 1180 600 0 0 {name=l65 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 600 0 0 {name=RGPn L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1500 630 0 0 {name=l67 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 1480 600 0 0 {name=l68 sig_type=std_logic lab=gnd}
