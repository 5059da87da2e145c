v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up threshold from all nodes at 0 V: VDD ramps 0 -> vdd_c, 1 us .. 100 ms; lowest level that starts (ramp and hold, bisection)} 0 -260 0 0 0.3 0.3 {}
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
C {vsource.sym} 0 0 0 0 {name=VDD value="pwl(0 0 'tr_c' 'vlev_c')"}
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
.ic v(x1.va)=0 v(x1.vb)=0 v(x1.pg)=0 v(x1.o1)=0 v(x1.d1)=0 v(x1.ts)=0 v(vbg)=0 v(vcm1)=0 v(x1.ta)=0 v(x1.tb)=0 v(x1.ve2)=0 v(x1.su)=0
.param vlev_c=vdd_c
.control
dc vdd $&vhi_cs $&vhi_cs 0.1
let xvv = v(vbg)
set r_vv = \"$&xvv\"
let xn1 = -i(vin1)
set r_n1 = \"$&xn1\"
let xn2 = -i(vin2)
set r_n2 = \"$&xn2\"
let xn3 = -i(vin3)
set r_n3 = \"$&xn3\"
let xn4 = -i(vin4)
set r_n4 = \"$&xn4\"
let xp1 = i(vip1)
set r_p1 = \"$&xp1\"
let xp2 = i(vip2)
set r_p2 = \"$&xp2\"
echo MEAS ref18 $r_vv $r_n1 $r_n2 $r_n3 $r_n4 $r_p1 $r_p2
dc vdd $&vdd_cs $&vdd_cs 0.1
  let vv = v(vbg)
  let ii = -i(vdd)
  let n1 = -i(vin1)
  let n2 = -i(vin2)
  let n3 = -i(vin3)
  let n4 = -i(vin4)
  let p1 = i(vip1)
  let p2 = i(vip2)
  let c1 = v(vcm1)
  let c2 = v(vcm2)
  let sb = v(x1.vb)
  echo MEAS refop $&vv $&n1 $&n2 $&n3 $&n4 $&p1 $&p2
destroy all
foreach tr 1e-6 1e-5 1e-4 1e-3 1e-2 1e-1
  alterparam tr_c=$tr
  reset
  let tstop = $tr + vrhold_cs
  let tmax = $tr/100
  if tmax gt 0.2e-6
    let tmax = 0.2e-6
  end
  if tmax lt $tr/1000
    let tmax = $tr/1000
  end
  if tmax lt 10e-9
    let tmax = 10e-9
  end
  tran 10n $&tstop 0 $&tmax uic
  let vv = v(vbg)
  let ii = -i(vdd)
  let n1 = -i(vin1)
  let n2 = -i(vin2)
  let n3 = -i(vin3)
  let n4 = -i(vin4)
  let p1 = i(vip1)
  let p2 = i(vip2)
  let c1 = v(vcm1)
  let c2 = v(vcm2)
  let sb = v(x1.vb)
  wrdata vmin_ramp_$tr v(vdd) vv n1 n2 n3 n4 p1 p2
  echo MEAS ramp_done $tr
  destroy all
end
let nrun = vnbis_cs + 2
set nrun = \"$&nrun\"
if vmin_bis_cs
  alterparam tr_c=$&vtra_cs
  set lo = \"$&vlo_cs\"
  set hi = \"$&vhi_cs\"
  set k = 0
  repeat $nrun
    let vm = ($lo + $hi)/2
    if $k eq 0
      let vm = $lo
    end
    if $k eq 1
      let vm = $hi
    end
    set lev = \"$&vm\"
    alterparam vlev_c=$lev
    reset
    tran 10n $&vthold_cs 0 $&vtmax_cs uic
    let ne = length(time) - 1
    let ok = 1
    let xvv = v(vbg)
    let ok = ok and abs(xvv[ne]/$r_vv - 1) le vband_cs
    let xn1 = -i(vin1)
    let ok = ok and abs(xn1[ne]/$r_n1 - 1) le iband_cs
    let xn2 = -i(vin2)
    let ok = ok and abs(xn2[ne]/$r_n2 - 1) le iband_cs
    let xn3 = -i(vin3)
    let ok = ok and abs(xn3[ne]/$r_n3 - 1) le iband_cs
    let xn4 = -i(vin4)
    let ok = ok and abs(xn4[ne]/$r_n4 - 1) le iband_cs
    let xp1 = i(vip1)
    let ok = ok and abs(xp1[ne]/$r_p1 - 1) le iband_cs
    let xp2 = i(vip2)
    let ok = ok and abs(xp2[ne]/$r_p2 - 1) le iband_cs
    let ev = xvv[ne]
    let en = xn1[ne]
    let ep = xp1[ne]
    echo MEAST $k $lev $&ok $&ev $&en $&ep
    if $k ge 2
      if ok
        set hi = \"$lev\"
      else
        set lo = \"$lev\"
      end
    end
    let kk = $k + 1
    set k = \"$&kk\"
    destroy all
  end
  echo MEAS vstart $hi
  echo MEAS vstart_lo $lo
end
.endc"}
