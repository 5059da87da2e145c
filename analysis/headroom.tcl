# Headroom of the stack, drain-source AND gate-within-rails, for the original topology and the split port.
source [file join [file dirname [info script]] lib op.tcl]
namespace eval headroom {
    # devices of the stack, top to bottom: {name dev L gm/ID-at-tt current}
    proc stack {P lnta} {
        dict with P {}
        set in [dict get $lnta nfet i]; set ip [dict get $lnta pfet i]
        list [list pair_top pfet $l_in1 $gmid_in1 $in] [list ai_n nfet $l_ai_n $gmid_ai $in] \
             [list cg_n nfet $l_cg_n [dict get $lnta nfet gm_id] $in] [list cg_p pfet $l_cg_p [dict get $lnta pfet gm_id] $ip] \
             [list ai_p pfet $l_ai_p $gmid_ai_p $ip] [list pair_bot nfet $l_in1 $gmid_in1 $ip]
    }
    # widths from the typical corner (sizes are fixed; other corners see the same current density)
    proc widths {P lnta} {
        set w {}
        foreach s [stack $P $lnta] { lassign $s n dev L g i
            dict set w $n [expr {$i/[dict get [devtab::at_gmid $dev tt_27 $L $g] idw]}] }
        return $w
    }
    # Node windows at one corner and supply. m: |VDS| margin over Vdsat; mg: gate bias margin from a rail.
    # Top branch: pair (source VDD) -> NMOS AI (gate <= VDD-mg) -> Rdeg -> NMOS CG drain.
    # Bottom branch: PMOS CG drain -> Rdeg -> PMOS AI (gate >= mg) -> pair (source 0).
    # paper: NMOS and PMOS CG sources joined at the input node v_in:
    #        v_in <= min(dn - vdsat_n - m, VDD - mg - vgs_n),  v_in >= max(dp + vdsat_p + m, mg + vsg_p)
    # split: the sources are joined by a capacitor only; each has a resistor to its rail (>= vrail V across it):
    #        v_sn in [vrail, min(dn - vdsat_n - m, VDD - mg - vgs_n)],  v_sp in [max(dp + vdsat_p + m, mg + vsg_p), VDD - vrail]
    proc windows {o vdd dropn dropp m mg vrail} {
        foreach n {pair_top ai_n cg_n cg_p ai_p pair_bot} { set vd($n) [dict get $o $n vdsat]; set vg($n) [dict get $o $n vgs] }
        set san [expr {min($vdd - $vd(pair_top) - $m - $vd(ai_n) - $m, $vdd - $mg - $vg(ai_n))}]
        set dn [expr {$san - $dropn}]
        set sap [expr {max($vd(pair_bot) + $m + $vd(ai_p) + $m, $mg + $vg(ai_p))}]
        set dp [expr {$sap + $dropp}]
        set hi_n [expr {min($dn - $vd(cg_n) - $m, $vdd - $mg - $vg(cg_n))}]
        set lo_p [expr {max($dp + $vd(cg_p) + $m, $mg + $vg(cg_p))}]
        dict create paper [expr {$hi_n - $lo_p}] split [expr {min($hi_n - $vrail, $vdd - $vrail - $lo_p)}] \
            gates_cg [expr {$vdd - 2*$mg - $vg(cg_n) - $vg(cg_p)}] v_i [expr {$vdd - $vg(pair_top)}] v_q $vg(pair_bot) \
            v_sn $hi_n v_sp $lo_p
    }
    proc run {P lnta} {
        dict with P {}
        set W [widths $P $lnta]
        puts "Stack headroom, NMOS branch [format %.2f [expr {[dict get $lnta nfet i]*1e3}]] mA, PMOS branch [format %.2f [expr {[dict get $lnta pfet i]*1e3}]] mA (widths fixed at tt_27; |VDS| >= Vdsat + $vds_margin V; gate bias >= $gate_margin V inside the rails)"
        puts "  [join [lmap s [stack $P $lnta] {format "%s %s L=%.2f W=%.1f" [lindex $s 0] [lindex $s 1] [lindex $s 2] [dict get $W [lindex $s 0]]}] {; }]"
        set rhh [expr {[devtab::passive xhigh_rsq_hh]/[devtab::passive xhigh_rsq_tt]}]
        set dropn [expr {[dict get $lnta nfet i]*$rdeg*$rhh}]; set dropp [expr {[dict get $lnta pfet i]*$rdeg_p*$rhh}]
        puts [format "  Rdeg %.0f / %.0f ohm (N/P AI), drop at the hh resistor corner %.3f / %.3f V; split port: %.2f V across each source current source" $rdeg $rdeg_p $dropn $dropp $v_src_rail]
        puts "  corner   VDD   VGSn+VSGp(CG) vs VDD   slack: original (sources joined)   split port   I-mixer BB DC  Q-mixer BB DC"
        set worst 1e9; set worst_paper 1e9; set rows {}
        foreach c $op::corners {
            set o {}
            foreach s [stack $P $lnta] { lassign $s n dev L g i
                dict set o $n [op::at_idw $dev $c $L [expr {$i/[dict get $W $n]}]] }
            foreach vdd [list $vdd_min $vdd_max] {
                set w [windows $o $vdd $dropn $dropp $vds_margin $gate_margin $v_src_rail]
                puts [format "  %-7s %5.2f   %+6.3f V                %+6.3f V                         %+6.3f V     %5.3f V        %5.3f V" \
                          $c $vdd [dict get $w gates_cg] [dict get $w paper] [dict get $w split] [dict get $w v_i] [dict get $w v_q]]
                set worst [expr {min($worst, [dict get $w split])}]
                set worst_paper [expr {min($worst_paper, [dict get $w paper])}]
                lappend rows [concat [list $c $vdd] $w]
            }
        }
        set verdict [expr {$worst >= 0 ? "FITS" : "DOES NOT FIT"}]
        puts [format "  verdict: the original double stacking (NMOS and PMOS CG sources joined) misses by %.3f V at its worst corner; it needs VGS(AI_n) + VSG(AI_p) + the LNTA inside VDD." [expr {-$worst_paper}]]
        puts [format "  the split port (NMOS CG stacked with the I opamp, PMOS CG with the Q opamp, sources joined by a capacitor) %s: worst slack %+.3f V" $verdict $worst]
        dict create worst_slack $worst worst_slack_paper $worst_paper verdict $verdict rows $rows widths $W
    }
}
