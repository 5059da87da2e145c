# Layout report readers (check/reports.tcl) on real reports of a clean run (tests/fixtures/reports) and one-fault copies
# (tests/cases/reports, README there), held through spec::gate with the spec/layout.spec rows; the layout measurement file and
# the step check of mk/bgr.mk; the extraction-corner pairs (spec/extraction.spec) and bgr_run's post-layout netlist choice.
# No tool runs here (Magic, KLayout, netgen, ngspice): the reports are parsed.
source [file join $t::root check spec.tcl]
source [file join $t::root check reports.tcl]
set FX [file join $t::root tests fixtures reports]
set CS [file join $t::root tests cases reports]
set NO [file join $CS no_such_report.txt]
set EMPTY [file join $CS empty.txt]
set lrows [spec::rows [file join $t::root spec layout.spec]]
# (this file is sourced inside a proc body: the helpers' globals carry a t_reports prefix)
set ::t_reports_rows $lrows
proc lrow {key} {
    foreach r $::t_reports_rows { if {[dict get $r key] eq $key} { return $r } }
    error "no spec/layout.spec row of key $key"
}
set W [file join $t::root build t_reports]
file delete -force $W; file mkdir $W
set ::t_reports_dir $W
proc wfile {name text} { set f [file join $::t_reports_dir $name]; set h [open $f w]; puts -nonewline $h $text; close $h; return $f }
proc rfile {f} { set h [open $f]; set t [read $h]; close $h; return $t }

check "layout.spec: one row per layout figure, limit 0 max, bench lay_bgr" \
    {[lsort [lmap r $lrows {dict get $r key}]] eq {drc_klayout_items drc_magic_boxes guardring_faults lvs_errors} &&
     [llength [lmap r $lrows {expr {[dict get $r limit] == 0 && [dict get $r dir] eq "max" && [dict get $r bench] eq "lay_bgr" ? 1 : [continue]}}]] == 4}
check "layout.spec: every row has its engineering reason" {[llength [lmap r $lrows {expr {[string length [dict get $r reason]] >= 80 ? 1 : [continue]}}]] == 4}

# ---- Magic DRC log
set n [reports::magic_drc $FX/drc_magic.txt]
check "magic drc: clean log -> 0"              {$n eq "0"} {$n}
set n [reports::magic_drc $CS/drc_magic_one_box.txt found]
check "magic drc: one error box -> 1"          {$n eq "1" && [string match *capm.11* $found]} {$n $found}
check "magic drc: empty log -> missing"        {[reports::magic_drc $EMPTY] eq "missing"}
check "magic drc: no log -> missing"           {[reports::magic_drc $NO] eq "missing"}
set t [rfile $FX/drc_magic.txt]
set f [wfile drc_truncated.txt [string range $t 0 [string first DRC_BOXES $t]-1]]
check "magic drc: log without DRC_BOXES (Magic stopped) -> missing" {[reports::magic_drc $f] eq "missing"}
set f [wfile drc_fast.txt [string map {{"drc(full)"} {"drc(fast)"}} $t]]
check "magic drc: another deck than drc(full) -> missing" {[reports::magic_drc $f] eq "missing"}
set f [wfile drc_rules.txt [string map {"DRC_BOXES: 1\n" "DRC_BOXES: 0\n"} [rfile $CS/drc_magic_one_box.txt]]]
check "magic drc: rule lines count even if the total says 0" {[reports::magic_drc $f] eq "1"}

# ---- KLayout report database
set n [reports::klayout_drc $FX/klayout_drc.lyrdb.xml]
check "klayout drc: clean report -> 0"         {$n eq "0"} {$n}
set n [reports::klayout_drc $CS/klayout_one_item.lyrdb.xml found]
check "klayout drc: one item -> 1"             {$n eq "1" && [string match *m3.3cd* $found]} {$n $found}
check "klayout drc: empty report -> missing"   {[reports::klayout_drc $EMPTY] eq "missing"}
check "klayout drc: no report -> missing"      {[reports::klayout_drc $NO] eq "missing"}
set t [rfile $FX/klayout_drc.lyrdb.xml]
set f [wfile kl_truncated.xml [string range $t 0 [string first <items> $t]+6]]
check "klayout drc: truncated report -> missing" {[reports::klayout_drc $f] eq "missing"}
regsub -all {  <category>.*?</category>\n} $t {} t0
set f [wfile kl_nocat.xml $t0]
check "klayout drc: no rule category (deck ran without feol/beol) -> missing" {[reports::klayout_drc $f] eq "missing"} {[reports::klayout_categories $f]}

# ---- netgen LVS
set ports [reports::subckt_ports $FX/bgr_sch.spice bgr]
check "lvs: schematic ports read from the LVS netlist" {[llength $ports] == 11 && [lindex $ports 0] eq "VDD" && "ibias_p_5u_2" in $ports} {$ports}
check "lvs: layout ports read across '+' lines"  {[reports::subckt_ports $FX/bgr_lay.spice bgr] eq $ports} {[reports::subckt_ports $FX/bgr_lay.spice bgr]}
set n [reports::lvs $FX/lvs_out.txt $FX/bgr_lay.spice $ports bgr found]
check "lvs: clean report -> 0"                 {$n eq "0"} {$n $found}
set n [reports::lvs $CS/lvs_property_errors.txt $FX/bgr_lay.spice $ports bgr found]
check "lvs: property errors -> 1"              {$n eq "1" && [string match "*property error*w circuit1: 4 circuit2: 5*" $found]} {$n $found}
set n [reports::lvs $CS/lvs_do_not_match.txt $FX/bgr_lay.spice $ports bgr found]
check "lvs: netlists do not match -> 2 (final result, mismatch)" {$n eq "2"} {$n $found}
set n [reports::lvs $CS/lvs_pin_failure.txt $FX/bgr_lay.spice $ports bgr found]
check "lvs: pin-matching failure -> 2 (final result, unmatched pin)" {$n eq "2" && [string match *extra_pin* $found]} {$n $found}
set n [reports::lvs $FX/lvs_out.txt $CS/bgr_lay_missing_pin.spice $ports bgr found]
check "lvs: matching report but a port missing on the layout -> 1" {$n eq "1" && [string match *ibias_p_5u_2* $found]} {$n $found}
set f [wfile lvs_prop_only.txt "[rfile $FX/lvs_out.txt]Property errors were found.\n"]
check "lvs: 'Property errors were found' alone -> 1" {[reports::lvs $f $FX/bgr_lay.spice $ports bgr] eq "1"}
check "lvs: empty report -> missing"           {[reports::lvs $EMPTY $FX/bgr_lay.spice $ports bgr] eq "missing"}
check "lvs: no report -> missing"              {[reports::lvs $NO $FX/bgr_lay.spice $ports bgr] eq "missing"}
set t [rfile $FX/lvs_out.txt]
set f [wfile lvs_truncated.txt [string range $t 0 [string first "Final result" $t]-1]]
check "lvs: report without a final result (netgen stopped) -> missing" {[reports::lvs $f $FX/bgr_lay.spice $ports bgr] eq "missing"}
check "lvs: no layout netlist -> missing"      {[reports::lvs $FX/lvs_out.txt $NO $ports bgr] eq "missing"}
check "lvs: no schematic ports -> missing"     {[reports::lvs $FX/lvs_out.txt $FX/bgr_lay.spice {} bgr] eq "missing"}
set f [wfile lvs_stdout_form.txt [string map {"Final result: Circuits match uniquely." "Final result:\nCircuits match uniquely."} $t]]
check "lvs: verdict on the line after 'Final result:' -> 0" {[reports::lvs $f $FX/bgr_lay.spice $ports bgr] eq "0"}

# ---- guard ring
set n [reports::guardring $FX/guardring.txt]
check "guard ring: clean output -> 0"          {$n eq "0"} {$n}
set n [reports::guardring $CS/guardring_one_bad.txt found]
check "guard ring: one RING line BAD -> 1"     {$n eq "1" && [string match "*RING li*BAD*" $found]} {$n $found}
check "guard ring: empty output -> missing"    {[reports::guardring $EMPTY] eq "missing"}
check "guard ring: no output -> missing"       {[reports::guardring $NO] eq "missing"}
set f [wfile ring_noline.txt [regsub -line {^RING licon.*\n} [rfile $FX/guardring.txt] {}]]
check "guard ring: an expected RING line absent -> 1" {[reports::guardring $f] eq "1"}
set f [wfile ring_nodev.txt [string map {"DEVICES 156" "DEVICES 0"} [rfile $FX/guardring.txt]]]
check "guard ring: no device instance -> 1"    {[reports::guardring $f] eq "1"}

# ---- through spec::gate with the spec/layout.spec rows: clean passes, one error fails, missing fails
foreach {key proc clean one} [list \
        drc_magic_boxes   {reports::magic_drc}   $FX/drc_magic.txt          $CS/drc_magic_one_box.txt \
        drc_klayout_items {reports::klayout_drc} $FX/klayout_drc.lyrdb.xml  $CS/klayout_one_item.lyrdb.xml \
        guardring_faults  {reports::guardring}   $FX/guardring.txt          $CS/guardring_one_bad.txt] {
    set r [lrow $key]
    check "gate [dict get $r id]: clean ok, one error over limit, missing missing" \
        {[spec::gate $r [$proc $clean]] eq "ok" && [spec::gate $r [$proc $one]] eq "over limit" && [spec::gate $r [$proc $NO]] eq "missing"}
}
set r [lrow lvs_errors]
set g {}
foreach {o l} [list $FX/lvs_out.txt $FX/bgr_lay.spice $CS/lvs_property_errors.txt $FX/bgr_lay.spice $CS/lvs_do_not_match.txt $FX/bgr_lay.spice \
                   $CS/lvs_pin_failure.txt $FX/bgr_lay.spice $FX/lvs_out.txt $CS/bgr_lay_missing_pin.spice $EMPTY $FX/bgr_lay.spice $NO $FX/bgr_lay.spice] {
    lappend g [spec::gate $r [reports::lvs $o $l $ports bgr]]
}
check "gate bgr_lvs: clean ok; property, no match, pins, missing pin over limit; empty and absent missing" \
    {$g eq {ok {over limit} {over limit} {over limit} {over limit} missing missing}} {$g}

# ---- the measurement file and the step check (mk/bgr.mk: check_spec -only <row> -expect all -require none)
set mf [file join $W meas lay_bgr.meas]
reports::meas_put $mf lay_bgr {guardring_faults 0}
reports::meas_put $mf lay_bgr {drc_magic_boxes 0 drc_klayout_items 0}
reports::meas_put $mf lay_bgr {lvs_errors 0}
set m [spec::read_meas $mf]
check "meas_put: keys of earlier steps kept, bench lay_bgr, scope single" \
    {[dict get $m bench] eq "lay_bgr" && [dict get $m scope] eq "single" && [dict size [dict get $m vals]] == 4} {$m}
reports::meas_put $mf lay_bgr {lvs_errors 0}
check "meas_put: a key set again is not repeated" {[regexp -all -line {^lvs_errors } [rfile $mf]] == 1}
set chk [list tclsh [file join $t::root check check_spec.tcl] -spec [file join $t::root spec layout.spec] -meas [file join $W meas] -require none -expect all]
lassign [run_cmd {*}$chk -only "bgr_guardring bgr_drc_magic bgr_drc_klayout bgr_lvs"] rc out
check "step check: all four 0 -> exit 0"       {$rc == 0 && [regexp {4 pass, 0 fail} $out]} {$out}
reports::meas_put $mf lay_bgr {lvs_errors 1}
lassign [run_cmd {*}$chk -only bgr_lvs] rc out
check "step check: lvs_errors 1 -> exit 1"     {$rc == 1} {$out}
lassign [run_cmd {*}$chk -only bgr_drc_magic] rc out
check "step check: the DRC row alone still passes" {$rc == 0} {$out}
reports::meas_put $mf lay_bgr {lvs_errors missing}
lassign [run_cmd {*}$chk -only bgr_lvs] rc out
check "step check: lvs_errors missing -> exit 1" {$rc == 1 && [regexp {missing} $out]} {$out}
file delete $mf
lassign [run_cmd {*}$chk -only bgr_guardring] rc out
check "step check: no measurement file -> exit 1" {$rc == 1} {$out}

# ---- extraction corners: spec/extraction.spec pairs and bgr_run's post-layout netlist choice
set pairs [extraction::pairs]
set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
set known [extraction::tech_styles $tech]
check "tech file: the seven ngspice extraction styles" {[llength $known] >= 7 && "ngspice(hrhc)" in $known && "ngspice(lrlc)" in $known && "ngspice()" in $known} {$known}
set ok 1; set why ""
foreach c [corners::get ci] {
    lassign $c cn p
    set r [lsearch -inline -index 0 [lmap x $pairs {list [dict get $x corner] $x}] $cn]
    if {$r eq "" || [dict get [lindex $r 1] process] ne $p} { set ok 0; append why "$cn " }
}
check "extraction pairs: every CI corner has its own row with its process" {$ok} {$why}
check "extraction pairs: every style exists in sky130A.tech" {[llength [lmap s [extraction::styles] {expr {$s in $known ? [continue] : $s}}]] == 0} {[extraction::styles]}
set st [dict create]; foreach r $pairs { dict set st [dict get $r corner] [dict get $r style] }
check "extraction pairs: tt nominal, ss high R high C, ff low R low C" \
    {[dict get $st tt_1v80_27] eq "ngspice()" && [dict get $st ss_1v62_125] eq "ngspice(hrhc)" && [dict get $st ff_1v98_m40] eq "ngspice(lrlc)"} {$st}
check "extraction pairs: a corner not listed takes its process's row; none -> error" \
    {[dict get [extraction::pair ss_1v80_27 ss] style] eq "ngspice(hrhc)" && [catch {extraction::pair sf_1v80_27 sf}]}
check "spec::files leaves extraction.spec out of the gate tables" {[lsearch [spec::files] *extraction.spec] < 0}
# bgr_run.tcl's own proc, sourced for its procs only (no netlisting, no ngspice); the expected file is read from the table
# here, not through extraction::
set ip [interp create]
$ip eval [list set ::argv {}]
$ip eval {set ::bgr_run_procs 1}
$ip eval [list source [file join $t::root check bgr_run.tcl]]
set h [open [file join $t::root spec extraction.spec]]; set rows {}
foreach l [split [read $h] \n] { if {[string trim $l] ne "" && [string index [string trim $l] 0] ne "#"} { lappend rows $l } }
close $h
set ok 1; set got {}
foreach c [corners::get ci] {
    lassign $c cn p
    set row [lsearch -inline -index 0 $rows $cn]
    regexp {\((\w*)\)} [lindex $row 2] -> v
    set want [list [lindex $row 2] [file join $t::root build bgr layout bgr.pex_rc_[expr {$v eq "" ? "nom" : $v}].spice]]
    set have [$ip eval [list post_netlist $cn $p]]
    lappend got $cn [lindex $have 0] [file tail [lindex $have 1]]
    if {$have ne $want} { set ok 0 }
}
interp delete $ip
check "bgr_run post_netlist: each CI corner on the netlist of its pair" {$ok} {$got}
check "bgr_run post_netlist: three CI corners, three netlists" {[llength [lsort -unique [lmap {a b f} $got {set f}]]] == 3} {$got}
file delete -force $W
