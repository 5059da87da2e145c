v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -140 120 0 {}
T {@symname} -40 -160 0 0 0.3 0.3 {}
L 4 -140 -120 -120 -120 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=VDD dir=inout}
T {VDD} -115 -126 0 0 0.2 0.2 {}
L 4 -140 -100 -120 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VSS dir=inout}
T {VSS} -115 -106 0 0 0.2 0.2 {}
L 4 -140 -80 -120 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vbg dir=inout}
T {vbg} -115 -86 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=vref_cm1 dir=inout}
T {vref_cm1} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vref_cm2 dir=inout}
T {vref_cm2} -115 -46 0 0 0.2 0.2 {}
L 4 140 -120 120 -120 {}
B 5 137.5 -122.5 142.5 -117.5 {name=ibias_n_5u_1 dir=inout}
T {ibias_n_5u_1} 115 -126 0 1 0.2 0.2 {}
L 4 140 -100 120 -100 {}
B 5 137.5 -102.5 142.5 -97.5 {name=ibias_n_5u_2 dir=inout}
T {ibias_n_5u_2} 115 -106 0 1 0.2 0.2 {}
L 4 140 -80 120 -80 {}
B 5 137.5 -82.5 142.5 -77.5 {name=ibias_n_5u_3 dir=inout}
T {ibias_n_5u_3} 115 -86 0 1 0.2 0.2 {}
L 4 140 -60 120 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=ibias_n_5u_4 dir=inout}
T {ibias_n_5u_4} 115 -66 0 1 0.2 0.2 {}
L 4 140 -40 120 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=ibias_p_5u_1 dir=inout}
T {ibias_p_5u_1} 115 -46 0 1 0.2 0.2 {}
L 4 140 -20 120 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=ibias_p_5u_2 dir=inout}
T {ibias_p_5u_2} 115 -26 0 1 0.2 0.2 {}
