v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=dnp}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=dnn}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=dpp}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=dpn}
C {iopin.sym} -400 -360 0 0 {name=p4 lab=lo0}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=lo90}
C {iopin.sym} -400 -440 0 0 {name=p6 lab=lo180}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=lo270}
C {iopin.sym} -400 -520 0 0 {name=p8 lab=bip}
C {iopin.sym} -400 -560 0 0 {name=p9 lab=bin}
C {iopin.sym} -400 -600 0 0 {name=p10 lab=bqp}
C {iopin.sym} -400 -640 0 0 {name=p11 lab=bqn}
C {iopin.sym} -400 -680 0 0 {name=p12 lab=bwi}
C {iopin.sym} -400 -720 0 0 {name=p13 lab=bwq}
C {iopin.sym} -400 -760 0 0 {name=p14 lab=vg0}
C {iopin.sym} -400 -800 0 0 {name=p15 lab=vg90}
C {iopin.sym} -400 -840 0 0 {name=p16 lab=vg180}
C {iopin.sym} -400 -880 0 0 {name=p17 lab=vg270}
C {iopin.sym} -400 -920 0 0 {name=p18 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CBinp model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=mip}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CBipp model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=dpp}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=mip}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CBqnp model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=mqp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CBqpp model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=dpp}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=mqp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CBinn model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=min}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CBipn model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=min}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CBqnn model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 1800 30 0 0 {name=l14 sig_type=std_logic lab=mqn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CBqpn model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l15 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 2100 30 0 0 {name=l16 sig_type=std_logic lab=mqn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CLO0 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=lo0}
C {lab_pin.sym} 0 330 0 0 {name=l18 sig_type=std_logic lab=g0}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 300 300 0 0 {name=RLO0 L=1.65 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 0 {name=l19 sig_type=std_logic lab=g0}
C {lab_pin.sym} 300 330 0 0 {name=l20 sig_type=std_logic lab=vg0}
C {lab_pin.sym} 280 300 0 0 {name=l21 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CLO90 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l22 sig_type=std_logic lab=lo90}
C {lab_pin.sym} 600 330 0 0 {name=l23 sig_type=std_logic lab=g90}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 900 300 0 0 {name=RLO90 L=1.65 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 270 0 0 {name=l24 sig_type=std_logic lab=g90}
C {lab_pin.sym} 900 330 0 0 {name=l25 sig_type=std_logic lab=vg90}
C {lab_pin.sym} 880 300 0 0 {name=l26 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CLO180 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l27 sig_type=std_logic lab=lo180}
C {lab_pin.sym} 1200 330 0 0 {name=l28 sig_type=std_logic lab=g180}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1500 300 0 0 {name=RLO180 L=1.65 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 270 0 0 {name=l29 sig_type=std_logic lab=g180}
C {lab_pin.sym} 1500 330 0 0 {name=l30 sig_type=std_logic lab=vg180}
C {lab_pin.sym} 1480 300 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=CLO270 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l32 sig_type=std_logic lab=lo270}
C {lab_pin.sym} 1800 330 0 0 {name=l33 sig_type=std_logic lab=g270}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2100 300 0 0 {name=RLO270 L=1.65 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 270 0 0 {name=l34 sig_type=std_logic lab=g270}
C {lab_pin.sym} 2100 330 0 0 {name=l35 sig_type=std_logic lab=vg270}
C {lab_pin.sym} 2080 300 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Si1 W=50 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l37 sig_type=std_logic lab=mip}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=g0}
C {lab_pin.sym} 20 630 0 0 {name=l39 sig_type=std_logic lab=bip}
C {lab_pin.sym} 20 600 0 0 {name=l40 sig_type=std_logic lab=bwi}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=Si2 W=50 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l41 sig_type=std_logic lab=mip}
C {lab_pin.sym} 280 600 0 0 {name=l42 sig_type=std_logic lab=g180}
C {lab_pin.sym} 320 630 0 0 {name=l43 sig_type=std_logic lab=bin}
C {lab_pin.sym} 320 600 0 0 {name=l44 sig_type=std_logic lab=bwi}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=Si3 W=50 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l45 sig_type=std_logic lab=min}
C {lab_pin.sym} 580 600 0 0 {name=l46 sig_type=std_logic lab=g0}
C {lab_pin.sym} 620 630 0 0 {name=l47 sig_type=std_logic lab=bin}
C {lab_pin.sym} 620 600 0 0 {name=l48 sig_type=std_logic lab=bwi}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=Si4 W=50 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l49 sig_type=std_logic lab=min}
C {lab_pin.sym} 880 600 0 0 {name=l50 sig_type=std_logic lab=g180}
C {lab_pin.sym} 920 630 0 0 {name=l51 sig_type=std_logic lab=bip}
C {lab_pin.sym} 920 600 0 0 {name=l52 sig_type=std_logic lab=bwi}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Sq1 W=50 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l53 sig_type=std_logic lab=mqp}
C {lab_pin.sym} 1180 600 0 0 {name=l54 sig_type=std_logic lab=g90}
C {lab_pin.sym} 1220 630 0 0 {name=l55 sig_type=std_logic lab=bqp}
C {lab_pin.sym} 1220 600 0 0 {name=l56 sig_type=std_logic lab=bwq}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=Sq2 W=50 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l57 sig_type=std_logic lab=mqp}
C {lab_pin.sym} 1480 600 0 0 {name=l58 sig_type=std_logic lab=g270}
C {lab_pin.sym} 1520 630 0 0 {name=l59 sig_type=std_logic lab=bqn}
C {lab_pin.sym} 1520 600 0 0 {name=l60 sig_type=std_logic lab=bwq}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=Sq3 W=50 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l61 sig_type=std_logic lab=mqn}
C {lab_pin.sym} 1780 600 0 0 {name=l62 sig_type=std_logic lab=g90}
C {lab_pin.sym} 1820 630 0 0 {name=l63 sig_type=std_logic lab=bqn}
C {lab_pin.sym} 1820 600 0 0 {name=l64 sig_type=std_logic lab=bwq}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=Sq4 W=50 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l65 sig_type=std_logic lab=mqn}
C {lab_pin.sym} 2080 600 0 0 {name=l66 sig_type=std_logic lab=g270}
C {lab_pin.sym} 2120 630 0 0 {name=l67 sig_type=std_logic lab=bqp}
C {lab_pin.sym} 2120 600 0 0 {name=l68 sig_type=std_logic lab=bwq}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 900 0 0 {name=RBLip L=136 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l69 sig_type=std_logic lab=mip}
C {lab_pin.sym} 0 930 0 0 {name=l70 sig_type=std_logic lab=bwi}
C {lab_pin.sym} -20 900 0 0 {name=l71 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 900 0 0 {name=RBLin L=136 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 870 0 0 {name=l72 sig_type=std_logic lab=min}
C {lab_pin.sym} 300 930 0 0 {name=l73 sig_type=std_logic lab=bwi}
C {lab_pin.sym} 280 900 0 0 {name=l74 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 900 0 0 {name=RBLqp L=136 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 870 0 0 {name=l75 sig_type=std_logic lab=mqp}
C {lab_pin.sym} 600 930 0 0 {name=l76 sig_type=std_logic lab=bwq}
C {lab_pin.sym} 580 900 0 0 {name=l77 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 900 0 0 {name=RBLqn L=136 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 870 0 0 {name=l78 sig_type=std_logic lab=mqn}
C {lab_pin.sym} 900 930 0 0 {name=l79 sig_type=std_logic lab=bwq}
C {lab_pin.sym} 880 900 0 0 {name=l80 sig_type=std_logic lab=gnd}
