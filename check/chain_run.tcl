# Runs chain benches (tb_chain_*) over corners and writes build/meas/<bench>__<corner>.meas (keys from each deck's result.txt).
# usage: tclsh check/chain_run.tcl ?-set ci|pvt45|tt|<corner>? ?-form short|full? ?-meas DIR? bench ...
set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]
source [file join $here ngspice.tcl]
set root [file dirname $here]
if {[file exists [file join $here chain_post.tcl]]} { source [file join $here chain_post.tcl] }

set cset ci; set nmc [corners::get mc_ci]; set form short; set measdir [file join $root build meas]; set benches {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -set { set cset [lindex $argv [incr i]] }
        -form { set form [lindex $argv [incr i]] }
        -nmc { set nmc [lindex $argv [incr i]] }
        -meas { set measdir [file normalize [lindex $argv [incr i]]] }
        default { lappend benches $a }
    }
}
# mc: mismatch Monte Carlo at tt (the kit's tt_mm section), 1.8 V, 27 C, nmc fixed seeds (one "corner", scope single)
set corners [expr {$cset eq "mc" ? [list [list mc_tt_1v80_27 tt_mm 1.80 27]] : $cset in {ci pvt45} ? [corners::get $cset] : [list [corners::lookup [expr {$cset eq "tt" ? "tt_1v80_27" : $cset}]]]}]

# keys each bench must produce (a missing or non-numeric one fails the run)
set need {tb_chain_op {op_drift_mv cm_ring_mv chain_current chi hr_pair_i hr_ai_n hr_cg_n hr_sink_n hr_src_p hr_cg_p hr_ai_p hr_pair_q} tb_chain_gain {gain irr_sys_db} tb_chain_iq {irr_sys_db iq_gain_err_db iq_phase_err_deg} tb_chain_iq_mc {irr mc_samples}}

# op validity (mV p-p in 0.3 us without stimulus; a true DC op moved <= 0.9 mV, transient-op snapshots of the oscillating
# chain 50-800 mV) and in-place CM settling (mV p-p 2-3 us after a 20 mV VDD step;
# the same 1 mV as the baseband's CM kick bench tb_tia_cm)
set drift_max 5.0; set ring_max 1.0
set net [file join $root build chain net]
file mkdir $net $measdir
# .ic lines of a wrnodev file -> .nodeset lines (sources' nodes left out)
proc ic2ns {file} {
    set ns {}
    set f [open $file]
    foreach line [split [read $f] \n] {
        if {[regexp {^\.ic v\(([^)]+)\) = (\S+)} $line -> n v] && $n ni {vdd vddref lo0 lo90 lo180 lo270 rfs}} { append ns ".nodeset v($n)=$v\n" }
    }
    close $f
    return $ns
}
# a variant of a deck in its own subfolder d/sub: the same netlist, corner.inc = inc; returns the folder
proc variant {d sub deck inc} {
    set g [file join $d $sub]
    file mkdir $g
    foreach old [glob -nocomplain -directory $g *.txt] { file delete $old }
    file copy -force [file join $d $deck] $g
    set f [open [file join $g corner.inc] w]; puts $f $inc; close $f
    return $g
}
# Seed: the chain's op at tt_1v80_27 (tb_chain_op), whose node voltages become nodesets (ns.inc) for every other
# corner and bench (continuation from a known sane state: plain .op from the nominal nodesets fails at ff_1v98_m40).
proc seed {} {
    global root net
    set d [file join $root build chain seed]
    file mkdir $d
    cd [file join $root xschem]
    exec xschem -n -s -q -x -r --rcfile $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc --tcl {set bespice_listen_port {}} \
        -o $net -N tb_chain_op.spice [file join $root xschem tb_chain_op.sch] 2>@1
    file copy -force [file join $net tb_chain_op.spice] $d
    set f [open [file join $d corner.inc] w]; puts $f ".lib $ngs::lib tt\n.param vdd=1.8 form=0\n.temp 27"; close $f
    foreach old [glob -nocomplain -directory $d *.txt] { file delete $old }
    puts "chain_run: seed op at tt_1v80_27"
    ngs::run [list [list seed $d tb_chain_op.spice]]
    set ok 0; set ns {}
    if {[file exists [file join $d result.txt]]} {
        set f [open [file join $d result.txt]]; set ok [regexp {op_ok 1} [read $f]]; close $f
    }
    if {$ok && [file exists [file join $d ic.txt]]} { set ns [ic2ns [file join $d ic.txt]] }
    puts "chain_run: seed [expr {$ok ? "ok" : "FAILED (no nodesets)"}]"
    return $ns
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
# no ngspice process of the chain runs longer than this (a transient-op fallback can crawl for an hour)
set ngs::timeout 300
set nsets [seed]
set jobs {}
foreach bench $benches {
    set deck [netlist $bench]
    foreach c $corners {
        lassign $c name proc vdd temp
        set d [file join $root build chain $bench $name]
        file mkdir $d
        foreach old [glob -nocomplain -directory $d *.txt *.dat] { file delete $old }
        set f [open [file join $d $bench.spice] w]; puts $f $deck; close $f
        set f [open [file join $d corner.inc] w]
        puts $f "* corner $name, form $form\n.lib $ngs::lib $proc\n.param vdd=$vdd form=[expr {$form eq "full"}] nmc=$nmc\n.temp $temp"
        if {$name ne "tt_1v80_27" || $bench ne "tb_chain_op"} { puts $f "* nodesets from the tt seed op\n$nsets" }
        close $f
        # the I/Q benches: one deck per path (iqi = 1: I+ on, 0: Q+ on), combined after the run; the first-pass op starts
        # from this corner's valid chain op when chain-op ran before (make chain-iq runs it first), else the tt seed's
        if {$bench in {tb_chain_iq tb_chain_iq_mc}} {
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
                set g [variant $d $v $bench.spice "* corner $name, path $v\n.lib $ngs::lib $proc\n.param vdd=$vdd form=0 iqi=$iqi nmc=$nmc\n.temp $temp\n$nsv"]
                lappend jobs [list $bench/$name/$v $g $bench.spice]
            }
            continue
        }
        lappend jobs [list $bench/$name $d $bench.spice]
        # the op bench runs a second variant with gmin 1e-10 S per junction (100 pA at 1 V against uA branch currents):
        # where Newton from the nodesets fails with the default 1e-12 (seen at ss_1v62_125) it often converges; the
        # default variant is used whenever it gives a valid op (sane, stationary)
        if {$bench eq "tb_chain_op"} {
            set f [open [file join $d corner.inc]]; set ci [read $f]; close $f
            set g [variant $d g10 $bench.spice "$ci\n.option gmin=1e-10"]
            lappend jobs [list $bench/$name/g10 $g $bench.spice]
        }
    }
}
proc readvals {d} {
    set vals [dict create]
    if {[file exists [file join $d result.txt]]} {
        set f [open [file join $d result.txt]]
        foreach line [split [read $f] \n] { if {[llength $line] == 2} { dict set vals {*}$line } }
        close $f
    }
    return $vals
}
# Two-pass operating point for the small-signal benches (why: check/chain_tb.tcl, "One operating point for every
# analysis"). Pass 1 runs the deck's control up to its "* pass1-end" line (the checked op, written to op.raw); pass 2
# ties every circuit node to its pass-1 voltage by a bench source through 1 MH (pins.inc). The pass-2 op's pin currents
# must stay below pin_max_na: the pinned op is then a solution of the circuit without pins to within Newton's own
# tolerance (reltol 1e-3 of the smallest branch currents, the ~4.6 uA reference branches; a wrong solution shows uA to mA).
set twopass {tb_chain_iq tb_chain_iq_mc}
set pin_max_na 5.0
# node voltages and branch currents of an ASCII raw file (one point): dict name -> value
proc rawop {file} {
    set d [dict create]
    if {![file exists $file]} { return $d }
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set vi [lsearch -exact $lines Variables:]; set xi [lsearch -exact $lines Values:]
    if {$vi < 0 || $xi < 0} { return $d }
    set names [lmap l [lrange $lines $vi+1 $xi-1] {lindex [split [string trim $l] \t] 1}]
    set k 0
    foreach l [lrange $lines $xi+1 end] {
        if {$k >= [llength $names]} break
        dict set d [lindex $names $k] [lindex [split [string trim $l] \t] end]; incr k
    }
    return $d
}
# pins for every circuit node of a pass-1 op; not the sources' nodes, nor the balun's (its inductors would close
# inductor loops with the pins), nor device-internal nodes (#)
proc pins {op} {
    set s "* DC pins: every node at its pass-1 voltage through 1 MH (bench elements)\n"; set k 0
    dict for {n v} $op {
        if {![regexp {^v\(([^)#]+)\)$} $n -> nd] || $nd in {vdd vddref lo0 lo90 lo180 lo270 rfs rfin p0 p1 s1 inp inn}} continue
        incr k
        append s "LPIN$k $nd pin$k 1e6\nVPIN$k pin$k 0 dc $v\n"
    }
    return $s
}
# largest pin current (nA) of a pass-2 op; -1 if there is none
proc pinmax {op} {
    set m -1
    dict for {n v} $op { if {[string match i(vpin*) $n]} { set m [expr {max($m, abs($v)*1e9)}] } }
    return $m
}
proc pass1tail {} { return "echo \"op_ok \$okall\" > result.txt\n" }
set p1jobs {}
foreach j $jobs {
    lassign $j key g deck
    if {[lindex [split $key /] 0] ni $twopass} continue
    set f [open [file join $g $deck]]; set t [read $f]; close $f
    set c0 [string first .control $t]; set c1 [string first "* pass1-end" $t $c0]
    if {$c1 < 0} { puts "chain_run: $deck has no pass1-end marker"; exit 1 }
    set t "[string range $t 0 $c1-1][pass1tail].endc[string range $t [string last .endc $t]+5 end]"
    set f [open [file join $g corner.inc]]; set inc [read $f]; close $f
    set p [file join $g p1]; file mkdir $p
    foreach old [glob -nocomplain -directory $p *.txt *.raw] { file delete $old }
    set f [open [file join $p $deck] w]; puts $f $t; close $f
    set f [open [file join $p corner.inc] w]; puts $f $inc; close $f
    lappend p1jobs [list $key/p1 $p $deck]
}
if {[llength $p1jobs]} {
    puts "chain_run: pass 1 (op), [llength $p1jobs] run(s)"
    ngs::run $p1jobs
    foreach j $p1jobs {
        set p [lindex $j 1]; set g [file dirname $p]
        set f [open [file join $g corner.inc]]; set inc [read $f]; close $f
        set inc [join [lsearch -all -inline -not -glob [split $inc \n] .nodeset*] \n]
        set pv [readvals $p]
        set f [open [file join $g pins.inc] w]
        if {[dict exists $pv op_ok] && [dict get $pv op_ok] == 1} { puts $f [pins [rawop [file join $p op.raw]]] } else { puts $f "* pass-1 op FAILED: no pins" }
        close $f
        foreach old [glob -nocomplain -directory $g *.txt *.raw] { file delete $old }
        set f [open [file join $g corner.inc] w]; puts $f "$inc\n.include pins.inc"; close $f
    }
}
puts "chain_run: [llength $jobs] run(s), form $form, NGSPICE_JOBS=[ngs::jobs]"
set t0 [clock milliseconds]
ngs::run $jobs
set bad 0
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
    dict set out dc_offset_i_mv [dict get $vi dc_offset_i_mv]
    dict set out dc_offset_q_mv [dict get $vq dc_offset_q_mv]
    return $out
}
# the quiet-transient figure of a DC solution: numeric, not the -1 sentinel, within drift_max
proc driftok {vals} {
    expr {[dict exists $vals op_drift_mv] && [string is double -strict [dict get $vals op_drift_mv]]
          && [dict get $vals op_drift_mv] >= 0 && [dict get $vals op_drift_mv] <= $::drift_max}
}
# a two-pass deck: pass-1 op sane, pass-2 op sane and pinned with pin currents below pin_max_na
proc passok {g} {
    set p [readvals [file join $g p1]]; set v [readvals $g]; set pm [pinmax [rawop [file join $g op.raw]]]
    expr {[dict exists $p op_ok] && [dict get $p op_ok] == 1 && [dict exists $v op_ok] && [dict get $v op_ok] == 1
          && $pm >= 0 && $pm <= $::pin_max_na}
}
proc pathvals {g} { dict merge [readvals $g] [dict create op_ok [passok $g] pin_max_na [format %.3g [pinmax [rawop [file join $g op.raw]]]]] }
proc validop {vals} { expr {[dict exists $vals op_ok] && [dict get $vals op_ok] == 1 && [driftok $vals]} }
foreach j $jobs {
    lassign $j key d
    lassign [split $key /] bench name variant
    if {$variant ne "" && !($bench in {tb_chain_iq tb_chain_iq_mc} && $variant eq "i")} continue
    if {$bench eq "tb_chain_iq"} {
        set d [file dirname $d]; set key $bench/$name
        set vi [pathvals [file join $d i]]; set vq [pathvals [file join $d q]]
        set vals [dict merge [iqcombine $vi $vq] [dict create pin_max_na_i [dict get $vi pin_max_na] pin_max_na_q [dict get $vq pin_max_na]]]
    } elseif {$bench eq "tb_chain_iq_mc"} {
        set d [file dirname $d]; set key $bench/$name
        set vals [dict create op_ok [expr {[passok [file join $d i]] && [passok [file join $d q]]}]]
    } else {
        set vals [readvals $d]
    }
    if {$bench eq "tb_chain_op"} {
        dict set vals op_gmin 1e-12
        if {![validop $vals] && [validop [readvals [file join $d g10]]]} {
            set vals [readvals [file join $d g10]]; dict set vals op_gmin 1e-10
            foreach fn {result.txt ic.txt} { if {[file exists [file join $d g10 $fn]]} { file copy -force [file join $d g10 $fn] $d } }
        }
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
    if {[dict exists $vals cm_ring_mv] && [string is double -strict [dict get $vals cm_ring_mv]] && ([dict get $vals cm_ring_mv] > $ring_max || [dict get $vals cm_ring_mv] < 0)} {
        incr bad; puts "  $key: FAIL cm_ring_mv [dict get $vals cm_ring_mv] > $ring_max mV (CM loops ring or oscillate in place)"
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
