# Holds the reference's figures (spec rows ref_*, and bgr_pm >= 45 deg from the brief's PM invariant) against spec/ at the CI corners.
# usage: tclsh check/bgr_check.tcl ?-meas DIR?   exits 1 on any FAIL, missing or unparsable value, or missing corner
source [file join [file dirname [info script]] spec.tcl]
set opt [dict create -meas [file join $spec::root build meas]]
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
puts "bgr_check: [expr {$fail ? "FAIL" : "PASS"}]"
exit $fail
