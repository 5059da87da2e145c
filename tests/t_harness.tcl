# The spec harness itself: pass, fail, missing and unparsable values, missing corners, NOT MEASURED rows.
source [file join $t::root check spec.tcl]
set ::chk [file join $t::root check check_spec.tcl]
set ::H [file join $t::root tests cases harness]
# the harness cases use their own unmet lists (the project's lists real figures of the project's rows)
set ::env(UXS_UNMET) [file join $::H unmet_none.spec]
proc harness {dir} { run_cmd tclsh $::chk -spec [file join $::H mini.spec] -meas [file join $::H $dir] }
lassign [harness pass] rc out
check "all in limit -> exit 0"                 {$rc == 0} {rc $rc}
check "pass: rows PASS, area NOT MEASURED"     {[regexp {2 pass, 0 fail, 0 unmet, 1 not measured} $out]} {$out}
check "brief figure printed beside our limit"  {[regexp {nf\s+10\s+9\s+dB} $out]} {}
lassign [harness fail] rc out
check "one corner over limit -> exit 1"        {$rc == 1 && [regexp {ss_1v62_125\s+37.9\s+over limit} $out]} {$out}
check "margin is worst minus limit"            {[regexp {gain\s+38\s+38\s+dB\s+min\s+37.9\s+-0.1\s+FAIL} $out]} {$out}
lassign [harness missing] rc out
check "missing value -> exit 1"                {$rc == 1 && [regexp {ff_1v98_m40: missing} $out]} {$out}
lassign [harness unparsable] rc out
check "unparsable value (nan) -> exit 1"       {$rc == 1 && [regexp {unparsable} $out]} {$out}
lassign [harness corner_missing] rc out
check "a CI corner not run -> exit 1"          {$rc == 1 && [regexp {ff_1v98_m40: corner not run} $out]} {$out}
lassign [harness none] rc out
check "nothing ran -> all NOT MEASURED, exit 0" {$rc == 0 && [regexp {0 pass, 0 fail, 0 unmet, 3 not measured} $out]} {$out}
lassign [harness single] rc out
check "scope single needs no corners"          {$rc == 0 && [regexp {area\s+0.8\s+0.8\s+mm2\s+max\s+0.31\s+0.49\s+PASS} $out]} {$out}
lassign [run_cmd tclsh $::chk -spec [file join $::H nonexistent.spec] -meas [file join $::H pass]] rc out
check "unreadable spec -> exit 2"              {$rc == 2} {rc $rc}
# the project spec table: every brief invariant present, with the brief figure
set rows [spec::rows]
check "spec table has the 14 brief rows"       {[llength $rows] == 14} {[llength $rows]}
set brief {chain_current 3.5 chi 2.5 s11 -10 gain 38 nf 10 iip3_oob 0 tia_lg_2m 30 tia_pm 45 irr 30 ref_tempco 50 ref_linereg 2 ref_current 20 ref_startup 20 area 0.8}
set ok 1
foreach r $rows { if {![dict exists $brief [dict get $r id]] || [dict get $brief [dict get $r id]] != [dict get $r brief]} { set ok 0 } }
check "brief figures as in the brief"          {$ok}
set ok 1
foreach r $rows { if {[dict get $r limit] != [dict get $r brief] && [string length [dict get $r reason]] < 20} { set ok 0 } }
check "every revised limit has its reason"     {$ok}
# a row that a CI bench must measure (make test passes CI_ROWS as -expect) fails when nothing wrote it
lassign [run_cmd tclsh $::chk -spec [file join $::H mini.spec] -meas [file join $::H pass] -expect "gain"] rc out
check "expected row measured -> exit 0"        {$rc == 0 && [regexp {2 pass, 0 fail, 0 unmet, 1 not measured} $out]} {$out}
lassign [run_cmd tclsh $::chk -spec [file join $::H mini.spec] -meas [file join $::H pass] -expect "area"] rc out
check "expected row NOT MEASURED -> exit 1"    {$rc == 1 && [regexp {1 fail} $out] && [regexp {a CI bench must measure} $out]} {$out}
lassign [run_cmd tclsh $::chk -spec [file join $::H mini.spec] -meas [file join $::H pass] -expect "nosuchrow"] rc out
check "expect names no row -> exit 2"          {$rc == 2} {rc $rc}
# a row held on two benches ('tb_a+tb_b'): the worst of both; one bench not run fails the row
proc multi {dir} { run_cmd tclsh $::chk -spec [file join $::H multi.spec] -meas [file join $::H $dir] }
lassign [multi multi] rc out
check "two benches: worst of both, labelled"   {$rc == 0 && [regexp {lg\s+30\s+30\s+dB\s+min\s+30.5\s+0.5\s+PASS} $out] && [regexp {ss_1v62_125/tb_b} $out]} {$out}
lassign [multi multi_one] rc out
check "two benches, one not run -> exit 1"     {$rc == 1 && [regexp {bench tb_b has not run} $out]} {$out}
lassign [multi none] rc out
check "two benches, none run -> NOT MEASURED"  {$rc == 0 && [regexp {0 pass, 0 fail, 0 unmet, 1 not measured} $out]} {$out}
# -bench B: only the rows B writes, held on B alone (a block bench's own run of a two-bench row)
lassign [run_cmd tclsh $::chk -spec [file join $::H multi.spec] -meas [file join $::H multi_one] -bench tb_a] rc out
check "-bench: the row on that bench alone"    {$rc == 0 && [regexp {1 pass, 0 fail, 0 unmet, 0 not measured} $out]} {$out}
lassign [run_cmd tclsh $::chk -spec [file join $::H multi.spec] -meas [file join $::H multi_one] -bench tb_z] rc out
check "-bench naming no row's bench -> exit 2" {$rc == 2} {rc $rc}
# the unmet list: a listed figure over its limit is UNMET (exit 0), within its limit it fails (remove the row); an
# unlisted one over its limit fails; missing and NaN fail whether listed or not
set ::env(UXS_UNMET) [file join $::H unmet_gain.spec]
lassign [harness fail] rc out
check "listed figure over its limit -> UNMET, exit 0" {$rc == 0 && [regexp {gain\s+38\s+38\s+dB\s+min\s+37.9\s+-0.1\s+UNMET} $out] && [regexp {1 unmet} $out]} {$out}
lassign [harness pass] rc out
check "listed figure within its limit -> exit 1, remove it" {$rc == 1 && [regexp {remove the row 'gain ss_1v62_125' from spec/unmet.spec} $out]} {$out}
lassign [harness missing] rc out
check "listed row, missing value elsewhere -> exit 1" {$rc == 1} {$out}
set ::env(UXS_UNMET) [file join $::H unmet_none.spec]
lassign [harness fail] rc out
check "same figure unlisted -> FAIL, exit 1"   {$rc == 1 && [regexp {gain.*FAIL} $out]} {$out}
unset ::env(UXS_UNMET)
