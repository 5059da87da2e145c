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
.nodeset v(xc.xfe.xl.snp)=0.5 v(xc.xfe.xl.snn)=0.5 v(inp)=0.5 v(inn)=0.5 v(xc.xfe.xl.spp)={vdd-0.2} v(xc.xfe.xl.spn)={vdd-0.2}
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
    append chk " and (v(xc.d1ip) gt v(vdd)-0.5) and (v(xc.d1qp) lt 0.6) and (v(xc.xfe.xl.snp) gt 0.25) and (v(xc.xfe.xl.snp) lt 0.6)\n"
    set s "let meth = 1\n$chk"
    append s "if ok eq 0\n  option noopiter gminsteps=0\n  let meth = 2\n  $chk\nend\n"
    append s "if ok eq 0\n  option noopiter gminsteps=20 srcsteps=0\n  let meth = 3\n  $chk\nend\n"
    append s "if ok eq 0\n  let meth = 0\nend\nwrnodev ic.txt\nset filetype=ascii\nwrite op.raw\n"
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
    foreach v {vbg xc.vbn xc.vbp xc.vbsn xc.vbsp xc.d1ip xc.d1qp xc.xfe.xl.snp xc.xfe.xl.spp xc.xip xc.xqp outip outqp} {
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

# Power-up (issue 14; doc/chain.md "Power-up"): the tile from 0 V, as a user switches it on. VDD, VDDREF and the
# static LO levels ramp from 0 to vdd in tramp (the LO buffer hangs from VDD); uic: every node and capacitor starts at
# 0 V, no op, no nodeset, no .ic. Integration method and largest step from the corner file (meth 0 = gear, the bench's
# method; 1 = trap, its second method; tmax 1 ns: gear at 10 ns and trap at 10 ns have jumped into the kit xhigh_po's
# non-physical region, flow-notes 11). Figures (chain_run reduces them): settle = the last time any key node is more
# than 5 mV from its final value (mean of the last 1 us), pp = the largest p-p of a key node over the last 10 us (a
# limit cycle), the smallest VDD and VDDREF current over the whole run (a negative one is the non-physical state, the
# circuit pushing current back into its supply), the chain current (mean of the last 1 us), and, generated per node by
# check/chain_powerup.tcl at the '* pu-nodes' line, each node's lowest voltage and largest excess over VDD over the
# whole run (range.txt) and its final value (final.txt, 15 digits), from which every chain bench of the corner starts.
# Key nodes: the stack, the TIAs (d1, inputs, outputs, second stages, CM references), the bias levels. Not the mixer's
# RF nodes and switch-bias nets bwi/bwq: with the static LO every switch is off, so their DC comes through 1 Mohm
# (~8 us, still 1.4 mV p-p at 40-50 us), while with the LO running an on switch ties them to the TIA inputs.
set pukeys {xc.d1ip xc.d1in xc.d1qp xc.d1qn xc.xip xc.xin xc.xqp xc.xqn outip outin outqp outqn xc.xti.xa.cmref
    xc.xtq.xa.cmref xc.xti.xa.cm2 xc.xtq.xa.cm2 xc.xti.xa.o2p xc.xtq.xa.o2p xc.xti.xa.o2n xc.xtq.xa.o2n vbg xc.vbn
    xc.vbp xc.vbsn xc.vbsp xc.xfe.xl.snp xc.xfe.xl.snn xc.xfe.xl.spp xc.xfe.xl.spn xc.vref1_i xc.vref1_q}
proc puctl {} {
    global pukeys
    set s "if meth eq 1\n  option method=trap\nelse\n  option method=gear\nend\nset numdgt=15\n"
    append s "tran \$&tmax \$&tstop 0 \$&tmax uic\necho \"# tb_chain_powerup\" > result.txt\n"
    append s "let t1 = tstop - 1e-6\nlet t10 = tstop - 10e-6\nlet settle = 0\nlet ppmax = 0\nlet nbad = 0\nset settle_at = none\nset pp_at = none\n"
    foreach k $pukeys {
        # sentinels: a measurement that fails leaves its -1e9 / -1 and counts in nbad (chain_powerup then reports the run missing)
        append s "let fin = -1e9\nmeas tran fin AVG v($k) from=\$&t1 to=\$&tstop\nlet pp = -1\nmeas tran pp PP v($k) from=\$&t10 to=\$&tstop\n"
        append s "if (fin lt -1e8) or (pp lt 0)\n  let nbad = nbad + 1\nend\nlet e = abs(v($k) - fin)\nlet ts = 0\nmeas tran ts WHEN e=5m CROSS=LAST\n"
        append s "if ts gt settle\n  let settle = ts\n  set settle_at = $k\nend\nif pp gt ppmax\n  let ppmax = pp\n  set pp_at = $k\nend\n"
        append s "echo \"fin_[string map {xc. {} . _} $k] \$&fin\" >> result.txt\n"
    }
    append s "let t = settle*1e6\necho \"pu_settle_us \$&t\" >> result.txt\necho \"settle_node \$settle_at\" >> result.txt\n"
    append s "let t = ppmax*1e3\necho \"pu_pp_mv \$&t\" >> result.txt\necho \"pp_node \$pp_at\" >> result.txt\necho \"pu_nbad \$&nbad\" >> result.txt\n"
    append s "let t = vecmin(-i(vdd))*1e3\necho \"pu_idd_min_ma \$&t\" >> result.txt\nlet t = vecmin(-i(vddr))*1e3\necho \"pu_iddref_min_ma \$&t\" >> result.txt\n"
    append s "let iavg = 1\nmeas tran iavg AVG i(vdd) from=\$&t1 to=\$&tstop\nlet t = -iavg*1e3\necho \"chain_current_final \$&t\" >> result.txt\nlet n = length(time) - 1\n"
    append s "* pu-nodes\necho \"pu_done 1\" >> result.txt\n"
}
bench tb_chain_powerup "[regsub -all -line {^\.nodeset.*$} [string map {"VDD vdd 0 {vdd}" "VDD vdd 0 pwl(0 0 {tramp} {vdd})" "VDDR vddref 0 {vdd}" "VDDR vddref 0 pwl(0 0 {tramp} {vdd})"} $common] {}][string map {"VL0 lo0 0 {vdd}" "VL0 lo0 0 pwl(0 0 {tramp} {vdd})" "VL90 lo90 0 {vdd}" "VL90 lo90 0 pwl(0 0 {tramp} {vdd})"} $lo_static]
VRF rfs 0 0
.csparam tstop={tstop} tmax={tmax} meth={meth}
.control
[puctl].endc"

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
echo \"1e-3 1.25e6\" > gain.par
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
#   VS2 and the sine parts of VS (amplitude 0 here) are the two tones of the chain's IIP3 (chain_run, tb_chain_iip3).
set iqsrc {
VS rfs rfs2 dc 0 ac 1 sin(0 0 2.6e9)
VS2 rfs2 0 dc 0 sin(0 0 2.8e9)
IIJI xc.xip xc.xin dc 0 ac 0
IIJQ xc.xqp xc.xqn dc 0 ac 0
.param fif=1e6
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

# ---- One operating point for every analysis (doc/chain.md, "DC pins").
# Each .ac/.noise re-solves the op, and the chain has many DC solutions for Newton to land on (the kit's xhigh_po
# body expression is non-physical outside the rails; from nodesets, gmin and source stepping wander): at tt the same
# printed node voltages came with a dead OTA in the .ac (Zt 5 ohm), and even nodesets on every node with 12 digits did
# not hold. So chain_run runs each deck twice. Pass 1 finds the op: settled from the corner's chain op (chain_run
# settlejob) or, without one, the control up to "* pass1-end": an op with retries until a sanity test on the stack, TIA
# inputs/outputs and second-stage nodes passes (okexpr); every node voltage is written. Pass 2: every circuit node is
# tied to its pass-1 voltage by a bench source through 1 MH (chain_run's pins.inc): at DC this fixes the op to the
# pass-1 solution; the pin currents (pin_max_na) prove it is a solution of the unpinned circuit; at 1 MHz and above
# each pin is > 6 Tohm, so the small-signal and noise analyses see the circuit alone.
set okexpr {let ok = (v(xc.xip) gt 0.3) and (v(xc.xip) lt v(vdd)-0.3) and (v(xc.xqp) gt 0.3) and (v(xc.xqp) lt v(vdd)-0.3) and (abs(v(xc.xip)-v(xc.xin)) lt 0.05) and (abs(v(xc.xqp)-v(xc.xqn)) lt 0.05) and (v(outip) gt 0.3) and (v(outip) lt v(vdd)-0.3) and (v(outqp) gt 0.3) and (v(outqp) lt v(vdd)-0.3) and (abs(v(outip)-v(outin)) lt 0.05) and (abs(v(outqp)-v(outqn)) lt 0.05) and (v(xc.xti.xa.o2p) gt 0.15) and (v(xc.xti.xa.o2p) lt v(vdd)-0.15) and (v(xc.xtq.xa.o2p) gt 0.15) and (v(xc.xtq.xa.o2p) lt v(vdd)-0.15) and (abs(v(xc.xti.xa.o2p)-v(xc.xti.xa.o2n)) lt 0.05) and (abs(v(xc.xtq.xa.o2p)-v(xc.xtq.xa.o2n)) lt 0.05) and (v(xc.d1ip) lt v(vdd)-0.1) and (v(xc.d1ip) gt v(vdd)-0.5) and (v(xc.d1qp) gt 0.1) and (v(xc.d1qp) lt 0.6) and (v(xc.xfe.xl.snp) gt 0.25) and (v(xc.xfe.xl.snp) lt 0.6)}
# Control state lives in ngspice variables (set), not vectors: a vector belongs to the plot of the analysis that made it.
# control lines: variable <var> = <var> + 1
proc incrvar {var} { return "let t = \$$var + 1\nset $var = \"\$&t\"\n" }
# op options tried in turn until the op passes the sanity test
set optries {{} {noopiter gminsteps=0} {gmin=1e-10 gminsteps=20 srcsteps=0} {itl1=1000}}
# the checked op (variable okall = verdict), then every node voltage and branch current to op.raw (ASCII, 15 digits);
# pass 1 ends at the marker line
proc opcheck {} {
    set s "set ok = 0\nset try = 0\ndowhile (\$ok eq 0) and (\$try lt [llength $::optries])\n"
    set k 0
    foreach o [lrange $::optries 1 end] { incr k; append s "  if \$try eq $k\n    option $o\n  end\n" }
    append s "  op\n  let ok = 0\n  $::okexpr\n  set ok = \"\$&ok\"\n[incrvar try]end\nset okall = \$ok\n"
    append s "set filetype=ascii\nwrite op.raw\n* pass1-end\n"
}

bench tb_chain_iq "$common$lo_static$iqsrc$gatedrv
.csparam iqi={iqi}
.control
echo \"# tb_chain_iq\" > result.txt
[opcheck]
let offi = (v(outip)-v(outin))*1e3
let offq = (v(outqp)-v(outqn))*1e3
let gon = v(xc.xfe.xm.g0) - v(xc.bwi) + v(xc.xfe.xm.g90) - v(xc.bwq)
echo \"dc_offset_i_mv \$&offi\" >> result.txt
echo \"dc_offset_q_mv \$&offq\" >> result.txt
echo \"gate_sum_v \$&gon\" >> result.txt
alter @vs\[acmag\] = 1
ac lin 5 2.3e9 2.5e9
* S11 at the 50 ohm port (balun included) with one switch on, as at every instant of the 25 % LO: EMF 1 V ->
* v(rfin) = Zin/(Zin + 50), S11 = 2 v(rfin) - 1; the worst over 2.3-2.5 GHz
let s11 = db(2*v(rfin)-1)
let s11w = vecmax(s11)
echo \"s11_db \$&s11w\" >> result.txt
let ai = v(xc.xip)\[2\]-v(xc.xin)\[2\]
let aq = v(xc.xqp)\[2\]-v(xc.xqn)\[2\]
[cwrite {rf_i ai rf_q aq}]
alter @vs\[acmag\] = 0
alter @iiji\[acmag\] = 1
alter @iijq\[acmag\] = 1
* 1 A into both TIA inputs at the IF (Zt) and at 2.4 GHz (the off path's input node impedance Z_x: C1 and the TIA,
* its switches open; the static gain estimate in chain_run takes the on path's RF current as a / Z_x of the other deck)
ac lin 3 1e6 2.4e9
let zi = v(outip)\[0\]-v(outin)\[0\]
let zq = v(outqp)\[0\]-v(outqn)\[0\]
let xi = v(xc.xip)\[2\]-v(xc.xin)\[2\]
let xq = v(xc.xqp)\[2\]-v(xc.xqn)\[2\]
[cwrite {zt_i zi zt_q zq zx_i xi zx_q xq}]
echo \"op_ok \$okall\" >> result.txt
.endc"
# Monte Carlo of the I/Q error: tb_chain_iq itself at tt_mm, one seed per run (.option seed=N; chain_run -set mc).
puts "chain_tb: wrote tb_chain_op tb_chain_powerup tb_chain_gain tb_chain_iq"
