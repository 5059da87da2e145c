# Runs the bandgap benches (tb_bgr_*) at a corner set, pre- or post-layout, and writes build/meas[_post]/<bench>__<corner>.meas.
# usage: tclsh check/bgr_run.tcl ?-set ci|bgr45|pvt45|mc? ?-benches {temp line startup vmin psrr loop mc}? ?-post 0|1? ?-meas DIR? ?-nmc ci|full? ?-ramps {1e-6 ..}? ?-vramps {1e-3 ..}?
source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] spec.tcl]
foreach {k row} {vbg_lo bgr_vbg_lo vbg_hi bgr_vbg_hi vb_lo bgr_vb_lo vb_hi bgr_vb_hi} { set lim($k) [spec::limit $row] }
source [file join [file dirname [info script]] reports.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
array set opt {-nmc ci -set ci -benches {temp line startup psrr loop} -post 0 -meas "" -ramps {1e-6 1e-5 1e-4 1e-3} -vramps {1e-6 1e-5 1e-4 1e-3 1e-2 1e-1}}
array set opt $argv
# Monte Carlo seed count: ci (corners::mc_ci, the brief's 30) or full (corners::mc_full, make mc); no count is written elsewhere
set opt(-nmc) [corners::nmc $opt(-nmc)]
# bgr45: the full form, 5 process corners x 1.62/1.8/1.98 V (temperature is swept in each bench run; 27 C used by line/psrr/startup)
proc cornerlist {set} { corners::get $set }
# post-layout netlist of a corner {style file}: the extraction style paired with it in spec/extraction.spec (the corner's own
# row, else its process's row; extraction::pair errors when neither exists), as extracted by check/bgr_pex.tcl
proc post_netlist {cn p} {
    set s [dict get [extraction::pair $cn $p] style]
    list $s [extraction::netlist [file join $::root build bgr layout] bgr $s]
}
# tests (tests/t_reports.tcl) source this file for the procs above only
if {[info exists ::bgr_run_procs]} return
# res_xhigh_po TC, W=0.35 and W=1.41 (the combined lib drops it, flow-notes 9.1): kit device in series with a B source scaling the current by
# 1/(1+tc1*(T-25)+tc2*(T-25)^2). tc1=-1.47e-3 tc2=2.7e-6 tnom=25: rbody of
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po__base.model.spice (tc1/tc2) and the tnom of
# .model resbody in libs.tech/combined/continuous/models_resistors.spice. That combined line writes tc1 = -1.47e-3-5e-7*rs
# (= -2.47e-3 at rs=2000); env BGR_TC1 selects another tc1 for a sensitivity run.
set tc1 [expr {[info exists ::env(BGR_TC1)] ? $::env(BGR_TC1) : -1.47e-3}]
set wrap ""
foreach {sfx w} {"" 0.35 141 1.41} {
    append wrap ".subckt bgr_xhpo_tc$sfx r0 r1 b mult=1 l=1
X0 r0 x1 b sky130_fd_pr__res_xhigh_po l=l w=$w mult=mult
B0 x1 r1 v = v(r0,r1)*(1-1/(1+($tc1)*(temper-25)+2.7e-6*(temper-25)*(temper-25)))
.ends
"
}
set tcmap {sky130_fd_pr__res_xhigh_po_0p35 bgr_xhpo_tc sky130_fd_pr__res_xhigh_po_1p41 bgr_xhpo_tc141}
# loop bench: two bench-only copies of the DUT subckt with the Tian probe between the opamp output o1 and the gate of
# Mn2 (renamed o1x): bgr_lpa carries the voltage injection, bgr_lpb the current injection
# text of ".subckt NAME ... .ends" in a netlist (string search: a regexp on the 1 MB extracted netlist is very slow)
proc subckt_text {txt name} {
    set a [string first "\n.subckt $name " $txt]
    if {$a < 0} { error "no .subckt $name" }
    set b [string first "\n.ends" $txt $a]
    return [string range $txt [expr {$a+1}] [expr {$b+5}]]
}
proc loop_probe {net post {pexf ""}} {
    if {$post} {
        # extracted netlist pexf: the top subckt instantiates the device cells (XMn2 ... <cell>); Mn2's gate ports are the
        # cell ports wired to the gate (2nd terminal) of the cell's FETs; those positions of the XMn2 line go to o1x
        set ptxt [string map $::tcmap [string map {"\n+" " "} [file_text $pexf]]]
        set sub [subckt_text $ptxt bgr]
        if {![regexp -line {^XMn2 (.*)$} $sub -> mline]} { error "loop_probe: no XMn2 in the extracted netlist" }
        set cell [lindex $mline end]; set conn [lrange $mline 0 end-1]
        set cs [subckt_text $ptxt $cell]; set nl [string first \n $cs]
        set cports [lrange [string range $cs 0 $nl] 2 end]; set cbody [string range $cs $nl end]
        set gates {}
        foreach l [split $cbody \n] { if {[regexp {^X\S* \S+ (\S+) \S+ \S+ sky130_fd_pr__nfet_01v8} $l -> gn]} { lappend gates $gn } }
        set new {}; set orig ""
        foreach p $cports c $conn { if {$p in $gates} { lappend new o1x; set orig $c } else { lappend new $c } }
        if {$orig eq "" || [llength $cports] != [llength $conn]} { error "loop_probe: Mn2 gate ports not found" }
        set sub [string map [list "\nXMn2 $mline\n" "\nXMn2 [join $new] $cell\n"] $sub]
        set o1 $orig
    } else {
        if {![regexp {\n(\.subckt bgr .*?\n\.ends)} $net -> sub]} { error "loop_probe: no .subckt bgr" }
        if {[regsub -all -nocase {(\nXMn2 \S+ )o1 } $sub {\1o1x } sub] < 1} { error "loop_probe: Mn2 gate not found" }
        set o1 o1
    }
    set extra ""
    foreach c {a b} v {1 0} i {0 1} {
        regsub {^\.subckt bgr } $sub ".subckt bgr_lp$c " s2
        regsub {\n\.ends} $s2 "\nVlp o1x $o1 dc 0 ac $v\nIlp 0 $o1 dc 0 ac $i\n.ends" s2
        append extra "$s2\n"
        regsub -line "^(x$c .*) bgr\$" $net "\\1 bgr_lp$c" net
    }
    # the first line of a deck is its title
    set nl [string first \n $net]
    return "[string range $net 0 $nl]$extra[string range $net [expr {$nl+1}] end]"
}
# bench-only clamp diodes (is 1e-15, reverse-biased, below 1 fA, in normal operation) from every device node of the
# DUT subckt to VDD and VSS: the kit xhigh_po body resistance has a voltage coefficient that turns negative far
# outside the rails, so Newton can land in solutions with nodes at hundreds of volts; the clamps remove them.
# The result checks (physical ranges) still apply; the clamps are in the deck, never in the cell.
proc add_clamps {net} {
    set out ""; set in 0; set nodes {}
    foreach line [split $net \n] {
        if {[regexp -nocase {^\.subckt (bgr|bgr_lp[ab]) (.*)$} $line -> nm ports]} {
            set in 1; set nodes {}; set vdd [lindex $ports 0]; set vss [lindex $ports 1]
        }
        if {$in && [regexp -nocase {^x} $line]} {
            foreach t [lrange $line 1 end] {
                if {[string match *=* $t] || [regexp -nocase {^(sky130_|bgr_)} $t]} break
                if {$t ni [list $vdd $vss] && $t ni $nodes} { lappend nodes $t }
            }
        }
        if {$in && [regexp -nocase {^\.ends} $line]} {
            set k 0
            foreach n $nodes { append out "Dclh[incr k] $n $vdd dclamp\nDcll$k $vss $n dclamp\n" }
            set in 0
        }
        append out $line\n
    }
    return $out
}
proc file_text {f} { set h [open $f]; set t [read $h]; close $h; return $t }
# the deck of one bench: the xschem netlist net with the TC wrappers, the loop probe, the start-up ramps and the clamps; post-layout
# (pexf: an extracted netlist) the schematic subckt is replaced by an include of pexf (same port order) with TC wrappers and
# clamps, written beside the bench as bgr_pex_tc_<variant>.spice
proc bench_deck {net tb nd post {pexf ""}} {
    if {$post} {
        regsub {^bgr\.pex_rc_} [file rootname [file tail $pexf]] {} v
        set inc [file join $nd bgr_pex_tc_$v.spice]
        regsub {\n\.subckt bgr .*?\n\.ends} $net "\n.include $inc" net
        set pf [open $inc w]; puts $pf [add_clamps [string map $::tcmap [file_text $pexf]]]; close $pf
    }
    set net [string map $::tcmap $net]
    if {$tb eq "tb_bgr_loop"} { set net [loop_probe $net $post $pexf] }
    # start-up ramps (-ramps: a subset of the bench's 1 us .. 1 ms list, e.g. the CI post-layout form without the 1 ms ramp)
    if {$tb eq "tb_bgr_startup" && [regsub -line {^foreach tr 1e-6 1e-5 1e-4 1e-3$} $net "foreach tr $::opt(-ramps)" net] != 1} { error "startup bench: ramp list not found" }
    if {$tb eq "tb_bgr_vmin" && [regsub -line {^foreach tr 1e-6 1e-5 1e-4 1e-3 1e-2 1e-1$} $net "foreach tr $::opt(-vramps)" net] != 1} { error "vmin bench: ramp list not found" }
    return [add_clamps $net]
}
# start-up threshold bench (tb_bgr_vmin, issue 14; doc/bgr.md): (a) lowest start VDD by bisection, VDD ramped 0 -> level in vtra
# and held vthold (max step vtmax: 2 us gave the same levels), both ends vlo, vhi run first, then vnbis halvings (0.8 V / 2^8 = 3.1 mV); run once per
# process x temperature of the set (the first corner of each: vmin_bis), the other corners take its figure. (b) ramps -vramps
# 0 -> the corner's VDD, each held vrhold after its end. Started: VBG within vband of its operating value (1.8 V for (a), the
# corner's VDD for (b)) and the six output currents within iband of theirs. The 2 ms hold: near the threshold the starved opamp
# tail slews the compensation node slowly (1.35 V at fs -40 C: ~0.7 ms); the 100 ms ramp (1.8 V / 100 ms = 18 mV/ms) is the
# quasi-static second method (the VDD where the (a) criterion holds for good on the slowest ramp).
set vmin {vlo_cs 1.0 vhi_cs 1.8 vnbis_cs 8 vtra_cs 1e-6 vthold_cs 2e-3 vtmax_cs 10e-6 vrhold_cs 100e-6 vband_cs 0.01 iband_cs 0.1}
proc vmin_bis_corner {set p t} {
    foreach c [cornerlist $set] { if {[lindex $c 1] eq $p && [lindex $c 3] == $t} { return [lindex $c 0] } }
}
set R $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set post $opt(-post)
set tag [expr {$post ? "post" : "pre"}]
set meas [expr {$opt(-meas) ne "" ? [file normalize $opt(-meas)] : [file join $root build [expr {$post ? "meas_post" : "meas"}]]}]
file mkdir $meas
# post-layout: each corner on the netlist of its extraction pair (check/bgr_pex.tcl writes one per style)
set pexnet [dict create]
if {$post} {
    foreach c [cornerlist $opt(-set)] {
        lassign $c cn p
        lassign [post_netlist $cn $p] style nf
        if {![file exists $nf]} { error "bgr_run: no extracted netlist $nf for $cn ($style): run tclsh check/bgr_pex.tcl" }
        dict set pexnet $cn [list $style $nf]
        puts "bgr (post): $cn on $style netlist [file tail $nf]"
    }
}
set jobs {}
foreach b $opt(-benches) {
    set tb tb_bgr_$b
    set nd [file join $root build bgr $tag $tb]
    file mkdir $nd
    cd [file join $root xschem]
    if {[catch {exec xschem -n -s -q -x -r --rcfile $R --tcl {set bespice_listen_port {}} -o $nd -N $tb.spice $tb.sch} err]} { if {![file exists $nd/$tb.spice]} { error $err } }
    set f [open $nd/$tb.spice]; set net0 [read $f]; close $f
    # one deck per netlist: the schematic's (pre), or each extracted netlist the set's corners use (post)
    set decks [dict create]
    foreach c [cornerlist $opt(-set)] {
        lassign $c cn p v t
        set pexf [expr {$post ? [lindex [dict get $pexnet $cn] 1] : ""}]
        if {![dict exists $decks $pexf]} { dict set decks $pexf [bench_deck $net0 $tb $nd $post $pexf] }
        set net [dict get $decks $pexf]
        set d [file join $nd $cn]
        file mkdir $d
        # no waveform or table of an earlier run is read as this run's
        file delete {*}[glob -nocomplain -directory $d vmin_ramp_* bisection.txt]
        set f [open $d/corner.spice w]
        puts $f "* corner $cn\n$wrap.model dclamp d is=1e-15 n=1\n.lib $ngs::lib $p\n.param vdd_c=$v temp_c=$t tr_c=1e-6\n.csparam vdd_cs=$v nmc_cs=$opt(-nmc)\n.temp $t"
        if {$tb eq "tb_bgr_vmin"} {
            puts $f ".csparam vmin_bis_cs=[expr {[vmin_bis_corner $opt(-set) $p $t] eq $cn}] [join [lmap {k x} $vmin {list $k=$x}]]"
        }
        close $f
        set f [open $d/$tb.spice w]; puts -nonewline $f $net; close $f
        lappend jobs [list $tb/$cn $d $tb.spice]
    }
}
puts "bgr ($tag): [llength $jobs] ngspice runs, set $opt(-set)"
ngs::run $jobs
# ---- evaluation
proc logvals {file} {
    set f [open $file]; set txt [read $f]; close $f
    set m {}; set rows {}
    foreach line [split $txt \n] {
        if {[regexp {^MEAS (\S+) (\S+)} $line -> k v]} { dict set m $k $v }
        if {[regexp {^MEAST (.*)$} $line -> r]} { lappend rows $r }
        if {[regexp {^MCS (.*)$} $line -> r]} { lappend rows $r }
    }
    return [list $m $rows]
}
# the values of a "MEAS key v1 v2 ..." line of an ngspice log (empty if none)
proc vmin_line {log key} {
    if {[catch {open $log} f]} { return {} }
    set txt [read $f]; close $f
    if {![regexp -line "^MEAS $key (.*)\$" $txt -> r]} { return {} }
    return [lmap x $r { expr {[string is double -strict $x] ? $x : [continue]} }]
}
# one ramp of tb_bgr_vmin (wrdata: t vdd t vbg t in1..in4 t ip1 ip2): {started von}. started: VBG within vband of the corner's
# operating value rop and every output current within iband of its value, at the end; von: VDD at the first point after the
# last one that fails the same test against the 1.8 V point r18 ("none" if the last point fails it)
proc vmin_ramp {fn rop r18} {
    set vb [dict get $::vmin vband_cs]; set ib [dict get $::vmin iband_cs]
    set f [open $fn]; set lastbad 1; set von none; set row {}
    while {[gets $f line] >= 0} {
        set row [lmap {- y} $line {set y}]
        if {[llength $row] != 8 || ![string is double -strict [lindex $row 0]]} continue
        set ok [vmin_in $row $r18 $vb $ib]
        if {$ok && $lastbad} { set von [format %.4f [lindex $row 0]] }
        if {!$ok} { set von none }
        set lastbad [expr {!$ok}]
    }
    close $f
    if {[llength $row] != 8} { return {0 none} }
    list [vmin_in $row $rop $vb $ib] $von
}
proc vmin_in {row ref vb ib} {
    foreach x [lrange $row 1 end] r $ref band [list $vb $ib $ib $ib $ib $ib $ib] {
        if {$r == 0 || abs($x/$r - 1) > $band} { return 0 }
    }
    return 1
}
proc wmeas {dir bench corner lines {scope ""}} {
    set f [open [file join $dir ${bench}__$corner.meas] w]
    puts $f "bench $bench\ncorner $corner"
    if {$scope ne ""} { puts $f "scope $scope" }
    foreach {k v} $lines { puts $f "$k $v" }
    close $f
}
proc f2 {x {s 1.0} {p 2}} { if {[catch {format %.${p}f [expr {$x*$s}]} r]} { return nan }; return $r }
proc num {x} { expr {[string is double -strict $x] ? $x : "nan"} }
set bad 0
foreach j $jobs {
    lassign $j name d deck
    lassign [split $name /] tb cn
    set c [lsearch -inline -index 0 [cornerlist $opt(-set)] $cn]; set vdd [lindex $c 2]
    lassign [logvals $d/[file rootname $deck].log] m rows
    set out {}
    switch $tb {
        tb_bgr_temp {
            # columns: t vbg ivdd in1 in2 in3 in4 ip1 ip2 vcm1 vcm2 vb ; a point is valid if VB and VBG are physical
            set ok [expr {[llength $rows] == 34}]
            set vb {}; set iv {}; set io {}; set vbs {}
            foreach r $rows {
                lassign $r t v i n1 n2 n3 n4 p1 p2 c1 c2 sb
                # physical range (spec/reference.spec bgr_vbg_*, bgr_vb_*): VBG near a bandgap, VB a diode plus R1 drop; the
                # supply current is held by the ref_current row
                if {!($v >= $::lim(vbg_lo) && $v <= $::lim(vbg_hi) && $sb >= $::lim(vb_lo) && $sb <= $::lim(vb_hi))} { set ok 0 }
                lappend vbs $sb
                lappend vb $v; lappend iv $i; lappend io $n1 $n2 $n3 $n4 $p1 $p2
                if {$t == 25 || $t == 30} { dict set at $t [list $v $c1 $c2 $n1 $p1 $i] }
            }
            if {$ok} {
                set vmax [tcl::mathfunc::max {*}$vb]; set vmin [tcl::mathfunc::min {*}$vb]
                set vmid [expr {([lindex $vb 13] + [lindex $vb 14]) / 2}]
                lassign [dict get $at 25] v25 c125 c225 n25 p25 i25
                set tc [expr {($vmax - $vmin) / $vmid / 165.0 * 1e6}]
                set imax [tcl::mathfunc::max {*}$iv]
                lappend out ref_tempco [format %.2f $tc] ref_current [format %.3f [expr {$imax*1e6}]] \
                    vbg_25c [format %.5f $v25] vbg_min [format %.5f $vmin] vbg_max [format %.5f $vmax] \
                    vref_cm1_25c [format %.4f $c125] vref_cm2_25c [format %.4f $c225] \
                    ibias_n_25c_uA [format %.3f [expr {$n25*1e6}]] ibias_p_25c_uA [format %.3f [expr {$p25*1e6}]] \
                    ibias_out_min_uA [format %.3f [expr {[tcl::mathfunc::min {*}$io]*1e6}]] \
                    ibias_out_max_uA [format %.3f [expr {[tcl::mathfunc::max {*}$io]*1e6}]] \
                    ivdd_min_uA [format %.3f [expr {[tcl::mathfunc::min {*}$iv]*1e6}]] ivdd_25c_uA [format %.3f [expr {$i25*1e6}]] \
                    vb_min [format %.4f [tcl::mathfunc::min {*}$vbs]] vb_max [format %.4f [tcl::mathfunc::max {*}$vbs]]
                set f [open $d/vbg_t.txt w]; foreach r $rows { puts $f [lrange $r 0 2] }; close $f
            } else {
                lappend out ref_tempco not_converged ref_current not_converged; set bad 1
            }
        }
        tb_bgr_line {
            set lr [num [dict get $m linereg_mvv]]
            lappend out ref_linereg [format %.4f [expr {abs($lr)*1e3}]] linereg_local_max_mvv [format %.4f [expr {[num [dict get $m linereg_local_max]]*1e3}]] \
                vbg_1v62 [dict get $m vbg_lo] vbg_1v98 [dict get $m vbg_hi]
        }
        tb_bgr_mc {
            # columns: seed ok vbg ivdd in1 in2 in3 in4 ip1 ip2 vcm1 vcm2 vb; every sample must be physical
            set nok 0; foreach k {vbg ivdd in ip vcm1} { set col($k) {} }
            foreach r $rows {
                lassign $r sd ok v i n1 n2 n3 n4 p1 p2 c1
                if {$ok != 1} continue
                incr nok; lappend col(vbg) $v; lappend col(ivdd) $i; lappend col(vcm1) $c1
                lappend col(in) $n1 $n2 $n3 $n4; lappend col(ip) $p1 $p2
            }
            lappend out mc_samples [llength $rows] mc_samples_ok $nok mc_bad [expr {[llength $rows] - $nok}]
            if {$nok != $opt(-nmc) || $nok < 2} {
                lappend out bgr_mc_vbg_sigma_mv not_converged
            } else {
                foreach k {vbg ivdd in ip vcm1} {
                    set l $col($k); set n [llength $l]
                    set mu [expr {[tcl::mathop::+ {*}$l] / $n}]
                    set sg [expr {sqrt([tcl::mathop::+ {*}[lmap x $l {expr {($x-$mu)**2}}]] / ($n - 1))}]
                    set st($k) [list $mu $sg [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l]]
                }
                lassign $st(vbg) mu sg lo hi
                lappend out bgr_mc_vbg_mean [format %.5f $mu] bgr_mc_vbg_sigma_mv [format %.3f [expr {$sg*1e3}]] bgr_mc_vbg_sigma_pct [format %.4f [expr {100*$sg/$mu}]] \
                    bgr_mc_vbg_min [format %.5f $lo] bgr_mc_vbg_max [format %.5f $hi]
                lassign $st(vcm1) mu sg
                lappend out bgr_mc_vcm1_sigma_mv [format %.3f [expr {$sg*1e3}]]
                foreach k {in ip ivdd} {
                    lassign $st($k) mu sg lo hi
                    lappend out bgr_mc_${k}_mean_uA [format %.3f [expr {$mu*1e6}]] bgr_mc_${k}_sigma_pct [format %.3f [expr {100*$sg/$mu}]] \
                        bgr_mc_${k}_min_uA [format %.3f [expr {$lo*1e6}]] bgr_mc_${k}_max_uA [format %.3f [expr {$hi*1e6}]]
                }
                set f [open $d/mc_rows.txt w]; puts $f [join $rows \n]; close $f
            }
        }
        tb_bgr_loop {
            set okop [expr {[dict exists $m op_ok] ? [dict get $m op_ok] : 0}]
            # a missing or NaN value is written as "nan" (unparsable -> FAIL in the checks)
            foreach k {bgr_pm ugf_hz lg_dc_db ph_dc_deg} { set lv($k) [if {$okop && [dict exists $m $k]} { dict get $m $k } else { list nan }] }
            lappend out bgr_pm [f2 $lv(bgr_pm)] bgr_ugf_khz [f2 $lv(ugf_hz) 1e-3] \
                bgr_lg_dc_db [f2 $lv(lg_dc_db)] bgr_ph_dc_deg [f2 $lv(ph_dc_deg) 1.0 1]
        }
        tb_bgr_vmin {
            # (b) each ramp: started at its end (against the corner's operating point), and the VDD from which the (a)
            # criterion (against the 1.8 V point) held for good; the slowest ramp of the list gives the quasi-static figure
            set r18 [vmin_line $d/[file rootname $deck].log ref18]; set rop [vmin_line $d/[file rootname $deck].log refop]
            set okref [expr {[llength $r18] == 7 && [llength $rop] == 7 && [spec::ok [lindex $r18 0] bgr_vbg_lo bgr_vbg_hi] && [spec::ok [lindex $rop 0] bgr_vbg_lo bgr_vbg_hi]}]
            set rs 0; set all 1; set von missing
            foreach tr [lsort -real $opt(-vramps)] {
                set fn $d/vmin_ramp_$tr
                if {!$okref || ![file exists $fn]} { set all 0; set von missing; lappend out ramp_$tr missing; continue }
                lassign [vmin_ramp $fn $rop $r18] st von
                lappend out ramp_$tr [expr {$st ? "started" : "stuck"}] ramp_${tr}_von $von
                if {$st && $all} { set rs $tr } else { set all 0 }
            }
            # (a) the bisection of this corner's process x temperature (run in corner vstart_run of the set)
            set bc [vmin_bis_corner $opt(-set) [lindex $c 1] [lindex $c 3]]
            set blog [file join [file dirname $d] $bc [file rootname $deck].log]
            if {[catch {logvals $blog} blv]} { set blv {{} {}} }
            lassign $blv bm brows
            set nb [dict get $vmin vnbis_cs]
            set vs [expr {[dict exists $bm vstart] ? [dict get $bm vstart] : "missing"}]
            # both bracket ends as expected (lo does not start, hi does) and every halving run, else the figure is void
            if {!$okref || [llength $brows] != $nb + 2 || [lindex $brows 0 2] != 0 || [lindex $brows 1 2] != 1} { set vs bracket_failed }
            set xc [expr {[string is double -strict $vs] && [string is double -strict $von] ? [format %.1f [expr {1e3*abs($vs - $von)}]] : "missing"}]
            set out [linsert $out 0 bgr_vstart $vs bgr_vstart_qs $von bgr_vstart_xcheck_mv $xc bgr_ramp_start_ms [format %g [expr {$rs * 1e3}]] \
                         vstart_lo [expr {[dict exists $bm vstart_lo] ? [dict get $bm vstart_lo] : "missing"}] vstart_run $bc \
                         vbg_1v8 [lindex $r18 0] vbg_op [lindex $rop 0]]
            if {$bc eq $cn} { set f [open $d/bisection.txt w]; puts $f "# k level started vbg in1 ip1"; puts $f [join $brows \n]; close $f }
        }
        tb_bgr_psrr {
            lappend out psrr_dc_db [format %.2f [num [dict get $m psrr_dc_db]]] psrr_1meg_db [format %.2f [num [dict get $m psrr_1meg_db]]]
        }
        tb_bgr_startup {
            # t0 = VDD crossing 1.62 V (the spec minimum; for a 1.62 V corner the end of the ramp), settle = last time
            # |VBG - VBG_op| > 1 % VBG_op; a run that ends outside the 1 % band is 'stuck' (unparsable -> FAIL)
            set vop [num [expr {[dict exists $m vbg_op] ? [dict get $m vbg_op] : "nan"}]]
            set worst 0; set stuck 0
            foreach tr $opt(-ramps) {
                set fn $d/startup_$tr
                if {![file exists $fn]} { set stuck 1; lappend out startup_$tr missing; continue }
                set f [open $fn]; set t0 ""; set tl ""; set last ""
                while {[gets $f line] >= 0} {
                    lassign $line t vd - v
                    if {![string is double -strict $t]} continue
                    if {$t0 eq "" && $vd >= min(1.62, $vdd) - 1e-4} { set t0 $t }
                    if {abs($v - $vop) > 0.01 * $vop} { set tl $t }
                    set last $v
                }
                close $f
                if {$t0 eq "" || $last eq "" || abs($last - $vop) > 0.01 * $vop} {
                    set stuck 1; lappend out startup_$tr stuck; continue
                }
                set ts [expr {max(0.0, $tl - $t0) * 1e6}]
                lappend out startup_${tr}_us [format %.3f $ts]
                set worst [expr {max($worst, $ts)}]
            }
            lappend out vbg_op $vop
            set out [linsert $out 0 ref_startup [expr {$stuck ? "stuck" : [format %.3f $worst]}]]
        }
    }
    if {$post} { lappend out pex_style [lindex [dict get $pexnet $cn] 0] }
    wmeas $meas $tb $cn $out [expr {$tb eq "tb_bgr_mc" ? "single" : ""}]
    puts "  $tb $cn: $out"
}
