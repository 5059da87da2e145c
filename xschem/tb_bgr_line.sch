v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Line regulation: VBG against VDD 1.62..1.98 V at the corner temperature} 0 -260 0 0 0.3 0.3 {}
C {bgr.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 260 -120 0 0 {name=lp0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -100 0 0 {name=lp1 sig_type=std_logic lab=0}
C {lab_pin.sym} 260 -80 0 0 {name=lp2 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 260 -60 0 0 {name=lp3 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 260 -40 0 0 {name=lp4 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 540 -120 0 1 {name=lp5 sig_type=std_logic lab=in1}
C {lab_pin.sym} 540 -100 0 1 {name=lp6 sig_type=std_logic lab=in2}
C {lab_pin.sym} 540 -80 0 1 {name=lp7 sig_type=std_logic lab=in3}
C {lab_pin.sym} 540 -60 0 1 {name=lp8 sig_type=std_logic lab=in4}
C {lab_pin.sym} 540 -40 0 1 {name=lp9 sig_type=std_logic lab=ip1}
C {lab_pin.sym} 540 -20 0 1 {name=lp10 sig_type=std_logic lab=ip2}
C {vsource.sym} 0 0 0 0 {name=VDD value="vdd_c"}
C {lab_pin.sym} 0 -30 0 0 {name=lv1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=lv2 sig_type=std_logic lab=0}
C {vsource.sym} 700 0 0 0 {name=VIN1 value=0.7}
C {lab_pin.sym} 700 -30 0 0 {name=lin1 sig_type=std_logic lab=in1}
C {lab_pin.sym} 700 30 0 0 {name=gin1 sig_type=std_logic lab=0}
C {vsource.sym} 780 0 0 0 {name=VIN2 value=0.7}
C {lab_pin.sym} 780 -30 0 0 {name=lin2 sig_type=std_logic lab=in2}
C {lab_pin.sym} 780 30 0 0 {name=gin2 sig_type=std_logic lab=0}
C {vsource.sym} 860 0 0 0 {name=VIN3 value=0.7}
C {lab_pin.sym} 860 -30 0 0 {name=lin3 sig_type=std_logic lab=in3}
C {lab_pin.sym} 860 30 0 0 {name=gin3 sig_type=std_logic lab=0}
C {vsource.sym} 940 0 0 0 {name=VIN4 value=0.7}
C {lab_pin.sym} 940 -30 0 0 {name=lin4 sig_type=std_logic lab=in4}
C {lab_pin.sym} 940 30 0 0 {name=gin4 sig_type=std_logic lab=0}
C {vsource.sym} 1020 0 0 0 {name=VIP1 value=0.7}
C {lab_pin.sym} 1020 -30 0 0 {name=lip1 sig_type=std_logic lab=ip1}
C {lab_pin.sym} 1020 30 0 0 {name=gip1 sig_type=std_logic lab=0}
C {vsource.sym} 1100 0 0 0 {name=VIP2 value=0.7}
C {lab_pin.sym} 1100 -30 0 0 {name=lip2 sig_type=std_logic lab=ip2}
C {lab_pin.sym} 1100 30 0 0 {name=gip2 sig_type=std_logic lab=0}
C {code_shown.sym} 0 200 0 0 {name=ctl only_toplevel=false value=".include corner.spice
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.nodeset v(x1.va)=0.7 v(x1.vb)=0.7 v(x1.pg)=0.7 v(x1.o1)=0.63 v(x1.d1)=0.63 v(x1.ts)=1.3 v(vbg)=0.6 v(vcm1)=0.9 v(x1.ta)=0.26 v(x1.tb)=0.26 v(x1.ve2)=0.65 v(x1.su)=0
.control
dc vdd 1.62 1.98 0.01
let lr = (v(vbg)[36]-v(vbg)[0])/0.36
let dv = deriv(v(vbg))
let dmax = maximum(abs(dv))
let v0 = v(vbg)[0]
let v1 = v(vbg)[36]
echo MEAS linereg_mvv $&lr
echo MEAS linereg_local_max $&dmax
echo MEAS vbg_lo $&v0
echo MEAS vbg_hi $&v1
.endc"}
