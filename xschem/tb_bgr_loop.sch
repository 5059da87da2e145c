v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop gain and phase margin of the bandgap loop (Tian probe at opamp output o1 -> Mn2 gate)} 0 -260 0 0 0.3 0.3 {}
C {bgr.sym} 400 0 0 0 {name=xa}
C {lab_pin.sym} 260 -120 0 0 {name=lp0a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -100 0 0 {name=lp1a sig_type=std_logic lab=0}
C {lab_pin.sym} 260 -80 0 0 {name=lp2a sig_type=std_logic lab=vbga}
C {lab_pin.sym} 260 -60 0 0 {name=lp3a sig_type=std_logic lab=vcm1a}
C {lab_pin.sym} 260 -40 0 0 {name=lp4a sig_type=std_logic lab=vcm2a}
C {lab_pin.sym} 540 -120 0 1 {name=lp5a sig_type=std_logic lab=in1a}
C {lab_pin.sym} 540 -100 0 1 {name=lp6a sig_type=std_logic lab=in2a}
C {lab_pin.sym} 540 -80 0 1 {name=lp7a sig_type=std_logic lab=in3a}
C {lab_pin.sym} 540 -60 0 1 {name=lp8a sig_type=std_logic lab=in4a}
C {lab_pin.sym} 540 -40 0 1 {name=lp9a sig_type=std_logic lab=ip1a}
C {lab_pin.sym} 540 -20 0 1 {name=lp10a sig_type=std_logic lab=ip2a}
C {vsource.sym} 0 0 0 0 {name=VDD value="vdd_c"}
C {lab_pin.sym} 0 -30 0 0 {name=lv1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=lv2 sig_type=std_logic lab=0}
C {vsource.sym} 700 0 0 0 {name=VIN1A value=0.7}
C {lab_pin.sym} 700 -30 0 0 {name=lin1a sig_type=std_logic lab=in1a}
C {lab_pin.sym} 700 30 0 0 {name=gin1a sig_type=std_logic lab=0}
C {vsource.sym} 780 0 0 0 {name=VIN2A value=0.7}
C {lab_pin.sym} 780 -30 0 0 {name=lin2a sig_type=std_logic lab=in2a}
C {lab_pin.sym} 780 30 0 0 {name=gin2a sig_type=std_logic lab=0}
C {vsource.sym} 860 0 0 0 {name=VIN3A value=0.7}
C {lab_pin.sym} 860 -30 0 0 {name=lin3a sig_type=std_logic lab=in3a}
C {lab_pin.sym} 860 30 0 0 {name=gin3a sig_type=std_logic lab=0}
C {vsource.sym} 940 0 0 0 {name=VIN4A value=0.7}
C {lab_pin.sym} 940 -30 0 0 {name=lin4a sig_type=std_logic lab=in4a}
C {lab_pin.sym} 940 30 0 0 {name=gin4a sig_type=std_logic lab=0}
C {vsource.sym} 1020 0 0 0 {name=VIP1A value=0.7}
C {lab_pin.sym} 1020 -30 0 0 {name=lip1a sig_type=std_logic lab=ip1a}
C {lab_pin.sym} 1020 30 0 0 {name=gip1a sig_type=std_logic lab=0}
C {vsource.sym} 1100 0 0 0 {name=VIP2A value=0.7}
C {lab_pin.sym} 1100 -30 0 0 {name=lip2a sig_type=std_logic lab=ip2a}
C {lab_pin.sym} 1100 30 0 0 {name=gip2a sig_type=std_logic lab=0}
C {bgr.sym} 400 400 0 0 {name=xb}
C {lab_pin.sym} 260 280 0 0 {name=lp0b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 300 0 0 {name=lp1b sig_type=std_logic lab=0}
C {lab_pin.sym} 260 320 0 0 {name=lp2b sig_type=std_logic lab=vbgb}
C {lab_pin.sym} 260 340 0 0 {name=lp3b sig_type=std_logic lab=vcm1b}
C {lab_pin.sym} 260 360 0 0 {name=lp4b sig_type=std_logic lab=vcm2b}
C {lab_pin.sym} 540 280 0 1 {name=lp5b sig_type=std_logic lab=in1b}
C {lab_pin.sym} 540 300 0 1 {name=lp6b sig_type=std_logic lab=in2b}
C {lab_pin.sym} 540 320 0 1 {name=lp7b sig_type=std_logic lab=in3b}
C {lab_pin.sym} 540 340 0 1 {name=lp8b sig_type=std_logic lab=in4b}
C {lab_pin.sym} 540 360 0 1 {name=lp9b sig_type=std_logic lab=ip1b}
C {lab_pin.sym} 540 380 0 1 {name=lp10b sig_type=std_logic lab=ip2b}
C {vsource.sym} 700 400 0 0 {name=VIN1B value=0.7}
C {lab_pin.sym} 700 370 0 0 {name=lin1b sig_type=std_logic lab=in1b}
C {lab_pin.sym} 700 430 0 0 {name=gin1b sig_type=std_logic lab=0}
C {vsource.sym} 780 400 0 0 {name=VIN2B value=0.7}
C {lab_pin.sym} 780 370 0 0 {name=lin2b sig_type=std_logic lab=in2b}
C {lab_pin.sym} 780 430 0 0 {name=gin2b sig_type=std_logic lab=0}
C {vsource.sym} 860 400 0 0 {name=VIN3B value=0.7}
C {lab_pin.sym} 860 370 0 0 {name=lin3b sig_type=std_logic lab=in3b}
C {lab_pin.sym} 860 430 0 0 {name=gin3b sig_type=std_logic lab=0}
C {vsource.sym} 940 400 0 0 {name=VIN4B value=0.7}
C {lab_pin.sym} 940 370 0 0 {name=lin4b sig_type=std_logic lab=in4b}
C {lab_pin.sym} 940 430 0 0 {name=gin4b sig_type=std_logic lab=0}
C {vsource.sym} 1020 400 0 0 {name=VIP1B value=0.7}
C {lab_pin.sym} 1020 370 0 0 {name=lip1b sig_type=std_logic lab=ip1b}
C {lab_pin.sym} 1020 430 0 0 {name=gip1b sig_type=std_logic lab=0}
C {vsource.sym} 1100 400 0 0 {name=VIP2B value=0.7}
C {lab_pin.sym} 1100 370 0 0 {name=lip2b sig_type=std_logic lab=ip2b}
C {lab_pin.sym} 1100 430 0 0 {name=gip2b sig_type=std_logic lab=0}
C {code_shown.sym} 0 600 0 0 {name=ctl only_toplevel=false value=".include corner.spice
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.nodeset v(xa.va)=0.7 v(xa.vb)=0.7 v(xa.pg)=0.7 v(xa.o1)=0.63 v(xa.d1)=0.63 v(xa.ts)=1.3 v(vbga)=0.6 v(vcm1a)=0.9 v(xa.ta)=0.26 v(xa.tb)=0.26 v(xa.ve2)=0.65 v(xa.su)=0
.nodeset v(xb.va)=0.7 v(xb.vb)=0.7 v(xb.pg)=0.7 v(xb.o1)=0.63 v(xb.d1)=0.63 v(xb.ts)=1.3 v(vbgb)=0.6 v(vcm1b)=0.9 v(xb.ta)=0.26 v(xb.tb)=0.26 v(xb.ve2)=0.65 v(xb.su)=0
.control
op
let okop = v(xa.vb) gt 0.2 and v(xa.vb) lt 1.6 and v(xb.vb) gt 0.2 and v(xb.vb) lt 1.6 and v(vbga) gt 0.3
echo MEAS op_ok $&okop
ac dec 20 1 1e9
let tv = -v(xa.o1)/v(xa.o1x)
let isent = -i(v.xb.vlp)
let ti = -(isent-1)/isent
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let lg0 = tdb[0]
let ph0 = tph[0]
echo MEAS lg_dc_db $&lg0
echo MEAS ph_dc_deg $&ph0
meas ac ugf when tdb=0 fall=last
meas ac phc find tph when tdb=0 fall=last
let pm = 180 + phc
echo MEAS ugf_hz $&ugf
echo MEAS bgr_pm $&pm
wrdata loop.txt tdb tph
.endc"}
