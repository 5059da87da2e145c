# Second methods: for each figure with an independent simulation in CI, the agreement of the two at every CI corner,
# written to build/meas/xcheck__<corner>.meas (bench xcheck; pairs at typical only: xcheck_tt, scope single) and held
# by spec/xcheck.spec. Run after the benches (make spec-tables).
# usage: tclsh check/xcheck.tcl ?-meas DIR?     (the datasheet lists each second method with its agreement)
source [file join [file dirname [info script]] spec.tcl]
set meas [file join $spec::root build meas]
if {[lindex $argv 0] eq "-meas"} { set meas [file normalize [lindex $argv 1]] }

# pairs: key written, corners (ci: each CI corner; tt: typical only), kind (absdiff: |b - a|; relpct: 100 |b - a| / |a|),
# {bench key} of the first method, {bench key} of the second (what each second method is: check/datasheet.tcl).
# A corner-less bench (scope single, e.g. the Monte Carlo at tt_mm) is read for the tt pairs.
set pairs {
    chain_current_xcheck_pct ci relpct  {tb_chain_op chain_current}   {tb_chain_iq chain_current_tran}
    iip3_xcheck_db           ci absdiff {tb_chain_iip3 iip3_oob}      {tb_fe_iip3 fe_iip3_200m_dbm}
    tia_lg_i_xcheck_db       ci absdiff {tb_tia_loop tia_lg_2m_i}     {tb_chain_loop tia_lg_2m_chain_i}
    tia_lg_q_xcheck_db       ci absdiff {tb_tia_loop tia_lg_2m_q}     {tb_chain_loop tia_lg_2m_chain_q}
    ref_current_xcheck_pct   tt relpct  {tb_bgr_temp ivdd_25c_uA}     {tb_bgr_mc bgr_mc_ivdd_mean_uA}
    pu_settle_xcheck_us      ci absdiff {tb_chain_powerup pu_settle_us_r1} {tb_chain_powerup pu_settle_us_r1t}
    pu_current_xcheck_pct    ci relpct  {tb_chain_powerup chain_current_final_r1} {tb_chain_powerup chain_current_final_r1t}
}
proc val {by bench key corner} {
    if {![dict exists $by $bench]} { return missing }
    foreach m [dict get $by $bench] {
        if {[dict get $m scope] ne "single" && [dict get $m corner] ne $corner} continue
        if {[dict exists [dict get $m vals] $key]} { return [dict get [dict get $m vals] $key] }
        return missing
    }
    return missing
}
proc agree {kind va vb} {
    if {![string is double -strict $va] || ![string is double -strict $vb]} { return missing }
    switch $kind {
        absdiff { set x [expr {abs($vb - $va)}] }
        relpct { if {$va == 0} { return missing }; set x [expr {100.0*abs($vb - $va)/abs($va)}] }
    }
    format %.4f $x
}
set by [spec::load_dir $meas]
foreach {set cs bench} [list ci [corners::names ci] xcheck tt tt_1v80_27 xcheck_tt] {
    foreach c $cs {
        set out "bench $bench\ncorner $c[expr {$set eq "tt" ? "\nscope single" : ""}]\n# second methods: check/xcheck.tcl"
        foreach {k where kind a b} $pairs {
            if {$where ne $set} continue
            set va [val $by {*}$a $c]; set vb [val $by {*}$b $c]
            set x [agree $kind $va $vb]
            append out "\n$k $x"
            puts [format "xcheck %-12s %-26s %12s %12s  -> %s" $c $k $va $vb $x]
        }
        set f [open [file join $meas ${bench}__$c.meas] w]; puts $f $out; close $f
    }
}
