# Fault planting (check/plant_faults.tcl): a caught fault passes, a fault its check does not see fails unless the unmet
# list holds it (then UNMET), a listed fault that is caught fails (remove its row), a stray file in the folder fails.
set ::env(UXS_FAULTS) [file join $t::root tests cases faults]
set ::env(UXS_NO_VERDICTS) 1
set pf [file join $t::root check plant_faults.tcl]
set ::env(UXS_UNMET) [file join $t::root tests cases harness unmet_none.spec]
lassign [run_cmd tclsh $pf t_title_cut] rc out
check "a caught fault -> exit 0"                {$rc == 0 && [regexp {CAUGHT} $out]} {$out}
lassign [run_cmd tclsh $pf t_not_seen] rc out
check "a fault not caught, unlisted -> exit 1"  {$rc == 1 && [regexp {NOT CAUGHT} $out]} {$out}
set ::env(UXS_UNMET) [file join $t::root tests cases faults unmet_notseen.spec]
lassign [run_cmd tclsh $pf t_not_seen] rc out
check "a fault not caught, listed -> UNMET, exit 0" {$rc == 0 && [regexp {1 unmet} $out]} {$out}
set ::env(UXS_UNMET) [file join $t::root tests cases faults unmet_caught.spec]
lassign [run_cmd tclsh $pf t_title_cut] rc out
check "a listed fault that is caught -> exit 1, remove it" {$rc == 1 && [regexp {remove fault:t_title_cut} $out]} {$out}
set ::env(UXS_UNMET) [file join $t::root tests cases harness unmet_none.spec]
lassign [run_cmd tclsh $pf] rc out
check "every file of the folder is a .patch/.cmd pair (target.txt and the lists are strays) -> exit 1" {$rc == 1 && [regexp {target.txt \(not a .patch/.cmd pair\)} $out]} {$out}
unset ::env(UXS_FAULTS) ::env(UXS_NO_VERDICTS) ::env(UXS_UNMET)
