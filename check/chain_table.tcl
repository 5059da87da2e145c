# The chain's per-corner table (power-up, op, headroom, CM settling, loops) from a measurement folder, as markdown.
# usage: tclsh check/chain_table.tcl ?-meas DIR? ?-bgr DIR? ?-out FILE?  (make chain-corners: the 45-point table of doc/chain.md)
#   -bgr: the reference's start-up threshold measurements (make bgr-corners: build/meas_bgr_vmin45), a column if present
source [file join [file dirname [info script]] spec.tcl]
set meas [file join $spec::root build meas_pvt45_chain]; set out ""; set bgr [file join $spec::root build meas_bgr_vmin45]
foreach {k v} $argv {
    switch -- $k { -meas { set meas [file normalize $v] } -bgr { set bgr [file normalize $v] } -out { set out $v } default { puts "chain_table: unknown $k"; exit 2 } }
}
# bench -> corner -> dict of figures
set by [dict create]
foreach f [lsort [concat [glob -nocomplain -directory $meas *.meas] [glob -nocomplain -directory $bgr tb_bgr_vmin__*.meas]]] {
    set h [open $f]; set b ""; set c ""; set vals [dict create]
    foreach l [split [read $h] \n] {
        if {[llength $l] != 2 || [string index $l 0] eq "#"} continue
        lassign $l k v
        switch -- $k { bench { set b $v } corner { set c $v } default { dict set vals $k $v } }
    }
    close $h
    if {$b ne "" && $c ne ""} { dict set by $b $c $vals }
}
proc get {b c k {fmt %.3f}} {
    global by
    if {![dict exists $by $b $c $k]} { return - }
    set v [dict get $by $b $c $k]
    expr {[string is double -strict $v] ? [format $fmt $v] : $v}
}
# the stack device with the least headroom
proc worsthr {c} {
    set best ""; set w 1e9
    foreach d {pair_i ai_n cg_n sink_n src_p cg_p ai_p pair_q} {
        set v [get tb_chain_op $c hr_$d %.6f]
        if {[string is double -strict $v] && $v < $w} { set w $v; set best $d }
    }
    expr {$best eq "" ? "-" : "[format %.3f $w] ($best)"}
}
set hdr "| corner | settle 20 us / 1 us ramp (us) | p-p last 10 us (mV) | op from | min I(VDD) (mA) | junction nets min / over VDD (V) | op pins (nA) | chain current (mA) | chi | worst headroom (V) | CM kick p-p (mV) | I LG / PM | Q LG / PM | CM PM I / Q (deg) | reference starts at (V) |"
set lines [list $hdr "|[string repeat ---| 15]"]
set n 0; set nop 0
foreach c [corners::names pvt45] {
    if {![dict exists $by tb_chain_powerup $c] && ![dict exists $by tb_chain_op $c]} continue
    incr n
    if {[get tb_chain_powerup $c op_form] ni {- none}} { incr nop }
    lappend lines "| $c | [get tb_chain_powerup $c pu_settle_us_r20 %.2f] / [get tb_chain_powerup $c pu_settle_us_r1 %.2f] | [get tb_chain_powerup $c pu_pp_mv %.3f] | [get tb_chain_powerup $c op_form] | [get tb_chain_powerup $c pu_idd_min_ma %.4f] | [get tb_chain_powerup $c pu_vmin %.3f] / [get tb_chain_powerup $c pu_vover %.3f] | [get tb_chain_op $c pin_max_na %.3g] | [get tb_chain_op $c chain_current] | [get tb_chain_op $c chi %.4f] | [worsthr $c] | [get tb_chain_op $c cm_ring_mv %.3f] | [get tb_chain_loop $c tia_lg_2m_chain_i %.2f] / [get tb_chain_loop $c tia_pm_chain_i %.1f] | [get tb_chain_loop $c tia_lg_2m_chain_q %.2f] / [get tb_chain_loop $c tia_pm_chain_q %.1f] | [get tb_chain_loop $c tia_cm_pm_i %.1f] / [get tb_chain_loop $c tia_cm_pm_q %.1f] | [get tb_bgr_vmin $c bgr_vstart %.4f] |"
}
lappend lines "" "$nop of $n points with a power-up op (measurements: $meas)"
set text [join $lines \n]
if {$out ne ""} { file mkdir [file dirname $out]; set f [open $out w]; puts $f $text; close $f }
puts $text
