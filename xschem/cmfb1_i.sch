v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=d1p}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=d1n}
C {ipin.sym} -400 -360 0 0 {name=p4 lab=vref1}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=nbias}
C {opin.sym} -400 -440 0 0 {name=p6 lab=cmref}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=RA L=27 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 0 0 0 {name=RB L=27 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=s}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 0 0 0 {name=RC L=40.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=s}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MT W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l10 sig_type=std_logic lab=t}
C {lab_pin.sym} 880 0 0 0 {name=l11 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 30 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MA W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=vref1}
C {lab_pin.sym} 1220 30 0 0 {name=l16 sig_type=std_logic lab=t}
C {lab_pin.sym} 1220 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l18 sig_type=std_logic lab=m}
C {lab_pin.sym} 1480 0 0 0 {name=l19 sig_type=std_logic lab=s}
C {lab_pin.sym} 1520 30 0 0 {name=l20 sig_type=std_logic lab=t}
C {lab_pin.sym} 1520 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l22 sig_type=std_logic lab=m}
C {lab_pin.sym} 1780 0 0 0 {name=l23 sig_type=std_logic lab=m}
C {lab_pin.sym} 1820 -30 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPA W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l26 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 2080 0 0 0 {name=l27 sig_type=std_logic lab=m}
C {lab_pin.sym} 2120 -30 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 0 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CC1 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l30 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 0 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
