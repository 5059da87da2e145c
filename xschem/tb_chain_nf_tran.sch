v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bgr.sym} 0 0 0 0 {name=XREF}
C {lab_pin.sym} -140.0 -120.0 0 0 {name=l1 sig_type=std_logic lab=vddref}
C {lab_pin.sym} -140.0 -100.0 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -140.0 -80.0 0 0 {name=l3 sig_type=std_logic lab=vbg}
C {lab_pin.sym} -140.0 -60.0 0 0 {name=l4 sig_type=std_logic lab=nc_cm1}
C {lab_pin.sym} -140.0 -40.0 0 0 {name=l5 sig_type=std_logic lab=vref_cm2}
C {lab_pin.sym} 140.0 -120.0 0 0 {name=l6 sig_type=std_logic lab=ib_tq}
C {lab_pin.sym} 140.0 -100.0 0 0 {name=l7 sig_type=std_logic lab=ib_bn}
C {lab_pin.sym} 140.0 -80.0 0 0 {name=l8 sig_type=std_logic lab=nc_n3}
C {lab_pin.sym} 140.0 -60.0 0 0 {name=l9 sig_type=std_logic lab=nc_n4}
C {lab_pin.sym} 140.0 -40.0 0 0 {name=l10 sig_type=std_logic lab=ib_ti}
C {lab_pin.sym} 140.0 -20.0 0 0 {name=l11 sig_type=std_logic lab=ib_bp}
C {chain_bias.sym} 300 0 0 0 {name=XBIAS}
C {lab_pin.sym} 200.0 0.0 0 0 {name=l12 sig_type=std_logic lab=vddref}
C {lab_pin.sym} 200.0 20.0 0 0 {name=l13 sig_type=std_logic lab=0}
C {lab_pin.sym} 200.0 40.0 0 0 {name=l14 sig_type=std_logic lab=ib_bn}
C {lab_pin.sym} 200.0 60.0 0 0 {name=l15 sig_type=std_logic lab=ib_bp}
C {lab_pin.sym} 200.0 80.0 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 200.0 100.0 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 200.0 120.0 0 0 {name=l18 sig_type=std_logic lab=vbsn}
C {lab_pin.sym} 200.0 140.0 0 0 {name=l19 sig_type=std_logic lab=vbsp}
C {lab_pin.sym} 200.0 160.0 0 0 {name=l20 sig_type=std_logic lab=vref1_i}
C {lab_pin.sym} 200.0 180.0 0 0 {name=l21 sig_type=std_logic lab=vref1_q}
C {frontend.sym} 600 0 0 0 {name=XFE}
C {lab_pin.sym} 500.0 0.0 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 500.0 20.0 0 0 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 500.0 40.0 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500.0 60.0 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500.0 80.0 0 0 {name=l26 sig_type=std_logic lab=vbsn}
C {lab_pin.sym} 500.0 100.0 0 0 {name=l27 sig_type=std_logic lab=vbsp}
C {lab_pin.sym} 500.0 120.0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500.0 140.0 0 0 {name=l29 sig_type=std_logic lab=0}
C {lab_pin.sym} 500.0 160.0 0 0 {name=l30 sig_type=std_logic lab=d1ip}
C {lab_pin.sym} 500.0 180.0 0 0 {name=l31 sig_type=std_logic lab=d1in}
C {lab_pin.sym} 500.0 200.0 0 0 {name=l32 sig_type=std_logic lab=d1qp}
C {lab_pin.sym} 500.0 220.0 0 0 {name=l33 sig_type=std_logic lab=d1qn}
C {lab_pin.sym} 500.0 240.0 0 0 {name=l34 sig_type=std_logic lab=lo0}
C {lab_pin.sym} 500.0 260.0 0 0 {name=l35 sig_type=std_logic lab=lo90}
C {lab_pin.sym} 500.0 280.0 0 0 {name=l36 sig_type=std_logic lab=lo180}
C {lab_pin.sym} 500.0 300.0 0 0 {name=l37 sig_type=std_logic lab=lo270}
C {lab_pin.sym} 500.0 320.0 0 0 {name=l38 sig_type=std_logic lab=bpm}
C {lab_pin.sym} 500.0 340.0 0 0 {name=l39 sig_type=std_logic lab=bnm}
C {lab_pin.sym} 500.0 360.0 0 0 {name=l40 sig_type=std_logic lab=xqp}
C {lab_pin.sym} 500.0 380.0 0 0 {name=l41 sig_type=std_logic lab=xqn}
C {lab_pin.sym} 500.0 400.0 0 0 {name=l42 sig_type=std_logic lab=bwi}
C {lab_pin.sym} 500.0 420.0 0 0 {name=l43 sig_type=std_logic lab=bwq}
C {lab_pin.sym} 500.0 440.0 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500.0 460.0 0 0 {name=l45 sig_type=std_logic lab=0}
C {lab_pin.sym} 500.0 480.0 0 0 {name=l46 sig_type=std_logic lab=vgon}
C {lab_pin.sym} 500.0 500.0 0 0 {name=l47 sig_type=std_logic lab=bwq}
C {lab_pin.sym} 500.0 520.0 0 0 {name=l48 sig_type=std_logic lab=bwi}
C {lab_pin.sym} 500.0 540.0 0 0 {name=l49 sig_type=std_logic lab=bwq}
C {tia_i.sym} 900 0 0 0 {name=XTI}
C {lab_pin.sym} 800.0 0.0 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800.0 20.0 0 0 {name=l51 sig_type=std_logic lab=0}
C {lab_pin.sym} 800.0 40.0 0 0 {name=l52 sig_type=std_logic lab=xip}
C {lab_pin.sym} 800.0 60.0 0 0 {name=l53 sig_type=std_logic lab=xin}
C {lab_pin.sym} 800.0 80.0 0 0 {name=l54 sig_type=std_logic lab=outip}
C {lab_pin.sym} 800.0 100.0 0 0 {name=l55 sig_type=std_logic lab=outin}
C {lab_pin.sym} 800.0 120.0 0 0 {name=l56 sig_type=std_logic lab=d1ip}
C {lab_pin.sym} 800.0 140.0 0 0 {name=l57 sig_type=std_logic lab=d1in}
C {lab_pin.sym} 800.0 160.0 0 0 {name=l58 sig_type=std_logic lab=vref1_i}
C {lab_pin.sym} 800.0 180.0 0 0 {name=l59 sig_type=std_logic lab=ib_ti}
C {tia_q.sym} 1200 0 0 0 {name=XTQ}
C {lab_pin.sym} 1100.0 0.0 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100.0 20.0 0 0 {name=l61 sig_type=std_logic lab=0}
C {lab_pin.sym} 1100.0 40.0 0 0 {name=l62 sig_type=std_logic lab=xqp}
C {lab_pin.sym} 1100.0 60.0 0 0 {name=l63 sig_type=std_logic lab=xqn}
C {lab_pin.sym} 1100.0 80.0 0 0 {name=l64 sig_type=std_logic lab=outqp}
C {lab_pin.sym} 1100.0 100.0 0 0 {name=l65 sig_type=std_logic lab=outqn}
C {lab_pin.sym} 1100.0 120.0 0 0 {name=l66 sig_type=std_logic lab=d1qp}
C {lab_pin.sym} 1100.0 140.0 0 0 {name=l67 sig_type=std_logic lab=d1qn}
C {lab_pin.sym} 1100.0 160.0 0 0 {name=l68 sig_type=std_logic lab=vref1_q}
C {lab_pin.sym} 1100.0 180.0 0 0 {name=l69 sig_type=std_logic lab=ib_tq}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 0 0 0 {name=RWI1 L=13.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l70 sig_type=std_logic lab=bwi}
C {lab_pin.sym} 1500 30 0 0 {name=l71 sig_type=std_logic lab=xip}
C {lab_pin.sym} 1480 0 0 0 {name=l72 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 0 0 0 {name=RWI2 L=13.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l73 sig_type=std_logic lab=bwi}
C {lab_pin.sym} 1800 30 0 0 {name=l74 sig_type=std_logic lab=xin}
C {lab_pin.sym} 1780 0 0 0 {name=l75 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 0 0 0 {name=RWQ1 L=13.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l76 sig_type=std_logic lab=bwq}
C {lab_pin.sym} 2100 30 0 0 {name=l77 sig_type=std_logic lab=xqp}
C {lab_pin.sym} 2080 0 0 0 {name=l78 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 300 0 0 {name=RWQ2 L=13.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l79 sig_type=std_logic lab=bwq}
C {lab_pin.sym} 0 330 0 0 {name=l80 sig_type=std_logic lab=xqn}
C {lab_pin.sym} -20 300 0 0 {name=l81 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=CDI model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l82 sig_type=std_logic lab=bwi}
C {lab_pin.sym} 300 330 0 0 {name=l83 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CDQ model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l84 sig_type=std_logic lab=bwq}
C {lab_pin.sym} 600 330 0 0 {name=l85 sig_type=std_logic lab=0}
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
.nodeset v(xfe.xl.snp)=0.5 v(xfe.xl.snn)=0.5 v(inp)=0.5 v(inn)=0.5 v(xfe.xl.spp)=\{vdd-0.2\} v(xfe.xl.spn)=\{vdd-0.2\}
* RF source: EMF with seeded white noise (ngs::run writes rfnoise.inc from the next line: check/ngspice.tcl)
*ngs noise rfnoise.inc seed=1 rms=1m hold=20p stop=35n VRF rfs 0 dc 0 ac 1
.include rfnoise.inc
VL0 lo0 0 0
VL90 lo90 0 0
VL180 lo180 0 0
VL270 lo270 0 0
EVG vgon bwi vdd 0 0.75
VSP bpm bpx 0
VSN bnm bnx 0
RTP bpx xip \{rth\} noisy=0
RTN bnx xin \{rth\} noisy=0
FOP 0 od VSP 1
FON od 0 VSN 1
ROD od 0 1 noisy=0
.control
set noaskquit
let meth = 1
op
let ok = (v(xip) gt 0.3) and (v(xip) lt v(vdd)-0.3) and (v(xqp) gt 0.3) and (v(xqp) lt v(vdd)-0.3) and (abs(v(xip)-v(xin)) lt 0.05) and (abs(v(xqp)-v(xqn)) lt 0.05) and (v(d1ip) lt v(vdd)-0.1) and (v(d1qp) gt 0.1) and (v(d1ip) gt v(vdd)-0.5) and (v(d1qp) lt 0.5) and (v(xfe.xl.snp) gt 0.25) and (v(xfe.xl.snp) lt 0.6)
if ok eq 0
  option noopiter gminsteps=0
  let meth = 2
  op
let ok = (v(xip) gt 0.3) and (v(xip) lt v(vdd)-0.3) and (v(xqp) gt 0.3) and (v(xqp) lt v(vdd)-0.3) and (abs(v(xip)-v(xin)) lt 0.05) and (abs(v(xqp)-v(xqn)) lt 0.05) and (v(d1ip) lt v(vdd)-0.1) and (v(d1qp) gt 0.1) and (v(d1ip) gt v(vdd)-0.5) and (v(d1qp) lt 0.5) and (v(xfe.xl.snp) gt 0.25) and (v(xfe.xl.snp) lt 0.6)

end
if ok eq 0
  option noopiter gminsteps=20 srcsteps=0
  let meth = 3
  op
let ok = (v(xip) gt 0.3) and (v(xip) lt v(vdd)-0.3) and (v(xqp) gt 0.3) and (v(xqp) lt v(vdd)-0.3) and (abs(v(xip)-v(xin)) lt 0.05) and (abs(v(xqp)-v(xqn)) lt 0.05) and (v(d1ip) lt v(vdd)-0.1) and (v(d1qp) gt 0.1) and (v(d1ip) gt v(vdd)-0.5) and (v(d1qp) lt 0.5) and (v(xfe.xl.snp) gt 0.25) and (v(xfe.xl.snp) lt 0.6)

end
if ok eq 0
  let meth = 0
end
echo \\"op_ok $&ok\\" > result.txt
echo \\"op_method $&meth\\" >> result.txt
set filetype=ascii
write op.raw

ac lin 41 2.3e9 2.5e9
wrdata hac.dat od
tran 20p 35n 0 20p
linearize od rfs
wrdata tran.dat od rfs
.endc"}
