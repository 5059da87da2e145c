# make doctor names what is missing: a wrong kit (the made-up name nokit) fails with a message naming it.
lassign [run_cmd make -s -C $t::root doctor PDK=nokit] rc out
check "make doctor PDK=nokit fails"            {$rc != 0} {rc $rc}
check "... naming the kit"                      {[regexp {missing: .*nokit} $out] && [regexp {sky130A} $out]} {$out}
lassign [run_cmd make -s -C $t::root doctor] rc out
check "make doctor passes on this machine"      {$rc == 0 && [regexp {found} $out]} {$out}
