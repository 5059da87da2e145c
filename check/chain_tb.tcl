# Writes the chain benches xschem/tb_chain_*.sch: the tile (chain.sym) with the balun, 50 ohm source, ideal LO and supplies.
source [file join [file dirname [info script]] sch.tcl]
set xs [file normalize [file join [file dirname [info script]] .. xschem]]

# Bench elements shared by every chain bench (ideal sources and the balun live here only).
set common {
.include corner.inc
.param flo=2.4e9
VDD vdd 0 {vdd}
VDDR vddref 0 {vdd}
* balun (as the front-end benches, doc/frontend.md): 1:sqrt2, k = 0.9, 20 nH secondary, 1 dB loss as 6.5 + 13 ohm,
* 2.4 pF series board capacitor on the primary
.param lsec=20n kb=0.9 rpri=6.5 rsec=13 cser=2.4p
RS rfs rfin 50
CSER rfin p0 {cser}
RLP p0 p1 {rpri}
LP p1 0 {lsec/2}
LS s1 inn {lsec}
RLS inp s1 {rsec}
KB LP LS {kb}
.nodeset v(inp)=0.2 v(inn)=0.2 v(xc.xfe.xl.spp)={vdd-0.2} v(xc.xfe.xl.spn)={vdd-0.2}
}
# The kit xhigh_po body resistance turns negative far outside the rails, so Newton can land in non-physical states
# (a TIA input at -1.4 V was seen): nodesets at the nominal levels and an op sanity check with source- and
# gmin-stepping retries (opctl); a point with no sane solution writes opfail and fails.
proc tia_guard {} {
    set cl {}; set ns {}
    # nominal levels: d1 (stack), OTA input CM g, o2, cm2, cmref, CMFB2 tap s2 (as check/tia_gen.tcl's lev)
    foreach {x lv} {i {d1 {vdd-0.25} g 0.9 o2 0.95 cm2 0.75 ga 0.63 s2 0.63} q {d1 0.43 g 0.7 o2 0.55 cm2 1.05 ga 1.0 s2 1.0}} {
        set a xc.xt$x.xa
        foreach nd [list xc.d1${x}p xc.d1${x}n xc.x${x}p xc.x${x}n out${x}p out${x}n xc.xt$x.gp xc.xt$x.gn \
                        $a.xc1.s $a.xc2.s $a.cmref $a.o2p $a.o2n $a.cm2 $a.t2] {
            # clamp diodes here made the op fail at every corner (gmin and transient op stuck on them): nodesets only
        }
        append ns ".nodeset v(xc.d1${x}p)=\{[dict get $lv d1]\} v(xc.d1${x}n)=\{[dict get $lv d1]\}"
        foreach nd [list xc.x${x}p xc.x${x}n out${x}p out${x}n xc.xt$x.gp xc.xt$x.gn] { append ns " v($nd)=[dict get $lv g]" }
        append ns " v($a.o2p)=[dict get $lv o2] v($a.o2n)=[dict get $lv o2] v($a.cm2)=[dict get $lv cm2] v($a.cmref)=[dict get $lv ga] v($a.xc2.s)=[dict get $lv s2]\n"
    }
    return "$cl$ns"
}
append common [tia_guard]
set lo_static {
VL0 lo0 0 {vdd}
VL90 lo90 0 {vdd}
VL180 lo180 0 0
VL270 lo270 0 0
}
set lo {
VL0 lo0 0 pulse(0 {vdd} {0.00/flo} 15p 15p {0.25/flo-15p} {1/flo})
VL90 lo90 0 pulse(0 {vdd} {0.25/flo} 15p 15p {0.25/flo-15p} {1/flo})
VL180 lo180 0 pulse(0 {vdd} {0.50/flo} 15p 15p {0.25/flo-15p} {1/flo})
VL270 lo270 0 pulse(0 {vdd} {0.75/flo} 15p 15p {0.25/flo-15p} {1/flo})
}

# stack devices for the headroom report: name, ngspice device path, type
set stack {
    pair_i  xc.xti.xa.xm1p  p
    ai_n    xc.xfe.xanp.xmai n
    cg_n    xc.xfe.xl.xmnp  n
    sink_n  xc.xfe.xl.xmsnp n
    src_p   xc.xfe.xl.xmspp p
    cg_p    xc.xfe.xl.xmpp  p
    ai_p    xc.xfe.xapp.xmai p
    pair_q  xc.xtq.xa.xm1p  n
}
proc dev {path t} { return "@m.$path.msky130_fd_pr__[expr {$t eq "n" ? "nfet" : "pfet"}]_01v8" }

# Operating point: .op from nodesets at the nominal levels, then source stepping, then gmin stepping, until the baseband
# nodes are sane; op_ok (1/0) is always written and chain_run fails every key of a point whose op_ok is not 1.
# The final node voltages are written (ic.txt) for the chain's other benches.
proc opctl {} {
    global stack
    set chk "op\nlet ok = 0\nlet ok = (v(xc.xip) gt 0.3) and (v(xc.xip) lt v(vdd)-0.3) and (v(xc.xqp) gt 0.3) and (v(xc.xqp) lt v(vdd)-0.3)"
    append chk " and (abs(v(xc.xip)-v(xc.xin)) lt 0.05) and (abs(v(xc.xqp)-v(xc.xqn)) lt 0.05) and (v(xc.d1ip) lt v(vdd)-0.1) and (v(xc.d1qp) gt 0.1)"
    append chk " and (v(xc.d1ip) gt v(vdd)-0.5) and (v(xc.d1qp) lt 0.6) and (v(inp) gt 0.1) and (v(inp) lt 0.4)\n"
    set s "let meth = 1\n$chk"
    append s "if ok eq 0\n  option noopiter gminsteps=0\n  let meth = 2\n  $chk\nend\n"
    append s "if ok eq 0\n  option noopiter gminsteps=20 srcsteps=0\n  let meth = 3\n  $chk\nend\n"
    append s "if ok eq 0\n  let meth = 0\nend\nwrnodev ic.txt\n"
    append s "echo \"op_ok \$&ok\" > result.txt\necho \"op_method \$&meth\" >> result.txt\n"
    append s "let idrawn = -i(VDD)\nlet iref = -i(VDDR)\n"
    append s "let icgn = [dev xc.xfe.xl.xmnp n]\[id\] + [dev xc.xfe.xl.xmnn n]\[id\]\n"
    append s "let icgp = abs([dev xc.xfe.xl.xmpp p]\[id\]) + abs([dev xc.xfe.xl.xmpn p]\[id\])\n"
    append s "let ipi = abs([dev xc.xti.xa.xm1p p]\[id\]) + abs([dev xc.xti.xa.xm1n p]\[id\])\n"
    append s "let ipq = abs([dev xc.xtq.xa.xm1p n]\[id\]) + abs([dev xc.xtq.xa.xm1n n]\[id\])\n"
    # conventional chain: the LNTA and both opamps each from the supply (pairs included) = drawn + reused currents
    append s "let iconv = idrawn + ipi + ipq\nlet chi = iconv / idrawn\nlet ma = idrawn*1e3\n"
    append s "echo \"chain_current \$&ma\" >> result.txt\necho \"chi \$&chi\" >> result.txt\n"
    foreach k {iref icgn icgp ipi ipq} { append s "let t = $k*1e3\necho \"${k}_ma \$&t\" >> result.txt\n" }
    foreach {n p t} $stack {
        append s "let h = abs([dev $p $t]\[vds\]) - abs([dev $p $t]\[vdsat\])\necho \"hr_$n \$&h\" >> result.txt\n"
    }
    foreach v {vbg xc.vbn xc.vbp xc.vbsn xc.vbsp xc.d1ip xc.d1qp inp xc.xfe.xl.spp xc.xip xc.xqp outip outqp} {
        append s "let t = v($v)\necho \"v_[string map {xc. {} . _} $v] \$&t\" >> result.txt\n"
    }
    return $s
}

proc bench {name text} {
    global xs
    sch::new
    sch::inst chain.sym [chain_offs] "name=XC" {VDD vdd VDDREF vddref VSS 0 inp inp inn inn lo0 lo0 lo90 lo90 lo180 lo180
        lo270 lo270 outip outip outin outin outqp outqp outqn outqn vbg vbg}
    sch::code CTL [string map {\{ \\\{ \} \\\}} [string trim $text]]
    sch::save $xs/$name.sch
}
proc chain_offs {} {
    set f [open $::xs/chain.sym]; set t [read $f]; close $f
    set offs {}
    foreach {- x1 y1 x2 y2 pn} [regexp -all -inline {B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) } $t] {
        dict set offs $pn [list [expr {($x1+$x2)/2}] [expr {($y1+$y2)/2}]]
    }
    return $offs
}

# operating point: chain current, chi from device currents, stack headroom (VDS - Vdsat), bias levels
# Validity and CM stability in place: from the op, 0.3 us quiet (a DC solution does not move: op_drift_mv; ngspice's
# transient-op fallback can return a snapshot of an oscillating circuit), then a 20 mV step on VDD; the last 1 us of
# 3.3 us must be quiet (cm_ring_mv, peak-to-peak of the stack and baseband nodes: the CM loops with the real AI loads).
proc kickctl {} {
    # -1 until a measurement succeeds: a transient that fails leaves a negative figure, which chain_run rejects
    set s "tran 2n 3.3u\nlet drift = -1\nlet ring = -1\n"
    foreach nd {xc.d1ip xc.d1qp outip outqp xc.xip xc.xqp xc.xti.xa.cmref xc.xtq.xa.cmref} {
        append s "meas tran pa pp v($nd) from=0.01u to=0.29u\nif pa gt drift\n  let drift = pa\nend\n"
        append s "meas tran pb pp v($nd) from=2.3u to=3.3u\nif pb gt ring\n  let ring = pb\nend\n"
    }
    append s "let t = drift*1e3\necho \"op_drift_mv \$&t\" >> result.txt\nlet t = ring*1e3\necho \"cm_ring_mv \$&t\" >> result.txt\n"
    return $s
}
bench tb_chain_op "[string map {"VDD vdd 0 {vdd}" "VDD vdd 0 {vdd} pulse({vdd} {vdd+0.02} 0.3u 10n 10n 10u 20u)"} $common]$lo_static
VRF rfs 0 0
.control
[opctl]
[kickctl]
.endc"

# conversion gain (spec: available input voltage at the matched port -> differential IF output): va = 1 mV (-50 dBm
# available from 50 ohm... the source EMF is 2 va) at LO + fif; LO running; 1.2 us from the op, the last 400 ns
# (fif = 1.25 MHz: half a period) fitted by a sine in check/chain_post.tcl. I and Q together also give the systematic
# I/Q phase and gain error.
bench tb_chain_gain "$common$lo
.param fif=1.25e6 va=1m
VS rfs 0 dc 0 sin(0 {2*va} {flo+fif})
.options method=gear
.control
[opctl]
echo \"1m 1.25e6\" > gain.par
tran 5p 1.2u 0.8u
let vi = v(outip)-v(outin)
let vq = v(outqp)-v(outqn)
linearize vi vq
wrdata gain.dat vi vq
.endc"

# ---- I/Q gain and phase mismatch, image rejection (static form, one .op and two .ac per sample):
#   RF part: LO static with the I+ and Q+ switches on, ac 1 at 2.4 GHz from the source; the differential RF voltage on
#   each half's baseband node (across C1, 110 pF, 0.6 ohm at 2.4 GHz: the RF current into that half) gives a_I, a_Q;
#   IF part: ac 1 A differential injected into each TIA input (bench sources on the cells' nodes, by hierarchical name)
#   at fif, out = Zt_I, Zt_Q. H = a Zt per path; g = |H_Q/H_I|, theta = arg(H_Q/H_I) (the 90 deg come from the ideal LO);
#   IRR = 10 log((1 + 2 g cos theta + g^2)/(1 - 2 g cos theta + g^2)). DC offsets: differential outputs at the op.
#   Cross-checked against the LO-running transient (tb_chain_gain, systematic) in doc/chain.md.
set iqsrc {
VS rfs 0 dc 0 ac 1
IIJI xc.xip xc.xin dc 0 ac 0
IIJQ xc.xqp xc.xqn dc 0 ac 0
.param fif=1e6
}
# the op sanity test of the I/Q benches, written once and used after each op attempt
set okexpr {let ok = (v(xc.xip) gt 0.3) and (v(xc.xip) lt v(vdd)-0.3) and (v(xc.xqp) gt 0.3) and (v(xc.xqp) lt v(vdd)-0.3) and (v(xc.d1ip) lt v(vdd)-0.1) and (v(xc.d1qp) gt 0.1) and (v(inp) gt 0.1) and (v(inp) lt 0.4)}
# op of the I/Q benches: plain, then source stepping if the sanity test fails; ok holds the final verdict
proc iqop {} {
    return [string map [list @OKEXPR@ $::okexpr] {op
let ok = 0
@OKEXPR@
if ok eq 0
  option noopiter gminsteps=0
  op
end
let ok = 0
@OKEXPR@}]
}
proc iqbody {} {
    return "\n[iqop]\n[string map [list @OKEXPR@ $::okexpr] {let offi = (v(outip)-v(outin))*1e3
let offq = (v(outqp)-v(outqn))*1e3
set okv = \"\$&ok\"
set offiv = \"\$&offi\"
set offqv = \"\$&offq\"
alter @vs[acmag] = 1
alter @iiji[acmag] = 0
alter @iijq[acmag] = 0
ac lin 1 2.4e9 2.4e9
let t1 = real(v(xc.xip)-v(xc.xin))
let t2 = imag(v(xc.xip)-v(xc.xin))
let t3 = real(v(xc.xqp)-v(xc.xqn))
let t4 = imag(v(xc.xqp)-v(xc.xqn))
set air = \"\$&t1\"
set aii = \"\$&t2\"
set aqr = \"\$&t3\"
set aqi = \"\$&t4\"
alter @vs[acmag] = 0
alter @iiji[acmag] = 1
alter @iijq[acmag] = 1
ac lin 1 1e6 1e6
let hi = (\$air + j(\$aii))*(v(outip)-v(outin))
let hq = (\$aqr + j(\$aqi))*(v(outqp)-v(outqn))
let r = hq/hi
let g = mag(r)
let th = cph(r)
let gdb = 20*log10(g)
let thd = th*180/pi
let irr = 10*log10((1+2*g*cos(th)+g*g)/(1-2*g*cos(th)+g*g))
let rfph = cph((\$aqr + j(\$aqi))/(\$air + j(\$aii)))*180/pi
let rfg = 20*log10(sqrt((\$aqr*\$aqr + \$aqi*\$aqi)/(\$air*\$air + \$aii*\$aii)))
}]"
}
# systematic, at a corner, one path per deck (chain_run runs it with iqi = 1 and iqi = 0 and combines the two):
#   the LO is AC-coupled to the switch gates (2 pF; gate DC = the half's CM through 5 kohm), so a DC level on the LO
#   pins does not reach the gates: bench B-sources on the gate nets (by hierarchical name) hold each gate at its half's
#   CM + 0.75 VDD (on) or CM - 0.25 VDD (off), the levels the AC-coupled 0..VDD 25 % LO takes, and return their current
#   to the CM net (no net current into the CM bias). The 25 % quadrature LO closes one of the four switches at a time:
#   iqi = 1 -> I+ (g0) on, iqi = 0 -> Q+ (g90) on, the others off. Per deck: RF .ac at 2.4 GHz from the source (the
#   on half's differential RF voltage across C1 = its RF current x 0.6 ohm), IF .ac at fif with 1 A into that path's
#   TIA inputs (Zt), DC offset of that path's output. chain_run: H = a Zt per path, IRR from H_Q/H_I (chain_post.tcl).
# control lines writing complex vectors as <key>_re / <key>_im to result.txt: cwrite {key vector ...}
proc cwrite {pairs} {
    set s ""
    foreach {k v} $pairs {
        foreach {part f} {re real im imag} { append s "let t = $f\($v)\necho \"${k}_$part \$&t\" >> result.txt\n" }
    }
    return [string trimright $s \n]
}
set gatedrv {
BG0 xc.bwi xc.xfe.xm.g0 I = 0.1*(v(xc.bwi) + {iqi*0.75*vdd - (1-iqi)*0.25*vdd} - v(xc.xfe.xm.g0))
BG180 xc.bwi xc.xfe.xm.g180 I = 0.1*(v(xc.bwi) - {0.25*vdd} - v(xc.xfe.xm.g180))
BG90 xc.bwq xc.xfe.xm.g90 I = 0.1*(v(xc.bwq) + {(1-iqi)*0.75*vdd - iqi*0.25*vdd} - v(xc.xfe.xm.g90))
BG270 xc.bwq xc.xfe.xm.g270 I = 0.1*(v(xc.bwq) - {0.25*vdd} - v(xc.xfe.xm.g270))
}
bench tb_chain_iq "$common$lo_static$iqsrc$gatedrv
.control
[iqop]
let offi = (v(outip)-v(outin))*1e3
let offq = (v(outqp)-v(outqn))*1e3
let gon = v(xc.xfe.xm.g0) - v(xc.bwi) + v(xc.xfe.xm.g90) - v(xc.bwq)
echo \"op_ok \$&ok\" > result.txt
echo \"dc_offset_i_mv \$&offi\" >> result.txt
echo \"dc_offset_q_mv \$&offq\" >> result.txt
echo \"gate_sum_v \$&gon\" >> result.txt
alter @vs\[acmag\] = 1
ac lin 1 2.4e9 2.4e9
let ai = v(xc.xip)-v(xc.xin)
let aq = v(xc.xqp)-v(xc.xqn)
[cwrite {rf_i ai rf_q aq}]
alter @vs\[acmag\] = 0
alter @iiji\[acmag\] = 1
alter @iijq\[acmag\] = 1
ac lin 1 1e6 1e6
let zi = v(outip)-v(outin)
let zq = v(outqp)-v(outqn)
[cwrite {zt_i zi zt_q zq}]
.endc"
# Monte Carlo (mismatch, tt_mm section, 1.8 V, 27 C): fixed seeds 1..nmc in one process (setseed + mc_source), nmc from
# corner.inc (.csparam nmc); one line per seed in mc.txt; the spec row irr holds the worst sample (chain_post.tcl)
bench tb_chain_iq_mc "$common$lo_static$iqsrc
.csparam nmcv={nmc}
.control
echo \"# seed ok irr_db gain_err_db phase_err_deg offset_i_mv offset_q_mv\" > mc.txt
let run = 1
dowhile run le nmcv
  setseed \$&run
  mc_source
[iqbody]
  echo \"\$&run \$okv \$&irr \$&gdb \$&thd \$offiv \$offqv\" >> mc.txt
  echo \"seed \$&run of \$&nmcv: irr \$&irr dB\"
  let run = run + 1
end
.endc"
puts "chain_tb: wrote tb_chain_op tb_chain_gain tb_chain_iq tb_chain_iq_mc"
