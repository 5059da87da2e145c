# Test runner: sources every tests/t_*.tcl (or those named on the command line); ends with "N passed, N failed".
source [file join [file dirname [info script]] testlib.tcl]
set files [expr {[llength $argv] ? $argv : [lsort [glob -directory [file join $t::root tests] t_*.tcl]]}]
foreach f $files {
    puts "== [file tail $f]"
    set t::file [file rootname [file tail $f]]
    if {[catch {apply {{file} {source $file}} $f} err]} {
        incr t::fail; puts "  FAIL  [file tail $f] raised: $err"; lappend t::results [list $t::file raised FAIL]
    }
}
# verdict records for check/ci_summary.tcl (the whole suite only; UXS_NO_VERDICTS: none)
if {![llength $argv] && ![info exists ::env(UXS_NO_VERDICTS)]} {
    file mkdir [file join $t::root build verdicts]
    set h [open [file join $t::root build verdicts unit.tsv] w]
    foreach r $t::results { lassign $r tf name vd; puts $h [list unit "test:$tf" $name "" 1 min $vd] }
    close $h
}
puts "$t::pass passed, $t::fail failed"
exit [expr {$t::fail ? 1 : 0}]
