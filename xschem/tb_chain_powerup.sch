v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {chain.sym} 0 0 0 0 {name=XC}
C {lab_pin.sym} -100.0 0.0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100.0 20.0 0 0 {name=l2 sig_type=std_logic lab=vddref}
C {lab_pin.sym} -100.0 40.0 0 0 {name=l3 sig_type=std_logic lab=0}
C {lab_pin.sym} -100.0 60.0 0 0 {name=l4 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100.0 80.0 0 0 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} -100.0 100.0 0 0 {name=l6 sig_type=std_logic lab=lo0}
C {lab_pin.sym} -100.0 120.0 0 0 {name=l7 sig_type=std_logic lab=lo90}
C {lab_pin.sym} -100.0 140.0 0 0 {name=l8 sig_type=std_logic lab=lo180}
C {lab_pin.sym} -100.0 160.0 0 0 {name=l9 sig_type=std_logic lab=lo270}
C {lab_pin.sym} -100.0 180.0 0 0 {name=l10 sig_type=std_logic lab=outip}
C {lab_pin.sym} -100.0 200.0 0 0 {name=l11 sig_type=std_logic lab=outin}
C {lab_pin.sym} -100.0 220.0 0 0 {name=l12 sig_type=std_logic lab=outqp}
C {lab_pin.sym} -100.0 240.0 0 0 {name=l13 sig_type=std_logic lab=outqn}
C {lab_pin.sym} -100.0 260.0 0 0 {name=l14 sig_type=std_logic lab=vbg}
C {code_shown.sym} -900 -200 0 0 {name=CTL only_toplevel=false value=".include corner.inc
.param flo=2.4e9
VDD vdd 0 pwl(0 0 \{tramp\} \{vdd\})
VDDR vddref 0 pwl(0 0 \{tramp\} \{vdd\})
* balun (as the front-end benches, doc/frontend.md): 1:sqrt2, k = 0.9, 20 nH secondary, 1 dB loss as 6.5 + 13 ohm,
* 2.4 pF series board capacitor on the primary
.param lsec=20n kb=0.9 rpri=6.5 rsec=13 cser=2.4p
RS rfs rfin 50
CSER rfin p0 \{cser\}
RLP p0 p1 \{rpri\}
LP p1 0 \{lsec/2\}
LS s1 inn \{lsec\}
RLS inp s1 \{rsec\}
KB LP LS \{kb\}




VL0 lo0 0 pwl(0 0 \{tramp\} \{vdd\})
VL90 lo90 0 pwl(0 0 \{tramp\} \{vdd\})
VL180 lo180 0 0
VL270 lo270 0 0

VRF rfs 0 0
.csparam tstop=\{tstop\} tmax=\{tmax\} meth=\{meth\}
.control
if meth eq 1
  option method=trap
else
  option method=gear
end
set numdgt=15
tran $&tmax $&tstop 0 $&tmax uic
echo \\"# tb_chain_powerup\\" > result.txt
let t1 = tstop - 1e-6
let t10 = tstop - 10e-6
let settle = 0
let ppmax = 0
let nbad = 0
set settle_at = none
set pp_at = none
let fin = -1e9
meas tran fin AVG v(xc.d1ip) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.d1ip) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.d1ip) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.d1ip
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.d1ip
end
echo \\"fin_d1ip $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.d1in) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.d1in) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.d1in) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.d1in
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.d1in
end
echo \\"fin_d1in $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.d1qp) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.d1qp) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.d1qp) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.d1qp
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.d1qp
end
echo \\"fin_d1qp $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.d1qn) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.d1qn) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.d1qn) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.d1qn
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.d1qn
end
echo \\"fin_d1qn $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.xip) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.xip) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.xip) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.xip
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.xip
end
echo \\"fin_xip $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.xin) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.xin) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.xin) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.xin
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.xin
end
echo \\"fin_xin $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.xqp) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.xqp) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.xqp) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.xqp
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.xqp
end
echo \\"fin_xqp $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.xqn) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.xqn) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.xqn) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.xqn
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.xqn
end
echo \\"fin_xqn $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(outip) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(outip) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(outip) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = outip
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = outip
end
echo \\"fin_outip $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(outin) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(outin) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(outin) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = outin
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = outin
end
echo \\"fin_outin $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(outqp) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(outqp) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(outqp) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = outqp
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = outqp
end
echo \\"fin_outqp $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(outqn) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(outqn) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(outqn) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = outqn
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = outqn
end
echo \\"fin_outqn $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.xti.xa.cmref) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.xti.xa.cmref) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.xti.xa.cmref) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.xti.xa.cmref
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.xti.xa.cmref
end
echo \\"fin_xti_xa_cmref $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.xtq.xa.cmref) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.xtq.xa.cmref) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.xtq.xa.cmref) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.xtq.xa.cmref
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.xtq.xa.cmref
end
echo \\"fin_xtq_xa_cmref $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.xti.xa.cm2) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.xti.xa.cm2) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.xti.xa.cm2) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.xti.xa.cm2
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.xti.xa.cm2
end
echo \\"fin_xti_xa_cm2 $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.xtq.xa.cm2) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.xtq.xa.cm2) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.xtq.xa.cm2) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.xtq.xa.cm2
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.xtq.xa.cm2
end
echo \\"fin_xtq_xa_cm2 $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.xti.xa.o2p) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.xti.xa.o2p) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.xti.xa.o2p) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.xti.xa.o2p
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.xti.xa.o2p
end
echo \\"fin_xti_xa_o2p $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.xtq.xa.o2p) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.xtq.xa.o2p) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.xtq.xa.o2p) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.xtq.xa.o2p
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.xtq.xa.o2p
end
echo \\"fin_xtq_xa_o2p $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.xti.xa.o2n) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.xti.xa.o2n) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.xti.xa.o2n) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.xti.xa.o2n
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.xti.xa.o2n
end
echo \\"fin_xti_xa_o2n $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.xtq.xa.o2n) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.xtq.xa.o2n) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.xtq.xa.o2n) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.xtq.xa.o2n
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.xtq.xa.o2n
end
echo \\"fin_xtq_xa_o2n $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(vbg) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(vbg) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(vbg) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = vbg
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = vbg
end
echo \\"fin_vbg $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.vbn) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.vbn) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.vbn) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.vbn
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.vbn
end
echo \\"fin_vbn $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.vbp) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.vbp) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.vbp) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.vbp
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.vbp
end
echo \\"fin_vbp $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.vbsn) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.vbsn) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.vbsn) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.vbsn
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.vbsn
end
echo \\"fin_vbsn $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.vbsp) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.vbsp) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.vbsp) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.vbsp
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.vbsp
end
echo \\"fin_vbsp $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.xfe.xl.snp) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.xfe.xl.snp) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.xfe.xl.snp) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.xfe.xl.snp
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.xfe.xl.snp
end
echo \\"fin_xfe_xl_snp $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.xfe.xl.snn) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.xfe.xl.snn) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.xfe.xl.snn) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.xfe.xl.snn
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.xfe.xl.snn
end
echo \\"fin_xfe_xl_snn $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.xfe.xl.spp) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.xfe.xl.spp) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.xfe.xl.spp) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.xfe.xl.spp
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.xfe.xl.spp
end
echo \\"fin_xfe_xl_spp $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.xfe.xl.spn) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.xfe.xl.spn) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.xfe.xl.spn) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.xfe.xl.spn
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.xfe.xl.spn
end
echo \\"fin_xfe_xl_spn $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.vref1_i) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.vref1_i) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.vref1_i) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.vref1_i
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.vref1_i
end
echo \\"fin_vref1_i $&fin\\" >> result.txt
let fin = -1e9
meas tran fin AVG v(xc.vref1_q) from=$&t1 to=$&tstop
let pp = -1
meas tran pp PP v(xc.vref1_q) from=$&t10 to=$&tstop
if (fin lt -1e8) or (pp lt 0)
  let nbad = nbad + 1
end
let e = abs(v(xc.vref1_q) - fin)
let ts = 0
meas tran ts WHEN e=5m CROSS=LAST
if ts gt settle
  let settle = ts
  set settle_at = xc.vref1_q
end
if pp gt ppmax
  let ppmax = pp
  set pp_at = xc.vref1_q
end
echo \\"fin_vref1_q $&fin\\" >> result.txt
let t = settle*1e6
echo \\"pu_settle_us $&t\\" >> result.txt
echo \\"settle_node $settle_at\\" >> result.txt
let t = ppmax*1e3
echo \\"pu_pp_mv $&t\\" >> result.txt
echo \\"pp_node $pp_at\\" >> result.txt
echo \\"pu_nbad $&nbad\\" >> result.txt
let t = vecmin(-i(vdd))*1e3
echo \\"pu_idd_min_ma $&t\\" >> result.txt
let t = vecmin(-i(vddr))*1e3
echo \\"pu_iddref_min_ma $&t\\" >> result.txt
let iavg = 1
meas tran iavg AVG i(vdd) from=$&t1 to=$&tstop
let t = -iavg*1e3
echo \\"chain_current_final $&t\\" >> result.txt
let n = length(time) - 1
* pu-nodes
echo \\"pu_done 1\\" >> result.txt
.endc"}
