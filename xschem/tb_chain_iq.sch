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

VL0 lo0 0 \{vdd\}
VL90 lo90 0 \{vdd\}
VL180 lo180 0 0
VL270 lo270 0 0

VS rfs rfs2 dc 0 ac 1 sin(0 0 2.6e9)
VS2 rfs2 0 dc 0 sin(0 0 2.8e9)
IIJI xc.xip xc.xin dc 0 ac 0
IIJQ xc.xqp xc.xqn dc 0 ac 0
.param fif=1e6

BG0 xc.bwi xc.xfe.xm.g0 I = 0.1*(v(xc.bwi) + \{iqi*0.75*vdd - (1-iqi)*0.25*vdd\} - v(xc.xfe.xm.g0))
BG180 xc.bwi xc.xfe.xm.g180 I = 0.1*(v(xc.bwi) - \{0.25*vdd\} - v(xc.xfe.xm.g180))
BG90 xc.bwq xc.xfe.xm.g90 I = 0.1*(v(xc.bwq) + \{(1-iqi)*0.75*vdd - iqi*0.25*vdd\} - v(xc.xfe.xm.g90))
BG270 xc.bwq xc.xfe.xm.g270 I = 0.1*(v(xc.bwq) - \{0.25*vdd\} - v(xc.xfe.xm.g270))

.csparam iqi=\{iqi\}
.control
echo \\"# tb_chain_iq\\" > result.txt
set ok = 0
set try = 0
dowhile ($ok eq 0) and ($try lt 4)
  if $try eq 1
    option noopiter gminsteps=0
  end
  if $try eq 2
    option gmin=1e-10 gminsteps=20 srcsteps=0
  end
  if $try eq 3
    option itl1=1000
  end
  op
  let ok = 0
  let ok = (v(xc.xip) gt 0.3) and (v(xc.xip) lt v(vdd)-0.3) and (v(xc.xqp) gt 0.3) and (v(xc.xqp) lt v(vdd)-0.3) and (abs(v(xc.xip)-v(xc.xin)) lt 0.05) and (abs(v(xc.xqp)-v(xc.xqn)) lt 0.05) and (v(outip) gt 0.3) and (v(outip) lt v(vdd)-0.3) and (v(outqp) gt 0.3) and (v(outqp) lt v(vdd)-0.3) and (abs(v(outip)-v(outin)) lt 0.05) and (abs(v(outqp)-v(outqn)) lt 0.05) and (v(xc.xti.xa.o2p) gt 0.15) and (v(xc.xti.xa.o2p) lt v(vdd)-0.15) and (v(xc.xtq.xa.o2p) gt 0.15) and (v(xc.xtq.xa.o2p) lt v(vdd)-0.15) and (abs(v(xc.xti.xa.o2p)-v(xc.xti.xa.o2n)) lt 0.05) and (abs(v(xc.xtq.xa.o2p)-v(xc.xtq.xa.o2n)) lt 0.05) and (v(xc.d1ip) lt v(vdd)-0.1) and (v(xc.d1ip) gt v(vdd)-0.5) and (v(xc.d1qp) gt 0.1) and (v(xc.d1qp) lt 0.6) and (v(xc.xfe.xl.snp) gt 0.25) and (v(xc.xfe.xl.snp) lt 0.6)
  set ok = \\"$&ok\\"
let t = $try + 1
set try = \\"$&t\\"
end
set okall = $ok
set filetype=ascii
write op.raw
* pass1-end

let offi = (v(outip)-v(outin))*1e3
let offq = (v(outqp)-v(outqn))*1e3
let gon = v(xc.xfe.xm.g0) - v(xc.bwi) + v(xc.xfe.xm.g90) - v(xc.bwq)
echo \\"dc_offset_i_mv $&offi\\" >> result.txt
echo \\"dc_offset_q_mv $&offq\\" >> result.txt
echo \\"gate_sum_v $&gon\\" >> result.txt
alter @vs[acmag] = 1
ac lin 5 2.3e9 2.5e9
* S11 at the 50 ohm port (balun included) with one switch on, as at every instant of the 25 % LO: EMF 1 V ->
* v(rfin) = Zin/(Zin + 50), S11 = 2 v(rfin) - 1; the worst over 2.3-2.5 GHz
let s11 = db(2*v(rfin)-1)
let s11w = vecmax(s11)
echo \\"s11_db $&s11w\\" >> result.txt
let ai = v(xc.xip)[2]-v(xc.xin)[2]
let aq = v(xc.xqp)[2]-v(xc.xqn)[2]
let t = real(ai)
echo \\"rf_i_re $&t\\" >> result.txt
let t = imag(ai)
echo \\"rf_i_im $&t\\" >> result.txt
let t = real(aq)
echo \\"rf_q_re $&t\\" >> result.txt
let t = imag(aq)
echo \\"rf_q_im $&t\\" >> result.txt
alter @vs[acmag] = 0
alter @iiji[acmag] = 1
alter @iijq[acmag] = 1
* 1 A into both TIA inputs at the IF (Zt) and at 2.4 GHz (the off path's input node impedance Z_x: C1 and the TIA,
* its switches open; the static gain estimate in chain_run takes the on path's RF current as a / Z_x of the other deck)
ac lin 3 1e6 2.4e9
let zi = v(outip)[0]-v(outin)[0]
let zq = v(outqp)[0]-v(outqn)[0]
let xi = v(xc.xip)[2]-v(xc.xin)[2]
let xq = v(xc.xqp)[2]-v(xc.xqn)[2]
let t = real(zi)
echo \\"zt_i_re $&t\\" >> result.txt
let t = imag(zi)
echo \\"zt_i_im $&t\\" >> result.txt
let t = real(zq)
echo \\"zt_q_re $&t\\" >> result.txt
let t = imag(zq)
echo \\"zt_q_im $&t\\" >> result.txt
let t = real(xi)
echo \\"zx_i_re $&t\\" >> result.txt
let t = imag(xi)
echo \\"zx_i_im $&t\\" >> result.txt
let t = real(xq)
echo \\"zx_q_re $&t\\" >> result.txt
let t = imag(xq)
echo \\"zx_q_im $&t\\" >> result.txt
echo \\"op_ok $okall\\" >> result.txt
.endc"}
