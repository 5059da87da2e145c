# Plants each named fault (check/faults/<name>.patch) in a temporary copy and requires its check (<name>.cmd) to fail.
# usage: tclsh check/plant_faults.tcl ?name ...?   (default: every fault)   exits 1 if any fault is not caught
# A fault that spec/unmet.spec lists (figure fault:<name>) and that is not caught is UNMET (printed, not failing); a
# listed fault that is caught fails, with the message to remove its row. Every file in check/faults/ is a fault: a
# .patch without its .cmd (or the reverse), or any other file there, fails.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root check spec.tcl]
# UXS_FAULTS: another fault folder (tests/t_faults.tcl)
set fdir [expr {[info exists ::env(UXS_FAULTS)] ? $::env(UXS_FAULTS) : [file join $root check faults]}]
set strays [lmap f [lsort [glob -nocomplain -directory $fdir *]] {
    set r [file rootname [file tail $f]]
    expr {[file extension $f] in {.patch .cmd} && [file exists [file join $fdir $r.patch]] && [file exists [file join $fdir $r.cmd]] ? [continue] : [file tail $f]}
}]
set names [expr {[llength $argv] ? $argv : [lmap p [lsort [glob -nocomplain -directory $fdir *.patch]] {file rootname [file tail $p]}]}]
if {![llength $argv]} { spec::verdicts faults }
set unmetn {}
# one verdict record per fault (figure fault:<name>, 'caught' 1/0, limit 1); verdict: from caught and the unmet list,
# unless given (a check that fails on the clean copy: FAIL)
proc frec {name caught {verdict ""}} {
    if {$verdict eq ""} {
        set listed [unmet::listed fault:$name all]
        set verdict [expr {$caught ? ($listed ? "FIXED" : "PASS") : ($listed ? "UNMET" : "FAIL")}]
    }
    spec::record [dict create id fault:$name limit 1 dir min] all $caught $verdict
}

# A clean copy of the sources (tracked and untracked-but-not-ignored files; build/ is never copied).
proc copy_sources {root dest} {
    file delete -force $dest; file mkdir $dest
    exec sh -c "cd '$root' && git ls-files -co --exclude-standard -z | xargs -0 tar -cf - | tar -C '$dest' -xf -"
}

set caught 0; set missed {}; set k 0
foreach name $names {
    incr k
    set patch [file join $fdir $name.patch]; set cmdf [file join $fdir $name.cmd]
    if {![file exists $patch] || ![file exists $cmdf]} { lappend missed "$name (no .patch or .cmd)"; continue }
    set f [open $cmdf]; set cmd [string trim [read $f]]; close $f
    set dest [file join $root build faults $name]
    puts "fault \[$k/[llength $names]\] $name: $cmd"; flush stdout
    # the same check must pass on a clean copy, or a crash would count as a catch; the clean and the faulted copy run
    # side by side (most checks are one serial tool or one corner: two cores are then both busy)
    set clean [file join $root build faults ${name}__clean]
    copy_sources $root $clean
    copy_sources $root $dest
    if {[catch {exec patch -p1 -d $dest -i $patch 2>@1} out]} {
        puts "  patch does not apply: $out"; lappend missed "$name (patch does not apply)"; continue
    }
    set log [file join $dest fault.log]
    exec sh -c "(cd '$clean' && { $cmd ; } > fault.log 2>&1; echo \$? > fault.rc) & (cd '$dest' && { $cmd ; } > fault.log 2>&1; echo \$? > fault.rc) & wait"
    set rcs [lmap d [list $clean $dest] { set h [open [file join $d fault.rc]]; set r [string trim [read $h]]; close $h; set r }]
    if {[lindex $rcs 0] != 0} {
        puts "  INVALID: the check fails on the clean copy too (log $clean/fault.log)"; lappend missed "$name (fails clean)"
        frec $name "" FAIL
        continue
    }
    set rc [expr {[lindex $rcs 1] != 0}]
    frec $name $rc
    if {$rc} {
        incr caught; puts "  CAUGHT (check failed on the faulted copy; log $log)"
        if {[unmet::listed fault:$name all]} { lappend missed "$name (caught: remove fault:$name from spec/unmet.spec)" }
    } elseif {[unmet::listed fault:$name all]} {
        lappend unmetn $name; puts "  NOT CAUGHT, listed in spec/unmet.spec: UNMET (log $log)"
    } else {
        lappend missed $name; puts "  NOT CAUGHT: the check passed on the faulted copy (log $log)"
    }
}
# (the whole folder only: a run of named faults looks at those alone)
if {![llength $argv]} { foreach s $strays { lappend missed "[file tail $fdir]/$s (not a .patch/.cmd pair)" } }
puts "faults: $caught caught, [llength $unmetn] unmet (listed)[expr {[llength $unmetn] ? ": [join $unmetn {, }]" : ""}], [llength $missed] failing[expr {[llength $missed] ? ": [join $missed {, }]" : ""}]"
exit [expr {[llength $missed] || ($caught + [llength $unmetn]) == 0 ? 1 : 0}]
