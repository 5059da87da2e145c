# Device characterisation from the kit models: writes build/char/<dev>_<corner>.tbl and passives.tbl (run: tclsh analysis/char/run_char.tcl).
set root [file normalize [file join [file dirname [info script]] ../..]]
source [file join $root check/ngspice.tcl]
set out [file join $root build/char]
file mkdir $out
set Ls {0.15 0.18 0.25 0.5 1 2}
# One deck per process section (model load ~3-6 s dominates; 10 separate decks would not fit the CI budget).
set sections {tt {27} ss {-40 125} ff {-40 125}}
set W 5
proc q {dev i p} { return "@m.x$dev$i.msky130_fd_pr__${dev}_01v8\[$p\]" }

proc fet_deck {sec temps} {
    global Ls W
    set d "* fet characterisation, section $sec\n.lib $::ngs::lib $sec\n.temp [lindex $temps 0]\n"
    append d "VG g 0 0\nEGP gp 0 g 0 -1\nVDN dn 0 0.9\nVDP dp 0 -0.9\n"
    set saves {v(g)}; set wr {}
    foreach dev {nfet pfet} dn {dn dp} gn {g gp} {
        set i 0
        foreach L $Ls {
            append d "X$dev$i $dn $gn 0 0 sky130_fd_pr__${dev}_01v8 W=$W L=$L nf=1\n"
            set v [lmap p {id gm cgg gds vth vdsat} {q $dev $i $p}]
            lappend saves {*}$v; lappend wr [list ${dev}_$i $v]; incr i
        }
    }
    append d ".control\nset wr_singlescale\nset numdgt=10\nsave [join $saves]\n"
    foreach t $temps {
        append d "option temp=$t\ndc VG 0 1.8 0.005\n"
        foreach w $wr { append d "wrdata [lindex $w 0]_$sec$t.dat [join [lindex $w 1]]\n" }
    }
    return "$d.endc\n.end\n"
}
# Resistors (3 lengths, dR/dL fit) in every R corner; MIM and pnp only at tt.
proc pass_deck {sec} {
    set d "* passives, section $sec\n.lib $::ngs::lib $sec\n.temp 27\n"
    foreach L {5 20 50} { append d "VR$L r$L 0 1\nXR$L 0 r$L 0 sky130_fd_pr__res_xhigh_po_0p35 L=$L\n" }
    set c "set numdgt=10\nop\n"
    foreach L {5 20 50} { append c "let r$L = -1/i(vr$L)\necho PASS r$L \$&r$L\n" }
    if {$sec eq "tt"} {
        foreach s {5 10 20} { append d "VC$s c$s 0 0 ac 1\nXC$s c$s 0 sky130_fd_pr__cap_mim_m3_1 W=$s L=$s\n" }
        append d "I1 0 e1 1u\nXQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40\nI10 0 e10 10u\nXQ10 0 0 e10 sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
        append c "ac lin 1 1e6 1e6\n"
        foreach s {5 10 20} { append c "let c$s = abs(imag(i(vc$s)))/(2*pi*1e6)\necho PASS c$s \$&c$s\n" }
        append c "set wr_singlescale\ndc temp -40 125 1\nwrdata pnp.dat v(e1) v(e10)\n"
    }
    return "$d.control\n$c.endc\n.end\n"
}

# one run folder per deck (its own .spiceinit, log and data): build/char/run/<deck>; the tables stay in build/char
set jobs {}
proc rundir {name} { set d [file join $::out run $name]; file mkdir $d; return $d }
foreach {sec temps} $sections {
    set d [rundir fet_$sec]
    set f [open [file join $d fet_$sec.sp] w]; puts -nonewline $f [fet_deck $sec $temps]; close $f
    lappend jobs [list fet_$sec $d fet_$sec.sp]
}
foreach sec {tt hh ll} {
    set d [rundir pass_$sec]
    set f [open [file join $d pass_$sec.sp] w]; puts -nonewline $f [pass_deck $sec]; close $f
    lappend jobs [list pass_$sec $d pass_$sec.sp]
}
puts "run_char: [llength $jobs] ngspice decks in [file join $out run]"
set t0 [clock milliseconds]
set rcs [ngs::run $jobs]
dict for {k rc} $rcs { if {$rc} { puts stderr "run_char: $k failed (rc=$rc), see [file join $out run $k $k.log]"; exit 1 } }
puts "run_char: simulations done in [expr {([clock milliseconds]-$t0)/1000.0}] s"

proc numrows {file} {
    set f [open $file]; set rows {}
    foreach line [split [read $f] \n] { if {[string is double -strict [lindex $line 0]]} { lappend rows $line } }
    close $f; return $rows
}
set pi [expr {acos(-1)}]
foreach {sec temps} $sections {
    foreach t $temps {
        set corner ${sec}_[string map {- m} $t]
        foreach dev {nfet pfet} {
            set lines [list "# columns: L vgs idw gm_id ft cggw gdsw vth vdsat"]
            set i 0
            foreach L $Ls {
                foreach r [numrows [file join $out run fet_$sec ${dev}_${i}_$sec$t.dat]] {
                    lassign [lmap x $r {expr {abs($x)}}] vgs id gm cgg gds vth vdsat
                    if {$id < 1e-12} continue
                    lappend lines [format "%g %.3f %.6e %.6e %.6e %.6e %.6e %.6f %.6f" $L $vgs [expr {$id/$W}] \
                        [expr {$gm/$id}] [expr {$gm/(2*$pi*$cgg)}] [expr {$cgg/$W}] [expr {$gds/$W}] $vth $vdsat]
                }
                incr i
            }
            set f [open [file join $out ${dev}_$corner.tbl] w]; puts $f [join $lines \n]; close $f
            puts "run_char: wrote ${dev}_$corner.tbl"
        }
    }
}

# Passives: parse "PASS key value" from logs, fit lines.
proc pass_vals {sec} {
    set f [open [file join $::out run pass_$sec pass_$sec.log]]; set d {}
    foreach line [split [read $f] \n] { if {[lindex $line 0] eq "PASS"} { dict set d [lindex $line 1] [lindex $line 2] } }
    close $f; return $d
}
proc linfit {xs ys} {   ;# least squares y = a + b x -> {a b}
    set n [llength $xs]; set sx 0; set sy 0; set sxx 0; set sxy 0
    foreach x $xs y $ys { set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}] }
    set b [expr {($n*$sxy-$sx*$sy)/($n*$sxx-$sx*$sx)}]
    return [list [expr {($sy-$b*$sx)/$n}] $b]
}
set P {}
set tt [pass_vals tt]
# MIM: C = ca*W*L + cp*2(W+L) on drawn dims, fitted exactly on 10x10 and 20x20; 5x5 reported as a check.
set c10 [expr {[dict get $tt c10]*1e15}]; set c20 [expr {[dict get $tt c20]*1e15}]
set ca [expr {($c20 - 2*$c10)/200.0}]; set cp [expr {($c10 - 100*$ca)/40.0}]
lappend P "mim_cap_density $ca fF/um2" "mim_cap_perim $cp fF/um" \
    "mim_c_5x5 [expr {[dict get $tt c5]*1e15}] fF" "mim_c_10x10 $c10 fF" "mim_c_20x20 $c20 fF"
foreach sec {tt hh ll} {
    set v [pass_vals $sec]
    lassign [linfit {5 20 50} [lmap L {5 20 50} {dict get $v r$L}]] a b
    lappend P "xhigh_rsq_$sec [expr {$b*0.35}] ohm/sq"
    # head = intercept/2 per end (negative: the effective length is shorter than drawn)
    if {$sec eq "tt"} { lappend P "xhigh_head_ohm [expr {$a/2}] ohm" }
}
set vbe {}
foreach r [numrows [file join $out run pass_tt pnp.dat]] { dict set vbe [expr {round([lindex $r 0])}] [lrange $r 1 2] }
foreach t {-40 27 125} {
    lassign [dict get $vbe $t] v1 v10
    set tn [string map {- m} $t]
    lappend P "pnp_vbe_1u_$tn $v1 V" "pnp_vbe_10u_$tn $v10 V"
}
foreach k {0 1} n {1u 10u} {
    set s [expr {([lindex [dict get $vbe 28] $k]-[lindex [dict get $vbe 26] $k])/2.0}]
    lappend P "pnp_dvbe_dt_$n [expr {$s*1e3}] mV/K"
}
lassign [dict get $vbe 27] v1 v10
lappend P "pnp_dvbe_10to1_27 [expr {($v10-$v1)*1e3}] mV"
set P [lmap l $P {lassign $l k v u; format "%s %.6g %s" $k $v $u}]
set f [open [file join $out passives.tbl] w]; puts $f "# key value unit (kit models, run_char.tcl)\n[join $P \n]"; close $f
puts "run_char: wrote passives.tbl; total [expr {([clock milliseconds]-$t0)/1000.0}] s"
