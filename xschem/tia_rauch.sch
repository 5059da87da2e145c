v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=xp}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=xn}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=gp}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=gn}
C {iopin.sym} -400 -360 0 0 {name=p4 lab=op}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=on}
C {iopin.sym} -400 -440 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 0 0 0 {name=R1Pa L=1.08 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=xp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=gp}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 300 0 0 0 {name=R1Na L=1.08 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=xn}
C {lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=gn}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 600 0 0 0 {name=R1Pb L=1.08 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=xp}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=gp}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 900 0 0 0 {name=R1Nb L=1.08 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l10 sig_type=std_logic lab=xn}
C {lab_pin.sym} 900 30 0 0 {name=l11 sig_type=std_logic lab=gn}
C {lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1200 0 0 0 {name=R1Pc L=1.08 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1500 0 0 0 {name=R1Nc L=1.08 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l16 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1500 30 0 0 {name=l17 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1480 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1800 0 0 0 {name=R1Pd L=1.08 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l19 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1800 30 0 0 {name=l20 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1780 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2100 0 0 0 {name=R1Nd L=1.08 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l22 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2100 30 0 0 {name=l23 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2080 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 300 0 0 {name=R2P L=6.75 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l25 sig_type=std_logic lab=xp}
C {lab_pin.sym} 0 330 0 0 {name=l26 sig_type=std_logic lab=op}
C {lab_pin.sym} -20 300 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 300 0 0 {name=R2N L=6.75 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 0 {name=l28 sig_type=std_logic lab=xn}
C {lab_pin.sym} 300 330 0 0 {name=l29 sig_type=std_logic lab=on}
C {lab_pin.sym} 280 300 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C1 model=cap_mim_m3_1 W=29 L=29 MF=65 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l31 sig_type=std_logic lab=xp}
C {lab_pin.sym} 600 330 0 0 {name=l32 sig_type=std_logic lab=xn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C2P model=cap_mim_m3_1 W=23.3 L=23.3 MF=2 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l33 sig_type=std_logic lab=gp}
C {lab_pin.sym} 900 330 0 0 {name=l34 sig_type=std_logic lab=op}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C2N model=cap_mim_m3_1 W=23.3 L=23.3 MF=2 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l35 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1200 330 0 0 {name=l36 sig_type=std_logic lab=on}
