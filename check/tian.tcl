# Tian loop-gain probe in ONE circuit copy, two .ac runs on the same operating point (doc/chain.md "Loop gain in place").
# The probe is tb_tia_loop's (check/tia_gen.tcl loop_copy): between the OTA output (o) and the feedback network (f) of
# each side, a series source V (f - o = +1 / -1 in the differential voltage run) and a shunt current source I from ground
# into o (+1 / -1 in the current run); the two runs replace tb_tia_loop's two circuit copies (copy a: V, copy b: I).
# The reduction (tv, ti, T, lg2m, fc, pm) is tia_gen.tcl's loop_meas line for line. Sourced by check/chain_run.tcl
# (tb_chain_loop) and check/tian_check.tcl (the block-level cross-check against tb_tia_loop).
namespace eval tian {
    # the probe elements as netlist text inside a subcircuit whose feedback network's output terminals were renamed
    # from op/on to fp/fn (sources at ac 0: the control switches them on one run at a time)
    proc elems {op on fp fn} {
        return "* Tian probe (bench-only copy of the cell, check/tian.tcl)
VTP $fp $op dc 0 ac 0
VTN $fn $on dc 0 ac 0 180
ITP 0 $op dc 0 ac 0
ITN 0 $on dc 0 ac 0 180
"
    }
    # the reduction of the two runs (tv: voltage run, isent: current run) to T, LG at 2 MHz, crossover and PM, written
    # to result.txt as tia_lg_2m_<key>, tia_fc_<key>, tia_pm_<key>; T to loop_<key>.txt (also tb_tia_loop's, tia_gen.tcl)
    proc reduce {key} {
        return "let ti = -(isent-1)/isent
let t = (tv*ti-1)/(tv+ti+2)
[bode t 2e6 tia_lg_2m_$key tia_fc_$key tia_pm_$key loop_$key.txt]"
    }
    # a loop gain vector t of the current ac plot to result.txt: its gain in dB at f = lgat (key lgkey), the last
    # crossover (fckey) and the phase margin there (pmkey); |T| and phase to a wrdata file (f tdb f tph, tian::extra)
    proc bode {t lgat lgkey fckey pmkey file} {
        return "let tdb = db($t)
let tph = 180/pi*cph($t)
meas ac lg2m find tdb at=$lgat
meas ac fc when tdb=0 fall=last
meas ac phc find tph when tdb=0 fall=last
let pm = 180 + phc
echo \"$lgkey \$&lg2m\" >> result.txt
echo \"$fckey \$&fc\" >> result.txt
echo \"$pmkey \$&pm\" >> result.txt
wrdata $file tdb tph
"
    }
    # control text. v: dict with vtp vtn (alter names, e.g. @v.xc.xti.vtp), itp itn (alter names), bp bn (branch
    # currents of the V sources, e.g. i(v.xc.xti.vtp)), op on fp fn (node names), key (result suffix), sweep (ac spec)
    proc ctl {v} {
        dict with v {}
        return "* Tian run 1 ($key): differential series voltage
alter $vtp\[acmag\] = 1
alter $vtn\[acmag\] = 1
ac $sweep
set tianpv = \$curplot
let tv = -(v($op)-v($on))/(v($fp)-v($fn))
alter $vtp\[acmag\] = 0
alter $vtn\[acmag\] = 0
* Tian run 2 ($key): differential shunt current, same pinned operating point
alter $itp\[acmag\] = 1
alter $itn\[acmag\] = 1
ac $sweep
let tv = {\$tianpv}.tv
let isent = -($bp-$bn)/2
[reduce $key]alter $itp\[acmag\] = 0
alter $itn\[acmag\] = 0
"
    }
    # the subcircuit <cell> of a netlist with its feedback-network line's output terminals moved to fbp/fbn and the
    # probe elements placed between (the cell's own schematic is not touched: this is the bench's netlist text)
    proc probecell {deck cell rauchline} {
        set s [string first ".subckt $cell " $deck]
        if {$s < 0} { error "tian: no .subckt $cell" }
        set e [string first ".ends" $deck $s]
        set r [string first $rauchline $deck $s]
        if {$r < 0 || $r > $e} { error "tian: no \"$rauchline\" in $cell" }
        set new "[string map {" outp outn VSS tia_rauch" " fbp fbn VSS tia_rauch"} $rauchline]\n[elems outp outn fbp fbn]"
        return "[string range $deck 0 $r-1]$new[string range $deck [expr {$r + [string length $rauchline]}] end]"
    }
    # info from a wrdata file of tdb and tph (columns f tdb f tph): gain margin (dB: -tdb where the phase first falls
    # through -180 deg) and the lowest phase margin below the crossover (180 + the minimum phase over the band where
    # |T| > 1: the in-band phase dip between the OTA's low poles and the Rauch zero; a dip below 0 would mean
    # conditional stability). Returns {gm phmin} ("none" where undefined)
    proc extra {file} {
        set gm none; set phmin none
        if {![file exists $file]} { return [list $gm $phmin] }
        set f [open $file]; set rows {}
        foreach l [split [read $f] \n] { if {[llength $l] >= 4} { lappend rows [list [lindex $l 0] [lindex $l 1] [lindex $l 3]] } }
        close $f
        set prev {}
        foreach r $rows {
            lassign $r fr db ph
            if {$db > 0 && ($phmin eq "none" || 180 + $ph < $phmin)} { set phmin [expr {180 + $ph}] }
            if {$gm eq "none" && [llength $prev] && [lindex $prev 2] > -180 && $ph <= -180} {
                # linear interpolation in phase between the two points
                set x [expr {(-180.0 - [lindex $prev 2]) / double($ph - [lindex $prev 2])}]
                set gm [expr {-([lindex $prev 1] + $x*($db - [lindex $prev 1]))}]
            }
            set prev $r
        }
        return [list [expr {$gm eq "none" ? $gm : [format %.2f $gm]}] [expr {$phmin eq "none" ? $phmin : [format %.2f $phmin]}]]
    }
}
