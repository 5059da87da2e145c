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
VDD vdd 0 \{vdd\}
VDDR vddref 0 \{vdd\}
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
.nodeset v(xc.xfe.xl.snp)=0.5 v(xc.xfe.xl.snn)=0.5 v(inp)=0.5 v(inn)=0.5 v(xc.xfe.xl.spp)=\{vdd-0.2\} v(xc.xfe.xl.spn)=\{vdd-0.2\}
.nodeset v(xc.d1ip)=\{vdd-0.25\} v(xc.d1in)=\{vdd-0.25\} v(xc.xip)=0.9 v(xc.xin)=0.9 v(outip)=0.9 v(outin)=0.9 v(xc.xti.gp)=0.9 v(xc.xti.gn)=0.9 v(xc.xti.xa.o2p)=0.95 v(xc.xti.xa.o2n)=0.95 v(xc.xti.xa.cm2)=0.75 v(xc.xti.xa.cmref)=0.63 v(xc.xti.xa.xc2.s)=0.63
.nodeset v(xc.d1qp)=\{0.43\} v(xc.d1qn)=\{0.43\} v(xc.xqp)=0.7 v(xc.xqn)=0.7 v(outqp)=0.7 v(outqn)=0.7 v(xc.xtq.gp)=0.7 v(xc.xtq.gn)=0.7 v(xc.xtq.xa.o2p)=0.55 v(xc.xtq.xa.o2n)=0.55 v(xc.xtq.xa.cm2)=1.05 v(xc.xtq.xa.cmref)=1.0 v(xc.xtq.xa.xc2.s)=1.0

VL0 lo0 0 pulse(0 \{vdd\} \{0.00/flo\} 15p 15p \{0.25/flo-15p\} \{1/flo\})
VL90 lo90 0 pulse(0 \{vdd\} \{0.25/flo\} 15p 15p \{0.25/flo-15p\} \{1/flo\})
VL180 lo180 0 pulse(0 \{vdd\} \{0.50/flo\} 15p 15p \{0.25/flo-15p\} \{1/flo\})
VL270 lo270 0 pulse(0 \{vdd\} \{0.75/flo\} 15p 15p \{0.25/flo-15p\} \{1/flo\})

.param fif=1.25e6 va=1m
VS rfs 0 dc 0 sin(0 \{2*va\} \{flo+fif\})
.options method=gear
.control
let meth = 1
op
let ok = 0
let ok = (v(xc.xip) gt 0.3) and (v(xc.xip) lt v(vdd)-0.3) and (v(xc.xqp) gt 0.3) and (v(xc.xqp) lt v(vdd)-0.3) and (abs(v(xc.xip)-v(xc.xin)) lt 0.05) and (abs(v(xc.xqp)-v(xc.xqn)) lt 0.05) and (v(xc.d1ip) lt v(vdd)-0.1) and (v(xc.d1qp) gt 0.1) and (v(xc.d1ip) gt v(vdd)-0.5) and (v(xc.d1qp) lt 0.6) and (v(xc.xfe.xl.snp) gt 0.25) and (v(xc.xfe.xl.snp) lt 0.6)
if ok eq 0
  option noopiter gminsteps=0
  let meth = 2
  op
let ok = 0
let ok = (v(xc.xip) gt 0.3) and (v(xc.xip) lt v(vdd)-0.3) and (v(xc.xqp) gt 0.3) and (v(xc.xqp) lt v(vdd)-0.3) and (abs(v(xc.xip)-v(xc.xin)) lt 0.05) and (abs(v(xc.xqp)-v(xc.xqn)) lt 0.05) and (v(xc.d1ip) lt v(vdd)-0.1) and (v(xc.d1qp) gt 0.1) and (v(xc.d1ip) gt v(vdd)-0.5) and (v(xc.d1qp) lt 0.6) and (v(xc.xfe.xl.snp) gt 0.25) and (v(xc.xfe.xl.snp) lt 0.6)

end
if ok eq 0
  option noopiter gminsteps=20 srcsteps=0
  let meth = 3
  op
let ok = 0
let ok = (v(xc.xip) gt 0.3) and (v(xc.xip) lt v(vdd)-0.3) and (v(xc.xqp) gt 0.3) and (v(xc.xqp) lt v(vdd)-0.3) and (abs(v(xc.xip)-v(xc.xin)) lt 0.05) and (abs(v(xc.xqp)-v(xc.xqn)) lt 0.05) and (v(xc.d1ip) lt v(vdd)-0.1) and (v(xc.d1qp) gt 0.1) and (v(xc.d1ip) gt v(vdd)-0.5) and (v(xc.d1qp) lt 0.6) and (v(xc.xfe.xl.snp) gt 0.25) and (v(xc.xfe.xl.snp) lt 0.6)

end
if ok eq 0
  let meth = 0
end
wrnodev ic.txt
set filetype=ascii
write op.raw
echo \\"op_ok $&ok\\" > result.txt
echo \\"op_method $&meth\\" >> result.txt
let idrawn = -i(VDD)
let iref = -i(VDDR)
let icgn = @m.xc.xfe.xl.xmnp.msky130_fd_pr__nfet_01v8[id] + @m.xc.xfe.xl.xmnn.msky130_fd_pr__nfet_01v8[id]
let icgp = abs(@m.xc.xfe.xl.xmpp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xc.xfe.xl.xmpn.msky130_fd_pr__pfet_01v8[id])
let ipi = abs(@m.xc.xti.xa.xm1p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xc.xti.xa.xm1n.msky130_fd_pr__pfet_01v8[id])
let ipq = abs(@m.xc.xtq.xa.xm1p.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xc.xtq.xa.xm1n.msky130_fd_pr__nfet_01v8[id])
let iconv = idrawn + ipi + ipq
let chi = iconv / idrawn
let ma = idrawn*1e3
echo \\"chain_current $&ma\\" >> result.txt
echo \\"chi $&chi\\" >> result.txt
let t = iref*1e3
echo \\"iref_ma $&t\\" >> result.txt
let t = icgn*1e3
echo \\"icgn_ma $&t\\" >> result.txt
let t = icgp*1e3
echo \\"icgp_ma $&t\\" >> result.txt
let t = ipi*1e3
echo \\"ipi_ma $&t\\" >> result.txt
let t = ipq*1e3
echo \\"ipq_ma $&t\\" >> result.txt
let h = abs(@m.xc.xti.xa.xm1p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xti.xa.xm1p.msky130_fd_pr__pfet_01v8[vdsat])
echo \\"hr_pair_i $&h\\" >> result.txt
let h = abs(@m.xc.xfe.xanp.xmai.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc.xfe.xanp.xmai.msky130_fd_pr__nfet_01v8[vdsat])
echo \\"hr_ai_n $&h\\" >> result.txt
let h = abs(@m.xc.xfe.xl.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc.xfe.xl.xmnp.msky130_fd_pr__nfet_01v8[vdsat])
echo \\"hr_cg_n $&h\\" >> result.txt
let h = abs(@m.xc.xfe.xl.xmsnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc.xfe.xl.xmsnp.msky130_fd_pr__nfet_01v8[vdsat])
echo \\"hr_sink_n $&h\\" >> result.txt
let h = abs(@m.xc.xfe.xl.xmspp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xfe.xl.xmspp.msky130_fd_pr__pfet_01v8[vdsat])
echo \\"hr_src_p $&h\\" >> result.txt
let h = abs(@m.xc.xfe.xl.xmpp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xfe.xl.xmpp.msky130_fd_pr__pfet_01v8[vdsat])
echo \\"hr_cg_p $&h\\" >> result.txt
let h = abs(@m.xc.xfe.xapp.xmai.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xfe.xapp.xmai.msky130_fd_pr__pfet_01v8[vdsat])
echo \\"hr_ai_p $&h\\" >> result.txt
let h = abs(@m.xc.xtq.xa.xm1p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc.xtq.xa.xm1p.msky130_fd_pr__nfet_01v8[vdsat])
echo \\"hr_pair_q $&h\\" >> result.txt
let t = v(vbg)
echo \\"v_vbg $&t\\" >> result.txt
let t = v(xc.vbn)
echo \\"v_vbn $&t\\" >> result.txt
let t = v(xc.vbp)
echo \\"v_vbp $&t\\" >> result.txt
let t = v(xc.vbsn)
echo \\"v_vbsn $&t\\" >> result.txt
let t = v(xc.vbsp)
echo \\"v_vbsp $&t\\" >> result.txt
let t = v(xc.d1ip)
echo \\"v_d1ip $&t\\" >> result.txt
let t = v(xc.d1qp)
echo \\"v_d1qp $&t\\" >> result.txt
let t = v(xc.xfe.xl.snp)
echo \\"v_xfe_xl_snp $&t\\" >> result.txt
let t = v(xc.xfe.xl.spp)
echo \\"v_xfe_xl_spp $&t\\" >> result.txt
let t = v(xc.xip)
echo \\"v_xip $&t\\" >> result.txt
let t = v(xc.xqp)
echo \\"v_xqp $&t\\" >> result.txt
let t = v(outip)
echo \\"v_outip $&t\\" >> result.txt
let t = v(outqp)
echo \\"v_outqp $&t\\" >> result.txt

echo \\"1e-3 1.25e6\\" > gain.par
tran 5p 1.2u 0.8u
let vi = v(outip)-v(outin)
let vq = v(outqp)-v(outqn)
linearize vi vq
wrdata gain.dat vi vq
.endc"}
