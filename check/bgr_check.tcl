# Holds the reference's figures (spec rows ref_*, and bgr_pm >= 45 deg from the brief's PM invariant) against spec/ at the CI corners.
# usage: tclsh check/bgr_check.tcl ?-meas DIR? ?-mc 0|1?   exits 1 on any FAIL, missing or unparsable value, or missing corner
#        (-mc 0: no Monte Carlo rows, for the post-layout figures in build/meas_post; every other row is still required)
source [file join [file dirname [info script]] spec.tcl]
set opt [dict create -meas [file join $spec::root build meas] -mc 1]
foreach {k v} $argv { dict set opt $k $v }
set by [spec::load_dir [dict get $opt -meas]]
set required [corners::names ci]
set rows [lsearch -all -inline -glob -index 1 [lmap r [spec::rows] {list $r [dict get $r id]}] ref_*]
set rows [lmap r $rows {lindex $r 0}]
if {[llength $rows] == 0} { puts "bgr_check: no ref_* rows in the spec"; exit 2 }
# loop phase margin: the brief's 'phase margin 45 degrees or more at every corner', held here for the reference loop
lappend rows [dict create id bgr_pm brief 45 limit 45 unit deg dir min bench tb_bgr_loop text {Bandgap loop phase margin}]
set fail 0
puts [format "%-12s %8s %-6s %10s %10s  %s" id limit unit worst margin verdict]
foreach r $rows {
    set j [spec::judge $r $by $required]
    puts [format "%-12s %8s %-6s %10s %10s  %s" [dict get $r id] [dict get $r limit] [dict get $r unit] \
              [spec::fmt [dict get $j worst]] [spec::fmt [dict get $j margin]] [dict get $j verdict]]
    foreach p [dict get $j per] { puts [format "    %-14s %10s %s" [lindex $p 0] [spec::fmt [lindex $p 1]] [lindex $p 2]] }
    if {[dict get $j verdict] ne "PASS"} { puts "    [dict get $j why]"; set fail 1 }
}
# Monte Carlo (mismatch, tt_mm, 1.8 V, 27 C; doc/bgr.md): VBG sigma <= 3 % of the mean (the 1.8 V/-40..125 C budget of the
# users: a 3-sigma VBG error of 9 % keeps the 5 uA bias currents within +-10 %), worst supply current <= the ref_current limit
set mcf [file join [dict get $opt -meas] tb_bgr_mc__mc_tt_1v80_27.meas]
if {![dict get $opt -mc]} { puts "bgr_check: [expr {$fail ? "FAIL" : "PASS"}] (no MC rows)"; exit $fail }
set mc {}
if {[file exists $mcf]} { set h [open $mcf]; foreach l [split [read $h] \n] { if {[llength $l] == 2} { dict set mc {*}$l } }; close $h }
set ilim [dict get [lindex [lsearch -all -inline -index 1 [lmap r [spec::rows] {list $r [dict get $r id]}] ref_current] 0 0] limit]
set g [lmap k {mc_samples mc_samples_ok bgr_mc_vbg_mean bgr_mc_vbg_sigma_mv bgr_mc_ivdd_max_uA} { expr {[dict exists $mc $k] ? [dict get $mc $k] : "nan"} }]
lassign $g ns nok mu sg imax
if {![string is double -strict $sg] || ![string is double -strict $imax] || $ns < 30 || $nok != $ns} {
    puts "bgr_mc       MC result missing or incomplete ($mcf: samples $ns ok $nok)  FAIL"; set fail 1
} else {
    set rel [expr {$sg / 1e3 / $mu * 100}]
    puts [format "%-12s %8s %-6s %10.3f %10.3f  %s" bgr_mc_sigma 3 % $rel [expr {3 - $rel}] [expr {$rel <= 3 ? "PASS" : "FAIL"}]]
    puts [format "    %-14s mean %.4f V sigma %.3f mV over %d seeds" mc_tt_1v80_27 $mu $sg $ns]
    puts [format "%-12s %8s %-6s %10.3f %10.3f  %s" bgr_mc_ivdd $ilim uA $imax [expr {$ilim - $imax}] [expr {$imax <= $ilim ? "PASS" : "FAIL"}]]
    if {$rel > 3 || $imax > $ilim} { set fail 1 }
}
puts "bgr_check: [expr {$fail ? "FAIL" : "PASS"}]"
exit $fail
