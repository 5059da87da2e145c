# Post-processing of chain bench outputs (sourced by check/chain_run.tcl): one proc per bench, returns a dict of keys.
source [file join [file dirname [file normalize [info script]]] fe_post.tcl]
namespace eval chainpost {
    # sine fit shared with the front end: {amplitude phase} of the f component (check/fe_post.tcl)
    proc sinefit {ts ys f} { fepost::sinefit $ts $ys $f }
    # conversion gain: differential I and Q outputs (gain.dat: t vi t vq) against the available input voltage va,
    # and the I/Q phase error (Q should lag or lead I by 90 deg) and gain error for the image rejection
    proc tb_chain_gain {dir} {
        set f [file join $dir gain.dat]
        if {![file exists $f]} { return {} }
        set fh [open [file join $dir gain.par]]; lassign [read $fh] va fif; close $fh
        set fh [open $f]; set ts {}; set yi {}; set yq {}
        foreach l [split [read $fh] \n] { if {[llength $l] >= 4} { lappend ts [lindex $l 0]; lappend yi [lindex $l 1]; lappend yq [lindex $l 3] } }
        close $fh
        if {[llength $ts] < 100} { return {} }
        lassign [sinefit $ts $yi $fif] ai pi; lassign [sinefit $ts $yq $fif] aq pq
        set gi [expr {20*log10($ai/$va)}]; set gq [expr {20*log10($aq/$va)}]
        set dph [expr {fmod(($pi-$pq)*180/acos(-1)+720.0, 360.0)}]
        set eps [expr {abs(abs($dph-180.0)-90.0)}]
        set g [expr {$aq/$ai}]; set th [expr {$eps*acos(-1)/180}]
        set irr [expr {10*log10((1+2*$g*cos($th)+$g*$g)/(1-2*$g*cos($th)+$g*$g))}]
        dict create gain [expr {min($gi,$gq)}] gain_i_db $gi gain_q_db $gq iq_phase_deg $dph iq_phase_err_deg $eps \
            iq_gain_err_db [expr {$gq-$gi}] irr_sys_db $irr
    }
    proc cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}] }
    proc cdiv {a b} { lassign $a ar ai; lassign $b br bi; set m [expr {$br*$br + $bi*$bi}]; list [expr {($ar*$br + $ai*$bi)/$m}] [expr {($ai*$br - $ar*$bi)/$m}] }
    proc cmag {a} { expr {hypot([lindex $a 0],[lindex $a 1])} }
    proc cdeg {a} { expr {atan2([lindex $a 1],[lindex $a 0])*180/acos(-1)} }
    # I/Q error from the two paths' RF voltages a (complex {re im}) and transimpedances Zt: H = a Zt per path;
    # g = |H_Q/H_I|, th = arg(H_Q/H_I) (the LO's 90 deg are ideal and left out);
    # IRR = 10 log((1 + 2g cos th + g^2)/(1 - 2g cos th + g^2)); empty when a TIA's small-signal op is broken
    # (|Zt| far below 2 R2 = 20 kohm)
    proc iqerr {ai zi aq zq} {
        if {[cmag $zi] < 10e3 || [cmag $zq] < 10e3} { return {} }
        set r [cdiv [cmul $aq $zq] [cmul $ai $zi]]; set rr [cdiv $aq $ai]; set rz [cdiv $zq $zi]
        set g [cmag $r]; set th [expr {[cdeg $r]*acos(-1)/180}]
        # a perfect match has no image: the floor keeps the figure finite (~300 dB)
        set irr [expr {10*log10((1 + 2*$g*cos($th) + $g*$g)/max(1 - 2*$g*cos($th) + $g*$g, 1e-30))}]
        dict create irr_sys_db [format %.3f $irr] iq_gain_err_db [format %.4f [expr {20*log10($g)}]] \
            iq_phase_err_deg [format %.4f [cdeg $r]] \
            iq_rf_gain_err_db [format %.4f [expr {20*log10([cmag $rr])}]] iq_rf_phase_err_deg [format %.4f [cdeg $rr]] \
            iq_bb_gain_err_db [format %.4f [expr {20*log10([cmag $rz])}]] iq_bb_phase_err_deg [format %.4f [cdeg $rz]] \
            zt_i_kohm [format %.3f [expr {[cmag $zi]/1e3}]] zt_q_kohm [format %.3f [expr {[cmag $zq]/1e3}]]
    }
    # Monte Carlo I/Q: seeds = {seed iqcombine-dict ...}; worst IRR over the seeds, mean and sigma of the errors and
    # offsets, one row per seed in file. A seed without a valid result counts in mc_bad, and any bad seed leaves irr out
    # (the run fails): the spec row holds the worst of all seeds.
    proc mcreduce {seeds file} {
        set n 0; set bad 0; set irr {}; set ge {}; set pe {}; set oi {}; set oq {}
        set rows [open $file w]
        puts $rows "# seed irr_db gain_err_db phase_err_deg offset_i_mv offset_q_mv"
        foreach {s e} $seeds {
            incr n
            if {![dict exists $e irr_sys_db] || [dict get $e op_ok] != 1} { incr bad; puts $rows "$s invalid"; continue }
            lappend irr [dict get $e irr_sys_db]; lappend ge [dict get $e iq_gain_err_db]; lappend pe [dict get $e iq_phase_err_deg]
            lappend oi [dict get $e dc_offset_i_mv]; lappend oq [dict get $e dc_offset_q_mv]
            puts $rows "$s [dict get $e irr_sys_db] [dict get $e iq_gain_err_db] [dict get $e iq_phase_err_deg] [lindex $oi end] [lindex $oq end]"
        }
        close $rows
        set d [dict create mc_samples $n mc_bad $bad]
        if {$n == 0 || $bad} { return $d }
        proc sd {l} { set m [expr {[tcl::mathop::+ {*}$l]/double([llength $l])}]; set s 0; foreach x $l { set s [expr {$s+($x-$m)**2}] }; list $m [expr {sqrt($s/max(1,[llength $l]-1))}] }
        lassign [sd $ge] gm gs; lassign [sd $pe] pm ps; lassign [sd $oi] im is; lassign [sd $oq] qm qs
        dict set d irr [tcl::mathfunc::min {*}$irr]
        dict set d irr_median [lindex [lsort -real $irr] [expr {$n/2}]]
        dict set d gain_err_mean_db $gm; dict set d gain_err_sigma_db $gs
        dict set d phase_err_mean_deg $pm; dict set d phase_err_sigma_deg $ps
        dict set d offset_i_mean_mv $im; dict set d offset_i_sigma_mv $is
        dict set d offset_q_mean_mv $qm; dict set d offset_q_sigma_mv $qs
        return $d
    }
}
# amplitude of the frequency fr in samples x(t) on a uniform grid (ngspice linearize) over
# [t0, t1] with a Hann window: 2 |sum x w e^{-j w t}| / sum w
proc chainpost::hannamp {t x t0 t1 fr} {
    set pi [expr {acos(-1)}]; set re 0.0; set im 0.0; set sw 0.0
    foreach tt $t xx $x {
        if {$tt < $t0 || $tt > $t1} continue
        set w [expr {0.5 - 0.5*cos(2*$pi*($tt-$t0)/($t1-$t0))}]
        set sw [expr {$sw + $w}]
        set re [expr {$re + $xx*$w*cos(2*$pi*$fr*$tt)}]; set im [expr {$im + $xx*$w*sin(2*$pi*$fr*$tt)}]
    }
    expr {$sw > 0 ? 2*hypot($re, $im)/$sw : 0.0}
}
# EMF amplitude (V) of a 50 ohm source whose available power is dbm: P = A^2 / (8 x 50 ohm)
proc chainpost::emfamp {dbm} { expr {sqrt(8*50*pow(10, $dbm/10.0)*1e-3)} }
# the first two columns of a wrdata file of one vector (time, value): returns {t x}
proc chainpost::tdat {file} {
    set f [open $file]; set t {}; set x {}
    foreach l [split [read $f] \n] { if {[llength $l] >= 2} { lappend t [lindex $l 0]; lappend x [lindex $l 1] } }
    close $f
    list $t $x
}
