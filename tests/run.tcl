# Test runner: sources every tests/t_*.tcl (or those named on the command line); ends with "N passed, N failed".
source [file join [file dirname [info script]] testlib.tcl]
set files [expr {[llength $argv] ? $argv : [lsort [glob -directory [file join $t::root tests] t_*.tcl]]}]
foreach f $files {
    puts "== [file tail $f]"
    if {[catch {apply {{file} {source $file}} $f} err]} {
        incr t::fail; puts "  FAIL  [file tail $f] raised: $err"
    }
}
puts "$t::pass passed, $t::fail failed"
exit [expr {$t::fail ? 1 : 0}]
