v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=inp}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=inn}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vbn}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vbp}
C {iopin.sym} -400 -360 0 0 {name=p4 lab=vbsn}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=vbsp}
C {iopin.sym} -400 -440 0 0 {name=p6 lab=vbias_ai_n}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vbias_ai_p}
C {iopin.sym} -400 -520 0 0 {name=p8 lab=topp}
C {iopin.sym} -400 -560 0 0 {name=p9 lab=topn}
C {iopin.sym} -400 -600 0 0 {name=p10 lab=botp}
C {iopin.sym} -400 -640 0 0 {name=p11 lab=botn}
C {iopin.sym} -400 -680 0 0 {name=p12 lab=lo0}
C {iopin.sym} -400 -720 0 0 {name=p13 lab=lo90}
C {iopin.sym} -400 -760 0 0 {name=p14 lab=lo180}
C {iopin.sym} -400 -800 0 0 {name=p15 lab=lo270}
C {iopin.sym} -400 -840 0 0 {name=p16 lab=bip}
C {iopin.sym} -400 -880 0 0 {name=p17 lab=bin}
C {iopin.sym} -400 -920 0 0 {name=p18 lab=bqp}
C {iopin.sym} -400 -960 0 0 {name=p19 lab=bqn}
C {iopin.sym} -400 -1000 0 0 {name=p20 lab=bwi}
C {iopin.sym} -400 -1040 0 0 {name=p21 lab=bwq}
C {iopin.sym} -400 -1080 0 0 {name=p22 lab=vdd}
C {iopin.sym} -400 -1120 0 0 {name=p23 lab=gnd}
C {iopin.sym} -400 -1160 0 0 {name=p24 lab=vg0}
C {iopin.sym} -400 -1200 0 0 {name=p25 lab=vg90}
C {iopin.sym} -400 -1240 0 0 {name=p26 lab=vg180}
C {iopin.sym} -400 -1280 0 0 {name=p27 lab=vg270}
C {lnta.sym} 0 0 0 0 {name=XL}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=dnp}
C {lab_pin.sym} -100 60 0 0 {name=l4 sig_type=std_logic lab=dnn}
C {lab_pin.sym} -100 80 0 0 {name=l5 sig_type=std_logic lab=dpp}
C {lab_pin.sym} -100 100 0 0 {name=l6 sig_type=std_logic lab=dpn}
C {lab_pin.sym} -100 120 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -100 140 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -100 160 0 0 {name=l9 sig_type=std_logic lab=vbsn}
C {lab_pin.sym} -100 180 0 0 {name=l10 sig_type=std_logic lab=vbsp}
C {lab_pin.sym} -100 200 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 220 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {ai_n.sym} 300 0 0 0 {name=XANp}
C {lab_pin.sym} 200 0 0 0 {name=l13 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 200 20 0 0 {name=l14 sig_type=std_logic lab=topp}
C {lab_pin.sym} 200 40 0 0 {name=l15 sig_type=std_logic lab=vbias_ai_n}
C {lab_pin.sym} 200 60 0 0 {name=l16 sig_type=std_logic lab=dpp}
C {lab_pin.sym} 200 80 0 0 {name=l17 sig_type=std_logic lab=gnd}
C {ai_p.sym} 600 0 0 0 {name=XAPp}
C {lab_pin.sym} 500 0 0 0 {name=l18 sig_type=std_logic lab=dpp}
C {lab_pin.sym} 500 20 0 0 {name=l19 sig_type=std_logic lab=botp}
C {lab_pin.sym} 500 40 0 0 {name=l20 sig_type=std_logic lab=vbias_ai_p}
C {lab_pin.sym} 500 60 0 0 {name=l21 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 500 80 0 0 {name=l22 sig_type=std_logic lab=gnd}
C {ai_n.sym} 900 0 0 0 {name=XANn}
C {lab_pin.sym} 800 0 0 0 {name=l23 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 800 20 0 0 {name=l24 sig_type=std_logic lab=topn}
C {lab_pin.sym} 800 40 0 0 {name=l25 sig_type=std_logic lab=vbias_ai_n}
C {lab_pin.sym} 800 60 0 0 {name=l26 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 800 80 0 0 {name=l27 sig_type=std_logic lab=gnd}
C {ai_p.sym} 1200 0 0 0 {name=XAPn}
C {lab_pin.sym} 1100 0 0 0 {name=l28 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 1100 20 0 0 {name=l29 sig_type=std_logic lab=botn}
C {lab_pin.sym} 1100 40 0 0 {name=l30 sig_type=std_logic lab=vbias_ai_p}
C {lab_pin.sym} 1100 60 0 0 {name=l31 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 1100 80 0 0 {name=l32 sig_type=std_logic lab=gnd}
C {mixer.sym} 1500 0 0 0 {name=XM}
C {lab_pin.sym} 1400 0 0 0 {name=l33 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 1400 20 0 0 {name=l34 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 1400 40 0 0 {name=l35 sig_type=std_logic lab=dpp}
C {lab_pin.sym} 1400 60 0 0 {name=l36 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 1400 80 0 0 {name=l37 sig_type=std_logic lab=lo0}
C {lab_pin.sym} 1400 100 0 0 {name=l38 sig_type=std_logic lab=lo90}
C {lab_pin.sym} 1400 120 0 0 {name=l39 sig_type=std_logic lab=lo180}
C {lab_pin.sym} 1400 140 0 0 {name=l40 sig_type=std_logic lab=lo270}
C {lab_pin.sym} 1400 160 0 0 {name=l41 sig_type=std_logic lab=bip}
C {lab_pin.sym} 1400 180 0 0 {name=l42 sig_type=std_logic lab=bin}
C {lab_pin.sym} 1400 200 0 0 {name=l43 sig_type=std_logic lab=bqp}
C {lab_pin.sym} 1400 220 0 0 {name=l44 sig_type=std_logic lab=bqn}
C {lab_pin.sym} 1400 240 0 0 {name=l45 sig_type=std_logic lab=bwi}
C {lab_pin.sym} 1400 260 0 0 {name=l46 sig_type=std_logic lab=bwq}
C {lab_pin.sym} 1400 280 0 0 {name=l47 sig_type=std_logic lab=vg0}
C {lab_pin.sym} 1400 300 0 0 {name=l48 sig_type=std_logic lab=vg90}
C {lab_pin.sym} 1400 320 0 0 {name=l49 sig_type=std_logic lab=vg180}
C {lab_pin.sym} 1400 340 0 0 {name=l50 sig_type=std_logic lab=vg270}
C {lab_pin.sym} 1400 360 0 0 {name=l51 sig_type=std_logic lab=gnd}
