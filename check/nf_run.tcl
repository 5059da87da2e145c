# NF of the chain (issue 6, brief item 4; method in doc/nf-method.md). Runs the .noise benches tb_chain_nf_i/_q and the
# trnoise cross-check tb_chain_nf_tran over corners and writes build/meas/tb_chain_nf__<corner>.meas (key nf, plus the
# terms and the cross-check). Benches are regenerated first (check/nf_tb.tcl re-netlists chain.sch).
# usage: tclsh check/nf_run.tcl ?-set ci|tt|<corner>? ?-meas DIR? ?-noxcheck? ?-ys?
#   -ys: also the switching-LO transient of the baseband source impedance (tb_chain_nf_ys; slow, not in CI)
set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]
source [file join $here ngspice.tcl]
source [file join $here nf_post.tcl]
source [file join $here chain_pins.tcl]
source [file join $here spec.tcl]
set root [file dirname $here]
set cset ci; set measdir [file join $root build meas]; set xcheck 1; set ys 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -set { set cset [lindex $argv [incr i]] }
        -meas { set measdir [file normalize [lindex $argv [incr i]]] }
        -noxcheck { set xcheck 0 }
        -ys { set ys 1 }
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
# Seed: the op of tb_chain_nf_i at tt_1v80_27 (own copy under build/nf/seed, control block cut to op + sanity + wrnodev),
# from the chain benches' nominal nodesets; its node voltages are the nodesets of every NF deck at every corner
# (continuation from a known sane state, as check/chain_run.tcl does with tb_chain_op).
set d [file join $root build nf seed]
file mkdir $d
foreach old [glob -nocomplain -directory $d *.txt] { file delete $old }
set deck [netlist tb_chain_nf_i]
set a [string first "\n.control\n" $deck]; set b [string last "\n.endc" $deck]
set deck "[string range $deck 0 $a].control\nset noaskquit\n[opctl]wrnodev ic.txt[string range $deck $b end]"
set f [open [file join $d tb_chain_nf_seed.spice] w]; puts $f $deck; close $f
# the chain benches' nominal baseband nodesets (check/chain_tb.tcl's tia_guard, read-only: evaluated here, xc. removed)
set guard {}
set f [open [file join $here chain_tb.tcl]]; set ctb [read $f]; close $f
if {[regexp {\nproc tia_guard \{\} \{\n.*?\n\}\n} $ctb pg] && ![catch {eval $pg; tia_guard} g]} { set guard [string map {xc. {}} $g] }
set f [open [file join $d corner.inc] w]
puts $f ".lib $ngs::lib tt\n.param vdd=1.8\n.temp 27\n.nodeset v(vgon)=2.34 v(xfe.xm.g0)=2.34\n$guard"; close $f
ngs::run [list [list seed $d tb_chain_nf_seed.spice]]
set nsets {}; set seedv {}
set ok 0
if {[file exists [file join $d result.txt]]} { set f [open [file join $d result.txt]]; set ok [regexp {op_ok 1} [read $f]]; close $f }
if {$ok && [file exists [file join $d ic.txt]]} {
    set f [open [file join $d ic.txt]]
    foreach line [split [read $f] \n] {
        if {[regexp {^\.ic v\(([^)]+)\) = (\S+)} $line -> n v] && $n ni {vdd vddref lo0 lo90 lo180 lo270 rfs}} {
            if {[regexp {^xfe\.xm\.g|^vgon$|^bpm$|^bnm$|^bpx$|^bnx$|^bpy$|^bny$|^od$|^sb$} $n]} continue
            dict set seedv $n $v
            append nsets ".nodeset v($n)=$v\n"
        }
    }
    close $f
}
puts "nf_run: seed [expr {$nsets ne {} ? "ok" : "FAILED (no nodesets)"}]"

# nodesets of the bench-only nodes (sense path, on-gate) from the seed's chain nodes; the on-gate at CM + 0.75 VDD
proc benchns {bench vdd} {
    global seedv
    set p [expr {$bench eq "tb_chain_nf_q" ? "q" : "i"}]
    if {![dict exists $seedv x${p}p]} { return {} }
    set xp [dict get $seedv x${p}p]; set xn [dict get $seedv x${p}n]
    set s ".nodeset v(bpm)=$xp v(bpx)=$xp v(bnm)=$xn v(bnx)=$xn"
    if {$bench in {tb_chain_nf_i tb_chain_nf_q}} { append s " v(bpy)=$xp v(bny)=$xn v(sb)=$xn" }
    if {$bench ne "tb_chain_nf_ys"} { append s " v(vgon)=[expr {($xp+$xn)/2 + 0.75*$vdd}] v(xfe.xm.g[expr {$p eq "i" ? 0 : 90}])=[expr {($xp+$xn)/2 + 0.75*$vdd}]" }
    return "$s\n"
}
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
        # the op: pinned at the static I/Q bench's op of this corner and path (check/chain_pins.tcl; make nf-test runs
        # chain-iq first) where it ran, else nodesets from the tt seed op
        set src [file join $root build chain tb_chain_iq $name [expr {$bench eq "tb_chain_nf_q" ? "q" : "i"}] p1 op.raw]
        foreach old [glob -nocomplain -directory $d pins.inc op.raw] { file delete $old }
        set f [open [file join $d corner.inc] w]
        if {[file exists $src]} {
            set pf [open [file join $d pins.inc] w]; puts $pf "* pass 1: $src\n[pins [rawop $src] 0 xc.]"; close $pf
            puts $f "* corner $name\n.lib $ngs::lib $proc\n.param vdd=$vdd\n.temp $temp\n[dict get $extra $name]\n.include pins.inc\n[benchns $bench $vdd]"
        } else {
            puts $f "* corner $name\n.lib $ngs::lib $proc\n.param vdd=$vdd\n.temp $temp\n[dict get $extra $name]\n* nodesets from the tt seed op\n$nsets[benchns $bench $vdd]"
        }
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
if {$ys} {
    set yj [decks tb_chain_nf_ys $noextra]
    puts "nf_run: [llength $yj] switching-LO run(s) for the baseband source impedance"
    ngs::run $yj
}
set bad 0
foreach c $corners {
    lassign $c name proc vdd temp
    set vals [nfpost::combine [dict get $res $name i] [dict get $res $name q]]
    if {$xcheck} {
        set vals [dict merge $vals [nfpost::xcheck [file join $root build nf tb_chain_nf_tran $name] [dict get $res $name i]]]
    }
    # a pinned op must be a solution of the circuit without pins (pin currents within spec/chain.spec pin_max_na, as
    # check/chain_run.tcl; the spec check holds pin_max_na too)
    set pms {}
    foreach p {i q} {
        set dd [file join $root build nf tb_chain_nf_$p $name]
        if {[file exists [file join $dd pins.inc]]} {
            set pm [pinmax [rawop [file join $dd op.raw]]]
            dict set vals pin_max_na_$p [format %.3g $pm]; lappend pms $pm
            if {$pm < 0 || ![spec::ok $pm pin_max_na]} { foreach k {nf nf_i nf_q} { dict set vals $k pinfail } }
        }
    }
    dict set vals pin_max_na [expr {[llength $pms] == 2 ? [format %.3g [tcl::mathfunc::max {*}$pms]] : "missing"}]
    set missing {}
    set need {nf nf_i nf_q}
    if {$xcheck} { lappend need nf_xcheck xcheck_diff_db }
    foreach k $need {
        if {![dict exists $vals $k] || ![string is double -strict [dict get $vals $k]]} { lappend missing $k; dict set vals $k missing }
    }
    if {[llength $missing]} { incr bad; puts "  $name: MISSING $missing" }
    # the cross-check's agreement |transient - .ac source transfer| is held by the spec check (spec/chain.spec nf_xcheck_diff)
    if {$xcheck} {
        dict set vals xcheck_absdiff_db [expr {[string is double -strict [dict get $vals xcheck_diff_db]] ? abs([dict get $vals xcheck_diff_db]) : "missing"}]
    }
    set f [open [file join $measdir tb_chain_nf__$name.meas] w]
    puts $f "bench tb_chain_nf\ncorner $name"
    dict for {k v} $vals { if {$k ne "contrib"} { puts $f "$k $v" } }
    close $f
    set f [open [file join $root build nf contrib__$name.txt] w]
    if {[dict exists $vals contrib]} { foreach {dev df} [dict get $vals contrib] { puts $f [format "%-40s %.4g" $dev $df] } }
    close $f
    puts "  $name: [join [lmap {k v} $vals {expr {$k eq "contrib" ? "" : "$k=$v"}}] { }]"
}
if {$ys} {
    source [file join $here chain_post.tcl]
    foreach c $corners {
        set name [lindex $c 0]
        set d [file join $root build nf tb_chain_nf_ys $name]
        set r [nfpost::kv [file join $d result.txt]]
        set ri [dict get $res $name i]
        set ts {}; set ys {}
        if {[file exists [file join $d ys.dat]]} {
            set f [open [file join $d ys.dat]]
            foreach l [split [read $f] \n] { if {[llength $l] >= 2 && [lindex $l 0] >= 60e-9} { lappend ts [lindex $l 0]; lappend ys [lindex $l 1] } }
            close $f
        }
        if {[llength $ts] < 100 || ![dict exists $r zbb10_re] || ![dict exists $ri ys]} { puts "  $name: ys run incomplete"; incr bad; continue }
        set amp [lindex [chainpost::sinefit $ts $ys 10e6] 0]
        set zm [expr {1e-3/$amp}]
        lassign [list [dict get $r zbb10_re] [dict get $r zbb10_im]] zr zi
        set rs_tran [expr {-$zr + sqrt($zm*$zm - $zi*$zi)}]
        set rs_model [expr {1.0/[dict get $ri ys]}]
        set line "ys_rs_tran_ohm $rs_tran ys_rs_model_ohm $rs_model ys_diff_db [expr {20*log10($rs_model/$rs_tran)}] zbb10 $zr,$zi"
        puts "  $name: baseband source impedance: $line"
        set f [open [file join $root build nf ys__$name.txt] w]; puts $f $line; close $f
    }
}
puts "nf_run: done in [expr {([clock milliseconds]-$t0)/1000.0}] s"
exit [expr {$bad ? 1 : 0}]
