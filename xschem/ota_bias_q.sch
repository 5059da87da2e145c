v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=ibias}
C {opin.sym} -400 -320 0 0 {name=p3 lab=nt}
C {opin.sym} -400 -360 0 0 {name=p4 lab=ps}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN1 W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2 W=64 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=r}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 0 0 0 {name=RB L=5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 sig_type=std_logic lab=r}
C {lab_pin.sym} 1200 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l20 sig_type=std_logic lab=a}
C {lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 -30 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l24 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1780 0 0 0 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1820 -30 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MSU W=1 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l28 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2080 0 0 0 {name=l29 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2120 30 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l32 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 300 0 0 {name=l33 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 270 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MA W=40 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l36 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 300 0 0 {name=l37 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 330 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MB W=40 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l40 sig_type=std_logic lab=n2}
C {lab_pin.sym} 580 300 0 0 {name=l41 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 330 0 0 {name=l42 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 300 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MC W=40 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 300 0 0 {name=l45 sig_type=std_logic lab=n2}
C {lab_pin.sym} 920 330 0 0 {name=l46 sig_type=std_logic lab=n3}
C {lab_pin.sym} 920 300 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MR W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l48 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1180 300 0 0 {name=l49 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 330 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MD W=40 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l52 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1480 300 0 0 {name=l53 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1520 330 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 300 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MPD W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l56 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1780 300 0 0 {name=l57 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1820 270 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 300 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=CND model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 0 {name=l60 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2100 330 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPT W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l62 sig_type=std_logic lab=nn}
C {lab_pin.sym} -20 600 0 0 {name=l63 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 570 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNT W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l66 sig_type=std_logic lab=nn}
C {lab_pin.sym} 280 600 0 0 {name=l67 sig_type=std_logic lab=nn}
C {lab_pin.sym} 320 630 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNQ W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l70 sig_type=std_logic lab=nt}
C {lab_pin.sym} 580 600 0 0 {name=l71 sig_type=std_logic lab=nn}
C {lab_pin.sym} 620 630 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPQ W=5.2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l74 sig_type=std_logic lab=nt}
C {lab_pin.sym} 880 600 0 0 {name=l75 sig_type=std_logic lab=nt}
C {lab_pin.sym} 920 570 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 600 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MK W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l78 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1180 600 0 0 {name=l79 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 630 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPX W=9.1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l82 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1480 600 0 0 {name=l83 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1520 570 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 600 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MF1 W=4.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l86 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1780 600 0 0 {name=l87 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 630 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MYD W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l90 sig_type=std_logic lab=ps}
C {lab_pin.sym} 2080 600 0 0 {name=l91 sig_type=std_logic lab=ps}
C {lab_pin.sym} 2120 630 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 600 0 0 {name=l93 sig_type=std_logic lab=VSS}
