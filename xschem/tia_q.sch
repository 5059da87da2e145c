v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=xp}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=xn}
C {opin.sym} -400 -360 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -400 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 -440 0 0 {name=p6 lab=d1p}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=d1n}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=vref1}
C {ipin.sym} -400 -560 0 0 {name=p9 lab=ibias}
C {ota_q.sym} 0 0 0 0 {name=XA}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=gp}
C {lab_pin.sym} -100 60 0 0 {name=l4 sig_type=std_logic lab=gn}
C {lab_pin.sym} -100 80 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} -100 100 0 0 {name=l6 sig_type=std_logic lab=outn}
C {lab_pin.sym} -100 120 0 0 {name=l7 sig_type=std_logic lab=d1p}
C {lab_pin.sym} -100 140 0 0 {name=l8 sig_type=std_logic lab=d1n}
C {lab_pin.sym} -100 160 0 0 {name=l9 sig_type=std_logic lab=vref1}
C {lab_pin.sym} -100 180 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {tia_rauch.sym} 300 0 0 0 {name=XR}
C {lab_pin.sym} 200 0 0 0 {name=l11 sig_type=std_logic lab=xp}
C {lab_pin.sym} 200 20 0 0 {name=l12 sig_type=std_logic lab=xn}
C {lab_pin.sym} 200 40 0 0 {name=l13 sig_type=std_logic lab=gp}
C {lab_pin.sym} 200 60 0 0 {name=l14 sig_type=std_logic lab=gn}
C {lab_pin.sym} 200 80 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 100 0 0 {name=l16 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 120 0 0 {name=l17 sig_type=std_logic lab=VSS}
