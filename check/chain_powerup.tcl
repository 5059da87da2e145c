# Power-up of the tile (tb_chain_powerup) over corners: settle time, limit cycle, non-physical states, and each corner's op.
# usage: tclsh check/chain_powerup.tcl ?-set ci|pvt45|tt|<corner>? ?-forms "r20 r1 r1t"? ?-tmax S? ?-meas DIR? ?-reduce?
#   -tmax: the largest step (default 1 ns; CI passes 2 ns, mk/chain.mk)
#   -reduce: no simulation, only the reduction of the runs already in build/chain/tb_chain_powerup
# Writes build/meas/tb_chain_powerup__<corner>.meas and build/chain/tb_chain_powerup/<corner>/op.txt (the final node
# voltages of the first physical, settled form, from which tb_chain_op and every chain bench of the corner start).
set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]
source [file join $here ngspice.tcl]
source [file join $here spec.tcl]
source [file join $here chain_pins.tcl]
set root [file dirname $here]

# Forms: supply ramp, integration method and run length (tmax: the largest step). The bench form is gear (r20, r1);
# r1t is its second method, trap on the 1 us ramp (CI corners). r20 runs 70 us: at least the settle row's 40 us plus the
# 10 us window of the limit-cycle row, and long enough for its final state to be the corner's DC op: the balun
# terminals take their DC through the MBN bleeds (~0.3 Mohm) into ~30 pF, tau up to 15 us hot, and at 50 us their
# settling current, 35 nA at ss_1v62_125, still showed in the op's pins (limit 20 nA; ~9 nA at 70 us). r1 and r1t run
# 30 us (CI time): they certify settling by 20 us only, and a later settle is reported 'unsettled' (fails), never passed. 1 ns: gear at 10 ns and trap at 10 ns jumped into the kit xhigh_po's
# non-physical region (flow-notes 11); 1 ns resolves the Q CM loop's 124 ns ringing seen before issue 14's change.
set forms {
    r20 {tramp 20e-6 meth 0 tstop 70e-6 what {20 us ramp, gear}}
    r1  {tramp 1e-6  meth 0 tstop 30e-6 what {1 us ramp, gear}}
    r1t {tramp 1e-6  meth 1 tstop 30e-6 what {1 us ramp, trap (second method)}}
}
# the largest step: -tmax overrides (default 1 ns)
set tmax 1e-9
# the window of the limit-cycle figure (the bench's t10) and the longest run
set ppwin 10e-6
set tstop [tcl::mathfunc::max {*}[lmap {k v} $forms {dict get $v tstop}]]
set cset ci; set measdir [file join $root build meas]; set fsel ""; set reduce 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -set { set cset [lindex $argv [incr i]] }
        -forms { set fsel [lindex $argv [incr i]] }
        -meas { set measdir [file normalize [lindex $argv [incr i]]] }
        -reduce { set reduce 1 }
        -tmax { set tmax [lindex $argv [incr i]] }
        default { puts "chain_powerup: unknown argument [lindex $argv $i]"; exit 2 }
    }
}
# CI corners: both ramps and the second method; the 45-point long form: both ramps
if {$fsel eq ""} { set fsel [expr {$cset eq "ci" ? "r20 r1 r1t" : "r20 r1"}] }
foreach fm $fsel { if {![dict exists $forms $fm]} { puts "chain_powerup: unknown form $fm"; exit 2 } }
set corners [expr {$cset in {ci pvt45 vdd10} ? [corners::get $cset] : [list [corners::lookup [expr {$cset eq "tt" ? "tt_1v80_27" : $cset}]]]}]
set top [file join $root build chain tb_chain_powerup]
set net [file join $root build chain net]
file mkdir $top $net $measdir

# the bench netlist (xschem)
cd [file join $root xschem]
if {[catch {exec xschem -n -s -q -x -r --rcfile $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc --tcl {set bespice_listen_port {}} \
        -o $net -N tb_chain_powerup.spice [file join $root xschem tb_chain_powerup.sch] 2>@1} out] || ![file exists [file join $net tb_chain_powerup.spice]]} {
    puts "chain_powerup: xschem failed:\n$out"; exit 1
}
set f [open [file join $net tb_chain_powerup.spice]]; set deck [read $f]; close $f
set c0 [string first .control $deck]; set c1 [string last .endc $deck]
if {$c0 < 0 || [string first "* pu-nodes" $deck] < 0} { puts "chain_powerup: the bench has no control block with a '* pu-nodes' line"; exit 1 }

# every node of the circuit: a two-point transient writes their names (the same at every corner)
set nd [file join $top names]; file mkdir $nd
set f [open [file join $nd names.spice] w]
puts $f "[string range $deck 0 $c0-1].control\ntran 1n 2n 0 1n uic\nset filetype=ascii\nwrite names.raw\n.endc[string range $deck $c1+5 end]"
close $f
set f [open [file join $nd corner.inc] w]; puts $f ".lib $ngs::lib tt\n.param vdd=1.8 tramp=20e-6 tstop=2e-9 tmax=1e-9 meth=0\n.temp 27"; close $f
if {!$reduce || ![file exists [file join $nd names.raw]]} { ngs::run [list [list names $nd names.spice]] 1 }
set nodes {}
if {![catch {open [file join $nd names.raw]} f]} {
    foreach l [split [read $f] \n] { if {[regexp {^\s+\d+\s+v\(([^)]+)\)\s+voltage} $l -> n]} { lappend nodes $n } }
    close $f
}
if {[llength $nodes] < 100} { puts "chain_powerup: the names run listed [llength $nodes] nodes ([file join $nd names.log])"; exit 1 }
# Junction nets: a net that touches a FET's drain, source or body or a pnp terminal (the flattened netlist; FET-internal
# body nodes '#' too). The others (MOS gates, poly resistors and their internal nodes, MIM plates) have no junction to
# the substrate that a swing past a rail would forward-bias: they hold the wider pu_*_nj rows.
proc junctionnets {deck} {
    set lines {}
    foreach l [split $deck \n] { if {[string index $l 0] eq "+" && [llength $lines]} { lset lines end "[lindex $lines end] [string range $l 1 end]" } else { lappend lines $l } }
    set subs [dict create]; set top {}; set cur ""
    foreach l $lines {
        set w [regexp -all -inline {\S+} [string tolower $l]]
        if {![llength $w]} continue
        if {[lindex $w 0] eq ".subckt"} { set cur [lindex $w 1]; dict set subs $cur ports [lmap x [lrange $w 2 end] { expr {[string first = $x] >= 0 ? [break] : $x} }]; dict set subs $cur body {}; continue }
        if {[lindex $w 0] eq ".ends"} { set cur ""; continue }
        if {[string index [lindex $w 0] 0] ne "x"} continue
        set nodes [lmap x [lrange $w 1 end] { expr {[string first = $x] >= 0 ? [break] : $x} }]
        set inst [list [lindex $w 0] [lrange $nodes 0 end-1] [lindex $nodes end]]
        if {$cur eq ""} { lappend top $inst } else { dict with subs $cur { lappend body $inst } }
    }
    set jn [dict create]
    jwalk $subs $top [dict create] "" jn
    return $jn
}
# the instances insts of a subcircuit body under hierarchical prefix, its ports mapped to nets by map: every net on a
# FET's drain, source or body or on a pnp terminal into the caller's dict jnv
proc jwalk {subs insts map prefix jnv} {
    upvar $jnv jn
    foreach i $insts {
        lassign $i name nodes cell
        set nets [lmap n $nodes { expr {[dict exists $map $n] ? [dict get $map $n] : ($n in {0 gnd} ? "0" : "$prefix$n")} }]
        if {[regexp {^sky130_fd_pr__[np]fet_01v8} $cell]} { foreach k {0 2 3} { dict set jn [lindex $nets $k] 1 }
        } elseif {[regexp {^sky130_fd_pr__pnp} $cell]} { foreach n $nets { dict set jn $n 1 }
        } elseif {[dict exists $subs $cell]} {
            set m [dict create]
            foreach p [dict get $subs $cell ports] n $nets { dict set m $p $n }
            jwalk $subs [dict get $subs $cell body] $m "$prefix$name." jn
        }
    }
}
set jnets [junctionnets $deck]
set nj 0; foreach n $nodes { if {[dict exists $jnets $n] || [string first # $n] >= 0} { incr nj } }
if {$nj < 100} { puts "chain_powerup: only $nj junction nets found: the netlist walk is broken"; exit 1 }
# per node: the lowest voltage and the largest excess over VDD over the whole run (range.txt), its final value (final.txt)
set nl "echo \"* node, lowest voltage, largest excess over VDD (V), whole run\" > range.txt\n"
foreach n $nodes { append nl "let lo = vecmin(v($n))\nlet hi = vecmax(v($n) - v(vdd))\necho \"$n \$&lo \$&hi\" >> range.txt\n" }
append nl "echo \"* final node voltages (t = tstop)\" > final.txt\n"
foreach n $nodes { if {[string first # $n] < 0} { append nl "print v($n)\[n\] >> final.txt\n" } }
set deck [string map [list "* pu-nodes\n" $nl] $deck]
puts "chain_powerup: [llength $nodes] nodes ($nj on a junction); forms $fsel; [llength $corners] corner(s)"

# a transient of up to 70 us at <= 1 ns writes >= 70000 points: stop it (and fail) at 400000
dict set ngs::limits tranpoints 400000
set jobs {}
foreach c $corners {
    lassign $c name proc vdd temp
    foreach fm $fsel {
        set g [file join $top $name $fm]; file mkdir $g
        if {$reduce} continue
        foreach old [glob -nocomplain -directory $g *.txt *.raw] { file delete $old }
        set f [open [file join $g tb_chain_powerup.spice] w]; puts $f $deck; close $f
        set p [dict get $forms $fm]
        set f [open [file join $g corner.inc] w]
        puts $f "* corner $name, form $fm: [dict get $p what]\n.lib $ngs::lib $proc\n.param vdd=$vdd tramp=[dict get $p tramp] tstop=[dict get $p tstop] tmax=$tmax meth=[dict get $p meth]\n.temp $temp"
        close $f
        lappend jobs [list tb_chain_powerup/$name/$fm $g tb_chain_powerup.spice]
    }
}
set t0 [clock milliseconds]
if {[llength $jobs]} { ngs::run $jobs }

# the final node voltages of a form (ngspice's print lines: "v(<node>)[n] = <value>") as an op dict {v(node) value}
proc finalop {g} {
    set d [dict create]
    if {[catch {open [file join $g final.txt]} f]} { return $d }
    foreach l [split [read $f] \n] { if {[regexp {^(v\([^)]+\))\[n\] = (\S+)$} $l -> n v]} { dict set d $n $v } }
    close $f
    return $d
}
proc num {v} { string is double -strict $v }
# range.txt of a form -> dict: pu_vmin, pu_vover (junction nets), pu_vmin_nj, pu_vover_nj (the others), with the
# node of each (<key>_node); every node of the names run must be there
proc noderange {g} {
    set d [dict create]
    if {[catch {open [file join $g range.txt]} f]} { return $d }
    set r [dict create pu_vmin 1e9 pu_vover -1e9 pu_vmin_nj 1e9 pu_vover_nj -1e9]; set n 0
    foreach l [split [read $f] \n] {
        if {[llength $l] != 3 || ![num [lindex $l 1]] || ![num [lindex $l 2]]} continue
        lassign $l nd lo hi; incr n
        set sfx [expr {[dict exists $::jnets $nd] || [string first # $nd] >= 0 ? "" : "_nj"}]
        if {$lo < [dict get $r pu_vmin$sfx]} { dict set r pu_vmin$sfx $lo; dict set r pu_vmin${sfx}_node $nd }
        if {$hi > [dict get $r pu_vover$sfx]} { dict set r pu_vover$sfx $hi; dict set r pu_vover${sfx}_node $nd }
    }
    close $f
    if {$n != [llength $::nodes]} { return [dict create] }
    return $r
}
# limits of the physical checks (spec/chain.spec)
set lim [dict create]
foreach r {pu_idd_min pu_vmin pu_vover pu_vmin_nj pu_vover_nj pu_settle pu_pp} { dict set lim $r [spec::limit $r] }
set bad 0
foreach c $corners {
    set name [lindex $c 0]
    set out [dict create]; set opform ""
    set agg {pu_settle_us max pu_pp_mv max pu_idd_min_ma min pu_iddref_min_ma min}
    set all [dict create]
    foreach fm $fsel {
        set g [file join $top $name $fm]
        set v [readvals $g]
        set ok [expr {[dict exists $v pu_done] && [dict exists $v pu_nbad] && [dict get $v pu_nbad] == 0}]
        # a settle later than the run minus the p-p window is not certified by this run: 'unsettled' (fails)
        set fstop [dict get [dict get $forms $fm] tstop]
        if {$ok && [dict exists $v pu_settle_us] && [num [dict get $v pu_settle_us]] && [dict get $v pu_settle_us] > 1e6*($fstop - $ppwin)} {
            puts "  $name/$fm: UNSETTLED: a key node ([dict get $v settle_node]) moves > 5 mV at [dict get $v pu_settle_us] us, later than this run can certify"
            dict set v pu_settle_us unsettled
        }
        foreach k [concat [dict keys $agg] chain_current_final] {
            set x [expr {$ok && [dict exists $v $k] && ([num [dict get $v $k]] || [dict get $v $k] eq "unsettled") ? [dict get $v $k] : "missing"}]
            dict set out ${k}_$fm $x
            if {[dict get [dict get $forms $fm] meth] == 0 || $k in {pu_idd_min_ma pu_iddref_min_ma}} { dict lappend all $k $x }
        }
        # node ranges by class (junction nets: pu_vmin / pu_vover; junction-free: pu_vmin_nj / pu_vover_nj)
        set rg [noderange $g]
        if {![dict size $rg]} { set ok 0 }
        foreach k {pu_vmin pu_vover pu_vmin_nj pu_vover_nj} {
            set x [expr {$ok ? [dict get $rg $k] : "missing"}]
            dict set out ${k}_$fm $x; dict lappend all $k $x
        }
        if {!$ok} { puts "  $name/$fm: no result (log [file join $g tb_chain_powerup.log])"; incr bad; continue }
        # a non-physical state fails with a message naming it, never silently
        set np {}
        if {[dict get $v pu_idd_min_ma] < [dict get $lim pu_idd_min] || [dict get $v pu_iddref_min_ma] < [dict get $lim pu_idd_min]} {
            lappend np "supply current [dict get $v pu_idd_min_ma] mA (VDDREF [dict get $v pu_iddref_min_ma] mA): the circuit pushes current into its supply"
        }
        foreach sfx {"" _nj} what {"junction net" "junction-free net"} {
            if {[dict get $rg pu_vmin$sfx] < [dict get $lim pu_vmin$sfx]} { lappend np "$what [dict get $rg pu_vmin${sfx}_node] at [dict get $rg pu_vmin$sfx] V" }
            if {[dict get $rg pu_vover$sfx] > [dict get $lim pu_vover$sfx]} { lappend np "$what [dict get $rg pu_vover${sfx}_node] [dict get $rg pu_vover$sfx] V above VDD" }
        }
        if {[llength $np]} { puts "  $name/$fm: NON-PHYSICAL STATE: [join $np {; }]" }
        puts [format "  %s/%s: settle %s us (%s), p-p %.4f mV (%s), I(VDD) >= %.4g mA, junction nets %.3f .. VDD%+.3f V, others %.3f .. VDD%+.3f V, chain current %.4f mA" \
            $name $fm [dict get $v pu_settle_us] [dict get $v settle_node] [dict get $v pu_pp_mv] [dict get $v pp_node] \
            [dict get $v pu_idd_min_ma] [dict get $rg pu_vmin] [dict get $rg pu_vover] [dict get $rg pu_vmin_nj] [dict get $rg pu_vover_nj] [dict get $v chain_current_final]]
        # the op of the corner: the first form (bench order r20, r1) that is physical, settled in the run and still
        set still [expr {[dict get $v pu_pp_mv] <= [dict get $lim pu_pp] && [num [dict get $v pu_settle_us]]}]
        if {$opform eq "" && ![llength $np] && $still && [dict get [dict get $forms $fm] meth] == 0} {
            set op [finalop $g]
            if {[dict size $op] >= 100} {
                set opform $fm
                set f [open [file join $top $name op.txt] w]
                puts $f "# op of $name from the power-up form $fm ([dict get [dict get $forms $fm] what]), t = $fstop s"
                dict for {n x} $op { puts $f "$n $x" }
                close $f
            }
        }
    }
    if {$opform eq ""} { file delete [file join $top $name op.txt]; puts "  $name: NO OP: no form powered up into a physical, settled state" }
    # the rows: the worst over the bench's ramps (gear) for settle and limit cycle, over every run for the physical checks
    dict for {k fn} [concat $agg {pu_vmin min pu_vover max pu_vmin_nj min pu_vover_nj max}] {
        set xs [dict get $all $k]
        set nn [lsearch -all -inline -not -regexp $xs {^[-+0-9.eE]+$}]
        dict set out $k [expr {![llength $xs] ? "missing" : [llength $nn] ? [lindex $nn 0] : [tcl::mathfunc::$fn {*}$xs]}]
    }
    dict set out op_form [expr {$opform eq "" ? "none" : $opform}]
    set f [open [file join $measdir tb_chain_powerup__$name.meas] w]
    puts $f "bench tb_chain_powerup\ncorner $name\n# forms $fsel (check/chain_powerup.tcl)"
    dict for {k x} $out { puts $f "$k $x" }
    close $f
}
puts "chain_powerup: done in [expr {([clock milliseconds]-$t0)/1000.0}] s"
exit [expr {$bad ? 1 : 0}]
