# Block-level cross-check of the one-copy, two-run Tian probe (check/tian.tcl, used in place by tb_chain_loop) against
# tb_tia_loop's two-copy probe: tb_tia_loop's own deck at each corner (run check/tia_run.tcl tb_tia_loop first), with
# the one-copy method appended on copy a (its V injection alone, then its I injection alone, same op). Both figures
# come out of one ngspice run; they must agree (the tolerances of spec/longform.spec: tian_lg_xcheck, tian_fc_xcheck, tian_pm_xcheck).
# Second form (the cell substitution itself, as tb_chain_loop does it): tb_tia_ac's deck (run check/tia_run.tcl tb_tia_ac
# first), whose complete cells tia_i / tia_q (XT<x>a) are replaced by tian::probecell copies, the one-copy probe run
# after its op search and before its swing sweep; the same bias stand-ins as tb_tia_loop, so the figures must agree
# with tb_tia_loop's as well (keys <x>_cell).
# usage: tclsh check/tian_check.tcl ?ci|corner ...?
set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]
source [file join $here ngspice.tcl]
source [file join $here tian.tcl]
source [file join $here spec.tcl]
set root [file dirname $here]
set sets [expr {[llength $argv] ? $argv : "ci"}]
set corners {}
foreach s $sets { if {$s eq "ci"} { lappend corners {*}[corners::get ci] } else { lappend corners [corners::lookup $s] } }
set jobs {}
foreach c $corners {
    set name [lindex $c 0]
    set src [file join $root build tia tb_tia_loop $name]
    if {![file exists [file join $src tb_tia_loop.spice]]} { puts "tian_check: no $src (run tia_run.tcl tb_tia_loop first)"; exit 1 }
    set d [file join $root build tia tian_check $name]; file mkdir $d
    file delete -force [file join $d result.txt]
    file copy -force [file join $src corner.inc] $d
    set f [open [file join $src tb_tia_loop.spice]]; set deck [read $f]; close $f
    set add "* ---- one-copy Tian (check/tian.tcl) on copy a; copy b's current injection stays on (a separate circuit)\n"
    foreach x {i q} {
        # copy a's voltage sources start at ac 1 in tb_tia_loop: the method's first run sets them itself
        append add "alter @itp${x}a\[acmag\] = 0\nalter @itn${x}a\[acmag\] = 0\n"
        # stage-1 figures at the op (beside tb_chain_loop's gm1_<x> gds1_<x> vds1_<x>)
        set t [expr {$x eq "i" ? "pfet" : "nfet"}]
        foreach par {gm gds vds} { append add "let t = abs(@m.xa${x}a.xm1p.msky130_fd_pr__${t}_01v8\[$par\])\necho \"${par}1_$x \$&t\" >> result.txt\n" }
        append add [tian::ctl [dict create vtp @vtp${x}a vtn @vtn${x}a itp @itp${x}a itn @itn${x}a \
            bp i(vtp${x}a) bn i(vtn${x}a) op outp_${x}a on outn_${x}a fp fbp_${x}a fn fbn_${x}a key ${x}_1c sweep "dec 40 10k 10G"]]
    }
    set e [string last .endc $deck]
    set f [open [file join $d tb_tia_loop.spice] w]; puts $f "[string range $deck 0 $e-1]$add[string range $deck $e end]"; close $f
    lappend jobs [list $name $d tb_tia_loop.spice]
    # cell form
    set srcc [file join $root build tia tb_tia_ac $name]
    if {![file exists [file join $srcc tb_tia_ac.spice]]} { puts "tian_check: no $srcc (run tia_run.tcl tb_tia_ac first)"; exit 1 }
    set dc [file join $d cell]; file mkdir $dc
    file delete -force [file join $dc result.txt]
    file copy -force [file join $srcc corner.inc] $dc
    set f [open [file join $srcc tb_tia_ac.spice]]; set deck [read $f]; close $f
    set rl "XR xp xn gp gn outp outn VSS tia_rauch"
    set deck [tian::probecell [tian::probecell $deck tia_i $rl] tia_q $rl]
    set add "* ---- one-copy Tian in the cell copies (check/tian.tcl); the input current source off\n"
    foreach x {i q} {
        set p xt${x}a
        append add "alter @iin${x}a\[acmag\] = 0\n"
        append add [tian::ctl [dict create vtp @v.$p.vtp vtn @v.$p.vtn itp @i.$p.itp itn @i.$p.itn bp i(v.$p.vtp) bn i(v.$p.vtn) \
            op outp_${x}a on outn_${x}a fp $p.fbp fn $p.fbn key ${x}_cell sweep "dec 40 10k 10G"]]
    }
    set e [string first "dc vsw" $deck]
    if {$e < 0} { puts "tian_check: tb_tia_ac has no swing sweep line"; exit 1 }
    set f [open [file join $dc tb_tia_ac.spice] w]; puts $f "[string range $deck 0 $e-1]$add[string range $deck $e end]"; close $f
    lappend jobs [list $name/cell $dc tb_tia_ac.spice]
}
ngs::run $jobs
set bad 0
foreach c $corners {
    set name [lindex $c 0]
    set v [dict create]
    set rf [file join $root build tia tian_check $name result.txt]
    foreach rf [list $rf [file join [file dirname $rf] cell result.txt]] {
        if {[file exists $rf]} { set f [open $rf]; foreach l [split [read $f] \n] { if {[llength $l] == 2} { dict set v {*}$l } }; close $f }
    }
    foreach {x form} {i 1c q 1c i cell q cell} {
        set line "$name $x $form:"
        # agreements from spec/longform.spec (tian_*_xcheck; the crossover's is a per cent)
        foreach {k row rel} {tia_lg_2m tian_lg_xcheck 0 tia_fc tian_fc_xcheck 1 tia_pm tian_pm_xcheck 0} {
            set tol [expr {[spec::limit $row] / ($rel ? 100.0 : 1.0)}]
            set a [expr {[dict exists $v ${k}_$x] ? [dict get $v ${k}_$x] : "missing"}]
            set b [expr {[dict exists $v ${k}_${x}_$form] ? [dict get $v ${k}_${x}_$form] : "missing"}]
            if {![string is double -strict $a] || ![string is double -strict $b]} { incr bad; append line " $k $a / $b"; continue }
            set dv [expr {$rel ? ($b-$a)/$a : $b-$a}]
            if {abs($dv) > $tol} { incr bad }
            append line [format " %s two-copy %.4g this %.4g (d %.3g%s)" $k $a $b $dv [expr {$rel ? " rel" : ""}]]
        }
        puts $line
    }
    # info: stage-1 figures and the gain margin / lowest in-band phase margin of tb_tia_loop's two-copy curves
    foreach x {i q} {
        lassign [tian::extra [file join $root build tia tb_tia_loop $name loop_$x.txt]] gm phmin
        puts [format "%s %s block: gm1 %s gds1 %s vds1 %s; gain margin %s dB, lowest phase margin below crossover %s deg" $name $x \
            [expr {[dict exists $v gm1_$x] ? [dict get $v gm1_$x] : "-"}] [expr {[dict exists $v gds1_$x] ? [dict get $v gds1_$x] : "-"}] \
            [expr {[dict exists $v vds1_$x] ? [dict get $v vds1_$x] : "-"}] $gm $phmin]
    }
}
puts "tian_check: [expr {$bad ? "FAIL ($bad)" : "ok"}]"
exit [expr {$bad ? 1 : 0}]
