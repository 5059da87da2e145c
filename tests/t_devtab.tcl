# Device tables (build/char, from `make char`) and devtab lookups checked against physics, flow-notes and an independent .op run.
source [file join $t::root analysis/lib/devtab.tcl]
# the device tables are made by their own rule (make char: rebuilt only when missing or older than run_char.tcl)
lassign [run_cmd make -s -C $t::root char] rc out
check "make char (the tables this test reads)" {$rc == 0} {$out}
source [file join $t::root check/ngspice.tcl]
set corners {tt_27 ss_m40 ss_125 ff_m40 ff_125}

# missing table -> clear error naming `make char`
set ::env(UXS_CHAR_DIR) [file join $t::root build no_such_dir]
check missing_table_error {[catch {devtab::load nfet tt_27} e] && [string match "*make char*" $e]} {$e}
unset ::env(UXS_CHAR_DIR); set devtab::cache {}

foreach dev {nfet pfet} { foreach c $corners {
    check tbl_${dev}_$c {[devtab::lengths $dev $c] eq {0.15 0.18 0.25 0.5 1 2}} {[devtab::lengths $dev $c]}
}}
# interpolation is exact at table points, and at_gmid inverts the table
set row [lindex [devtab::_rows nfet tt_27 0.15] 160]
set r [devtab::at_vgs nfet tt_27 0.15 [lindex $row 0]]
check at_vgs_exact {[dict get $r idw] == [lindex $row 1] && [dict get $r ft] == [lindex $row 3]} {$r vs $row}
set r [devtab::at_gmid nfet tt_27 0.15 [lindex $row 2]]
check at_gmid_exact {abs([dict get $r vgs] - [lindex $row 0]) < 1e-9 && [near [dict get $r idw] [lindex $row 1] 1e-9]} {$r vs $row}
set r [devtab::at_gmid pfet tt_27 1 10]
check at_gmid_hits_target {abs([dict get $r gm_id] - 10) < 1e-6} {[dict get $r gm_id]}

# flow-notes section 3 (W=5 Vth at VGS=VDS=0.9, tt 27 C)
foreach {dev L vth} {nfet 0.15 0.708 nfet 1 0.590 pfet 0.15 0.696 pfet 1 1.022} {
    set v [dict get [devtab::at_vgs $dev tt_27 $L 0.9] vth]
    check vth_notes_${dev}_$L {[near $v $vth 0.02]} {$v vs $vth}
}
# pfet at short L peaks near 15 S/A (16 not reached); nfet reaches > 20
set gm [devtab::gmid_max pfet tt_27 0.15]
check pfet_gmid_max_short {$gm > 14 && $gm < 16} {$gm}
check pfet_16_unreachable {[catch {devtab::at_gmid pfet tt_27 0.15 16} e] && [string match "*never reaches*" $e]} {$e}
check nfet_gmid_max {[devtab::gmid_max nfet tt_27 0.15] > 20}
# long-L pfet |Vth| ~1 V; ss above ff; Vth falls with temperature
foreach L {0.5 1 2} { set v [dict get [devtab::at_vgs pfet tt_27 $L 0.9] vth]; check pfet_vth_long_$L {$v > 0.85} {$v} }
foreach dev {nfet pfet} { foreach L {0.15 1} {
    set v {}; foreach c $corners { dict set v $c [dict get [devtab::at_vgs $dev $c $L 0.9] vth] }
    check vth_ss_gt_ff_${dev}_$L {[dict get $v ss_m40] > [dict get $v ff_m40] && [dict get $v ss_125] > [dict get $v ff_125]} {$v}
    check vth_tempco_${dev}_$L {[dict get $v ss_m40] > [dict get $v tt_27] && [dict get $v tt_27] > [dict get $v ff_125]} {$v}
}}
# at fixed gm/ID: current density and fT fall with L; fT rises with current density
set a [devtab::at_gmid nfet tt_27 0.15 12]; set b [devtab::at_gmid nfet tt_27 1 12]; set c8 [devtab::at_gmid nfet tt_27 0.15 8]
check ft_falls_with_L {[dict get $a ft] > 10*[dict get $b ft] && [dict get $a idw] > 3*[dict get $b idw]}
check ft_rises_strong_inv {[dict get $c8 ft] > [dict get $a ft] && [dict get $c8 idw] > [dict get $a idw]}
check nfet_faster_than_pfet {[dict get $a ft] > 3*[dict get [devtab::at_gmid pfet tt_27 0.15 12] ft]}

# independent .op run: W=5 points from the table reproduce ID, gm/ID, fT; W=1 reproduces flow-notes (13.4 uA/um, 35.9 GHz at 0.810 V)
set pts [list n5 nfet 5 0.15 [dict get $a vgs] p5 pfet 5 1 [dict get [devtab::at_gmid pfet tt_27 1 12] vgs] n1 nfet 1 0.15 0.810]
set dir [file join $t::root build char t_devtab]; file mkdir $dir
set d "* independent op check\n.lib $ngs::lib tt\n.temp 27\n"; set c "op\n"
foreach {n dev W L vgs} $pts {
    set s [expr {$dev eq "nfet" ? 1 : -1}]
    append d "V$n g$n 0 [expr {$s*$vgs}]\nVD$n d$n 0 [expr {$s*0.9}]\nX$n d$n g$n 0 0 sky130_fd_pr__${dev}_01v8 W=$W L=$L nf=1\n"
    foreach p {id gm cgg} { append c "let $n$p = abs(@m.x$n.msky130_fd_pr__${dev}_01v8\[$p\])\necho OP $n $p \$&$n$p\n" }
}
set f [open [file join $dir op.sp] w]; puts $f "$d.control\nset numdgt=10\n$c.endc\n.end"; close $f
set rc [dict get [ngs::run [list [list op $dir op.sp]]] op]
set ::op {}
set f [open [file join $dir op.log]]
foreach l [split [read $f] \n] { if {[lindex $l 0] eq "OP"} { dict set ::op [lindex $l 1] [lindex $l 2] [lindex $l 3] } }
close $f
check op_ran {$rc == 0 && [dict size $::op] == 3} {rc=$rc}
proc opv {n p} { dict get $::op $n $p }
foreach {n W ref} [list n5 5 $a p5 5 [devtab::at_gmid pfet tt_27 1 12]] {
    set idw [expr {[opv $n id]/$W}]; set gmid [expr {[opv $n gm]/[opv $n id]}]
    set ft [expr {[opv $n gm]/(2*acos(-1)*[opv $n cgg])}]
    check op_${n}_idw {[near $idw [dict get $ref idw] 0.01]} {$idw vs [dict get $ref idw]}
    check op_${n}_gmid {abs($gmid - 12) < 0.1} {$gmid}
    check op_${n}_ft {[near $ft [dict get $ref ft] 0.01]} {$ft vs [dict get $ref ft]}
}
set idw1 [opv n1 id]; set ft1 [expr {[opv n1 gm]/(2*acos(-1)*[opv n1 cgg])}]
check notes_w1_idw {[near $idw1 13.4e-6 0.10]} {$idw1}
check notes_w1_gmid {abs([opv n1 gm]/[opv n1 id] - 12) < 0.5} {[expr {[opv n1 gm]/[opv n1 id]}]}
check notes_w1_ft {[near $ft1 35.9e9 0.10]} {$ft1}

# passives
set m [devtab::passive mim_cap_density]
check mim_density {$m >= 1.9 && $m <= 2.1} {$m}
check mim_10x10 {[near [devtab::passive mim_c_10x10] 206.0 0.01]} {[devtab::passive mim_c_10x10]}
set rs [devtab::passive xhigh_rsq_tt]
check xhigh_rsq_tt {[near $rs 2580 0.02]} {$rs}
check xhigh_corners {[near [devtab::passive xhigh_rsq_hh] [expr {1.15*$rs}] 0.02] && [near [devtab::passive xhigh_rsq_ll] [expr {0.85*$rs}] 0.02]}
check xhigh_head_small {abs([devtab::passive xhigh_head_ohm]) < 300} {[devtab::passive xhigh_head_ohm]}
foreach i {1u 10u} {
    set s [devtab::passive pnp_dvbe_dt_$i]
    check pnp_dvbe_dt_$i {$s > -2.2 && $s < -1.5} {$s}
    check pnp_vbe_order_$i {[devtab::passive pnp_vbe_${i}_m40] > [devtab::passive pnp_vbe_${i}_27] && [devtab::passive pnp_vbe_${i}_27] > [devtab::passive pnp_vbe_${i}_125]}
}
# dVBE(10:1) = n kT/q ln10 with n in 1..1.05 (kT/q ln10 = 59.5 mV at 27 C)
set dv [devtab::passive pnp_dvbe_10to1_27]; set ut [expr {1.380649e-23*300.15/1.602176634e-19*log(10)*1e3}]
check pnp_dvbe_10to1 {$dv >= $ut && $dv <= 1.05*$ut} {$dv vs $ut}
check passive_missing_key {[catch {devtab::passive nope}]}
