# Runs chain benches (tb_chain_*) over corners and writes build/meas/<bench>__<corner>.meas (keys from each deck's result.txt).
# usage: tclsh check/chain_run.tcl ?-set ci|pvt45|vdd10|mc|tt|<corner>? ?-form short|full? ?-nmc ci|full? ?-meas DIR? bench ...
set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]
source [file join $here ngspice.tcl]
source [file join $here chain_pins.tcl]
source [file join $here tian.tcl]
source [file join $here spec.tcl]
set root [file dirname $here]
if {[file exists [file join $here chain_post.tcl]]} { source [file join $here chain_post.tcl] }

set cset ci; set nmc [corners::get mc_ci]; set form short; set measdir [file join $root build meas]; set benches {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -set { set cset [lindex $argv [incr i]] }
        -form { set form [lindex $argv [incr i]] }
        -nmc { set nmc [corners::nmc [lindex $argv [incr i]]] }
        -meas { set measdir [file normalize [lindex $argv [incr i]]] }
        default { lappend benches $a }
    }
}
# mc: mismatch Monte Carlo at tt (the kit's tt_mm section), 1.8 V, 27 C, nmc fixed seeds (one "corner", scope single)
set corners [expr {$cset in {mc ci pvt45 vdd10} ? [corners::get $cset] : [list [corners::lookup [expr {$cset eq "tt" ? "tt_1v80_27" : $cset}]]]}]

# keys each bench must produce (a missing or non-numeric one fails the run)
set need {tb_chain_op {op_drift_mv cm_ring_mv chain_current chi hr_pair_i hr_ai_n hr_cg_n hr_sink_n hr_src_p hr_cg_p hr_ai_p hr_pair_q} tb_chain_gain {gain irr_sys_db} tb_chain_iq {irr_sys_db iq_gain_err_db iq_phase_err_deg gain_static_i_db gain_static_q_db} tb_chain_iq_mc {irr mc_samples} tb_chain_iip3 {iip3_oob iip3_slope} tb_chain_loop {tia_lg_2m_chain_i tia_fc_chain_i tia_pm_chain_i tia_lg_2m_chain_q tia_fc_chain_q tia_pm_chain_q tia_lg_2m_chain tia_pm_chain tia_lg_2m tia_pm}}

# op validity: drift p-p in 0.3 us without stimulus (limit and reason: spec/chain.spec, op_drift_mv); the in-place CM
# settling (cm_ring_mv) is written here and held by the spec check of spec/chain.spec
set drift_max [spec::limit op_drift_mv]
set net [file join $root build chain net]
file mkdir $net $measdir
# .ic lines of a wrnodev file -> .nodeset lines (sources' nodes left out)
proc ic2ns {file} {
    set ns {}
    set f [open $file]
    foreach line [split [read $f] \n] {
        if {[regexp {^\.ic v\(([^)]+)\) = (\S+)} $line -> n v] && $n ni {vdd vddref lo0 lo90 lo180 lo270 rfs rfs2}} { append ns ".nodeset v($n)=$v\n" }
    }
    close $f
    return $ns
}
# a variant of a deck in its own subfolder d/sub: the same netlist, corner.inc = inc; returns the folder
proc variant {d sub deck inc} {
    set g [file join $d $sub]
    file mkdir $g
    foreach old [glob -nocomplain -directory $g *.txt *.raw] { file delete $old }
    file copy -force [file join $d $deck] $g
    set f [open [file join $g corner.inc] w]; puts $f $inc; close $f
    return $g
}
# the quiet-transient figure of a DC solution: numeric, not the -1 sentinel, within drift_max
proc driftok {vals} {
    expr {[dict exists $vals op_drift_mv] && [string is double -strict [dict get $vals op_drift_mv]]
          && [dict get $vals op_drift_mv] >= 0 && [dict get $vals op_drift_mv] <= $::drift_max}
}
# a pinned deck's result.txt with op_ok = its own sanity verdict and pin currents within pin_max_na (pin_max_na: the
# largest, nA; the op.raw is read once)
proc pathvals {g} {
    set v [readvals $g]; set pm [pinmax [rawop [file join $g op.raw]]]
    set ok [expr {[dict exists $v op_ok] && [dict get $v op_ok] == 1 && $pm >= 0 && $pm <= $::pin_max_na}]
    dict merge $v [dict create op_ok $ok pin_max_na [format %.3g $pm]]
}
proc passok {g} { dict get [pathvals $g] op_ok }
proc validop {vals} { expr {[dict exists $vals op_ok] && [dict get $vals op_ok] == 1 && [driftok $vals]} }
# The op of a corner (issue 14): the final state of its power-up (check/chain_powerup.tcl: the tile ramped from 0 V,
# the first physical and settled form), as a dict {v(node) value}; empty when the corner has no power-up op.
proc puop {name} {
    set d [dict create]
    if {[catch {open [file join $::root build chain tb_chain_powerup $name op.txt]} f]} { return $d }
    foreach l [split [read $f] \n] { if {[llength $l] == 2 && [string match v(* [lindex $l 0]]} { dict set d {*}$l } }
    close $f
    return $d
}
# the ngspice netlist of a bench (xschem), as text
proc netlist {bench} {
    global root net
    cd [file join $root xschem]
    set rc [catch {exec xschem -n -s -q -x -r --rcfile $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
        --tcl {set bespice_listen_port {}} -o $net -N $bench.spice [file join $root xschem $bench.sch] 2>@1} out]
    if {$rc || ![file exists [file join $net $bench.spice]]} { puts "chain_run: xschem failed for $bench:\n$out"; exit 1 }
    set f [open [file join $net $bench.spice]]; set deck [read $f]; close $f
    return $deck
}
# count limit of every chain run (check/ngspice.tcl): a tran stops and its run fails at 3000 written points. tb_chain_op's
# quiet and kick transient writes 1664 at the CI corners; its gmin 1e-10 variant at tt crawls at 2.82 us (~0.2 s per
# point; it used to wait out a 300 s timeout): a limit of 2000 stopped it 153 s after its start, 4000 after 559 s.
dict set ngs::limits tranpoints 3000
# nodesets of the decks that are not pinned (the gain transient's gate drivers; a pass-1 op form): the tt chain op, when
# chain-op ran (every bench of a corner starts from that corner's own op: tb_chain_op pinned at its power-up)
set tticf [file join $root build chain tb_chain_op tt_1v80_27 ic.txt]
set nsets [expr {[file exists $tticf] && [validop [readvals [file dirname $tticf]]] ? [ic2ns $tticf] : ""}]
# the IIP3 window (20-30 ns at 4 ps) writes about 2500 points; the LO-running transient is long by nature (doc/chain.md):
# its 0.8-1.2 us window writes ~1e5 points (the LO's edges alone give 103681 at 5 ps)
if {"tb_chain_iip3" in $benches} { dict set ngs::limits tranpoints 10000 }
if {"tb_chain_gain" in $benches} { dict set ngs::limits tranpoints 2000000 }
# ---- IIP3 of the chain, two tones 200 MHz out of band (static LO, short form; doc/chain.md "IIP3"): the I deck of
# tb_chain_iq with I+ on, held at its settled op (pass 1 of tb_chain_iq at the corner, make chain-iq first) by the
# switch pins, which hold the initial op and open from t = 0 (ip3_rel; open at 0.7 ns); EMF tones at 2.6 and 2.8 GHz,
# IM3 (2 f1 - f2) at 2.4 GHz in the I half's RF current (the differential voltage across C1, as a in tb_chain_iq); Hann
# window over 20-30 ns, 20 ns after the release (two periods of the 200 MHz grid the tones lie on), 4 ps step (session
# 6, against 2 ps and a 30-50 ns window at tt: IIP3 within 0.01 dB at both levels, half the run time: CI budget).
# Release and window are session 6's (10 ns, 30-40 ns) moved 10 ns earlier, two periods of the grid: every tone has the
# same phase at the release and in the window. Against session 6's form at the CI corners: iip3_oob 9.353 / 10.319 /
# 8.729 dBm against 9.342 / 10.312 / 8.731 (tt / ss_1v62_125 / ff_1v98_m40; within 0.011 dB), at -18 dBm within
# 0.006 dB, slope 2.867 / 2.809 / 2.942 against 2.863 / 2.805 / 2.942 (within 0.005). make chain-iip3's run on 2 cores,
# back to back on a quiet host: 3.8 min instead of 4.8 min (CPU 7.5 and 9.5 min; on a loaded host 5.3 and 8.9 min).
# Not so a window 15 ns after the release (release at 5 ns, window 20-30 ns): iip3_oob +0.05..+0.18 dB, slope
# +0.014..+0.038 (IM3 still moves by a few % between 15 and 30 ns after the release).
# One deck per level (available power per tone, dBm); IIP3 referred to the input by the in-band a at 2.4 GHz of
# tb_chain_iq (same deck, same op).
# a pass-1 folder with a checked op
proc p1ok {p} { set v [readvals $p]; expr {[dict exists $v op_ok] && [dict get $v op_ok] == 1 && [file exists [file join $p op.raw]]} }
set ip3_levels {-24 -18}
set ip3_win {20e-9 30e-9}
set ip3_step 4p
set ip3_rel 0n
proc ip3jobs {d deck c} {
    global root ip3_levels ip3_win ip3_step ip3_rel
    lassign $c name proc vdd temp
    set src [file join $root build chain tb_chain_iq $name i p1]
    set out {}
    set k 0
    foreach lv $ip3_levels {
        set g [file join $d l$k]; file mkdir $g
        foreach old [glob -nocomplain -directory $g *.txt *.dat *.raw *.inc] { file delete $old }
        set a [chainpost::emfamp $lv]
        set ctl ".control
option method=gear
echo \"op_ok [p1ok $src]\" > result.txt
echo \"level_dbm $lv\" >> result.txt
"
        append ctl "alter @vs\[sin\] = \[ 0 $a 2.6e9 \]\nalter @vs2\[sin\] = \[ 0 $a 2.8e9 \]\n"
        append ctl "tran $ip3_step [lindex $ip3_win 1] [lindex $ip3_win 0]\nlinearize v(xc.xip) v(xc.xin)\nlet x = v(xc.xip) - v(xc.xin)\nwrdata ip3.dat x\n.endc"
        set t "[string range $deck 0 [string first .control $deck]-1]$ctl[string range $deck [string last .endc $deck]+5 end]"
        set f [open [file join $g tb_chain_iip3.spice] w]; puts $f $t; close $f
        set f [open [file join $g corner.inc] w]
        puts $f "* corner $name, I+ on, tone level $lv dBm\n.lib $ngs::lib $proc\n.param vdd=$vdd form=0 iqi=1 nmc=0\n.temp $temp\n.include spins.inc"
        close $f
        set f [open [file join $g spins.inc] w]
        puts $f [expr {[p1ok $src] ? [pins [rawop [file join $src op.raw] 1] 1 "" $ip3_rel] : "* no pass-1 op of tb_chain_iq at $src: run make chain-iq first"}]
        close $f
        lappend out [list tb_chain_iip3/$name/l$k $g tb_chain_iip3.spice]
        incr k
    }
    return $out
}
# ---- Loop gain of both TIAs in place (issue 6; doc/chain.md "Loop gain in place"): the decks of tb_chain_iq (I+ on:
# path i, Q+ on: path q) with the same corner.inc and pins.inc as its pass 2 (its settled pass-1 op, make chain-iq
# first), both TIA cells replaced in the bench's netlist text by copies with tb_tia_loop's differential Tian probe
# between the OTA output and the Rauch network (check/tian.tcl: one copy, two ac runs on the pinned op). Each deck
# probes both TIAs: the on path's figures are the keys (tia_*_chain_<x>), the other's, whose switches are open, are
# reported as tia_*_chain_<x>_off. The pin currents of each deck's op must stay <= pin_max_na, as in tb_chain_iq.
set loop_sweep "dec 40 10k 10G"
# The CM loops in place (issue 14; info): each OTA's CMFB2 input gate (cmref, driven by CMFB1's output and its ~20 /
# 60 pF) moved to a node cmrefb behind a series source VCMP (ac 0 until used). Voltage injection there is the loop gain
# (Middlebrook's voltage run alone: the load is a gate, far above the source impedance of the loaded cmref node):
# T = -v(cmref)/v(cmrefb); crossover and phase margin as the Tian rows (the ac runs re-solve the same pinned op).
proc cmprobe {deck x} {
    set line "XC2 VDD VSS outp outn cmref ibias cm2 cmfb2_$x"
    set s [string first ".subckt ota_$x " $deck]; set e [string first ".ends" $deck $s]; set r [string first $line $deck $s]
    if {$s < 0 || $r < 0 || $r > $e} { puts "chain_run: ota_$x has no line '$line'"; exit 1 }
    set new "XC2 VDD VSS outp outn cmrefb ibias cm2 cmfb2_$x\n* CM loop probe (bench-only copy of the cell, check/chain_run.tcl cmprobe)\nVCMP cmrefb cmref dc 0 ac 0"
    return "[string range $deck 0 $r-1]$new[string range $deck [expr {$r + [string length $line]}] end]"
}
proc cmctl {x} {
    set p xc.xt$x.xa
    return "* CM loop ($x): series voltage injection at CMFB2's gate
alter @v.$p.vcmp\[acmag\] = 1
ac dec 40 100 1G
let tcm = -v($p.cmref)/v($p.cmrefb)
[tian::bode tcm 1e3 cm_lg_1k_$x cm_fc_$x cm_pm_$x cmloop_$x.txt]alter @v.$p.vcmp\[acmag\] = 0
"
}
proc loopdeck {deck} {
    global loop_sweep
    set rl "XR xp xn gp gn outp outn VSS tia_rauch"
    set deck [tian::probecell [tian::probecell $deck tia_i $rl] tia_q $rl]
    set deck [cmprobe [cmprobe $deck i] q]
    set c0 [string first .control $deck]; set c1 [string first "* pass1-end" $deck $c0]
    if {$c1 < 0} { puts "chain_run: tb_chain_iq has no pass1-end marker"; exit 1 }
    # the deck's own op check (pinned: the first try passes) and op.raw; then the RF source off and the probes
    set ctl "[string range $deck $c0 $c1-1]alter @vs\[acmag\] = 0\n"
    foreach x {i q} {
        set p xc.xt$x
        append ctl [tian::ctl [dict create vtp @v.$p.vtp vtn @v.$p.vtn itp @i.$p.itp itn @i.$p.itn bp i(v.$p.vtp) bn i(v.$p.vtn) \
            op out${x}p on out${x}n fp $p.fbp fn $p.fbn key ${x}_t sweep $loop_sweep]]
        append ctl [cmctl $x]
    }
    # the ac runs re-solve the op (held by the pins): stage-1 VDS of both opamps before and after them must agree (sum of
    # the two changes, uV; kept in ngspice variables, since a vector belongs to its analysis plot)
    append ctl "echo \"op_ok \$okall\" >> result.txt\nlet rep = abs(@m.xc.xti.xa.xm1p.msky130_fd_pr__pfet_01v8\[vds\] - \$vds1i) + abs(@m.xc.xtq.xa.xm1p.msky130_fd_pr__nfet_01v8\[vds\] - \$vds1q)\nlet rep = rep*1e6\necho \"op_repeat_uv \$&rep\" >> result.txt\n"
    set pre "let t = @m.xc.xti.xa.xm1p.msky130_fd_pr__pfet_01v8\[vds\]\nset vds1i = \"\$&t\"\nlet t = @m.xc.xtq.xa.xm1p.msky130_fd_pr__nfet_01v8\[vds\]\nset vds1q = \"\$&t\"\n"
    # stage-1 small-signal figures of both opamps at the pinned op (info: the in-place VSD of I's PMOS pair is ~0.25 V)
    foreach {x t} {i pfet q nfet} {
        foreach par {gm gds vds} { append pre "let t = abs(@m.xc.xt$x.xa.xm1p.msky130_fd_pr__${t}_01v8\[$par\])\necho \"${par}1_$x \$&t\" >> result.txt\n" }
    }
    set ctl [string map [list "alter @vs\[acmag\] = 0\n" "alter @vs\[acmag\] = 0\n$pre"] $ctl]
    return "[string range $deck 0 $c0-1]$ctl.endc[string range $deck [string last .endc $deck]+5 end]"
}
proc loopjobs {d deck c} {
    global root
    set name [lindex $c 0]
    set out {}
    foreach v {i q} {
        set g [file join $d $v]; file mkdir $g
        foreach old [glob -nocomplain -directory $g *.txt *.raw *.inc] { file delete $old }
        set src [file join $root build chain tb_chain_iq $name $v]
        set f [open [file join $g tb_chain_loop.spice] w]; puts $f $deck; close $f
        if {[file exists [file join $src pins.inc]] && [file exists [file join $src corner.inc]]} {
            file copy -force [file join $src corner.inc] [file join $src pins.inc] $g
        } else {
            set f [open [file join $g corner.inc] w]; puts $f "* no pass-2 deck of tb_chain_iq at $src: run make chain-iq first"; close $f
        }
        lappend out [list tb_chain_loop/$name/$v $g tb_chain_loop.spice]
    }
    return $out
}
# a loop deck's figures: the on path's keys and the off path's (_off), op_ok with the pin check (pathvals)
proc loopvals {g on} {
    set v [pathvals $g]
    set rep [expr {[dict exists $v op_repeat_uv] ? [dict get $v op_repeat_uv] : "missing"}]
    set out [dict create op_ok [dict get $v op_ok] pin_max_na_$on [dict get $v pin_max_na] op_repeat_uv_$on $rep]
    # an ac whose op moved by more than 0.1 mV from the pinned one (stage-1 VDS) is not on the checked op
    if {![string is double -strict $rep] || $rep > [spec::limit op_repeat_uv]} { dict set out op_ok 0 }
    foreach x {i q} {
        set sfx [expr {$x eq $on ? "" : "_off"}]
        foreach k {lg_2m fc pm} {
            set val [expr {[dict exists $v tia_${k}_${x}_t] ? [dict get $v tia_${k}_${x}_t] : "missing"}]
            dict set out tia_${k}_chain_$x$sfx $val
        }
        if {$x eq $on} {
            foreach k {gm1 gds1 vds1} { dict set out ${k}_$x [expr {[dict exists $v ${k}_$x] ? [dict get $v ${k}_$x] : "missing"}] }
        }
        foreach k {lg_1k fc pm} { dict set out tia_cm_${k}_chain_$x$sfx [expr {[dict exists $v cm_${k}_$x] ? [dict get $v cm_${k}_$x] : "missing"}] }
        lassign [tian::extra [file join $g loop_${x}_t.txt]] gm phmin
        dict set out tia_gm_chain_$x$sfx $gm
        dict set out tia_phmin_chain_$x$sfx $phmin
    }
    return $out
}
# ---- Monte Carlo of the I/Q error (tb_chain_iq_mc; doc/chain.md "Monte Carlo"): tb_chain_iq at tt_mm, both paths, seeds
# 1..nmc, with tb_chain_iq's two-pass op, in one ngspice process per pass for each batch of mc_batch seeds of one path
# (a run per seed and pass spent 6 s of its ~15 s (pass 1) or ~8 s (pass 2) loading the models; re-parsing the loaded
# deck takes ~0.3 s). Per seed, in each pass: `setseed N` + `mc_source`, the deck re-parsed with the mismatch sample of
# `.option seed=N` (seed 3's settled op byte-identical to a fresh run with .option seed=3, also after another seed's
# mc_source; the decks have no .option seed, which would re-seed every re-parse).
# - pass 1 (<batch>/p1, into s<N>_<v>/p1): settlejob's settling transient from the tt chain op, with a largest step of
#   50 ns instead of 10 ns (21 points in the last microsecond instead of 101);
# - pass 2 (<batch>, into s<N>_<v>): the 1 MH pins of pinto, each source set by alter to its node's mean over seed N's last
#   microsecond (rawop's value, as pinto writes it), then tb_chain_iq's own control (checked op, op.raw with the pin
#   currents, the .ac's); mcpass2 writes it after pass 1.
# Cross-check against the form it replaced (two runs per seed and path, settlejob's 10 ns step), 30 CI seeds, both
# paths: batched with the 10 ns step, mc_iq.txt identical to every digit (pin currents within 4e-8 nA); with the 50 ns
# step, per seed IRR within 0.01 dB (seed 9, at 59.1 dB), gain error within 1e-4 dB, phase error identical, DC offsets
# within 2e-5 mV, worst seed unchanged (seed 7, 34.654 dB), largest pin current 10.07 nA (was 9.85; each within
# 1.4 nA). make chain-mc-ci's run on 2 cores (NGSPICE_JOBS=2), the two forms back to back on a quiet host: 9.2 min
# before, 1.9 min after (CPU 16.6 and 3.6 min).
set mc_batch 10
set mcbatch {}
proc mcjobs {d deck c} {
    global root nmc mc_batch mcbatch
    lassign $c name proc vdd temp
    file mkdir $d
    # the start op of pass 1: the tt chain op (its power-up's, checked for drift and CM ringing)
    set s [file join $root build chain tb_chain_op tt_1v80_27]
    set src [expr {[p1ok $s] && [validop [readvals $s]] ? $s : ""}]
    if {$src eq ""} { puts "chain_run: no valid tt chain op to start the Monte Carlo from (run make chain-op first)"; exit 1 }
    set sp "* pass 1 from $src\n[pins [rawop [file join $src op.raw]] 1]"
    set c0 [string first .control $deck]; set c1 [string last .endc $deck]
    set seeds [corners::seeds $nmc]
    set out {}
    foreach {v iqi} {i 1 q 0} {
        for {set b 0} {$b < [llength $seeds]} {incr b $mc_batch} {
            set bs [lrange $seeds $b [expr {$b + $mc_batch - 1}]]
            set g [file join $d ${v}_[lindex $bs 0]-[lindex $bs end]]
            file delete -force $g
            file mkdir [file join $g p1]
            set head "* corner $name, path $v, seeds $bs (setseed and mc_source per seed)\n.lib $ngs::lib $proc\n.param vdd=$vdd form=0 iqi=$iqi nmc=$nmc\n.temp $temp"
            set ctl ".control\nset filetype=ascii\n"
            foreach sd $bs {
                file delete -force [file join $d s${sd}_$v]
                file mkdir [file join $d s${sd}_$v p1]
                append ctl "* seed $sd\nsetseed $sd\nmc_source\ncd ../../s${sd}_$v/p1\ntran 10n 8u 7u 50n\nwrite op.raw\necho \"op_ok 1\" > result.txt\ndestroy all\n"
            }
            set f [open [file join $g p1 tb_chain_iq_mc.spice] w]; puts $f "[string range $deck 0 $c0-1]$ctl.endc[string range $deck $c1+5 end]"; close $f
            set f [open [file join $g p1 corner.inc] w]; puts $f "$head\n.include spins.inc"; close $f
            set f [open [file join $g p1 spins.inc] w]; puts $f $sp; close $f
            set f [open [file join $g corner.inc] w]; puts $f "$head\n.include pins.inc"; close $f
            set key tb_chain_iq_mc/$name/${v}_[lindex $bs 0]-[lindex $bs end]
            dict set mcbatch $key [list $v $bs [string range $deck 0 $c0-1] [string range $deck $c0+8 $c1-1] [string range $deck $c1+5 end]]
            lappend out [list $key $g tb_chain_iq_mc.spice]
        }
    }
    return $out
}
# the pass-2 deck of a Monte Carlo batch (key, in folder g): pins.inc from the first seed's pass-1 op, its sources set per
# seed by alter; a seed whose pass 1 gave no op (or another node set) is left out (no result: mc_bad)
proc mcpass2 {key g} {
    lassign [dict get $::mcbatch $key] v bs pre body post
    set d [file dirname $g]
    set ctl ".control\n"; set pk {}
    foreach sd $bs {
        set p1 [file join $d s${sd}_$v p1]
        if {![p1ok $p1]} { puts "chain_run: $key: seed $sd has no pass-1 op"; continue }
        set pn [pins [rawop [file join $p1 op.raw] 1]]
        if {![llength $pk]} {
            set f [open [file join $g pins.inc] w]; puts $f "* pass 1: $p1 (each seed's sources set by alter)\n$pn"; close $f
            foreach {- k nd} [regexp -all -inline -line {^LPIN(\d+) (\S+) } $pn] { dict set pk $nd $k }
        }
        set vals {}
        foreach {- k val} [regexp -all -inline -line {^VPIN(\d+) pin\d+ 0 dc (\S+)$} $pn] { dict set vals $k $val }
        set al ""; set n 0
        foreach {- k nd} [regexp -all -inline -line {^LPIN(\d+) (\S+) } $pn] {
            if {![dict exists $pk $nd]} break
            append al "alter vpin[dict get $pk $nd] dc = [dict get $vals $k]\n"; incr n
        }
        if {$n != [dict size $pk] || $n != [dict size $vals]} { puts "chain_run: $key: seed $sd's pass-1 nodes differ from the deck's pins"; continue }
        append ctl "* seed $sd: pinned at its pass-1 op\nsetseed $sd\nmc_source\n${al}cd ../s${sd}_$v\n$body\ndestroy all\n"
    }
    set f [open [file join $g tb_chain_iq_mc.spice] w]; puts $f "$pre$ctl.endc$post"; close $f
}
set jobs {}
foreach bench $benches {
    # the Monte Carlo of the I/Q error runs the static I/Q bench itself, seeds in batches (mcjobs)
    set deck [netlist [expr {$bench in {tb_chain_iq_mc tb_chain_iip3 tb_chain_loop} ? "tb_chain_iq" : $bench}]]
    if {$bench eq "tb_chain_loop"} { set deck [loopdeck $deck] }
    foreach c $corners {
        lassign $c name proc vdd temp
        set d [file join $root build chain $bench $name]
        if {$bench eq "tb_chain_iip3"} {
            foreach j [ip3jobs $d $deck $c] { lappend jobs $j }
            continue
        }
        if {$bench eq "tb_chain_loop"} {
            foreach j [loopjobs $d $deck $c] { lappend jobs $j }
            continue
        }
        if {$bench eq "tb_chain_iq_mc"} {
            foreach j [mcjobs $d $deck $c] { lappend jobs $j }
            continue
        }
        file mkdir $d
        foreach old [glob -nocomplain -directory $d *.txt *.dat *.raw] { file delete $old }
        set f [open [file join $d $bench.spice] w]; puts $f $deck; close $f
        set f [open [file join $d corner.inc] w]
        puts $f "* corner $name, form $form\n.lib $ngs::lib $proc\n.param vdd=$vdd form=[expr {$form eq "full"}] nmc=$nmc\n.temp $temp"
        if {$bench ne "tb_chain_op"} { puts $f "* nodesets from the tt chain op\n$nsets" }
        close $f
        # the I/Q benches: one deck per path (iqi = 1: I+ on, 0: Q+ on), combined after the run; the first-pass op starts
        # from this corner's valid chain op when chain-op ran before (make chain-iq runs it first), else the tt one's
        if {$bench eq "tb_chain_iq"} {
            set ns $nsets
            set icf [file join $root build chain tb_chain_op $name ic.txt]
            if {[file exists $icf]} { set ns [ic2ns $icf] }
            # gate nets at their driven levels (the B-source drivers start from the seed's CM otherwise: 0.1 S x 1.35 V)
            set bwi 0.9; set bwq 0.7
            regexp {v\(xc\.bwi\)=(\S+)} $ns -> bwi
            regexp {v\(xc\.bwq\)=(\S+)} $ns -> bwq
            foreach {v iqi} {i 1 q 0} {
                set on [expr {0.75*$vdd}]; set off [expr {-0.25*$vdd}]
                set nsv $ns
                append nsv [format ".nodeset v(xc.xfe.xm.g0)=%.4f v(xc.xfe.xm.g180)=%.4f v(xc.xfe.xm.g90)=%.4f v(xc.xfe.xm.g270)=%.4f\n" \
                    [expr {$bwi + ($iqi ? $on : $off)}] [expr {$bwi + $off}] [expr {$bwq + ($iqi ? $off : $on)}] [expr {$bwq + $off}]]
                set head "* corner $name, path $v\n.lib $ngs::lib $proc\n.param vdd=$vdd form=0 iqi=$iqi nmc=$nmc\n.temp $temp\n"
                lappend jobs [list $bench/$name/$v [variant $d $v $bench.spice "$head$nsv"] $bench.spice]
            }
            continue
        }
        # the op bench: every node held at the corner's power-up op by a switch that opens at t = 0 (the op is then that
        # state, the pin currents tell how far it is from a DC solution, and the quiet and kick transient runs free)
        if {$bench eq "tb_chain_op"} {
            set op [puop $name]
            set f [open [file join $d corner.inc] a]; puts $f ".include spins.inc"; close $f
            set f [open [file join $d spins.inc] w]
            puts $f [expr {[dict size $op] ? "* op from the power-up (build/chain/tb_chain_powerup/$name/op.txt)\n[pins $op 1 {} 0n]" : "* NO POWER-UP OP at $name: run make chain-powerup first"}]
            close $f
            if {![dict size $op]} { puts "chain_run: $bench/$name: no power-up op (check/chain_powerup.tcl)" }
        }
        lappend jobs [list $bench/$name $d $bench.spice]
    }
}
# Two-pass operating point for the small-signal benches (why: check/chain_tb.tcl, "One operating point for every
# analysis"). Pass 1 finds the deck's op (settlejob, else pass1job: the deck's control up to its "* pass1-end" line),
# written to op.raw; pass 2 ties every circuit node to it by a bench source through 1 MH (pins.inc). The pass-2 op's
# pin currents must stay below pin_max_na: the pinned op is then a solution of the circuit without pins to within
# Newton's own tolerance (a wrong solution shows uA to mA). 20 nA into the highest DC node impedance of the tile (the
# CMFB input dividers, ~400 kohm) moves that node by < 8 mV.
set twopass {tb_chain_iq}
set pin_max_na [spec::limit pin_max_na]
proc pass1tail {} { return "echo \"op_ok \$okall\" > result.txt\n" }
# pass-1 deck of a job in <g>/p1, op form: the deck's control cut at the marker (the checked op, op.raw)
proc pass1job {key g deck} {
    set f [open [file join $g $deck]]; set t [read $f]; close $f
    set c0 [string first .control $t]; set c1 [string first "* pass1-end" $t $c0]
    if {$c1 < 0} { puts "chain_run: $deck has no pass1-end marker"; exit 1 }
    set t "[string range $t 0 $c1-1][pass1tail].endc[string range $t [string last .endc $t]+5 end]"
    set p [file join $g p1]; file mkdir $p
    foreach old [glob -nocomplain -directory $p *.txt *.raw *.inc] { file delete $old }
    set f [open [file join $p $deck] w]; puts $f $t; close $f
    file copy -force [file join $g corner.inc] $p
    return [list $key/p1 $p $deck]
}
# settle form, in <g>/<sub>: from the op in file src, every node held there by a switch that opens at 10 ns, then an
# 8 us transient (static LO, no stimulus); its last microsecond is op.raw (averaged by rawop: with 4 us, slow bias
# nodes of some Monte Carlo seeds still carried 20-30 nA in the pins). The deck's own circuit finds its DC state
# physically (mismatch, a switch held on) from a nearby one, where Newton from nodesets wanders.
proc settlejob {key g deck src sub} {
    set st [file join $g $sub]; file mkdir $st
    foreach old [glob -nocomplain -directory $st *.txt *.raw *.inc] { file delete $old }
    set f [open [file join $g $deck]]; set t [read $f]; close $f
    set t "[string range $t 0 [string first .control $t]-1].control\ntran 10n 8u 7u\nset filetype=ascii\nwrite op.raw\necho \"op_ok 1\" > result.txt\n.endc[string range $t [string last .endc $t]+5 end]"
    set f [open [file join $st $deck] w]; puts $f $t; close $f
    set inc [incnons $g]
    set f [open [file join $st corner.inc] w]; puts $f "[string map {".include pins.inc" ""} $inc]\n.include spins.inc"; close $f
    set f [open [file join $st spins.inc] w]; puts $f [pins [rawop $src] 1]; close $f
    return [list $key/$sub $st $deck]
}
# corner.inc of a deck without its .nodeset lines (a pinned or settled deck starts from its pins)
proc incnons {g} {
    set f [open [file join $g corner.inc]]; set inc [read $f]; close $f
    join [lsearch -all -inline -not -glob [split $inc \n] .nodeset*] \n
}
# pass 2 of a deck: pins at the op in <src>/op.raw
proc pinto {g src} {
    set inc [incnons $g]
    if {![string match "*.include pins.inc*" $inc]} { append inc "\n.include pins.inc" }
    set f [open [file join $g corner.inc] w]; puts $f $inc; close $f
    set f [open [file join $g pins.inc] w]
    if {[p1ok $src]} { puts $f "* pass 1: $src\n[pins [rawop [file join $src op.raw] 1]]" } else { puts $f "* pass-1 op FAILED: no pins" }
    close $f
    foreach old [glob -nocomplain -directory $g *.txt *.raw] { file delete $old }
}
# Pass 1 of each I/Q deck: settled from the corner's chain op (tb_chain_op, checked for drift and CM ringing) when it
# ran, else the op form. Where that fails, the other path's pass 1 is tried (without mismatch the paths differ in DC
# only at the gates, never pinned); the pin currents decide in every case. The Monte Carlo's pass 1: its batches' p1
# decks (mcjobs, from the tt chain op); their pass-2 decks are written after them (mcpass2).
set p1jobs [lmap j $jobs { expr {[dict exists $mcbatch [lindex $j 0]] ? [list [lindex $j 0]/p1 [file join [lindex $j 1] p1] [lindex $j 2]] : [continue]} }]
foreach j $jobs {
    lassign $j key g deck
    # the LO-running gain transient starts pinned at the I deck's op of its corner (make chain-gain runs chain-iq
    # first): at the IF and above the 1 MH pins are open, and they hold the op only at t = 0
    if {[lindex [split $key /] 0] eq "tb_chain_gain"} { pinto $g [file join $root build chain tb_chain_iq [file tail $g] i p1]; continue }
    if {[lindex [split $key /] 0] ni $twopass} continue
    set co [file join $root build chain tb_chain_op [file tail [file dirname $g]]]
    if {[p1ok $co] && [validop [readvals $co]]} {
        lappend p1jobs [settlejob $key $g $deck [file join $co op.raw] p1]
    } else {
        lappend p1jobs [pass1job $key $g $deck]
    }
}
if {[llength $p1jobs]} {
    puts "chain_run: pass 1 (op), [llength $p1jobs] run(s)"
    ngs::run $p1jobs
    foreach j $jobs {
        lassign $j key g deck
        if {[lindex [split $key /] 0] ni $twopass} continue
        set tail [file tail $g]
        set src [file join $g p1]
        if {![p1ok $src]} { set src [file join [file dirname $g] [string range $tail 0 end-1][string map {i q q i} [string index $tail end]] p1] }
        pinto $g $src
    }
    foreach j $jobs { if {[dict exists $mcbatch [lindex $j 0]]} { mcpass2 {*}[lrange $j 0 1] } }
}
puts "chain_run: [llength $jobs] run(s), form $form, NGSPICE_JOBS=[ngs::jobs]"
set t0 [clock milliseconds]
if {[llength $jobs]} { ngs::run $jobs }
# Where the pinned op is not a solution (pin currents over the limit: an op-form pass 1 that was ngspice's transient-op
# snapshot, or the other path's op), settle from it (settlejob) and run pass 2 again; the pin currents decide as before.
set stjobs {}
foreach j $jobs {
    lassign $j key g deck
    if {[lindex [split $key /] 0] ni $twopass || [passok $g]} continue
    set f [open [file join $g pins.inc]]; set pi [read $f]; close $f
    if {![regexp {^\* pass 1: (\S+)} $pi -> src] || [file exists [file join $src spins.inc]]} continue
    lappend stjobs [settlejob $key $g $deck [file join $src op.raw] st]
}
if {[llength $stjobs]} {
    puts "chain_run: settling [llength $stjobs] op(s) whose pins carried current"
    ngs::run $stjobs
    set rerun {}
    foreach j $stjobs {
        lassign $j key st deck
        set g [file dirname $st]
        if {![p1ok $st]} continue
        pinto $g $st
        lappend rerun [list [string range $key 0 end-3] $g $deck]
    }
    if {[llength $rerun]} { ngs::run $rerun }
}
set bad 0
# IIP3 from the level decks: IM3 and f1 amplitudes (Hann-windowed DFT of the I half's RF voltage), input-referred by
# the in-band a; iip3_oob = the lower of the levels' figures; the IM3 slope between the levels must lie in 2.7-3.3
# (else the levels are not in the small-signal region, or IM3 is numerical noise: the figure is not reported)
proc ip3vals {d iq} {
    global ip3_levels ip3_win
    set out [dict create op_ok 0]
    if {![dict exists $iq rf_i_re] || ![string is double -strict [dict get $iq rf_i_re]]} { return $out }
    set a [expr {hypot([dict get $iq rf_i_re], [dict get $iq rf_i_im])}]
    set ok 1; set ips {}; set im3s {}; set k 0
    foreach lv $ip3_levels {
        set g [file join $d l$k]; incr k
        set v [readvals $g]
        if {![dict exists $v op_ok] || [dict get $v op_ok] != 1 || ![file exists [file join $g ip3.dat]]} { set ok 0; continue }
        lassign [chainpost::tdat [file join $g ip3.dat]] t x
        set im3 [chainpost::hannamp $t $x {*}$ip3_win 2.4e9]; set f1 [chainpost::hannamp $t $x {*}$ip3_win 2.6e9]
        if {$im3 <= 0} { set ok 0; continue }
        set A [chainpost::emfamp $lv]
        set aip3 [expr {sqrt($A**3*$a/$im3)}]
        set ip [expr {10*log10($aip3**2/400.0/1e-3)}]
        dict set out iip3_dbm_at_[string map {- m} $lv] [format %.3f $ip]
        dict set out f1_gain_db_at_[string map {- m} $lv] [format %.3f [expr {20*log10($f1/$A)}]]
        lappend ips $ip; lappend im3s $im3
    }
    dict set out ip3_a_db [format %.3f [expr {20*log10($a)}]]
    if {!$ok || [llength $ips] < 2} { return $out }
    set slope [expr {20*log10([lindex $im3s 1]/[lindex $im3s 0])/([lindex $ip3_levels 1]-[lindex $ip3_levels 0])}]
    dict set out op_ok 1
    dict set out iip3_slope [format %.3f $slope]
    dict set out iip3_oob [expr {[spec::ok $slope iip3_slope iip3_slope_max] ? [format %.3f [tcl::mathfunc::min {*}$ips]] : "slope"}]
    return $out
}
# I/Q from the two static decks: H_I = a_I Zt_I (I+ on), H_Q = a_Q Zt_Q (Q+ on); IRR etc. in chainpost::iqerr
proc iqcombine {vi vq} {
    set out [dict create op_ok 0]
    foreach k {rf_i_re rf_i_im zt_i_re zt_i_im} { if {![dict exists $vi $k] || ![string is double -strict [dict get $vi $k]]} { return $out } }
    foreach k {rf_q_re rf_q_im zt_q_re zt_q_im} { if {![dict exists $vq $k] || ![string is double -strict [dict get $vq $k]]} { return $out } }
    if {![dict exists $vi op_ok] || [dict get $vi op_ok] != 1 || ![dict exists $vq op_ok] || [dict get $vq op_ok] != 1} { return $out }
    set e [chainpost::iqerr [list [dict get $vi rf_i_re] [dict get $vi rf_i_im]] [list [dict get $vi zt_i_re] [dict get $vi zt_i_im]] \
               [list [dict get $vq rf_q_re] [dict get $vq rf_q_im]] [list [dict get $vq zt_q_re] [dict get $vq zt_q_im]]]
    if {![dict size $e]} { return $out }
    set out [dict merge [dict create op_ok 1] $e]
    # static estimate of the conversion gain (doc/chain.md): the on path's differential RF current a / Z_x (Z_x from
    # the other deck, where this path's switches are open), its baseband share sqrt(2)/pi (the fundamental of the 25 %
    # +1/0/-1/0 switching of the I+/I- pair, halved), times |Zt|; per available input voltage (EMF / 2)
    foreach p {i q} on [list $vi $vq] off [list $vq $vi] {
        if {![dict exists $off zx_${p}_re] || ![string is double -strict [dict get $off zx_${p}_re]]} continue
        set a [list [dict get $on rf_${p}_re] [dict get $on rf_${p}_im]]; set z [list [dict get $on zt_${p}_re] [dict get $on zt_${p}_im]]
        set zx [list [dict get $off zx_${p}_re] [dict get $off zx_${p}_im]]
        dict set out gain_static_${p}_db [format %.3f [expr {20*log10(2*sqrt(2)/acos(-1)*[chainpost::cmag $a]/[chainpost::cmag $zx]*[chainpost::cmag $z])}]]
    }
    dict set out dc_offset_i_mv [dict get $vi dc_offset_i_mv]
    dict set out dc_offset_q_mv [dict get $vq dc_offset_q_mv]
    return $out
}
foreach j $jobs {
    lassign $j key d
    lassign [split $key /] bench name variant
    if {$variant ne "" && !($bench eq "tb_chain_iq" && $variant eq "i") && !($bench eq "tb_chain_iq_mc" && [string match i_1-* $variant]) && !($bench eq "tb_chain_iip3" && $variant eq "l0") && !($bench eq "tb_chain_loop" && $variant eq "i")} continue
    if {$bench eq "tb_chain_iq"} {
        set d [file dirname $d]; set key $bench/$name
        set vi [pathvals [file join $d i]]; set vq [pathvals [file join $d q]]
        set vals [dict merge [iqcombine $vi $vq] [dict create pin_max_na_i [dict get $vi pin_max_na] pin_max_na_q [dict get $vq pin_max_na]]]
        # second method for the chain current: the mean I(VDD) of the I deck's settling transient (pass 1, last 1 us),
        # against the .op of tb_chain_op (check/xcheck.tcl compares them)
        set op1 [rawop [file join $d i p1 op.raw] 1]
        dict set vals chain_current_tran [expr {[dict exists $op1 i(vdd)] ? [format %.4f [expr {-[dict get $op1 i(vdd)]*1e3}]] : "missing"}]
    } elseif {$bench eq "tb_chain_loop"} {
        # both decks must hold their op (op_ok and pins); the keys come from the on path of each
        set d [file dirname $d]; set key $bench/$name
        set li [loopvals [file join $d i] i]; set lq [loopvals [file join $d q] q]
        set vals [dict merge $li $lq [dict create op_ok [expr {[dict get $li op_ok] == 1 && [dict get $lq op_ok] == 1}]]]
        # the worst over both paths and both switch states (the 25 % LO alternates them at 2.4 GHz), as tb_tia_loop's
        # tia_lg_2m / tia_pm hold the worse path
        foreach k {lg_2m pm} {
            set vs [lmap s {i q i_off q_off} { dict get $vals tia_${k}_chain_$s }]
            dict set vals tia_${k}_chain [extreme min $vs]
        }
        # the CM loops' phase margin per path, the worse of its two switch states (spec/chain.spec tia_cm_pm_i, _q)
        foreach x {i q} {
            dict set vals tia_cm_pm_$x [extreme min [list [dict get $vals tia_cm_pm_chain_$x] [dict get $vals tia_cm_pm_chain_${x}_off]]]
        }
        # the spec rows tia_lg_2m / tia_pm are held on this bench beside tb_tia_loop (spec/uxstackrx.spec)
        dict set vals tia_lg_2m [dict get $vals tia_lg_2m_chain]; dict set vals tia_pm [dict get $vals tia_pm_chain]
        set rs [list [dict get $vals op_repeat_uv_i] [dict get $vals op_repeat_uv_q]]
        dict set vals op_repeat_uv [extreme max $rs]
    } elseif {$bench eq "tb_chain_iip3"} {
        set d [file dirname $d]; set key $bench/$name
        set vals [ip3vals $d [readvals [file join $root build chain tb_chain_iq $name i]]]
    } elseif {$bench eq "tb_chain_iq_mc"} {
        # every seed: I/Q error from its two decks (an invalid op leaves the seed without a result: mc_bad)
        set d [file dirname $d]; set key $bench/$name
        set seeds {}
        foreach sd [corners::seeds $nmc] {
            lappend seeds $sd [iqcombine [pathvals [file join $d s${sd}_i]] [pathvals [file join $d s${sd}_q]]]
        }
        set vals [dict merge [dict create op_ok 1] [chainpost::mcreduce $seeds [file join $d mc_iq.txt]]]
    } else {
        set vals [readvals $d]
        if {$bench eq "tb_chain_gain"} { set vals [pathvals $d] }
    }
    if {$bench eq "tb_chain_op"} {
        # pinned at the power-up op: valid only with one (op_from names the power-up form) and pin currents within
        # pin_max_na (the power-up's final state is a DC solution of the circuit)
        set pm [pinmax [rawop [file join $d op.raw]]]
        dict set vals pin_max_na [format %.3g $pm]
        set f [open [file join $d spins.inc]]; set hasop [regexp {^\* op from the power-up} [read $f]]; close $f
        if {!$hasop || $pm < 0 || $pm > $::pin_max_na} { dict set vals op_ok 0; puts "  $key: op not held (power-up op: $hasop, largest pin current $pm nA)" }
    }
    if {[info commands chainpost::$bench] ne ""} { set vals [dict merge $vals [chainpost::$bench $d]] }
    set missing {}
    # a failed operating point (no sane solution found) must not pass as a measurement
    if {![dict exists $vals op_ok] || [dict get $vals op_ok] != 1} { foreach k [dict get $need $bench] { dict set vals $k opfail } }
    # an op that moves in a quiet transient is not a DC solution (e.g. ngspice's transient-op snapshot of an oscillation)
    if {[dict exists $vals op_drift_mv] && ![driftok $vals]} {
        foreach k [dict get $need $bench] { if {$k ne "op_drift_mv"} { dict set vals $k opdrift } }
    }
    foreach k [expr {[dict exists $need $bench] ? [dict get $need $bench] : {}}] {
        if {![dict exists $vals $k] || ![string is double -strict [dict get $vals $k]]} { lappend missing $k; dict set vals $k missing }
    }
    if {[llength $missing]} { incr bad; puts "  $key: MISSING $missing (log [file join $d $bench.log])" }
    # the worst stack headroom (spec/chain.spec stack_headroom) and the largest pin current of the bench's decks
    if {$bench eq "tb_chain_op"} {
        set hs [lmap k {hr_pair_i hr_ai_n hr_cg_n hr_sink_n hr_src_p hr_cg_p hr_ai_p hr_pair_q} { dict get $vals $k }]
        dict set vals hr_min [extreme min $hs]
    }
    if {$bench in {tb_chain_iq tb_chain_loop}} {
        set ps [lmap k {pin_max_na_i pin_max_na_q} { expr {[dict exists $vals $k] ? [dict get $vals $k] : "missing"} }]
        dict set vals pin_max_na [extreme max $ps]
    }
    # S11 of the chain at this corner from the two I/Q decks (one switch on, as at every instant of the 25 % LO)
    if {$bench eq "tb_chain_iq"} {
        set sv [lmap g {i q} { set x [readvals [file join $d $g]]; expr {[dict exists $x s11_db] ? [dict get $x s11_db] : "missing"} }]
        set s11 [expr {[dict get $vals op_ok] == 1 && [string is double -strict [lindex $sv 0]] && [string is double -strict [lindex $sv 1]] ? [tcl::mathfunc::max {*}$sv] : "missing"}]
        dict set vals s11_db $s11
        set f [open [file join $measdir tb_chain_s11__$name.meas] w]
        puts $f "bench tb_chain_s11\ncorner $name\n# from tb_chain_iq: worst of the I+ on and Q+ on states over 2.3-2.5 GHz\ns11 $s11"
        close $f
        # the static conversion-gain estimate, the worse path (cross-checked against the LO-running transient
        # tb_chain_gain: doc/chain.md)
        set gs missing
        if {[dict get $vals op_ok] == 1 && [dict exists $vals gain_static_i_db] && [dict exists $vals gain_static_q_db]} {
            set gs [expr {min([dict get $vals gain_static_i_db], [dict get $vals gain_static_q_db])}]
        }
        set f [open [file join $measdir tb_chain_gain_static__$name.meas] w]
        puts $f "bench tb_chain_gain_static\ncorner $name\n# from tb_chain_iq: 2 (sqrt2/pi) |a/Z_x| |Zt|, the worse of I and Q\ngain $gs"
        close $f
    }
    set f [open [file join $measdir ${bench}__$name.meas] w]
    puts $f "bench $bench\ncorner $name\n# form $form"
    if {$cset eq "mc"} { puts $f "scope single" }
    dict for {k v} $vals { puts $f "$k $v" }
    close $f
    puts "  $key: [join [lmap {k v} $vals {format %s=%s $k $v}] { }]"
}
puts "chain_run: done in [expr {([clock milliseconds]-$t0)/1000.0}] s"
exit [expr {$bad ? 1 : 0}]
