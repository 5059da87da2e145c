v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=iref_n}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=iref_p}
C {opin.sym} -400 -360 0 0 {name=p4 lab=vbn}
C {opin.sym} -400 -400 0 0 {name=p5 lab=vbp}
C {opin.sym} -400 -440 0 0 {name=p6 lab=vbsn}
C {opin.sym} -400 -480 0 0 {name=p7 lab=vbsp}
C {opin.sym} -400 -520 0 0 {name=p8 lab=vref1_i}
C {opin.sym} -400 -560 0 0 {name=p9 lab=vref1_q}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=iref_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref_n}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MND W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=iref_p}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=iref_p}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPRN W=76 L=2 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=iref_n}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 900 0 0 0 {name=RN L=0.60 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 30 0 0 {name=l14 sig_type=std_logic lab=rnd}
C {lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCGN W=3.625 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l16 sig_type=std_logic lab=rnd}
C {lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 30 0 0 {name=l18 sig_type=std_logic lab=rns}
C {lab_pin.sym} 1220 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MSKN W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l20 sig_type=std_logic lab=rns}
C {lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=vbsn}
C {lab_pin.sym} 1520 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNRP W=11.6 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1780 0 0 0 {name=l25 sig_type=std_logic lab=iref_p}
C {lab_pin.sym} 1820 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 0 0 0 {name=RP L=2.05 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l28 sig_type=std_logic lab=rpd}
C {lab_pin.sym} 2100 30 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MCGP W=5.075 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l31 sig_type=std_logic lab=rpd}
C {lab_pin.sym} -20 300 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=rps}
C {lab_pin.sym} 20 300 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MSRP W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l35 sig_type=std_logic lab=rps}
C {lab_pin.sym} 280 300 0 0 {name=l36 sig_type=std_logic lab=vbsp}
C {lab_pin.sym} 320 270 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 300 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPR2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l39 sig_type=std_logic lab=v02}
C {lab_pin.sym} 580 300 0 0 {name=l40 sig_type=std_logic lab=iref_n}
C {lab_pin.sym} 620 270 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 300 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 300 0 0 {name=R02 L=11.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 270 0 0 {name=l43 sig_type=std_logic lab=v02}
C {lab_pin.sym} 900 330 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 300 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNR2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l46 sig_type=std_logic lab=vd02}
C {lab_pin.sym} 1180 300 0 0 {name=l47 sig_type=std_logic lab=iref_p}
C {lab_pin.sym} 1220 330 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 300 0 0 {name=RD02 L=5.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 270 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 330 0 0 {name=l51 sig_type=std_logic lab=vd02}
C {lab_pin.sym} 1480 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MTN W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l53 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1780 300 0 0 {name=l54 sig_type=std_logic lab=iref_n}
C {lab_pin.sym} 1820 270 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 300 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=MAN1 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l57 sig_type=std_logic lab=an1}
C {lab_pin.sym} 2080 300 0 0 {name=l58 sig_type=std_logic lab=rns}
C {lab_pin.sym} 2120 270 0 0 {name=l59 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2120 300 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MAN2 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l61 sig_type=std_logic lab=vbsn}
C {lab_pin.sym} -20 600 0 0 {name=l62 sig_type=std_logic lab=v02}
C {lab_pin.sym} 20 570 0 0 {name=l63 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 600 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MLN1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l65 sig_type=std_logic lab=an1}
C {lab_pin.sym} 280 600 0 0 {name=l66 sig_type=std_logic lab=an1}
C {lab_pin.sym} 320 630 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MLN2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l69 sig_type=std_logic lab=vbsn}
C {lab_pin.sym} 580 600 0 0 {name=l70 sig_type=std_logic lab=an1}
C {lab_pin.sym} 620 630 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l73 sig_type=std_logic lab=vbsn}
C {lab_pin.sym} 900 630 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 600 0 0 {name=RSP1 L=190 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l75 sig_type=std_logic lab=rps}
C {lab_pin.sym} 1200 630 0 0 {name=l76 sig_type=std_logic lab=rpsd}
C {lab_pin.sym} 1180 600 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 600 0 0 {name=RSP2 L=81.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 0 0 {name=l78 sig_type=std_logic lab=rpsd}
C {lab_pin.sym} 1500 630 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 600 0 0 {name=RSR1 L=190 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 570 0 0 {name=l81 sig_type=std_logic lab=vd02}
C {lab_pin.sym} 1800 630 0 0 {name=l82 sig_type=std_logic lab=vd02d}
C {lab_pin.sym} 1780 600 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 600 0 0 {name=RSR2 L=81.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 570 0 0 {name=l84 sig_type=std_logic lab=vd02d}
C {lab_pin.sym} 2100 630 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 600 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MTP W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l87 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 900 0 0 {name=l88 sig_type=std_logic lab=iref_n}
C {lab_pin.sym} 20 870 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 900 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MAP1 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l91 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 280 900 0 0 {name=l92 sig_type=std_logic lab=rpsd}
C {lab_pin.sym} 320 870 0 0 {name=l93 sig_type=std_logic lab=tp}
C {lab_pin.sym} 320 900 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MAP2 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l95 sig_type=std_logic lab=vbsp}
C {lab_pin.sym} 580 900 0 0 {name=l96 sig_type=std_logic lab=vd02d}
C {lab_pin.sym} 620 870 0 0 {name=l97 sig_type=std_logic lab=tp}
C {lab_pin.sym} 620 900 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MLP1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l99 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 880 900 0 0 {name=l100 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 920 930 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 900 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MLP2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l103 sig_type=std_logic lab=vbsp}
C {lab_pin.sym} 1180 900 0 0 {name=l104 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 1220 930 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 900 0 0 {name=CP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l107 sig_type=std_logic lab=vbsp}
C {lab_pin.sym} 1500 930 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 900 0 0 {name=RV1 L=19.3 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 870 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 930 0 0 {name=l110 sig_type=std_logic lab=vref1_i}
C {lab_pin.sym} 1780 900 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 900 0 0 {name=RV2 L=35.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 870 0 0 {name=l112 sig_type=std_logic lab=vref1_i}
C {lab_pin.sym} 2100 930 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 900 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1200 0 0 {name=RQ1 L=48.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1230 0 0 {name=l116 sig_type=std_logic lab=vref1_q}
C {lab_pin.sym} -20 1200 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 1200 0 0 {name=RQ2 L=78.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1170 0 0 {name=l118 sig_type=std_logic lab=vref1_q}
C {lab_pin.sym} 300 1230 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l120 sig_type=std_logic lab=VSS}
