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
C {iopin.sym} -400 -760 0 0 {name=p14 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CBinp model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=mip}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CBipp model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=dpp}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=mip}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CBqnp model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=mqp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CBqpp model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=dpp}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=mqp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CBinn model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=min}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CBipn model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=min}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CBqnn model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 1800 30 0 0 {name=l14 sig_type=std_logic lab=mqn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CBqpn model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l15 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 2100 30 0 0 {name=l16 sig_type=std_logic lab=mqn}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Si1 W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 sig_type=std_logic lab=mip}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=lo0}
C {lab_pin.sym} 20 330 0 0 {name=l19 sig_type=std_logic lab=bip}
C {lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=bwi}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Si2 W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l21 sig_type=std_logic lab=mip}
C {lab_pin.sym} 280 300 0 0 {name=l22 sig_type=std_logic lab=lo180}
C {lab_pin.sym} 320 330 0 0 {name=l23 sig_type=std_logic lab=bin}
C {lab_pin.sym} 320 300 0 0 {name=l24 sig_type=std_logic lab=bwi}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=Si3 W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l25 sig_type=std_logic lab=min}
C {lab_pin.sym} 580 300 0 0 {name=l26 sig_type=std_logic lab=lo0}
C {lab_pin.sym} 620 330 0 0 {name=l27 sig_type=std_logic lab=bin}
C {lab_pin.sym} 620 300 0 0 {name=l28 sig_type=std_logic lab=bwi}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=Si4 W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l29 sig_type=std_logic lab=min}
C {lab_pin.sym} 880 300 0 0 {name=l30 sig_type=std_logic lab=lo180}
C {lab_pin.sym} 920 330 0 0 {name=l31 sig_type=std_logic lab=bip}
C {lab_pin.sym} 920 300 0 0 {name=l32 sig_type=std_logic lab=bwi}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Sq1 W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l33 sig_type=std_logic lab=mqp}
C {lab_pin.sym} 1180 300 0 0 {name=l34 sig_type=std_logic lab=lo90}
C {lab_pin.sym} 1220 330 0 0 {name=l35 sig_type=std_logic lab=bqp}
C {lab_pin.sym} 1220 300 0 0 {name=l36 sig_type=std_logic lab=bwq}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=Sq2 W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l37 sig_type=std_logic lab=mqp}
C {lab_pin.sym} 1480 300 0 0 {name=l38 sig_type=std_logic lab=lo270}
C {lab_pin.sym} 1520 330 0 0 {name=l39 sig_type=std_logic lab=bqn}
C {lab_pin.sym} 1520 300 0 0 {name=l40 sig_type=std_logic lab=bwq}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=Sq3 W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l41 sig_type=std_logic lab=mqn}
C {lab_pin.sym} 1780 300 0 0 {name=l42 sig_type=std_logic lab=lo90}
C {lab_pin.sym} 1820 330 0 0 {name=l43 sig_type=std_logic lab=bqn}
C {lab_pin.sym} 1820 300 0 0 {name=l44 sig_type=std_logic lab=bwq}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=Sq4 W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l45 sig_type=std_logic lab=mqn}
C {lab_pin.sym} 2080 300 0 0 {name=l46 sig_type=std_logic lab=lo270}
C {lab_pin.sym} 2120 330 0 0 {name=l47 sig_type=std_logic lab=bqp}
C {lab_pin.sym} 2120 300 0 0 {name=l48 sig_type=std_logic lab=bwq}
