# Minimal test framework: `check name cond ?detail?` records a result; tests/run.tcl prints the summary.
namespace eval t { variable pass 0; variable fail 0; variable results {}; variable file ""; variable root [file normalize [file join [file dirname [info script]] ..]] }
proc check {name cond {detail ""}} {
    if {[uplevel 1 [list expr $cond]]} {
        incr t::pass; puts "  ok    $name"; lappend t::results [list $t::file $name PASS]
    } else {
        incr t::fail; puts "  FAIL  $name  [uplevel 1 [list subst $detail]]"; lappend t::results [list $t::file $name FAIL]
    }
}
# Run a command, return {rc output}.
proc run_cmd {args} {
    set rc 0
    if {[catch {exec {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    return [list $rc $out]
}
proc near {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }
