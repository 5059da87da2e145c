# The limits, corner lists, Monte Carlo counts and seeds that the checks and mk/*.mk use are the values in spec/ and
# check/corners.tcl: no copy of them lives anywhere else, and the derived limits follow from the rows they derive from.
source [file join $t::root check spec.tcl]
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
set mk [lmap f [lsort [glob -directory [file join $t::root mk] *.mk]] {list $f [slurp $f]}]
lappend mk [list Makefile [slurp [file join $t::root Makefile]]]
set scripts [lmap f [lsort [concat [glob -directory [file join $t::root check] *.tcl] [glob -directory [file join $t::root analysis char] *.tcl]]] {list $f [slurp $f]}]

# Monte Carlo counts: the brief's 30 in CI and 300 by make mc, in corners.tcl only; the runners and mk/ name the form
check "corners.tcl: mc_ci is the brief's 30, mc_full its 300" {[corners::nmc ci] == 30 && [corners::nmc full] == 300}
set lit {}
foreach p [concat $mk $scripts] { lassign $p f t; if {[regexp -- {-nmc\s+[0-9]} $t m]} { lappend lit "[file tail $f]: $m" } }
foreach p $scripts { lassign $p f t; if {[regexp -line {set nmc\s+[0-9]|-nmc\s+[0-9]+\s|nmc [0-9]+ } $t m]} { lappend lit "[file tail $f]: $m" } }
check "no Monte Carlo count written as a number in mk/ or check/" {![llength $lit]} {$lit}
check "MC seeds are 1..N" {[corners::seeds 3] eq {1 2 3} && [llength [corners::seeds [corners::nmc ci]]] == 30}
check "spec rows of the MC sample count = corners::mc_ci" {[spec::limit bgr_mc_samples] == [corners::nmc ci] && [spec::limit chain_mc_samples] == [corners::nmc ci]}
set bgrtb [slurp [file join $t::root xschem tb_bgr_mc.sch]]
check "the reference MC deck seeds 1..nmc (setseed run, run from 1)" {[regexp {let run = 1\n} $bgrtb] && [regexp {setseed \$&run} $bgrtb]}
check "the chain MC seeds are corners::seeds" {[regexp {set seeds \[corners::seeds \$nmc\]} [slurp [file join $t::root check chain_run.tcl]]]}

# corner lists: no corner name in mk/ (the runners take -set ci|pvt45|...), the sets from corners.tcl only
set cn {}
foreach p $mk { lassign $p f t; foreach {m -} [regexp -all -inline {\m(tt|ss|ff|sf|fs)_1v[0-9]{2}_m?[0-9]+\M} $t] { lappend cn "[file tail $f]: $m" } }
check "no corner list written in mk/ or the Makefile" {![llength $cn]} {$cn}
check "CI corners: typical and two extremes" {[corners::names ci] eq {tt_1v80_27 ss_1v62_125 ff_1v98_m40}} {[corners::names ci]}
check "pvt45: 45 points, bgr45 its 27 C subset" {[llength [corners::get pvt45]] == 45 && [llength [corners::get bgr45]] == 15 && [llength [lsearch -all -not -index 3 -exact [corners::get bgr45] 27]] == 0}
set sl {}
foreach p $scripts { lassign $p f t
    if {[file tail $f] eq "corners.tcl"} continue
    if {[regexp {foreach p \{tt ss ff sf fs\}} $t] || [regexp {mc_tt_1v80_27 tt_mm} $t]} { lappend sl [file tail $f] }
}
check "no script builds its own corner set" {![llength $sl]} {$sl}

# limits: none of the old literals is back in a check (each came from spec/ in issue 13)
set old {{set drift_max 5} {set ring_max} {set pin_max_na 20} {$slope >= 2.7} {$rep > 100} {> 1.0} {set in_max} {$rel <= 3} {> 0.2 && } {< 1.2)}}
set back {}
foreach p $scripts { lassign $p f t; foreach o $old { if {[string first $o $t] >= 0} { lappend back "[file tail $f]: $o" } } }
check "no gate literal in check/ (limits come from spec/)" {![llength $back]} {$back}
check "the block checks are spec tables (no tia_check, fe_check, bgr_check)" {![file exists [file join $t::root check tia_check.tcl]] && ![file exists [file join $t::root check fe_check.tcl]] && ![file exists [file join $t::root check bgr_check.tcl]]}

# derived limits equal the rows they derive from
check "bgr_mc_ivdd = ref_current" {[spec::limit bgr_mc_ivdd] == [spec::limit ref_current]}
check "bgr_pm = tia_pm (the brief's 45 deg at every corner)" {[spec::limit bgr_pm] == [spec::limit tia_pm]}
check "fe_s11 = s11, fe_iip3_* = iip3_oob" {[spec::limit fe_s11] == [spec::limit s11] && [spec::limit fe_iip3_200m_dbm] == [spec::limit iip3_oob] && [spec::limit fe_iip3_peak_dbm] == [spec::limit iip3_oob]}
# the TIA noise budget from the NF row: F_BB = 10^(nf/10) - 10^((6.85+1)/10); i_n = sqrt(F_BB G kT0 Rs)/(2 R2)
set fbb [expr {pow(10, [spec::limit nf]/10.0) - pow(10, (6.85+1.0)/10.0)}]
set in_max [expr {sqrt($fbb*pow(10, 4.03)*1.380649e-23*290*50.0)/20e3}]
foreach p {i q} { check "tia_in_noise_1m_$p = the NF budget ([format %.4g $in_max])" {abs([spec::limit tia_in_noise_1m_$p] - $in_max) <= 0.0005*$in_max} {[spec::limit tia_in_noise_1m_$p]} }
foreach p {i q} { check "tia_zt_1m_$p window = 2 R2 -+1 dB" {abs([spec::limit tia_zt_1m_$p] - 20e3*pow(10,-1/20.0)) < 1 && abs([spec::limit tia_zt_1m_max_$p] - 20e3*pow(10,1/20.0)) < 1} }

# every brief row is measured by a CI bench (CI_ROWS of mk/) or listed in spec/unmet.spec
set cirows {}
foreach p $mk { lassign $p f t; foreach {- l} [regexp -all -inline -line {^CI_ROWS \+= (.*)$} $t] { lappend cirows {*}$l } }
foreach p $mk { lassign $p f t; foreach {- l} [regexp -all -inline -line {^BGR_REF_ROWS := (.*)$} $t] { set cirows [lmap x $cirows { expr {$x eq {$(BGR_REF_ROWS)} ? [continue] : $x}}]; lappend cirows {*}$l } }
set orphan {}
foreach r [spec::rows] {
    set id [dict get $r id]
    if {$id ni $cirows && ![llength [lmap u [unmet::rows] { expr {[dict get $u figure] eq $id ? 1 : [continue]} }]]} { lappend orphan $id }
}
check "every brief row is a CI row or on the unmet list" {![llength $orphan]} {$orphan}
# every listed unmet figure names a row or a fault that exists
set unknown {}
set ids [lmap r [spec::allrows] {dict get $r id}]
foreach u [unmet::rows] {
    set fig [dict get $u figure]
    if {[string match fault:* $fig]} {
        if {![file exists [file join $t::root check faults [string range $fig 6 end].patch]]} { lappend unknown $fig }
    } elseif {$fig ni $ids} { lappend unknown $fig }
    foreach c [dict get $u corner] { if {$c ne "all" && [catch {corners::lookup $c}]} { lappend unknown "$fig@$c" } }
}
check "the unmet list names existing rows, faults and corners" {![llength $unknown]} {$unknown}

# the power-up bench (issue 14): its run covers the settle row plus the limit-cycle window; its physical checks and the
# op's pin check read spec/; the limit-cycle row is the in-place CM kick's 1 mV; the saturation margin is above plain
# saturation
set pu [slurp [file join $t::root check chain_powerup.tcl]]
regexp {\n    r20 \{[^\n]*tstop (\S+)} $pu -> pu_tstop
regexp {\nset ppwin (\S+)} $pu -> pu_win
check "power-up p-p window: the bench's t10 = chain_powerup's ppwin = 10 us" {[info exists pu_win] && $pu_win == 10e-6 && [regexp {let t10 = tstop - 10e-6} [slurp [file join $t::root xschem tb_chain_powerup.sch]]]}
check "the 20 us ramp's run >= settle limit + the p-p window" {[info exists pu_tstop] && [info exists pu_win] && $pu_tstop >= ([spec::limit pu_settle]*1e-6 + $pu_win) - 1e-12} {[info exists pu_tstop] ? $pu_tstop : "no tstop"}
check "power-up physical limits from spec/ (spec::limit, no literal)" {[regexp {foreach r \{pu_idd_min pu_vmin pu_vover pu_vmin_nj pu_vover_nj pu_settle pu_pp\} \{ dict set lim \$r \[spec::limit \$r\] \}} $pu]}
check "pu_pp = cm_ring_mv (1 mV: no limit cycle)" {[spec::limit pu_pp] == [spec::limit cm_ring_mv]}
check "stack_margin >= stack_headroom" {[spec::limit stack_margin] >= [spec::limit stack_headroom]}
check "junction-free nets' window contains the junction nets' one" {[spec::limit pu_vmin_nj] <= [spec::limit pu_vmin] && [spec::limit pu_vover_nj] >= [spec::limit pu_vover]}
check "bgr_vstart = 0.9 x 1.8 V - 50 mV (the brief's minimum supply less 50 mV)" {abs([spec::limit bgr_vstart] - (0.9*1.8 - 0.05)) < 1e-9}
check "tia_cm_pm_i = tia_cm_pm_q = tia_pm (the brief's 45 deg)" {[spec::limit tia_cm_pm_i] == [spec::limit tia_pm] && [spec::limit tia_cm_pm_q] == [spec::limit tia_pm]}
