# CI's last table (check/ci_summary.tcl): the unmet list against a run's verdict records, then "N passed, N failed".
set ::S [file join $t::root tests cases summary]
set ::env(UXS_UNMET) [file join $::S unmet.spec]
proc summ {dir args} { run_cmd tclsh [file join $t::root check ci_summary.tcl] -verdicts [file join $::S $dir] {*}$args }
lassign [summ pass] rc out
check "listed row seen UNMET, the rest passed -> exit 0" {$rc == 0 && [regexp {UNMET 10.54} $out] && [regexp -line {^2 passed, 0 failed$} $out]} {$out}
check "the unmet list is the last table, before the count line" {[string first "Figures not yet met" $out] < [string first "passed," $out] && [regexp {long form, not run in CI} $out]} {$out}
lassign [summ fail] rc out
check "a failed verdict -> exit 1, named"      {$rc == 1 && [regexp {gain tt_1v80_27 37.9} $out] && [regexp -line {^1 passed, 1 failed$} $out]} {$out}
lassign [summ notseen] rc out
check "a listed CI row not measured -> exit 1" {$rc == 1 && [regexp {NOT SEEN} $out] && [regexp {no check of this run measured it} $out]} {$out}
lassign [summ fixed] rc out
check "a listed row now met -> exit 1, remove it" {$rc == 1 && [regexp {remove it from spec/unmet.spec} $out]} {$out}
lassign [summ pass -rc 2] rc out
check "a failed stage without a failed verdict -> exit 1" {$rc == 1 && [regexp {a CI stage failed} $out]} {$out}
lassign [summ longform] rc out
check "a long-form row needs no CI verdict"    {$rc == 0} {$out}
lassign [run_cmd tclsh [file join $t::root check ci_summary.tcl] -release] rc out
check "release refused while the list holds rows, naming them" {$rc == 1 && [regexp {release REFUSED} $out] && [regexp {tia_lg_2m} $out]} {$out}
set ::env(UXS_UNMET) [file join $t::root tests cases harness unmet_none.spec]
lassign [run_cmd tclsh [file join $t::root check ci_summary.tcl] -release] rc out
check "release allowed with an empty list"     {$rc == 0} {$out}
unset ::env(UXS_UNMET)
