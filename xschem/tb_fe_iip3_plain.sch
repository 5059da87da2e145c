v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {frontend_plain.sym} 0 0 0 0 {name=XFE}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -100 60 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -100 80 0 0 {name=l5 sig_type=std_logic lab=vbsn}
C {lab_pin.sym} -100 100 0 0 {name=l6 sig_type=std_logic lab=vbsp}
C {lab_pin.sym} -100 120 0 0 {name=l7 sig_type=std_logic lab=vbias_ai_n}
C {lab_pin.sym} -100 140 0 0 {name=l8 sig_type=std_logic lab=vbias_ai_p}
C {lab_pin.sym} -100 160 0 0 {name=l9 sig_type=std_logic lab=topp}
C {lab_pin.sym} -100 180 0 0 {name=l10 sig_type=std_logic lab=topn}
C {lab_pin.sym} -100 200 0 0 {name=l11 sig_type=std_logic lab=botp}
C {lab_pin.sym} -100 220 0 0 {name=l12 sig_type=std_logic lab=botn}
C {lab_pin.sym} -100 240 0 0 {name=l13 sig_type=std_logic lab=lo0}
C {lab_pin.sym} -100 260 0 0 {name=l14 sig_type=std_logic lab=lo90}
C {lab_pin.sym} -100 280 0 0 {name=l15 sig_type=std_logic lab=lo180}
C {lab_pin.sym} -100 300 0 0 {name=l16 sig_type=std_logic lab=lo270}
C {lab_pin.sym} -100 320 0 0 {name=l17 sig_type=std_logic lab=bip}
C {lab_pin.sym} -100 340 0 0 {name=l18 sig_type=std_logic lab=bin}
C {lab_pin.sym} -100 360 0 0 {name=l19 sig_type=std_logic lab=bqp}
C {lab_pin.sym} -100 380 0 0 {name=l20 sig_type=std_logic lab=bqn}
C {lab_pin.sym} -100 400 0 0 {name=l21 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} -100 420 0 0 {name=l22 sig_type=std_logic lab=vcmq}
C {lab_pin.sym} -100 440 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 460 0 0 {name=l24 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 480 0 0 {name=l25 sig_type=std_logic lab=vg0}
C {lab_pin.sym} -100 500 0 0 {name=l26 sig_type=std_logic lab=vg90}
C {lab_pin.sym} -100 520 0 0 {name=l27 sig_type=std_logic lab=vg180}
C {lab_pin.sym} -100 540 0 0 {name=l28 sig_type=std_logic lab=vg270}
C {code_shown.sym} -900 -200 0 0 {name=CTL only_toplevel=false value=".include corner.inc
.param in_cg=0.7m ip_cg=0.53m flo=2.4e9
* balun: 50 ohm single-ended to 100 ohm differential, 1:sqrt2 (L ratio 1:2), k = 0.9, 20 nH secondary,
* 1 dB insertion loss as series R split between primary (6.5 ohm ~ 0.5 dB) and secondary (13 ohm ~ 0.5 dB);
* the k = 0.9 leakage (0.19 Lp = 1.9 nH, +29 ohm at 2.4 GHz) is tuned out by a 2.4 pF series capacitor at the
* primary (a board part: doc/frontend.md)
.param lsec=20n kb=0.9 rpri=6.5 rsec=13 cser=2.4p
VDD vdd 0 \{vdd\}
* ---- bias (the reference's distribution is another block): ideal currents into kit replica devices, one finger
* each of the cell's devices at the cell's current density and operating voltages, so the cell sees gate VOLTAGES
* (a mis-sized cell device then carries a different current: nothing here regulates the LNTA current itself).
* Current-source gates vbsn / vbsp: slow ideal loops (frozen in .ac/.tran by 1 s) that hold the CG source nodes'
* DC at 0.4 V from their rails, as the reference's common-mode loop would: with the CG gate voltages fixed by the
* replicas, this holds the CG current DENSITY, so a narrower CG device carries proportionally less current.
BRSN vbsnx 0 V=\{max(0,min(1.8,0.6 + 100*((v(xfe.xl.snp)+v(xfe.xl.snn))/2 - 0.4)))\}
RRSN vbsnx vbsn 1e6
CRSN vbsn 0 1u
BRSP vbspx 0 V=\{max(0,min(1.8,vdd-0.7 + 100*((v(xfe.xl.spp)+v(xfe.xl.spn))/2 - (vdd-0.2))))\}
RRSP vbspx vbsp 1e6
CRSP vbsp 0 1u
.nodeset v(vbsn)=0.6 v(vbsnx)=0.6 v(vbsp)=\{vdd-0.7\} v(vbspx)=\{vdd-0.7\}
* the bias loops have a latched solution (NMOS CG off, PMOS source in triode) that the IIP3 bench's tighter
* tolerances found at ff: the source nodes are nodeset to their targets
.nodeset v(xfe.xl.snp)=0.4 v(xfe.xl.snn)=0.4 v(inp)=0.4 v(inn)=0.4 v(xfe.xl.spp)=\{vdd-0.2\} v(xfe.xl.spn)=\{vdd-0.2\}
* CG gate bias: one finger of each CG device (nfet 3.625/0.15, pfet 5.075/0.15), source at the cell's source level,
* drain at 0.9 V / VDD-0.9 V (VDS 0.5 / 0.7 V; the cells at tt: 0.53 / 0.69 V), gate set by a slow ideal loop so the finger
* carries in_cg/16 (ip_cg/28: the cells have 16 / 28 fingers): the cell's current density at the cell's VDS, as a cascoded reference would set it
* (the former diode replica at VDS = VGS ~ 0.9 V left the cells 10-18 % short of current through DIBL and CLM).
* A drain copied from the cell's own drain node was tried: positive feedback through the AI, latched at ff.
VRCN rcn 0 0.4
VRCMN rcdn1 rcdn 0
VRCDN rcdn1 0 0.9
XRCN rcdn vbn rcn rcn sky130_fd_pr__nfet_01v8 W=3.625 L=0.15 nf=1
BRCN vbnx 0 V=\{max(0.3,min(vdd,0.9 + 2e5*(in_cg/16 - i(VRCMN))))\}
RRCN vbnx vbn 1e6
CRCN vbn 0 1u
VRCP rcp 0 \{vdd-0.2\}
VRCMP rcdp rcdp1 0
VRCDP rcdp1 0 \{vdd-0.9\}
XRCP rcdp vbp rcp rcp sky130_fd_pr__pfet_01v8 W=5.075 L=0.15 nf=1
BRCP vbpx 0 V=\{max(0,min(vdd-0.3,vdd-0.9 - 2e5*(ip_cg/28 - i(VRCMP))))\}
RRCP vbpx vbp 1e6
CRCP vbp 0 1u
.nodeset v(vbn)=1.1 v(vbnx)=1.1 v(vbp)=\{vdd-1.05\} v(vbpx)=\{vdd-1.05\}
* AI gate references: inside the rails by 50 mV
VGAN vbias_ai_n 0 \{vdd-0.05\}
VGAP vbias_ai_p 0 0.05
* stand-ins for the baseband opamps' first stages: AI drains held at VDD-0.2 V (top, I pfet pair) and 0.2 V (bottom, Q nfet pair)
VTP topp 0 \{vdd-0.2\}
VTN topn 0 \{vdd-0.2\}
VBTP botp 0 0.2
VBTN botn 0 0.2
* mixer baseband DC = the opamps' input CM: I = VDD - VSG of the 598/0.25 pfet pair at in_cg, Q = VGS of the 65/0.25 nfet pair at ip_cg
* (replica diodes, buffered by ideal unity VCVSs: the opamps' virtual grounds are stiff; the bare 1 kohm replica node
* let the switches' LO-rate common-mode current swing the I switches' sources and cost the I path 20 dB)
ICMI vcmir 0 \{in_cg/10\}
XCMI vcmir vcmir vdd vdd sky130_fd_pr__pfet_01v8 W=59.8 L=0.25 nf=10
ICMQ vdd vcmqr \{ip_cg/10\}
XCMQ vcmqr vcmqr 0 0 sky130_fd_pr__nfet_01v8 W=6.5 L=0.25 nf=1
ECMI vcmi 0 vcmir 0 1
ECMQ vcmq 0 vcmqr 0 1
* stand-in for the Rauch TIA input (per node): C1 = 220 pF to the CM level and R1 = 100 ohm into an ideal
* virtual ground (ammeter VA*); output = R2 (10 kohm) x differential R1 current; VM* measure the mixer output current
VMIP bip bipx 0
VMIN bin binx 0
VMQP bqp bqpx 0
VMQN bqn bqnx 0
C1IP bipx vcmi 220p
C1IN binx vcmi 220p
C1QP bqpx vcmq 220p
C1QN bqnx vcmq 220p
R1IP bipx xip 100
R1IN binx xin 100
R1QP bqpx xqp 100
R1QN bqnx xqn 100
VAIP xip vcmi 0
VAIN xin vcmi 0
VAQP xqp vcmq 0
VAQN xqn vcmq 0
BOI outi 0 V=\{10k*(i(VAIP)-i(VAIN))\}
BOQ outq 0 V=\{10k*(i(VAQP)-i(VAQN))\}
RS rfs rfin 50
CSER rfin p0 \{cser\}
RLP p0 p1 \{rpri\}
LP p1 0 \{lsec/2\}
LS s1 inn \{lsec\}
RLS inp s1 \{rsec\}
KB LP LS \{kb\}

VL0 lo0 0 0
VL90 lo90 0 0
VL180 lo180 0 0
VL270 lo270 0 0
BG0 vg0 0 V=\{v(vcmi)+0.75*vdd\}
BG180 vg180 0 V=\{v(vcmi)-0.25*vdd\}
BG90 vg90 0 V=\{v(vcmq)-0.25*vdd\}
BG270 vg270 0 V=\{v(vcmq)-0.25*vdd\}


.param va=10m nn=12 f0=2.4e9
VS1 rfs mid dc 0 sin(0 \{2*va\} \{f0*(nn+1)/nn\})
VS2 mid 0 dc 0 sin(0 \{2*va\} \{f0*(nn+2)/nn\})
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear
.csparam formv=\{form\}
.control

op
let in_ma = -(i(VTP)+i(VTN))*1e3/2
let ip_ma = (i(VBTP)+i(VBTN))*1e3/2
let vsn = v(xfe.xl.snp)
let vsp = v(xfe.xl.spp)
let vds_cgn = v(xfe.dnp)-v(xfe.xl.snp)
let vsd_cgp = v(xfe.xl.spp)-v(xfe.dpp)
let vsd_src = v(vdd)-v(xfe.xl.spp)
let vbn_room = v(vdd) - v(vbn)
let vbp_room = v(vbp)
let vdn = v(xfe.dnp)
let vdp = v(xfe.dpp)
let vcmi_v = v(vcmi)
let vcmq_v = v(vcmq)
let vgs_swi = v(vdd) - v(vcmi)
let gmn = @m.xfe.xl.xmnp.msky130_fd_pr__nfet_01v8[gm]*1e3
let gmp = @m.xfe.xl.xmpp.msky130_fd_pr__pfet_01v8[gm]*1e3
echo \\"fe_in_cg_ma $&in_ma\\" > result.txt
echo \\"fe_ip_cg_ma $&ip_ma\\" >> result.txt
echo \\"fe_in_cg_ma_max $&in_ma\\" >> result.txt
echo \\"fe_ip_cg_ma_max $&ip_ma\\" >> result.txt
echo \\"fe_gm_cgn_ms $&gmn\\" >> result.txt
echo \\"fe_gm_cgp_ms $&gmp\\" >> result.txt
echo \\"fe_vsn $&vsn\\" >> result.txt
echo \\"fe_vsp $&vsp\\" >> result.txt
echo \\"fe_vds_cgn $&vds_cgn\\" >> result.txt
echo \\"fe_vsd_cgp $&vsd_cgp\\" >> result.txt
echo \\"fe_vsd_src $&vsd_src\\" >> result.txt
echo \\"fe_vbn_room $&vbn_room\\" >> result.txt
echo \\"fe_vbp_room $&vbp_room\\" >> result.txt
echo \\"fe_vdn $&vdn\\" >> result.txt
echo \\"fe_vdp $&vdp\\" >> result.txt
echo \\"fe_vcmi $&vcmi_v\\" >> result.txt
echo \\"fe_vcmq $&vcmq_v\\" >> result.txt
echo \\"fe_vgs_sw_i $&vgs_swi\\" >> result.txt

setplot const
if formv gt 0
  let levels = vector(4)
  let levels[0] = -36
  let levels[1] = -30
  let levels[2] = -24
  let levels[3] = -18
else
  let levels = vector(2)
  let levels[0] = -24
  let levels[1] = -18
end
let nlev = length(levels)
if formv gt 0
  let nlist = vector(9)
  let nlist[0] = 4
  let nlist[1] = 8
  let nlist[2] = 12
  let nlist[3] = 14
  let nlist[4] = 16
  let nlist[5] = 20
  let nlist[6] = 40
  let nlist[7] = 120
  let nlist[8] = 480
else
  let nlist = vector(2)
  let nlist[0] = 12
  let nlist[1] = 14
end
let nn_n = length(nlist)
let k = 0
while k lt nn_n
  let nval = nlist[k]
  let dval = 2.4e9/nval
  let j = 0
  while j lt nlev
    let pin = levels[j]
    let vaval = sqrt(10^(pin/10)*1e-3*100)
    alterparam va = $&vaval
    alterparam nn = $&nval
    reset
    let tw = (1 + (nval le 14))/dval
    let tstart = 30e-9 + (nval gt 14)*150e-9
    let tstop = tstart + tw
    tran 3p $&tstop $&tstart
    let idiff = i(VMIP) - i(VMIN)
    linearize idiff
    let hw = 1 - cos(2*pi*(time - tstart)/tw)
    let f1 = 2.4e9 + dval
    let f2 = 2.4e9 + 2*dval
let wd = 2*pi*f1
let re_a = 2*mean(idiff*hw*cos(wd*time))/mean(hw)
let im_a = 2*mean(idiff*hw*sin(wd*time))/mean(hw)
let amp_a = sqrt(re_a*re_a+im_a*im_a)
let wd = 2*pi*f2
let re_b = 2*mean(idiff*hw*cos(wd*time))/mean(hw)
let im_b = 2*mean(idiff*hw*sin(wd*time))/mean(hw)
let amp_b = sqrt(re_b*re_b+im_b*im_b)
let wd = 2*pi*2.4e9
let re_c = 2*mean(idiff*hw*cos(wd*time))/mean(hw)
let im_c = 2*mean(idiff*hw*sin(wd*time))/mean(hw)
let amp_c = sqrt(re_c*re_c+im_c*im_c)

    let dmhz = dval/1e6
    echo \\"iip3 $&dmhz $&pin $&amp_a $&amp_b $&amp_c\\" >> sweep.txt
    setplot const
    let j = j + 1
  end
  let k = k + 1
end
.endc"}
