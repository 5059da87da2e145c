# The SKY130 hand analysis runs from the device tables and its estimates meet the spec limits it set (design intent).
source [file join $t::root check spec.tcl]
# the device tables are made by their own rule (make char: rebuilt only when missing or older than run_char.tcl)
lassign [run_cmd make -s -C $t::root char] rc out
check "make char (the tables this test reads)" {$rc == 0} {$out}
lassign [run_cmd tclsh [file join $t::root analysis run.tcl]] rc out
check "analysis/run.tcl runs"                   {$rc == 0} {[string range $out end-400 end]}
source [file join $t::root build analysis results.tcl]
foreach r [spec::rows] { set lim([dict get $r id]) [dict get $r limit] }
set b [dict get $R budget]
check "chain current estimate within limit"     {[dict get $b i_chain_mA] <= $lim(chain_current)} {[dict get $b i_chain_mA]}
check "chi estimate within limit"               {[dict get $b chi] >= $lim(chi)} {[dict get $b chi]}
check "gain estimate within limit"              {[dict get $b gain_db] >= $lim(gain)} {[dict get $b gain_db]}
check "NF estimate within limit"                {[dict get $b nf_db] <= $lim(nf)} {[dict get $b nf_db]}
check "IIP3 (LNTA) estimate within limit"       {[dict get $b iip3_dbm] >= $lim(iip3_oob)} {[dict get $b iip3_dbm]}
check "S11 estimate within limit"               {[dict get $R lnta s11_worst] <= $lim(s11)} {[dict get $R lnta s11_worst]}
check "TIA loop gain (worst of 3 corners)"      {[dict get $R tia lg2m_worst] >= $lim(tia_lg_2m)} {[dict get $R tia lg2m_worst]}
check "TIA phase margin (worst of 3 corners)"   {[dict get $R tia pm_worst] >= $lim(tia_pm)} {[dict get $R tia pm_worst]}
check "area estimate within limit"              {[dict get $R area total_mm2] <= $lim(area)} {[dict get $R area total_mm2]}
check "stack fits at every corner (slack >= 0)" {[dict get $R headroom worst_slack] >= 0} {[dict get $R headroom worst_slack]}
source [file join $t::root analysis params.tcl]
check "LNTA input conductance = gm_eff"         {[near [expr {(1+[dict get $P xcpl_a])*2*[dict get $R lnta gm]}] [dict get $P gm_eff] 1e-6]} {}
check "original double stacking reported as not fitting" {[dict get $R headroom worst_slack_paper] < 0} {[dict get $R headroom worst_slack_paper]}
