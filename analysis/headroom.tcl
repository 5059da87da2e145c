# Headroom of the whole stack (top OTA pair, NMOS AI + Rdeg, NMOS CG | input node | PMOS CG, PMOS AI + Rdeg, bottom pair).
source [file join [file dirname [info script]] lib op.tcl]
namespace eval headroom {
    # devices of one side of the stack, top to bottom: {name dev L gm/ID-at-tt}
    proc stack {P lnta} {
        dict with P {}
        list [list pair_top pfet $l_in1 $gmid_in1] [list ai_n nfet $l_ai_n $gmid_ai] \
             [list cg_n nfet $l_cg_n [dict get $lnta gmid]] [list cg_p pfet $l_cg_p [dict get $lnta gmid]] \
             [list ai_p pfet $l_ai_p $gmid_ai_p] [list pair_bot nfet $l_in1 $gmid_in1]
    }
    # widths from the typical corner (sizes are fixed; other corners see the same current density)
    proc widths {P lnta} {
        set i [expr {[dict get $P i_lnta]/2.0}]; set w {}
        foreach s [stack $P $lnta] { lassign $s n dev L g
            dict set w $n [expr {$i/[dict get [devtab::at_gmid $dev tt_27 $L $g] idw]}] }
        return $w
    }
    proc run {P lnta} {
        dict with P {}
        set i [expr {$i_lnta/2.0}]
        set W [widths $P $lnta]
        puts "Headroom of the stack, per side I = [format %.2f [expr {$i*1e3}]] mA (widths fixed at tt_27; |VDS| >= Vdsat + $vds_margin V each)"
        puts "  [join [lmap s [stack $P $lnta] {format "%s %s L=%.2f W=%.1f" [lindex $s 0] [lindex $s 1] [lindex $s 2] [dict get $W [lindex $s 0]]}] {; }]"
        set rhh [expr {[devtab::passive xhigh_rsq_hh]/[devtab::passive xhigh_rsq_tt]}]
        set drop [expr {$i*$rdeg*$rhh}]
        puts [format "  Rdeg = %.0f ohm per AI, drop at the hh resistor corner %.3f V (x%.2f)" $rdeg $drop $rhh]
        puts "  corner   VDD   need(gate-biased AI)  slack   need(AI gate=drain, VDS=VGS)  slack   I-mixer BB DC  Q-mixer BB DC"
        set worst 1e9; set worst_diode 1e9; set rows {}
        foreach c $op::corners {
            set o {}
            foreach s [stack $P $lnta] { lassign $s n dev L
                dict set o $n [op::at_idw $dev $c $L [expr {$i/[dict get $W $n]}]] }
            set need 0.0
            foreach n {pair_top ai_n cg_n cg_p ai_p pair_bot} { set need [expr {$need + [dict get $o $n vdsat] + $vds_margin}] }
            set need [expr {$need + 2*$drop}]
            set need_d [expr {$need - [dict get $o ai_n vdsat] - [dict get $o ai_p vdsat] + [dict get $o ai_n vgs] + [dict get $o ai_p vgs]}]
            foreach vdd [list $vdd_min $vdd_max] {
                set sl [expr {$vdd - $need}]; set sld [expr {$vdd - $need_d}]
                set vi [expr {$vdd - [dict get $o pair_top vgs]}]; set vq [dict get $o pair_bot vgs]
                puts [format "  %-7s %5.2f   %6.3f V              %+6.3f   %6.3f V                       %+6.3f   %5.3f V        %5.3f V" \
                          $c $vdd $need $sl $need_d $sld $vi $vq]
                if {$sl < $worst} { set worst $sl }
                if {$sld < $worst_diode} { set worst_diode $sld }
                lappend rows [list $c $vdd $need $sl $need_d $sld $vi $vq]
            }
        }
        set verdict [expr {$worst >= 0 ? "FITS" : "DOES NOT FIT"}]
        puts [format "  verdict: full stacking with gate-biased AIs %s (worst slack %+.3f V); with the paper's gate-to-drain AI (VDS = VGS) worst slack %+.3f V" \
                  $verdict $worst $worst_diode]
        dict create worst_slack $worst worst_slack_diode $worst_diode verdict $verdict rows $rows widths $W
    }
}
