v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ai_n.sym} 0 0 0 0 {name=XANa}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=dna}
C {lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=topn}
C {lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=vbias_ai_n}
C {lab_pin.sym} -100 60 0 0 {name=l4 sig_type=std_logic lab=dna}
C {lab_pin.sym} -100 80 0 0 {name=l5 sig_type=std_logic lab=0}
C {ai_p.sym} 300 0 0 0 {name=XAPa}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=dpa}
C {lab_pin.sym} 200 20 0 0 {name=l7 sig_type=std_logic lab=botn}
C {lab_pin.sym} 200 40 0 0 {name=l8 sig_type=std_logic lab=vbias_ai_p}
C {lab_pin.sym} 200 60 0 0 {name=l9 sig_type=std_logic lab=dpa}
C {lab_pin.sym} 200 80 0 0 {name=l10 sig_type=std_logic lab=0}
C {ai_n.sym} 600 0 0 0 {name=XANb}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 500 20 0 0 {name=l12 sig_type=std_logic lab=topn}
C {lab_pin.sym} 500 40 0 0 {name=l13 sig_type=std_logic lab=vbias_ai_n}
C {lab_pin.sym} 500 60 0 0 {name=l14 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 500 80 0 0 {name=l15 sig_type=std_logic lab=0}
C {ai_p.sym} 900 0 0 0 {name=XAPb}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 800 20 0 0 {name=l17 sig_type=std_logic lab=botn}
C {lab_pin.sym} 800 40 0 0 {name=l18 sig_type=std_logic lab=vbias_ai_p}
C {lab_pin.sym} 800 60 0 0 {name=l19 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 800 80 0 0 {name=l20 sig_type=std_logic lab=0}
C {ai_n.sym} 1200 0 0 0 {name=XANc}
C {lab_pin.sym} 1100 0 0 0 {name=l21 sig_type=std_logic lab=dnc}
C {lab_pin.sym} 1100 20 0 0 {name=l22 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1100 40 0 0 {name=l23 sig_type=std_logic lab=vbias_ai_n}
C {lab_pin.sym} 1100 60 0 0 {name=l24 sig_type=std_logic lab=dpc}
C {lab_pin.sym} 1100 80 0 0 {name=l25 sig_type=std_logic lab=0}
C {ai_p.sym} 1500 0 0 0 {name=XAPc}
C {lab_pin.sym} 1400 0 0 0 {name=l26 sig_type=std_logic lab=dpc}
C {lab_pin.sym} 1400 20 0 0 {name=l27 sig_type=std_logic lab=botn}
C {lab_pin.sym} 1400 40 0 0 {name=l28 sig_type=std_logic lab=vbias_ai_p}
C {lab_pin.sym} 1400 60 0 0 {name=l29 sig_type=std_logic lab=dnc}
C {lab_pin.sym} 1400 80 0 0 {name=l30 sig_type=std_logic lab=0}
C {code_shown.sym} -900 -200 0 0 {name=CTL only_toplevel=false value=".include corner.inc
VDD vdd 0 \{vdd\}
VGAN vbias_ai_n 0 \{vdd-0.05\}
VGAP vbias_ai_p 0 0.05
VTN topn 0 \{vdd-0.2\}
VBTN botn 0 0.2
* the LNTA as ideal DC current sinks/sources (0.70 / 0.53 mA) with the AC test current: a and b common mode (the IM2
* current of eq. (5): NMOS drain pulls while PMOS drain pushes), c differential (both drains move in phase)
INA dna 0 dc 0.7m ac 1
IPA vdd dpa dc 0.53m ac 1
INB dnb 0 dc 0.7m ac 1
IPB vdd dpb dc 0.53m ac 1
INC dnc 0 dc 0.7m ac 1 180
IPC vdd dpc dc 0.53m ac 1
.control
op
let vdn = v(dna)
let vdp = v(dpa)
ac dec 40 1e6 3e9
let zp = abs(v(dna))
let zpp = abs(v(dpa))
let zx = abs(v(dnb))
let zd = abs(v(dnc))
meas ac zpk max zp
let lvl = zpk*0.99
meas ac fa when zp=$&lvl rise=1
meas ac fb when zp=$&lvl fall=1
let fpk = sqrt(fa*fb)
meas ac zppk max zpp
meas ac z24 find zp at=2.4e9
meas ac zd24 find zd at=2.4e9
meas ac zxmax max zx from=50e6 to=3e9
meas ac zlow find zp at=1e6
meas ac zxlow find zx at=1e6
wrdata zai.dat zp zx zd zpp
echo \\"fe_zai_peak_ohm $&zpk\\" > result.txt
echo \\"fe_zai_fpeak_hz $&fpk\\" >> result.txt
echo \\"fe_zai_p_peak_ohm $&zppk\\" >> result.txt
echo \\"fe_zai_2g4_ohm $&z24\\" >> result.txt
echo \\"fe_zai_diff_2g4_ohm $&zd24\\" >> result.txt
echo \\"fe_zai_1m_ohm $&zlow\\" >> result.txt
echo \\"fe_zai_xcpl_1m_ohm $&zxlow\\" >> result.txt
echo \\"fe_zai_xcpl_max50m_ohm $&zxmax\\" >> result.txt
echo \\"fe_zai_vdn $&vdn\\" >> result.txt
echo \\"fe_zai_vdp $&vdp\\" >> result.txt
.endc"}
