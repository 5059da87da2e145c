# Holds the front-end measurements (build/meas/tb_fe_*.meas) against spec/frontend.spec; exits 1 on any FAIL.
# usage: tclsh check/fe_check.tcl ?-meas DIR? ?id ...?   (ids: only these rows)
set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
set measdir [file join [file dirname $here] build meas]; set only {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    if {[lindex $argv $i] eq "-meas"} { set measdir [file normalize [lindex $argv [incr i]]] } else { lappend only [lindex $argv $i] }
}
set by [spec::load_dir $measdir]
set fail 0
puts [format "%-18s %-8s %-8s %-10s %s" id limit worst verdict detail]
foreach row [spec::rows [file join [file dirname $here] spec frontend.spec]] {
    if {[llength $only] && [dict get $row id] ni $only} continue
    set j [spec::judge $row $by [corners::names ci]]
    set v [dict get $j verdict]
    if {$v ne "PASS"} { incr fail }
    puts [format "%-18s %-8s %-8s %-10s %s" [dict get $row id] "[dict get $row dir] [dict get $row limit]" \
              [spec::fmt [dict get $j worst]] $v [dict get $j why]]
}
exit [expr {$fail ? 1 : 0}]
