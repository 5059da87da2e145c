# Writes the bandgap benches xschem/tb_bgr_{temp,line,startup,vmin,psrr,loop,mc}.sch: DUT, ideal supply and bench loads, ngspice .control.
# Each bench .include's corner.spice (written by check/bgr_run.tcl per run: models, TC wrapper, .param vdd_c/temp_c/...).
set root [file normalize [file join [file dirname [info script]] ..]]
set nodesets ".nodeset v(x1.va)=0.7 v(x1.vb)=0.7 v(x1.pg)=0.7 v(x1.o1)=0.63 v(x1.d1)=0.63 v(x1.ts)=1.3 v(vbg)=0.6 v(vcm1)=0.9 v(x1.ta)=0.26 v(x1.tb)=0.26 v(x1.ve2)=0.65 v(x1.su)=0"
# bench loads: NMOS sinks and PMOS sources into ideal 0.7 V sources (a chain diode sits near there)
# inst/sfx/yo: a second DUT copy (loop bench) gets its own instance name, net suffix and y offset; one VDD source
proc harness {vddsrc {inst x1} {sfx ""} {yo 0}} {
    set s ""
    append s "C {bgr.sym} 400 $yo 0 0 {name=$inst}\n"
    set pins {VDD VSS vbg vref_cm1 vref_cm2 ibias_n_5u_1 ibias_n_5u_2 ibias_n_5u_3 ibias_n_5u_4 ibias_p_5u_1 ibias_p_5u_2}
    set nets {vdd 0 vbg vcm1 vcm2 in1 in2 in3 in4 ip1 ip2}
    set i 0
    foreach p $pins n $nets {
        set left [expr {$i < 5}]
        set yy [expr {$yo - 120 + 20 * ($left ? $i : $i - 5)}]
        set xx [expr {$left ? 260 : 540}]
        if {$n ni {vdd 0}} { append n $sfx }
        append s "C {lab_pin.sym} $xx $yy 0 [expr {$left ? 0 : 1}] {name=lp$i$sfx sig_type=std_logic lab=$n}\n"
        incr i
    }
    if {$sfx in {"" a}} {
        append s "C {vsource.sym} 0 0 0 0 {name=VDD value=\"$vddsrc\"}\n"
        append s "C {lab_pin.sym} 0 -30 0 0 {name=lv1 sig_type=std_logic lab=vdd}\nC {lab_pin.sym} 0 30 0 0 {name=lv2 sig_type=std_logic lab=0}\n"
    }
    set x 700
    foreach n {in1 in2 in3 in4 ip1 ip2} {
        set V V[string toupper $n$sfx]
        append n $sfx
        append s "C {vsource.sym} $x $yo 0 0 {name=$V value=0.7}\n"
        append s "C {lab_pin.sym} $x [expr {$yo-30}] 0 0 {name=l$n sig_type=std_logic lab=$n}\nC {lab_pin.sym} $x [expr {$yo+30}] 0 0 {name=g$n sig_type=std_logic lab=0}\n"
        incr x 80
    }
    return $s
}
proc bench {name title vddsrc code {copies 1}} {
    set s "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append s "T {$title} 0 -260 0 0 0.3 0.3 {}\n"
    if {$copies == 1} { append s [harness $vddsrc] } else { append s [harness $vddsrc xa a 0][harness $vddsrc xb b 400] }
    set code [string map {\\ \\\\ \" \\\"} $code]
    append s "C {code_shown.sym} 0 [expr {$copies == 1 ? 200 : 600}] 0 0 {name=ctl only_toplevel=false value=\"$code\"}\n"
    set f [open $::root/xschem/$name.sch w]; puts -nonewline $f $s; close $f
    puts "wrote xschem/$name.sch"
}
set head ".include corner.spice\n.option reltol=1e-6 abstol=1e-15 vntol=1e-9\n$nodesets\n"
set dump {  let vv = v(vbg)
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
}
set dumpe {$&vv $&ii $&n1 $&n2 $&n3 $&n4 $&p1 $&p2 $&c1 $&c2 $&sb}
# --- temperature: op at every 5 C from -40 to 125 (op per point: a dc temp sweep jumped to non-physical solutions)
bench tb_bgr_temp "VBG, output currents and VDD current against temperature, -40..125 C (one corner per run)" {vdd_c} "$head.control
echo MEASCOLS t vbg ivdd in1 in2 in3 in4 ip1 ip2 vcm1 vcm2 vb
let k = 0
dowhile k < 34
  let t = -40 + 5*k
  option temp=\$&t
  op
  if v(x1.vb) > 1.6 or v(x1.vb) < 0.2
    option gmin=1e-15
    op
    option gmin=1e-12
  end
$dump  echo MEAST \$&t $dumpe
  let k = k + 1
end
.endc"
# --- line regulation: VDD 1.62..1.98 at the corner's process and temperature
bench tb_bgr_line "Line regulation: VBG against VDD 1.62..1.98 V at the corner temperature" {vdd_c} "$head.control
dc vdd 1.62 1.98 0.01
let lr = (v(vbg)\[36\]-v(vbg)\[0\])/0.36
let dv = deriv(v(vbg))
let dmax = maximum(abs(dv))
let v0 = v(vbg)\[0\]
let v1 = v(vbg)\[36\]
echo MEAS linereg_mvv \$&lr
echo MEAS linereg_local_max \$&dmax
echo MEAS vbg_lo \$&v0
echo MEAS vbg_hi \$&v1
.endc"
# --- start-up: supply ramps 1u/10u/100u/1m from 0 V; reference = the DC operating point of the same corner
# every node starts at 0 V (.ic, with uic): the nodesets only guide the dc reference point
set ic ".ic [regsub -all {=[-0-9.]+} [string range $nodesets 9 end] =0]"
bench tb_bgr_startup "Start-up from all nodes at 0 V: VDD ramps 0 -> vdd_c in 1 us, 10 us, 100 us, 1 ms; VBG waveform written per ramp" {pwl(0 0 'tr_c' 'vdd_c')} "$head$ic\n.control
dc vdd \$&vdd_cs \$&vdd_cs 0.1
let vop = v(vbg)
echo MEAS vbg_op \$&vop
foreach tr 1e-6 1e-5 1e-4 1e-3
  alterparam tr_c=\$tr
  reset
  let tstop = \$tr + 30e-6
  let tstep = \$tr/100
  if tstep gt 0.2e-6
    let tstep = 0.2e-6
  end
  if tstep lt 10e-9
    let tstep = 10e-9
  end
  tran \$&tstep \$&tstop uic
  wrdata startup_\$tr v(vdd) v(vbg)
  echo MEAS ramp_done \$tr
  destroy all
end
.endc"
# --- start-up threshold (issue 14), from all nodes at 0 V. (b) VDD ramps 0 -> vdd_c (list replaced by bgr_run -vramps),
# waveforms written per ramp; (a) when vmin_bis_cs: VDD ramped in vtra_cs to a level and held vthold_cs, the level bisected
# vnbis_cs times in vlo_cs..vhi_cs after both ends are run; started = VBG within vband_cs of its 1.8 V operating value and the
# six output currents within iband_cs of theirs, at the end of the hold (the 1.8 V point: vhi_cs, the bracket's top). Ramp max
# step tr/100, at most 0.2 us but at least tr/1000 and 10 ns. Every number comes from bgr_run's corner.spice.
set judge "    let ne = length(time) - 1\n    let ok = 1\n"
set refs ""
foreach {k e b} {vv v(vbg) vband_cs n1 -i(vin1) iband_cs n2 -i(vin2) iband_cs n3 -i(vin3) iband_cs n4 -i(vin4) iband_cs p1 i(vip1) iband_cs p2 i(vip2) iband_cs} {
    append judge "    let x$k = $e\n    let ok = ok and abs(x$k\[ne\]/\$r_$k - 1) le $b\n"
    append refs "let x$k = $e\nset r_$k = \"\$&x$k\"\n"
}
bench tb_bgr_vmin "Start-up threshold from all nodes at 0 V: VDD ramps 0 -> vdd_c, 1 us .. 100 ms; lowest level that starts (ramp and hold, bisection)" {pwl(0 0 'tr_c' 'vlev_c')} "$head$ic\n.param vlev_c=vdd_c\n.control
dc vdd \$&vhi_cs \$&vhi_cs 0.1
${refs}echo MEAS ref18 \$r_vv \$r_n1 \$r_n2 \$r_n3 \$r_n4 \$r_p1 \$r_p2
dc vdd \$&vdd_cs \$&vdd_cs 0.1
$dump  echo MEAS refop \$&vv \$&n1 \$&n2 \$&n3 \$&n4 \$&p1 \$&p2
destroy all
foreach tr 1e-6 1e-5 1e-4 1e-3 1e-2 1e-1
  alterparam tr_c=\$tr
  reset
  let tstop = \$tr + vrhold_cs
  let tmax = \$tr/100
  if tmax gt 0.2e-6
    let tmax = 0.2e-6
  end
  if tmax lt \$tr/1000
    let tmax = \$tr/1000
  end
  if tmax lt 10e-9
    let tmax = 10e-9
  end
  tran 10n \$&tstop 0 \$&tmax uic
$dump  wrdata vmin_ramp_\$tr v(vdd) vv n1 n2 n3 n4 p1 p2
  echo MEAS ramp_done \$tr
  destroy all
end
let nrun = vnbis_cs + 2
set nrun = \"\$&nrun\"
if vmin_bis_cs
  alterparam tr_c=\$&vtra_cs
  set lo = \"\$&vlo_cs\"
  set hi = \"\$&vhi_cs\"
  set k = 0
  repeat \$nrun
    let vm = (\$lo + \$hi)/2
    if \$k eq 0
      let vm = \$lo
    end
    if \$k eq 1
      let vm = \$hi
    end
    set lev = \"\$&vm\"
    alterparam vlev_c=\$lev
    reset
    tran 10n \$&vthold_cs 0 \$&vtmax_cs uic
${judge}    let ev = xvv\[ne\]
    let en = xn1\[ne\]
    let ep = xp1\[ne\]
    echo MEAST \$k \$lev \$&ok \$&ev \$&en \$&ep
    if \$k ge 2
      if ok
        set hi = \"\$lev\"
      else
        set lo = \"\$lev\"
      end
    end
    let kk = \$k + 1
    set k = \"\$&kk\"
    destroy all
  end
  echo MEAS vstart \$hi
  echo MEAS vstart_lo \$lo
end
.endc"
# --- PSRR: AC on VDD at the DC point of the corner
bench tb_bgr_psrr "PSRR of VBG: 1 V AC on VDD" {dc vdd_c ac 1} "$head.control
ac dec 20 1 100meg
let ps = db(v(vbg))
meas ac psrr_dc_db find ps at=10
meas ac psrr_1meg_db find ps at=1e6
echo MEAS psrr_dc_db \$&psrr_dc_db
echo MEAS psrr_1meg_db \$&psrr_1meg_db
.endc"
# --- loop gain of the bandgap's own loop: Tian probe between the opamp output o1 (driver) and the gate of Mn2 (o1x),
# the only point every loop passes (Middlebrook/Tian: copy a has the series voltage injection, copy b the shunt
# current injection; bgr_run.tcl inserts the probe into bench-only copies bgr_lpa/bgr_lpb of the netlisted subckt)
set ns2 ""
foreach c {a b} { append ns2 "[string map [list x1. x$c. (vbg) (vbg$c) (vcm1) (vcm1$c)] $nodesets]\n" }
bench tb_bgr_loop "Loop gain and phase margin of the bandgap loop (Tian probe at opamp output o1 -> Mn2 gate)" {vdd_c} ".include corner.spice
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
$ns2.control
op
let okop = v(xa.vb) gt 0.2 and v(xa.vb) lt 1.6 and v(xb.vb) gt 0.2 and v(xb.vb) lt 1.6 and v(vbga) gt 0.3
echo MEAS op_ok \$&okop
ac dec 20 1 1e9
let tv = -v(xa.o1)/v(xa.o1x)
let isent = -i(v.xb.vlp)
let ti = -(isent-1)/isent
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let lg0 = tdb\[0\]
let ph0 = tph\[0\]
echo MEAS lg_dc_db \$&lg0
echo MEAS ph_dc_deg \$&ph0
meas ac ugf when tdb=0 fall=last
meas ac phc find tph when tdb=0 fall=last
let pm = 180 + phc
echo MEAS ugf_hz \$&ugf
echo MEAS bgr_pm \$&pm
wrdata loop.txt tdb tph
.endc" 2
# --- Monte Carlo (mismatch, tt_mm): nmc fixed seeds 1..nmc in one process (setseed + mc_source), op per sample
bench tb_bgr_mc "Mismatch Monte Carlo: VBG, vref_cm1 and output currents over fixed seeds 1..nmc (tt_mm, one process)" {vdd_c} "$head.control
echo MEASCOLS seed ok vbg ivdd in1 in2 in3 in4 ip1 ip2 vcm1 vcm2 vb
let run = 1
dowhile run le nmc_cs
  setseed \$&run
  mc_source
  op
  let ok = v(x1.vb) gt 0.3 and v(x1.vb) lt 1.2 and v(vbg) gt 0.2 and v(vbg) lt 1.2
$dump  echo MCS \$&run \$&ok $dumpe
  let run = run + 1
end
.endc"
puts done
