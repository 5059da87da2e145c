v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inn}
C {opin.sym} -400 -360 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -400 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 -440 0 0 {name=p6 lab=d1p}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=d1n}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=vref1}
C {ipin.sym} -400 -560 0 0 {name=p9 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1P W=800 L=0.2 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M1N W=800 L=0.2 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {ota_bias_i.sym} 900 0 0 0 {name=XB}
C {lab_pin.sym} 800 0 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 20 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 40 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 60 0 0 {name=l16 sig_type=std_logic lab=nt}
C {lab_pin.sym} 800 80 0 0 {name=l17 sig_type=std_logic lab=ps}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MT2 W=4 L=1 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1220 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MSP W=24 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l22 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 1480 0 0 0 {name=l23 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1520 -30 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MSN W=24 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l26 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1780 0 0 0 {name=l27 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1820 -30 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M2P W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l30 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 2080 0 0 0 {name=l31 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 2120 30 0 0 {name=l32 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2120 0 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2N W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l34 sig_type=std_logic lab=o2n}
C {lab_pin.sym} -20 300 0 0 {name=l35 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 20 330 0 0 {name=l36 sig_type=std_logic lab=t2}
C {lab_pin.sym} 20 300 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MDP W=40 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l38 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 280 300 0 0 {name=l39 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 320 270 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 300 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MDN W=40 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l42 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 580 300 0 0 {name=l43 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 620 270 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 300 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MXP W=39.6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l46 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 880 300 0 0 {name=l47 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 920 270 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 300 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MXN W=39.6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l50 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1180 300 0 0 {name=l51 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 1220 270 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 300 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M3P W=176 L=0.25 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l54 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 300 0 0 {name=l55 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 1520 270 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 300 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M3N W=176 L=0.25 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l58 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1780 300 0 0 {name=l59 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1820 270 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 300 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MKP W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l62 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 300 0 0 {name=l63 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 2120 330 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 300 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MKN W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l66 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 600 0 0 {name=l67 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 20 630 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 600 0 0 {name=RMP L=1.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 570 0 0 {name=l70 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 300 630 0 0 {name=l71 sig_type=std_logic lab=mp}
C {lab_pin.sym} 280 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 600 0 0 {name=RMN L=1.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l73 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 600 630 0 0 {name=l74 sig_type=std_logic lab=mn}
C {lab_pin.sym} 580 600 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CMP model=cap_mim_m3_1 W=20.5 L=20.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l76 sig_type=std_logic lab=mp}
C {lab_pin.sym} 900 630 0 0 {name=l77 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CMN model=cap_mim_m3_1 W=20.5 L=20.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l78 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1200 630 0 0 {name=l79 sig_type=std_logic lab=outn}
C {cmfb1_i.sym} 1500 600 0 0 {name=XC1}
C {lab_pin.sym} 1400 600 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 620 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 640 0 0 {name=l82 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 1400 660 0 0 {name=l83 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1400 680 0 0 {name=l84 sig_type=std_logic lab=vref1}
C {lab_pin.sym} 1400 700 0 0 {name=l85 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1400 720 0 0 {name=l86 sig_type=std_logic lab=cmref}
C {cmfb2_i.sym} 1800 600 0 0 {name=XC2}
C {lab_pin.sym} 1700 600 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 620 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 640 0 0 {name=l89 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 660 0 0 {name=l90 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 680 0 0 {name=l91 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1700 700 0 0 {name=l92 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1700 720 0 0 {name=l93 sig_type=std_logic lab=cm2}
