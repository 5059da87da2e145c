# Block checks of the baseband TIA (I and Q paths) from tb_tia_ac, tb_tia_noise and tb_tia_cm: not the chain spec
# (spec/uxstackrx.spec), but the block figures the chain budget assumes. Exits 1 on any FAIL / missing / unparsable.
# usage: tclsh check/tia_check.tcl ?-meas DIR? ?-ci? ?key ...?   (keys: only these rows, e.g. tia_cm_ring)
#   -ci: rows marked 'short' (a known shortfall, doc/tia.md) are printed with their verdict but do not fail the run.
set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
set measdir [file join [file dirname $here] build meas]; set ci 0; set only {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -meas { set measdir [file normalize [lindex $argv [incr i]]] }
        -ci { set ci 1 }
        default { lappend only [lindex $argv $i] }
    }
}

# Input-referred noise budget at 1 MHz, from the hand NF budget (doc/hand-analysis.md): NF limit 10 dB; front end
# with the 25 % mixer folding 6.85 dB + balun 1 dB leaves F_BB = 10 - 10^0.785 for the baseband; referred to the
# TIA input: i_n^2 Zt^2 = F_BB G kT0 Rs, with G = 40.3 dB (hand conversion gain), Rs = 50 ohm, Zt = 2 R2 = 20 kohm.
set kT0 [expr {1.380649e-23*290}]
set fbb [expr {10.0 - pow(10, (6.85+1.0)/10.0)}]
set in_max [expr {sqrt($fbb*pow(10, 4.03)*$kT0*50.0)/20e3}]

# rows: key dir limit bench status reason
set rows [list \
    {tia_zt_1m    min 17826  tb_tia_ac ok {transimpedance at 1 MHz within -1 dB of 2 R2 = 20 kohm (the gain budget uses 2 R2)}} \
    {tia_zt_1m    max 22440  tb_tia_ac ok {... and within +1 dB}} \
    {tia_zt_peak  max 2      tb_tia_ac ok {Rauch peaking over the 10 kHz value, dB (in-band flatness)}} \
    {tia_bw       min 4e6    tb_tia_ac ok {-3 dB bandwidth >= 2 x the 2 MHz IF band edge}} \
    {tia_swing_pk min 0.6    tb_tia_ac ok {differential peak output inside 1 % compression, V (a -34.5 dBm in-band tone at the hand gain 40.3 dB)}} \
    {i_bb         max 230e-6 tb_tia_ac ok {supply current of one opamp without stage 1 (hand budget 194 uA + 18 %)}} \
    [list tia_in_noise_1m max $in_max tb_tia_noise ok {input-referred noise current at 1 MHz, A/sqrt(Hz), NF budget (above)}] \
    {tia_cm_ring  max 1e-3   tb_tia_cm ok {output CM ringing, pk-pk 6..10 us after a CM current pulse (CM loop stable)}} \
]
# known shortfalls (doc/tia.md), per path
set short {tia_in_noise_1m_q}

set by [spec::load_dir $measdir]
set fail 0; set nshort 0
puts [format "%-18s %-4s %-10s %-10s %-12s %s" key dir limit worst verdict detail]
foreach r $rows {
    lassign $r key dir lim bench status reason
    if {[llength $only] && $key ni $only} continue
    foreach p {i q} {
        set id ${key}_$p
        set j [spec::judge [dict create id $id bench $bench limit $lim dir $dir] $by [corners::names ci]]
        set v [dict get $j verdict]
        set tag $v
        if {$v ne "PASS"} {
            if {$ci && $id in $short} { set tag "$v (known short, not held in CI)"; incr nshort } else { incr fail }
        }
        puts [format "%-18s %-4s %-10s %-10s %-12s %s" $id $dir [spec::fmt $lim] [spec::fmt [dict get $j worst]] $tag \
                  [expr {$v eq "PASS" ? "" : [dict get $j why]}]]
    }
}
puts "tia_check: $fail fail[expr {$nshort ? ", $nshort known short" : ""}]"
exit [expr {$fail ? 1 : 0}]
