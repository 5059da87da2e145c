# Post-processing of the NF benches (sourced by check/nf_run.tcl). Model: doc/nf-method.md.
#   F = 1 + [ sum_k w_k S_od(k f_LO) - S_RS(f_LO) + (pi^2/4) S_bb ] / S_src0
#   S_od(k):  differential RF noise current into the on switches (tb_chain_nf_<p>, .noise at k f_LO), A^2/Hz
#   w_k = (e_k/e_1)/k^2, e_k = sinc^2(k f_LO t_e) (trapezoid LO edges), k = 1..15 odd
#   S_RS(f_LO): the 50 ohm source's share of S_od at the fundamental (at the simulation temperature)
#   S_src0 = S_RS(f_LO) x 290 K / T: the IEEE reference source noise
#   S_bb: baseband noise at 1 MHz referred to a differential input current at the TIA inputs, with the mixer's
#         baseband source impedance (RSB1 + RSB2) in place; pi^2/4 = 1/(2 |c_1|^2) (I and Q outputs combined)
namespace eval nfpost {
    variable kB 1.380649e-23
    variable pi [expr {acos(-1)}]
    variable harm {1 3 5 7 9 11 13 15}
    variable tedge 15e-12
    variable flo 2.4e9
    proc rd {file} {
        set d {}
        if {![file exists $file]} { return $d }
        set f [open $file]
        foreach line [split [read $f] \n] {
            if {[regexp {^(\S+) = (\S+)$} $line -> k v] && [string is double -strict $v]} { dict set d $k $v }
        }
        close $f
        return $d
    }
    proc kv {file} {
        set d {}
        if {![file exists $file]} { return $d }
        set f [open $file]
        foreach line [split [read $f] \n] { if {[llength $line] == 2} { dict set d {*}$line } }
        close $f
        return $d
    }
    # per-device output noise (V^2/Hz) grouped by instance path; bench elements keep their names
    proc groups {d} {
        set g {}
        dict for {k v} $d {
            if {$k in {onoise_spectrum inoise_spectrum frequency}} continue
            if {[regexp {^onoise\.m\.(.+)\.msky130_fd_pr__[np]fet_01v8$} $k -> path]} {
            } elseif {[regexp {^onoise_r\.(.+)\.x0\.rend[0-9]+$} $k -> path]} {
            } elseif {[regexp {^onoise\.q\.(.+)\.qsky130\S*$} $k -> path]} {
            } elseif {[regexp {^onoise_([^._]+)$} $k -> path]} {
            } else { continue }
            if {![dict exists $g $path]} { dict set g $path 0.0 }
            dict set g $path [expr {[dict get $g $path] + $v*$v}]
        }
        return $g
    }
    proc ek {k} {
        variable pi; variable tedge; variable flo
        set x [expr {$k*$flo*$tedge}]
        expr {pow(sin($pi*$x)/($pi*$x), 2)}
    }
    # one path (i or q) of one corner: the terms of F and the per-device numerator shares
    proc path {dir temp} {
        variable kB; variable pi; variable harm
        set r [kv [file join $dir result.txt]]
        if {![dict exists $r op_ok] || [dict get $r op_ok] != 1} { return [dict create op_ok 0] }
        set out [dict create op_ok 1]
        foreach k {rsw zbb_re rt1 ys rho rsb1} { if {[dict exists $r $k]} { dict set out $k [dict get $r $k] } }
        set T [expr {$temp + 273.15}]
        set e1 [ek 1]
        set num 0.0; set dev {}; set srf 0.0
        foreach k $harm {
            set d [rd [file join $dir nrf_k$k.txt]]
            if {![dict exists $d onoise_spectrum]} { return [dict create op_ok 1 err "no nrf_k$k"] }
            set w [expr {[ek $k]/$e1/($k*$k)}]
            set s [expr {pow([dict get $d onoise_spectrum], 2)}]
            set srf [expr {$srf + $w*$s}]
            dict set out s_od_k$k $s
            if {$k == 1} {
                if {![dict exists $d onoise_rs]} { return [dict create op_ok 1 err "no RS share"] }
                set srs [expr {pow([dict get $d onoise_rs], 2)}]
                set h2 [expr {pow([dict get $d onoise_spectrum]/[dict get $d inoise_spectrum], 2)}]
            }
            dict for {g v} [groups $d] { if {![dict exists $dev $g]} { dict set dev $g 0.0 }; dict set dev $g [expr {[dict get $dev $g] + $w*$v}] }
        }
        set d [rd [file join $dir nbb.txt]]
        if {![dict exists $d onoise_spectrum]} { return [dict create op_ok 1 err "no nbb"] }
        set zt2 [expr {pow([dict get $d onoise_spectrum]/[dict get $d inoise_spectrum], 2)}]
        set sbb [expr {pow([dict get $d inoise_spectrum], 2)}]
        dict for {g v} [groups $d] { if {![dict exists $dev $g]} { dict set dev $g 0.0 }; dict set dev $g [expr {[dict get $dev $g] + $pi*$pi/4.0*$v/$zt2}] }
        # the source's own noise at the signal frequency is the reference, not added noise
        dict set dev rs [expr {[dict get $dev rs] - $srs}]
        set src0 [expr {$srs*290.0/$T}]
        set nrf [expr {$srf - $srs}]
        set nbb [expr {$pi*$pi/4.0*$sbb}]
        set f [expr {1.0 + ($nrf + $nbb)/$src0}]
        dict set out h2 $h2
        dict set out s_src0 $src0
        dict set out zt_ohm [expr {sqrt($zt2)}]
        dict set out s_bb $sbb
        dict set out f $f
        dict set out nf [expr {10*log10($f)}]
        # NF with the RF part only (as if the baseband were noiseless) and the RF part at the fundamental only
        dict set out nf_rf [expr {10*log10(1.0 + $nrf/$src0)}]
        dict set out nf_rf_k1 [expr {10*log10(1.0 + ([dict get $out s_od_k1] - $srs)/$src0)}]
        dict set out bb_share [expr {$nbb/($nrf + $nbb)}]
        # per-device share of F - 1 (in units of F), largest first
        set lst {}
        dict for {g v} $dev { lappend lst [list $g [expr {$v/$src0}]] }
        dict set out contrib [concat {*}[lsort -real -decreasing -index 1 $lst]]
        return $out
    }
    # the spec figure: worse of the I and Q paths (each computed as if both paths were like it)
    proc combine {ri rq} {
        set v {}
        foreach {p r} [list i $ri q $rq] {
            if {![dict exists $r op_ok] || [dict get $r op_ok] != 1} { dict set v op_ok 0; return $v }
            foreach k {nf nf_rf nf_rf_k1 bb_share rsw zbb_re ys rho zt_ohm} { if {[dict exists $r $k]} { dict set v ${k}_$p [dict get $r $k] } }
        }
        dict set v op_ok 1
        if {![dict exists $ri nf] || ![dict exists $rq nf]} { return $v }
        set w [expr {[dict get $ri nf] >= [dict get $rq nf] ? $ri : $rq}]
        dict set v nf [expr {max([dict get $ri nf], [dict get $rq nf])}]
        dict set v contrib [dict get $w contrib]
        return $v
    }
    # Hann-windowed DFT power of the samples ys (uniform step dt) at bins whose frequency lies in [f1, f2]
    proc dftband {ys dt f1 f2} {
        variable pi
        set n [llength $ys]
        set wy {}; set i 0
        foreach y $ys { lappend wy [expr {$y*0.5*(1-cos(2*$pi*$i/($n-1)))}]; incr i }
        set p {}
        set T [expr {$n*$dt}]
        for {set m [expr {int(ceil($f1*$T))}]} {$m <= int($f2*$T)} {incr m} {
            set re 0.0; set im 0.0
            set dw [expr {2*$pi*$m/$n}]
            set c 1.0; set s 0.0; set cd [expr {cos($dw)}]; set sd [expr {sin($dw)}]
            foreach y $wy {
                set re [expr {$re + $y*$c}]; set im [expr {$im - $y*$s}]
                set c2 [expr {$c*$cd - $s*$sd}]; set s [expr {$s*$cd + $c*$sd}]; set c $c2
            }
            lappend p [list [expr {$m/$T}] [expr {$re*$re + $im*$im}]]
        }
        return $p
    }
    # trnoise cross-check: |H|^2 from the transient (DFT power ratio od / source EMF over 2.3-2.5 GHz) against the
    # same deck's .ac |H|^2 over that band; the cross-check NF replaces the .noise source term by the transient's
    proc xcheck {dir ri} {
        set out {}
        set r [kv [file join $dir result.txt]]
        if {![dict exists $r op_ok] || [dict get $r op_ok] != 1 || ![file exists [file join $dir tran.dat]] || ![dict exists $ri f]} {
            return [dict create nf_xcheck missing]
        }
        set ts {}; set od {}; set vs {}
        set f [open [file join $dir tran.dat]]
        foreach l [split [read $f] \n] {
            if {[llength $l] >= 4 && [lindex $l 0] >= 5e-9} { lappend ts [lindex $l 0]; lappend od [lindex $l 1]; lappend vs [lindex $l 3] }
        }
        close $f
        if {[llength $ts] < 1000} { return [dict create nf_xcheck missing] }
        set dt [expr {([lindex $ts end]-[lindex $ts 0])/([llength $ts]-1)}]
        set po [dftband $od $dt 2.3e9 2.5e9]; set pv [dftband $vs $dt 2.3e9 2.5e9]
        set so 0.0; set sv 0.0
        foreach a $po b $pv { set so [expr {$so + [lindex $a 1]}]; set sv [expr {$sv + [lindex $b 1]}] }
        set h2t [expr {$so/$sv}]
        # .ac reference: mean |H|^2 over the same band (hac.dat: f re im, od per volt of EMF)
        set s 0.0; set n 0
        set f [open [file join $dir hac.dat]]
        foreach l [split [read $f] \n] { if {[llength $l] >= 3} { set s [expr {$s + [lindex $l 1]**2 + [lindex $l 2]**2}]; incr n } }
        close $f
        if {!$n} { return [dict create nf_xcheck missing] }
        set h2a [expr {$s/$n}]
        set ratio [expr {$h2t/$h2a}]
        # F - 1 scales as 1/S_src0, and S_src0 as |H|^2
        set fx [expr {1.0 + ([dict get $ri f] - 1.0)/$ratio}]
        dict create xcheck_h2_tran_db [expr {10*log10($h2t)}] xcheck_h2_ac_db [expr {10*log10($h2a)}] \
            xcheck_diff_db [expr {10*log10($ratio)}] nf_xcheck [expr {10*log10($fx)}] xcheck_bins [llength $po]
    }
}

# sanity of the op (as chain_tb's opctl, names at the bench top level): baseband inputs inside the rails and balanced,
# stack nodes where they belong, LNTA input near 0.2 V. Retries with gmin / source stepping; op_ok 0 fails the point.
proc opctl {} {
    set chk "op\nlet ok = (v(xip) gt 0.3) and (v(xip) lt v(vdd)-0.3) and (v(xqp) gt 0.3) and (v(xqp) lt v(vdd)-0.3)"
    append chk " and (abs(v(xip)-v(xin)) lt 0.05) and (abs(v(xqp)-v(xqn)) lt 0.05) and (v(d1ip) lt v(vdd)-0.1) and (v(d1qp) gt 0.1)"
    append chk " and (v(d1ip) gt v(vdd)-0.5) and (v(d1qp) lt 0.5) and (v(xfe.xl.snp) gt 0.25) and (v(xfe.xl.snp) lt 0.6)\n"
    set s "let meth = 1\n$chk"
    append s "if ok eq 0\n  option noopiter gminsteps=0\n  let meth = 2\n  $chk\nend\n"
    append s "if ok eq 0\n  option noopiter gminsteps=20 srcsteps=0\n  let meth = 3\n  $chk\nend\n"
    append s "if ok eq 0\n  let meth = 0\nend\n"
    append s "echo \"op_ok \$&ok\" > result.txt\necho \"op_method \$&meth\" >> result.txt\nset filetype=ascii\nwrite op.raw\n"
    return $s
}

