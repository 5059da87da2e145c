# Holds every measured figure in build/meas (or -meas DIR) against a spec table; exits 1 on any FAIL.
# usage: tclsh check/check_spec.tcl ?-meas DIR? ?-spec FILE? ?-require ci|none|SET|CORNER...? ?-expect "ROW ..."|all? ?-bench B? ?-only "ROW ..."? ?-name N?
#   -spec: the table (default spec/uxstackrx.spec, the brief's rows); block gates live in spec/<block>.spec.
#   -expect: rows that a bench in this run must have measured (make test passes the CI_ROWS of mk/*.mk; 'all': every
#   row of the table): such a row left NOT MEASURED fails, so a CI bench that silently wrote nothing cannot pass.
#   -bench B: hold only the rows that bench B writes, on B alone (a block bench's own run of a row that CI holds on
#   several benches, e.g. tb_tia_loop over 45 PVT points, or a planted fault's check).
#   -only: hold only these rows (a planted fault's check).
#   -name: the verdict record build/verdicts/<name>.tsv that check/ci_summary.tcl counts (default: none).
#   A figure over its limit that spec/unmet.spec lists is UNMET: printed, not failing (check/spec.tcl, spec::judge).
#   (markdown table: check/datasheet.tcl)
source [file join [file dirname [info script]] spec.tcl]

set opt [dict create -meas [file join $spec::root build meas] -spec "" -require ci -expect "" -bench "" -only "" -name ""]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "unknown option $k"; exit 2 }
    dict set opt $k $v
}
# -require: a corner set of check/corners.tcl (ci, vdd10, pvt45), none, or corner names (a planted fault's one-corner run)
set rq [dict get $opt -require]
if {$rq eq "none"} { set required {} } elseif {![catch {corners::names $rq} required]} {} else {
    if {[catch {lmap c $rq {lindex [corners::lookup $c] 0}} required]} { puts "SPEC ERROR: -require $rq: $required"; exit 2 }
}
if {[catch {spec::rows [dict get $opt -spec]} rows]} { puts "SPEC ERROR: $rows"; exit 2 }
if {[catch {unmet::rows} err]} { puts "SPEC ERROR: $err"; exit 2 }
if {[set only [dict get $opt -bench]] ne ""} {
    set rows [lmap r $rows { expr {$only in [split [dict get $r bench] +] ? [dict replace $r bench $only] : [continue]} }]
    if {![llength $rows]} { puts "SPEC ERROR: no row is written by bench $only"; exit 2 }
}
set ids [lmap r $rows {dict get $r id}]
foreach e [concat [dict get $opt -only] [expr {[dict get $opt -expect] eq "all" ? {} : [dict get $opt -expect]}]] {
    if {$e ni $ids} { puts "SPEC ERROR: -expect/-only names no row: $e"; exit 2 }
}
if {[llength [dict get $opt -only]]} { set rows [lmap r $rows { expr {[dict get $r id] in [dict get $opt -only] ? $r : [continue]} }] }
set expect [expr {[dict get $opt -expect] eq "all" ? [lmap r $rows {dict get $r id}] : [dict get $opt -expect]}]
if {[dict get $opt -name] ne ""} { spec::verdicts [dict get $opt -name] }
set by [spec::load_dir [dict get $opt -meas]]

set n(PASS) 0; set n(FAIL) 0; set n(UNMET) 0; set n(NOT\ MEASURED) 0
puts "[file tail [expr {[dict get $opt -spec] eq "" ? "uxstackrx.spec" : [dict get $opt -spec]}]] against [dict get $opt -meas]"
puts [format "%-18s %8s %9s %-6s %-4s %10s %10s  %s" spec brief limit unit dir worst margin verdict]
puts [string repeat - 88]
foreach r $rows {
    set j [spec::judge $r $by $required]
    if {[dict get $j verdict] eq "NOT MEASURED" && [dict get $r id] in $expect} {
        dict set j verdict FAIL; dict append j why " (a CI bench must measure this row)"
        spec::record $r - "" FAIL
    }
    set vd [dict get $j verdict]; incr n($vd)
    puts [format "%-18s %8s %9s %-6s %-4s %10s %10s  %s" [dict get $r id] [dict get $r brief] \
              [dict get $r limit] [dict get $r unit] [dict get $r dir] [spec::fmt [dict get $j worst]] \
              [spec::fmt [dict get $j margin]] $vd]
    foreach p [dict get $j per] {
        lassign $p c v note
        puts [format "%20s %-26s %10s  %s" "" $c [spec::fmt $v] $note]
    }
    if {$vd ne "PASS"} { puts [format "%20s %s" "" [dict get $j why]] }
}
puts [string repeat - 88]
puts "spec check: $n(PASS) pass, $n(FAIL) fail, $n(UNMET) unmet, $n(NOT\ MEASURED) not measured (of [llength $rows] rows)"
exit [expr {$n(FAIL) ? 1 : 0}]
