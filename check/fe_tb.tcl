# Writes the front-end benches xschem/tb_fe_{s11,s11sw,zai,iip3}.sch (bench elements and .control in a code block).
source [file join [file dirname [info script]] sch.tcl]
set xs [file normalize [file join [file dirname [info script]] .. xschem]]

# Bench elements shared by every front-end bench (ideal sources, the balun, bias replicas and stand-ins).
set common {
.include corner.inc
.param in_cg=0.7m ip_cg=0.53m flo=2.4e9
* balun: 50 ohm single-ended to 100 ohm differential, 1:sqrt2 (L ratio 1:2), k = 0.9, 20 nH secondary,
* 1 dB insertion loss as series R split between primary (6.5 ohm ~ 0.5 dB) and secondary (13 ohm ~ 0.5 dB);
* the k = 0.9 leakage (0.19 Lp = 1.9 nH, +29 ohm at 2.4 GHz) is tuned out by a 2.4 pF series capacitor at the
* primary (a board part: doc/frontend.md)
.param lsec=20n kb=0.9 rpri=6.5 rsec=13 cser=2.4p
VDD vdd 0 {vdd}
* ---- bias (the reference's distribution is another block): ideal currents into kit replica devices, one finger
* each of the cell's devices at the cell's current density and operating voltages, so the cell sees gate VOLTAGES
* (a mis-sized cell device then carries a different current: nothing here regulates the LNTA current itself).
* Current-source gates vbsn / vbsp: slow ideal loops (frozen in .ac/.tran by 1 s) that hold the CG source nodes'
* DC at 0.4 V from their rails, as the reference's common-mode loop would: with the CG gate voltages fixed by the
* replicas, this holds the CG current DENSITY, so a narrower CG device carries proportionally less current.
BRSN vbsnx 0 V={max(0,min(1.8,0.6 + 100*((v(xfe.xl.snp)+v(xfe.xl.snn))/2 - 0.4)))}
RRSN vbsnx vbsn 1e6
CRSN vbsn 0 1u
BRSP vbspx 0 V={max(0,min(1.8,vdd-0.7 + 100*((v(xfe.xl.spp)+v(xfe.xl.spn))/2 - (vdd-0.2))))}
RRSP vbspx vbsp 1e6
CRSP vbsp 0 1u
.nodeset v(vbsn)=0.6 v(vbsnx)=0.6 v(vbsp)={vdd-0.7} v(vbspx)={vdd-0.7}
* the bias loops have a latched solution (NMOS CG off, PMOS source in triode) that the IIP3 bench's tighter
* tolerances found at ff: the source nodes are nodeset to their targets
.nodeset v(xfe.xl.snp)=0.4 v(xfe.xl.snn)=0.4 v(inp)=0.4 v(inn)=0.4 v(xfe.xl.spp)={vdd-0.2} v(xfe.xl.spn)={vdd-0.2}
* CG gate bias: one finger of each CG device (nfet 3.625/0.15, pfet 5.075/0.15), source at the cell's source level,
* drain at 0.9 V / VDD-0.9 V (VDS 0.5 / 0.7 V; the cells at tt: 0.53 / 0.69 V), gate set by a slow ideal loop so the finger
* carries in_cg/16 (ip_cg/28: the cells have 16 / 28 fingers): the cell's current density at the cell's VDS, as a cascoded reference would set it
* (the former diode replica at VDS = VGS ~ 0.9 V left the cells 10-18 % short of current through DIBL and CLM).
* A drain copied from the cell's own drain node was tried: positive feedback through the AI, latched at ff.
VRCN rcn 0 0.4
VRCMN rcdn1 rcdn 0
VRCDN rcdn1 0 0.9
XRCN rcdn vbn rcn rcn sky130_fd_pr__nfet_01v8 W=3.625 L=0.15 nf=1
BRCN vbnx 0 V={max(0.3,min(vdd,0.9 + 2e5*(in_cg/16 - i(VRCMN))))}
RRCN vbnx vbn 1e6
CRCN vbn 0 1u
VRCP rcp 0 {vdd-0.2}
VRCMP rcdp rcdp1 0
VRCDP rcdp1 0 {vdd-0.9}
XRCP rcdp vbp rcp rcp sky130_fd_pr__pfet_01v8 W=5.075 L=0.15 nf=1
BRCP vbpx 0 V={max(0,min(vdd-0.3,vdd-0.9 - 2e5*(ip_cg/28 - i(VRCMP))))}
RRCP vbpx vbp 1e6
CRCP vbp 0 1u
.nodeset v(vbn)=1.1 v(vbnx)=1.1 v(vbp)={vdd-1.05} v(vbpx)={vdd-1.05}
* AI gate references: inside the rails by 50 mV
VGAN vbias_ai_n 0 {vdd-0.05}
VGAP vbias_ai_p 0 0.05
* stand-ins for the baseband opamps' first stages: AI drains held at VDD-0.2 V (top, I pfet pair) and 0.2 V (bottom, Q nfet pair)
VTP topp 0 {vdd-0.2}
VTN topn 0 {vdd-0.2}
VBTP botp 0 0.2
VBTN botn 0 0.2
* mixer baseband DC = the opamps' input CM: I = VDD - VSG of the 598/0.25 pfet pair at in_cg, Q = VGS of the 65/0.25 nfet pair at ip_cg
* (replica diodes, buffered by ideal unity VCVSs: the opamps' virtual grounds are stiff; the bare 1 kohm replica node
* let the switches' LO-rate common-mode current swing the I switches' sources and cost the I path 20 dB)
ICMI vcmir 0 {in_cg/10}
XCMI vcmir vcmir vdd vdd sky130_fd_pr__pfet_01v8 W=59.8 L=0.25 nf=10
ICMQ vdd vcmqr {ip_cg/10}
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
BOI outi 0 V={10k*(i(VAIP)-i(VAIN))}
BOQ outq 0 V={10k*(i(VAQP)-i(VAQN))}
RS rfs rfin 50
CSER rfin p0 {cser}
RLP p0 p1 {rpri}
LP p1 0 {lsec/2}
LS s1 inn {lsec}
RLS inp s1 {rsec}
KB LP LS {kb}
}

# LO: ideal 25 % four-phase pulses, 0 to VDD, 15 ps edges
set lo {
VL0 lo0 0 pulse(0 {vdd} {0.00/flo} 15p 15p {0.25/flo-15p} {1/flo})
VL90 lo90 0 pulse(0 {vdd} {0.25/flo} 15p 15p {0.25/flo-15p} {1/flo})
VL180 lo180 0 pulse(0 {vdd} {0.50/flo} 15p 15p {0.25/flo-15p} {1/flo})
VL270 lo270 0 pulse(0 {vdd} {0.75/flo} 15p 15p {0.25/flo-15p} {1/flo})
* switch gate bias (AC-coupled LO): the half's baseband CM, as in the chain (vg0 = vg180 = bwi net, vg90 = vg270 = bwq net)
EG0 vg0 0 vcmi 0 1
EG180 vg180 0 vcmi 0 1
EG90 vg90 0 vcmq 0 1
EG270 vg270 0 vcmq 0 1
}
# static LO: I0 switch on, the others off (one switch per side conducts, as at any instant of the 25 % LO). The LO is
# AC-coupled to the gates, so the static gate levels are set through the bias pins: on = V_CM + 3 VDD/4, off = V_CM - VDD/4
# (the levels the AC-coupled 0..VDD 25 % LO settles to around the V_CM bias)
set lo_static {
VL0 lo0 0 0
VL90 lo90 0 0
VL180 lo180 0 0
VL270 lo270 0 0
BG0 vg0 0 V={v(vcmi)+0.75*vdd}
BG180 vg180 0 V={v(vcmi)-0.25*vdd}
BG90 vg90 0 V={v(vcmq)-0.25*vdd}
BG270 vg270 0 V={v(vcmq)-0.25*vdd}
}

# operating-point report shared by the benches (writes result.txt)
set opctl {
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
echo "fe_in_cg_ma $&in_ma" > result.txt
echo "fe_ip_cg_ma $&ip_ma" >> result.txt
echo "fe_in_cg_ma_max $&in_ma" >> result.txt
echo "fe_ip_cg_ma_max $&ip_ma" >> result.txt
echo "fe_gm_cgn_ms $&gmn" >> result.txt
echo "fe_gm_cgp_ms $&gmp" >> result.txt
echo "fe_vsn $&vsn" >> result.txt
echo "fe_vsp $&vsp" >> result.txt
echo "fe_vds_cgn $&vds_cgn" >> result.txt
echo "fe_vsd_cgp $&vsd_cgp" >> result.txt
echo "fe_vsd_src $&vsd_src" >> result.txt
echo "fe_vbn_room $&vbn_room" >> result.txt
echo "fe_vbp_room $&vbp_room" >> result.txt
echo "fe_vdn $&vdn" >> result.txt
echo "fe_vdp $&vdp" >> result.txt
echo "fe_vcmi $&vcmi_v" >> result.txt
echo "fe_vcmq $&vcmq_v" >> result.txt
echo "fe_vgs_sw_i $&vgs_swi" >> result.txt
}

proc dut {sym} {
    sch::sub $sym.sym XFE {inp inp inn inn vbn vbn vbp vbp vbsn vbsn vbsp vbsp vbias_ai_n vbias_ai_n vbias_ai_p vbias_ai_p
        topp topp topn topn botp botp botn botn lo0 lo0 lo90 lo90 lo180 lo180 lo270 lo270 bip bip bin bin bqp bqp bqn bqn bwi vcmi bwq vcmq vdd vdd gnd 0 vg0 vg0 vg90 vg90 vg180 vg180 vg270 vg270}
}
proc bench {name sym text} {
    global xs
    sch::new
    dut $sym
    sch::code CTL [string map {\{ \\\{ \} \\\}} [string trim $text]]
    sch::save $xs/$name.sch
}
# DFT of vector v at frequency f over the linearized window: sets amp_<tag>
proc dft {v f tag {w 1}} {
    return "let wd = 2*pi*$f\nlet re_$tag = 2*mean($v*$w*cos(wd*time))/mean($w)\nlet im_$tag = 2*mean($v*$w*sin(wd*time))/mean($w)\nlet amp_$tag = sqrt(re_$tag*re_$tag+im_$tag*im_$tag)\n"
}

# ---- tb_fe_s11: static .ac form (CI) ----
bench tb_fe_s11 frontend "$common$lo_static
VS rfs 0 dc 0 ac 1
.control
$opctl
ac lin 21 2.3e9 2.5e9
let s11 = db(abs(2*v(rfin)-1))
meas ac s11w max s11
meas ac s11c find s11 at=2.4e9
echo \"fe_s11 \$&s11w\" >> result.txt
echo \"fe_s11_2g4 \$&s11c\" >> result.txt
wrdata s11.dat s11
ac lin 101 1.4e9 3.4e9
let s11 = db(abs(2*v(rfin)-1))
wrdata s11wide.dat s11
.endc
"

# ---- tb_fe_s11sw: switching-LO cross-check (doc only): small tone at 2.4 GHz + 20 MHz, S11 = (2 Vin/Vs - 1) by DFT ----
bench tb_fe_s11sw frontend "$common$lo
.param fin=2.42e9 vsa=2m
VS rfs 0 dc 0 sin(0 {vsa} {fin})
.control
$opctl
tran 1p 100n 50n
linearize v(rfin) v(rfs)
[dft v(rfin) 2.42e9 in][dft v(rfs) 2.42e9 s]
let gre = 2*(re_in*re_s + im_in*im_s)/(amp_s*amp_s) - 1
let gim = 2*(im_in*re_s - re_in*im_s)/(amp_s*amp_s)
let s11 = 10*log10(gre*gre+gim*gim)
echo \"fe_s11sw \$&s11\" >> result.txt
.endc
"

# (tb_fe_gain, the front end's LO-running gain into an ideal TIA stand-in, was retired in issue 13: the chain's
# conversion gain with the real TIAs, tb_chain_gain_static in CI and the LO-running tb_chain_gain, supersedes it)

# ---- tb_fe_iip3 / tb_fe_iip3_plain: two-tone IIP3, static LO (the mixer as its on-switch), RF current into the I
# baseband node. Tones at f0 + d and f0 + 2d with f0 = 2.4 GHz, d = f0/N (common grid d: window = whole periods),
# IM3 at 2 f1 - f2 = f0. Short form: d = 200 MHz (N 12) and the Z_AI-peak spacing d = 171.4 MHz (N 14), two levels
# (-24/-18 dBm; the full form four, -36..-18 dBm, 6 dB apart; fe_post keeps the adjacent pair whose IM3 slope is nearest 3
# and fails outside the slope window of spec/chain.spec).
# Hann-windowed DFT (tones on bins >= 2 from f0: the window's zeros), reltol 1e-5, abstol 1e-13, vntol 1e-8.
# Full form (form=1): N over 4..480 (600 MHz .. 5 MHz). Window: 2 periods of d (1 for d < 171 MHz, after 150 ns more settling).
proc iip3_bench {name sym} {
    global common lo_static opctl
    set ctl {
.param va=10m nn=12 f0=2.4e9
VS1 rfs mid dc 0 sin(0 {2*va} {f0*(nn+1)/nn})
VS2 mid 0 dc 0 sin(0 {2*va} {f0*(nn+2)/nn})
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear
.csparam formv={form}
.control
@OPCTL@
setplot const
@LEVELS@let nlev = length(levels)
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
    let tw = @NPER@/dval
    let tstart = @TSTART@ + (nval gt 14)*150e-9
    let tstop = tstart + tw
    tran 3p $&tstop $&tstart
    let idiff = i(VMIP) - i(VMIN)
    linearize idiff
    let hw = 1 - cos(2*pi*(time - tstart)/tw)
    let f1 = 2.4e9 + dval
    let f2 = 2.4e9 + 2*dval
@DFT@
    let dmhz = dval/1e6
    echo "iip3 $&dmhz $&pin $&amp_a $&amp_b $&amp_c" >> sweep.txt
    setplot const
    let j = j + 1
  end
  let k = k + 1
end
.endc
}
    global iip3_levels iip3_levels_short iip3_nper iip3_tstart
    set lv "if formv gt 0\n"
    foreach lvl [list $iip3_levels $iip3_levels_short] {
        append lv "  let levels = vector([llength $lvl])\n"
        set k 0; foreach l $lvl { append lv "  let levels\[$k\] = $l\n"; incr k }
        if {$lvl eq $iip3_levels} { append lv "else\n" }
    }
    append lv "end\n"
    set ctl [string map [list @LEVELS@ $lv @NPER@ $iip3_nper @TSTART@ $iip3_tstart] $ctl]
    set ctl [string map [list @OPCTL@ $opctl @DFT@ "[dft idiff f1 a hw][dft idiff f2 b hw][dft idiff 2.4e9 c hw]"] $ctl]
    bench $name $sym "$common$lo_static\n$ctl"
}
# levels: the full form four (-36..-18 dBm, 6 dB apart; fe_post keeps the adjacent pair whose slope is nearest 3), the
# short (CI) form the top pair -24/-18 dBm alone, whose slope lies in 2.84-2.92 at every CI corner (session 7, 4-level runs:
# 200 MHz / Z_AI peak IIP3 of the pair against the 4-level choice: tt 9.23 / 8.74 against 8.43 / 8.74 dBm (the 4-level form
# kept -36/-30 at 200 MHz, slope 3.12), ss 11.28 / 10.43 and ff 8.97 / 8.50 against 11.28 / 10.43 and 8.97 / 8.29 dBm):
# half the transients (the CI budget); the chain holds the iip3_oob row, this bench its second method
set iip3_levels {-36 -30 -24 -18}; set iip3_levels_short {-24 -18}; set iip3_nper {(1 + (nval le 14))}; set iip3_tstart 30e-9
iip3_bench tb_fe_iip3 frontend
iip3_bench tb_fe_iip3_plain frontend_plain

# ---- tb_fe_p1db: out-of-band 1 dB compression, static LO like the IIP3 bench: a small wanted tone at f0 = 2.4 GHz
# (-50 dBm available) and a blocker 200 MHz above it (f0 + d, d = f0/12); the wanted tone's RF current into the I
# baseband node (Hann-windowed DFT over 4 periods of d after 40 ns) against the blocker level; fe_post finds the
# blocker level where the wanted gain is 1 dB down from the smallest-blocker point (interpolated in dB) ----
bench tb_fe_p1db frontend "$common$lo_static
.param vw=3.162e-3 vb=1m
VS1 rfs mid dc 0 sin(0 {2*vw} 2.4e9)
VS2 mid 0 dc 0 sin(0 {2*vb} 2.6e9)
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear
.control
$opctl
setplot const
let levels = vector(10)
let levels\[0\] = -40
let levels\[1\] = -20
let levels\[2\] = -14
let levels\[3\] = -10
let levels\[4\] = -7
let levels\[5\] = -4
let levels\[6\] = -1
let levels\[7\] = 2
let levels\[8\] = 5
let levels\[9\] = 8
let nlev = length(levels)
let j = 0
while j lt nlev
  let pb = levels\[j\]
  let vbval = sqrt(10^(pb/10)*1e-3*100)
  alterparam vb = \$&vbval
  reset
  tran 3p 60n 40n
  let idiff = i(VMIP) - i(VMIN)
  linearize idiff
  let hw = 1 - cos(2*pi*(time - 40e-9)/20e-9)
[dft idiff 2.4e9 w hw][dft idiff 2.6e9 b hw]
  echo \"p1db \$&pb \$&amp_w \$&amp_b\" >> sweep.txt
  setplot const
  let j = j + 1
end
.endc
"

# ---- tb_fe_zai: Z_AI(f) of the AIs alone (.ac), plain and cross-coupled, common mode and differential ----
proc zai_bench {} {
    global xs
    sch::new
    # three NMOS/PMOS AI pairs: a plain (x to own input), b and c cross-coupled (x to the other AI's input)
    foreach k {a b c} {
        set xn [expr {$k eq "a" ? "dn$k" : "dp$k"}]; set xp [expr {$k eq "a" ? "dp$k" : "dn$k"}]
        sch::sub ai_n.sym XAN$k [list in dn$k out topn vb vbias_ai_n x $xn gnd 0]
        sch::sub ai_p.sym XAP$k [list in dp$k out botn vb vbias_ai_p x $xp gnd 0]
    }
    sch::code CTL [string map {\{ \\\{ \} \\\}} [string trim {
.include corner.inc
VDD vdd 0 {vdd}
VGAN vbias_ai_n 0 {vdd-0.05}
VGAP vbias_ai_p 0 0.05
VTN topn 0 {vdd-0.2}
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
echo "fe_zai_peak_ohm $&zpk" > result.txt
echo "fe_zai_fpeak_hz $&fpk" >> result.txt
echo "fe_zai_p_peak_ohm $&zppk" >> result.txt
echo "fe_zai_2g4_ohm $&z24" >> result.txt
echo "fe_zai_diff_2g4_ohm $&zd24" >> result.txt
echo "fe_zai_1m_ohm $&zlow" >> result.txt
echo "fe_zai_xcpl_1m_ohm $&zxlow" >> result.txt
echo "fe_zai_xcpl_max50m_ohm $&zxmax" >> result.txt
echo "fe_zai_vdn $&vdn" >> result.txt
echo "fe_zai_vdp $&vdp" >> result.txt
.endc
}]]
    sch::save $xs/tb_fe_zai.sch
}
zai_bench
puts "fe_tb: wrote benches in $xs"
