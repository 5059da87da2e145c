# Writes the datasheet table (doc/datasheet.md section) from spec/ and the measured figures, pre- and post-layout.
# usage: tclsh check/datasheet.tcl ?-out FILE?   (reads build/meas and build/meas_post)
source [file join [file dirname [info script]] spec.tcl]
set out [file join $spec::root build datasheet_table.md]
if {[lindex $argv 0] eq "-out"} { set out [lindex $argv 1] }
set pre [spec::load_dir [file join $spec::root build meas]]
set post [spec::load_dir [file join $spec::root build meas_post]]
set req [corners::names ci]
proc cell {j key} { spec::fmt [dict get $j $key] }
# the worst figure of a judged row and its corner label (entries whose label starts with corner only, if given)
proc worstof {j dir {corner ""}} {
    set w ""; set wc ""
    foreach p [dict get $j per] { lassign $p c v
        if {($corner ne "" && [lindex [split $c /] 0] ne $corner) || ![string is double -strict $v]} continue
        if {$w eq "" || ($dir eq "min" ? $v < $w : $v > $w)} { set w $v; set wc $c } }
    list $w $wc
}
# typical: the tt_1v80_27 figure (of a row held on several benches, the worst of their tt figures)
proc typ {j dir} { lassign [worstof $j $dir tt_1v80_27] w; expr {$w eq "" ? "" : [spec::fmt $w]} }
proc worstc {j dir} { lassign [worstof $j $dir] w wc; expr {$w eq "" ? "" : "[spec::fmt $w] ($wc)"} }
set lines {}
lappend lines "| figure | unit | brief | our limit | typical | worst corner | margin | verdict | post-layout worst | post verdict |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|"
foreach r [spec::rows] {
    set j [spec::judge $r $pre $req]; set k [spec::judge $r $post $req]
    lappend lines "| [dict get $r text] | [dict get $r unit] | [dict get $r brief] | [dict get $r limit] | [typ $j [dict get $r dir]] | [worstc $j [dict get $r dir]] | [cell $j margin] | [dict get $j verdict] | [worstc $k [dict get $r dir]] | [dict get $k verdict] |"
}
# second methods (check/xcheck.tcl in CI, spec/xcheck.spec tolerances; the others as recorded in doc/ from their long
# forms): the independent simulation beside each row and the agreement
set xc {}
foreach {id what gates} {
    chain_current {I(VDD) mean of the I/Q bench's settling transient against the .op (CI)} chain_current_xcheck
    chi {hand analysis, analysis/budget.tcl: 1.86 (doc/hand-analysis.md)} {}
    s11 {reflected wave at the 50 ohm port, DFT of an LO-running transient at tt, 2.3/2.4/2.5 GHz (CI: tb_chain_s11tran)} {s11_xcheck s11_xcheck_phase}
    gain {LO-running chain transient tb_chain_gain (make chain-gain, ~1 h per corner): static form 0.17-0.20 dB low at all three CI corners (session 4)} {}
    nf {seeded noise transient of the static case against the .noise folding model (CI, every CI corner)} nf_xcheck_diff
    iip3_oob {front end alone, two-level (-24/-18 dBm) two-tone bench tb_fe_iip3 (CI)} iip3_xcheck
    tia_lg_2m {block bench tb_tia_loop against the loop in place tb_chain_loop (CI); one-copy two-run Tian against two-copy (make tian-check: equal to every printed digit)} {tia_lg_i_xcheck tia_lg_q_xcheck}
    tia_pm {one-copy two-run Tian probe against tb_tia_loop's two-copy probe (make tian-check: equal to every printed digit); held on both benches} {}
    irr {MC with MC_MM_SWITCH=0 reproduces the nominal static figure exactly; LO-running systematic 52.1 dB against static 60.2 dB at tt (doc/chain.md)} {}
    ref_tempco {none independent yet: the post-layout re-run repeats the method on the extracted netlist} {}
    ref_linereg {none independent yet: the post-layout re-run repeats the method on the extracted netlist} {}
    ref_current {Monte Carlo mean at 27 C against the tt sweep at 25 C (CI)} ref_current_xcheck
    ref_startup {none independent yet: the post-layout re-run, and the slow ramps of make bgr-full (quasi-static, 0-2.2 us)} {}
    area {none yet (no tile layout)} {}
} { dict set xc $id [list $what $gates] }
set xrows {}; foreach r [spec::rows [file join $spec::root spec xcheck.spec]] { dict set xrows [dict get $r id] $r }
lappend lines "" "### Second methods" "" "| figure | independent simulation | agreement (worst over the CI corners) | tolerance |" "|---|---|---|---|"
foreach r [spec::rows] {
    set id [dict get $r id]
    if {![dict exists $xc $id]} { lappend lines "| [dict get $r text] | (none) | | |"; continue }
    lassign [dict get $xc $id] what gates
    set ag {}; set tol {}
    foreach g $gates {
        if {![dict exists $xrows $g]} {
            # nf's agreement row lives in spec/chain.spec
            if {[catch {spec::row $g} gr]} continue
        } else { set gr [dict get $xrows $g] }
        set j [spec::judge $gr $pre {}]
        lappend ag "[spec::fmt [dict get $j worst]] [dict get $gr unit] ([dict get $j verdict])"
        lappend tol "[dict get $gr dir] [dict get $gr limit] [dict get $gr unit]"
    }
    lappend lines "| [dict get $r text] | $what | [join $ag {; }] | [join $tol {; }] |"
}
# the list of figures not yet met, as CI prints it
lappend lines "" "### Figures not yet met (spec/unmet.spec)" "" "| figure | bench | corner | measured | limit | why |" "|---|---|---|---|---|---|"
foreach u [unmet::rows] {
    lappend lines "| [dict get $u figure] | [dict get $u bench] | [dict get $u corner] | [dict get $u measured] | [dict get $u limit] | [dict get $u why] |"
}
set f [open $out w]; puts $f [join $lines \n]; close $f
puts [join $lines \n]
