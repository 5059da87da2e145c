v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=in}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vb}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=x}
C {iopin.sym} -400 -360 0 0 {name=p4 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MAI W=226 L=0.25 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=s}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 300 0 0 0 {name=RD1 L=0.76 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=s}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 600 0 0 0 {name=RD2 L=0.76 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l8 sig_type=std_logic lab=in}
C {lab_pin.sym} 600 30 0 0 {name=l9 sig_type=std_logic lab=s}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 900 0 0 0 {name=RAI L=0.95 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l11 sig_type=std_logic lab=vb}
C {lab_pin.sym} 900 30 0 0 {name=l12 sig_type=std_logic lab=g}
C {lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CAI model=cap_mim_m3_1 W=25.6 L=25.6 MF=4 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l14 sig_type=std_logic lab=g}
C {lab_pin.sym} 1200 30 0 0 {name=l15 sig_type=std_logic lab=x}
