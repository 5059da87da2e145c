# CI's last word: the list of figures not yet met (spec/unmet.spec) against this run's verdicts, then "N passed, N failed".
# usage: tclsh check/ci_summary.tcl ?-rc N? ?-verdicts DIR?     (make test; -rc: the exit status of the CI stages)
#        tclsh check/ci_summary.tcl -release                       (make release: exit 1 naming every listed row)
# Verdict records (build/verdicts/*.tsv, one per check: check id corner value limit dir verdict) come from spec::judge,
# check/plant_faults.tcl and tests/run.tcl. A listed row that a CI bench measures (its bench is not a 'make ...' long
# form) must have been seen UNMET in this run: seen within its limit it fails (remove it), not seen at all it fails too
# (the list must stay true). Exit 1 on any failed verdict, a failed stage, or such a row.
source [file join [file dirname [info script]] spec.tcl]
set opt [dict create -rc 0 -verdicts [file join $spec::root build verdicts] -release 0]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    if {$k eq "-release"} { dict set opt -release 1; continue }
    if {![dict exists $opt $k]} { puts stderr "ci_summary: unknown option $k"; exit 2 }
    dict set opt $k [lindex $argv [incr i]]
}
if {[catch {unmet::rows} rows]} { puts "ci_summary: $rows"; exit 2 }

proc clip {s n} { expr {[string length $s] > $n ? "[string range $s 0 $n-4]..." : $s} }
proc table {rows status} {
    puts [format "%-24s %-22s %-16s %10s %8s  %-26s %s" figure bench corner measured limit "this run" why]
    foreach r $rows st $status {
        set c [dict get $r corner]; if {[llength $c] > 1} { set c "[lindex $c 0] +[expr {[llength $c]-1}]" }
        puts [format "%-24s %-22s %-16s %10s %8s  %-26s %s" [dict get $r figure] [clip [dict get $r bench] 22] $c \
                  [dict get $r measured] [dict get $r limit] $st [clip [dict get $r why] 90]]
    }
}

if {[dict get $opt -release]} {
    if {![llength $rows]} { puts "release: the unmet list is empty"; exit 0 }
    puts "release REFUSED: spec/unmet.spec holds [llength $rows] row(s):"
    table $rows [lrepeat [llength $rows] "-"]
    exit 1
}

# this run's verdicts
set recs {}
foreach f [lsort [glob -nocomplain -directory [dict get $opt -verdicts] *.tsv]] {
    set h [open $f]
    foreach l [split [read $h] \n] { if {[llength $l] == 7} { lappend recs $l } }
    close $h
}
set n(PASS) 0; set n(FAIL) 0; set n(UNMET) 0; set n(FIXED) 0
set fails {}
foreach r $recs {
    lassign $r chk id c v lim dir vd
    incr n($vd)
    if {$vd in {FAIL FIXED}} { lappend fails "$chk: $id $c [expr {$v eq "" ? "(no value)" : $v}] ($dir $lim)[expr {$vd eq "FIXED" ? ": meets its limit, remove it from spec/unmet.spec" : ""}]" }
}
# each listed row against the records: seen UNMET / seen within its limit / not seen / measured by a long form
set status {}; set bad {}
foreach r $rows {
    set fig [dict get $r figure]; set c [dict get $r corner]
    set seen [lmap x $recs { lassign $x chk id cc v lim dir vd
        expr {$id eq $fig && ($c eq "all" || [lindex [split $cc /] 0] in $c) ? [list $v $vd] : [continue]} }]
    set vds [lsort -unique [lmap s $seen {lindex $s 1}]]
    if {[string match "make *" [dict get $r bench]]} {
        lappend status [expr {[llength $seen] ? "long form; also seen: $vds" : "long form, not run in CI"}]
    } elseif {![llength $seen]} {
        lappend status "NOT SEEN: FAIL"; lappend bad "[dict get $r figure] [dict get $r corner]: listed, but no check of this run measured it"
    } elseif {"FIXED" in $vds} {
        lappend status "MET: remove the row"
    } else {
        lappend status [expr {[string match fault:* $fig] ? "UNMET (not caught)" : "UNMET [join [lmap s $seen {spec::fmt [lindex $s 0]}] /]"}]
    }
}
# a failed stage that no verdict explains (a runner that stopped, a tool missing) counts as one failure
set stagefail [expr {[dict get $opt -rc] != 0 && !$n(FAIL) && !$n(FIXED)}]
if {$stagefail} { lappend fails "a CI stage failed (exit [dict get $opt -rc]; see its output above)" }
if {[llength $fails]} {
    puts "\nFailed:"
    foreach f $fails { puts "  $f" }
}
foreach b $bad { puts "  $b" }
puts "\nFigures not yet met (spec/unmet.spec, [llength $rows] rows; no release while it holds a row):"
table $rows $status
set failed [expr {$n(FAIL) + $n(FIXED) + [llength $bad] + $stagefail}]
puts "\n$n(UNMET) values unmet (listed), [llength $recs] judged in [llength [glob -nocomplain -directory [dict get $opt -verdicts] *.tsv]] checks"
puts "$n(PASS) passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
