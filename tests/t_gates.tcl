# Every gate of the project at its edges: each row of every spec/*.spec table gets, on its side, a value one unit in
# the last printed digit past its limit (must FAIL), one just inside and one at the limit (must PASS), and missing,
# NaN, inf and -inf (must FAIL): first through spec::gate (the one comparison every check uses), then end to end
# through check/check_spec.tcl on measurement files written for the row's benches at the CI corners (exit 1 / 0).
source [file join $t::root check spec.tcl]
set ::env(UXS_UNMET) [file join $t::root tests cases harness unmet_none.spec]
set ::env(UXS_NO_VERDICTS) 1
set tmp [file join $t::root build tests gates]
file delete -force $tmp; file mkdir $tmp
set chk [file join $t::root check check_spec.tcl]

# one unit in the last digit the checks print (spec::fmt: 4 significant digits); 0.001 for a zero limit
proc ulp {lim} {
    if {$lim == 0} { return 0.001 }
    expr {pow(10, floor(log10(abs($lim))) - 3)}
}
proc cases {row} {
    set lim [dict get $row limit]; set u [ulp $lim]
    set sgn [expr {[dict get $row dir] eq "min" ? -1 : 1}]
    set past [format %.6g [expr {$lim + $sgn*$u}]]; set inside [format %.6g [expr {$lim - $sgn*$u}]]
    list $past FAIL $inside PASS $lim PASS "" FAIL nan FAIL inf FAIL -inf FAIL
}
set nrows 0; set nfiles 0
foreach file [spec::files] {
    incr nfiles
    set rows [spec::rows $file]
    foreach row $rows {
        incr nrows
        set id [dict get $row id]; set key [dict get $row key]
        set single [expr {[string match tb_*_mc* [dict get $row bench]] || [string match lay_* [dict get $row bench]]}]
        set unit {}; set e2e {}
        foreach {v want} [cases $row] {
            set g [spec::gate $row $v]
            if {($g eq "ok") != ($want eq "PASS")} { lappend unit "'$v' gave $g" }
            # end to end: the row's benches at every CI corner (a Monte Carlo or layout figure: one scope-single file)
            set d [file join $tmp $id [if {[string equal $v ""]} { list missing } else { string map {- m} $v }]]
            file mkdir $d
            foreach b [split [dict get $row bench] +] {
                foreach c [expr {$single ? {one} : [corners::names ci]}] {
                    set f [open [file join $d ${b}__$c.meas] w]
                    puts $f "bench $b\ncorner $c[expr {$single ? "\nscope single" : ""}]"
                    if {![string equal $v ""]} { puts $f "$key $v" }
                    close $f
                }
            }
            lassign [run_cmd tclsh $chk -spec $file -meas $d -only $id -expect all] rc out
            if {($rc == 0) != ($want eq "PASS")} { lappend e2e "'$v' exit $rc" }
        }
        check "gate [file tail $file] $id ([dict get $row dir] [dict get $row limit]): edges through spec::gate" {![llength $unit]} {$unit}
        check "gate [file tail $file] $id: edges through check_spec" {![llength $e2e]} {$e2e}
    }
}
check "gate tables read: every spec/*.spec, each with rows" {$nfiles >= 5 && $nrows >= 50} {$nfiles files, $nrows rows}
unset ::env(UXS_UNMET) ::env(UXS_NO_VERDICTS)
