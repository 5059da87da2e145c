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
    # Monte Carlo I/Q: worst IRR over the seeds; every seed must have a sane op (else the key is left out: the run fails)
    proc tb_chain_iq_mc {dir} {
        set f [file join $dir mc.txt]
        if {![file exists $f]} { return {} }
        set fh [open $f]; set rows {}
        foreach l [split [read $fh] \n] { if {[string index $l 0] ne "#" && [llength $l] == 7} { lappend rows $l } }
        close $fh
        set n [llength $rows]; set bad 0; set irr {}; set ge {}; set pe {}; set oi {}; set oq {}
        foreach r $rows {
            lassign $r seed ok i g p a b
            if {!($ok == 1) || ![string is double -strict $i]} { incr bad; continue }
            lappend irr $i; lappend ge $g; lappend pe $p; lappend oi $a; lappend oq $b
        }
        set d [dict create mc_samples $n mc_bad $bad]
        if {$n == 0 || $bad} { return $d }
        proc sd {l} { set m [expr {([join $l +])/double([llength $l])}]; set s 0; foreach x $l { set s [expr {$s+($x-$m)**2}] }; list $m [expr {sqrt($s/max(1,[llength $l]-1))}] }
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
