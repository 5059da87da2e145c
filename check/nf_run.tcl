# NF of the chain (issue 6, brief item 4; method in doc/nf-method.md). Runs the .noise benches tb_chain_nf_i/_q and the
# trnoise cross-check tb_chain_nf_tran over corners and writes build/meas/tb_chain_nf__<corner>.meas (key nf, plus the
# terms and the cross-check). Benches are regenerated first (check/nf_tb.tcl re-netlists chain.sch).
# usage: tclsh check/nf_run.tcl ?-set ci|tt|<corner>? ?-meas DIR? ?-noxcheck?
set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]
source [file join $here ngspice.tcl]
source [file join $here nf_post.tcl]
set root [file dirname $here]
set cset ci; set measdir [file join $root build meas]; set xcheck 1
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -set { set cset [lindex $argv [incr i]] }
        -meas { set measdir [file normalize [lindex $argv [incr i]]] }
        -noxcheck { set xcheck 0 }
        default { puts "nf_run: unknown argument [lindex $argv $i]"; exit 2 }
    }
}
set corners [expr {$cset in {ci pvt45} ? [corners::get $cset] : [list [corners::lookup [expr {$cset eq "tt" ? "tt_1v80_27" : $cset}]]]}]
set t0 [clock milliseconds]
if {[catch {exec tclsh [file join $here nf_tb.tcl] 2>@1} out]} { puts "nf_run: bench generation failed:\n$out"; exit 1 }
puts $out
set net [file join $root build nf net]
file mkdir $net $measdir
proc netlist {bench} {
    global root net
    cd [file join $root xschem]
    set rc [catch {exec xschem -n -s -q -x -r --rcfile $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
        --tcl {set bespice_listen_port {}} -o $net -N $bench.spice [file join $root xschem $bench.sch] 2>@1} out]
    if {$rc || ![file exists [file join $net $bench.spice]]} { puts "nf_run: xschem failed for $bench:\n$out"; exit 1 }
    set f [open [file join $net $bench.spice]]; set d [read $f]; close $f
    return $d
}
# Seed: the chain's op at tt_1v80_27 from the lead's tb_chain_op (own copy under build/nf/seed); its node voltages,
# with the chain instance prefix xc. removed, are the nodesets of every NF deck (as check/chain_run.tcl does).
set d [file join $root build nf seed]
file mkdir $d
foreach old [glob -nocomplain -directory $d *.txt] { file delete $old }
set f [open [file join $d tb_chain_op.spice] w]; puts $f [netlist tb_chain_op]; close $f
set f [open [file join $d corner.inc] w]; puts $f ".lib $ngs::lib tt\n.param vdd=1.8 form=0\n.temp 27"; close $f
ngs::run [list [list seed $d tb_chain_op.spice]]
set nsets {}
if {[file exists [file join $d result.txt]] && [file exists [file join $d ic.txt]]} {
    set f [open [file join $d ic.txt]]
    foreach line [split [read $f] \n] {
        if {[regexp {^\.ic v\(([^)]+)\) = (\S+)} $line -> n v] && $n ni {vdd vddref lo0 lo90 lo180 lo270 rfs}} {
            set n [regsub {^xc\.} $n {}]
            # switch gates: the benches hold the on path's gates high
            if {[regexp {^xfe\.xm\.g} $n]} continue
            append nsets ".nodeset v($n)=$v\n"
        }
    }
    close $f
}
puts "nf_run: seed [expr {$nsets ne {} ? "ok" : "FAILED (no nodesets)"}]"

proc decks {bench extra} {
    global root corners nsets
    set deck [netlist $bench]
    set jobs {}
    foreach c $corners {
        lassign $c name proc vdd temp
        set d [file join $root build nf $bench $name]
        file mkdir $d
        foreach old [glob -nocomplain -directory $d *.txt *.dat] { file delete $old }
        set f [open [file join $d $bench.spice] w]; puts $f $deck; close $f
        set f [open [file join $d corner.inc] w]
        puts $f "* corner $name\n.lib $ngs::lib $proc\n.param vdd=$vdd\n.temp $temp\n[dict get $extra $name]\n* nodesets from the tt seed op\n$nsets"
        close $f
        lappend jobs [list $bench/$name $d $bench.spice]
    }
    return $jobs
}
set noextra {}; foreach c $corners { dict set noextra [lindex $c 0] {} }
set jobs [concat [decks tb_chain_nf_i $noextra] [decks tb_chain_nf_q $noextra]]
puts "nf_run: [llength $jobs] .noise run(s), NGSPICE_JOBS=[ngs::jobs]"
ngs::run $jobs
set res {}
foreach c $corners {
    lassign $c name proc vdd temp
    foreach p {i q} { dict set res $name $p [nfpost::path [file join $root build nf tb_chain_nf_$p $name] $temp] }
}
if {$xcheck} {
    set extra {}
    foreach c $corners {
        set name [lindex $c 0]
        set r [dict get $res $name i]
        dict set extra $name [expr {[dict exists $r rt1] ? ".param rth=[expr {[dict get $r rt1]/2.0}]" : ".param rth=1"}]
    }
    set tj [decks tb_chain_nf_tran $extra]
    puts "nf_run: [llength $tj] trnoise run(s)"
    ngs::run $tj
}
set bad 0
foreach c $corners {
    lassign $c name proc vdd temp
    set vals [nfpost::combine [dict get $res $name i] [dict get $res $name q]]
    if {$xcheck} {
        set vals [dict merge $vals [nfpost::xcheck [file join $root build nf tb_chain_nf_tran $name] [dict get $res $name i]]]
    }
    set missing {}
    foreach k {nf} {
        if {![dict exists $vals $k] || ![string is double -strict [dict get $vals $k]]} { lappend missing $k; dict set vals $k missing }
    }
    if {[llength $missing]} { incr bad; puts "  $name: MISSING $missing" }
    set f [open [file join $measdir tb_chain_nf__$name.meas] w]
    puts $f "bench tb_chain_nf\ncorner $name"
    dict for {k v} $vals { if {$k ne "contrib"} { puts $f "$k $v" } }
    close $f
    set f [open [file join $root build nf contrib__$name.txt] w]
    if {[dict exists $vals contrib]} { foreach {dev df} [dict get $vals contrib] { puts $f [format "%-40s %.4g" $dev $df] } }
    close $f
    puts "  $name: [join [lmap {k v} $vals {expr {$k eq "contrib" ? "" : "$k=$v"}}] { }]"
}
puts "nf_run: done in [expr {([clock milliseconds]-$t0)/1000.0}] s"
exit [expr {$bad ? 1 : 0}]
