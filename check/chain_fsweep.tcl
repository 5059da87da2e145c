# Conversion gain and S11 of the chain against RF frequency (original Fig. 17), static form, on tb_chain_iq's pinned decks.
# usage: tclsh check/chain_fsweep.tcl ?-set ci|tt|<corner>? ?-f0 1.6e9 -f1 3.2e9 -n 33?   (make chain-iq first)
# Per corner and path (I+ on, Q+ on): the pass-2 deck of tb_chain_iq (same corner.inc and pins.inc, so the same checked
# op) with its control cut at the op check and three sweeps appended: RF source on (S11 and the on half's differential
# RF voltage a(f) across C1), 1 A into both TIA inputs (Z_x(f): the off path's RF input node, C1 and the TIA), and 1 A at
# the IF (Zt). Gain(f) = 2 (sqrt2/pi) |a(f)| / |Z_x(f)| |Zt|, Z_x from the other path's deck: the formula of chain_run's
# gain_static (doc/chain.md), so the point at 2.4 GHz is the CI figure. Writes build/chain/fsweep/<corner>.txt, the plot
# doc/chain_gain_freq.svg/.png (one corner per curve), and prints the band figures (worst gain and S11 over 2.3-2.5 GHz).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here corners.tcl]
source [file join $here ngspice.tcl]
set cset ci; set f0 1.6e9; set f1 3.2e9; set npt 33
foreach {k v} $argv {
    switch -- $k { -set { set cset $v } -f0 { set f0 $v } -f1 { set f1 $v } -n { set npt $v }
        default { puts "chain_fsweep: unknown option $k"; exit 2 } }
}
set corners [expr {$cset eq "ci" ? [corners::get ci] : [list [corners::lookup [expr {$cset eq "tt" ? "tt_1v80_27" : $cset}]]]}]
set ctl "set wr_singlescale\nset wr_vecnames\noption numdgt=10
alter @vs\[acmag\] = 1
ac lin $npt $f0 $f1
let s11 = db(2*v(rfin)-1)
let ai = mag(v(xc.xip)-v(xc.xin))
let aq = mag(v(xc.xqp)-v(xc.xqn))
wrdata fs_rf.txt s11 ai aq
alter @vs\[acmag\] = 0
alter @iiji\[acmag\] = 1
alter @iijq\[acmag\] = 1
ac lin $npt $f0 $f1
let zxi = mag(v(xc.xip)-v(xc.xin))
let zxq = mag(v(xc.xqp)-v(xc.xqn))
wrdata fs_zx.txt zxi zxq
ac lin 1 1e6 1e6
let zti = mag(v(outip)-v(outin))
let ztq = mag(v(outqp)-v(outqn))
echo \"zt_i \$&zti\" >> result.txt
echo \"zt_q \$&ztq\" >> result.txt
echo \"op_ok \$okall\" >> result.txt
.endc"
set jobs {}
foreach c $corners {
    set name [lindex $c 0]
    foreach p {i q} {
        set src [file join $root build chain tb_chain_iq $name $p]
        if {![file exists [file join $src pins.inc]]} { puts "chain_fsweep: no pass-2 deck at $src (make chain-iq first)"; exit 1 }
        set g [file join $root build chain fsweep $name $p]; file mkdir $g
        foreach old [glob -nocomplain -directory $g *.txt *.raw] { file delete $old }
        file copy -force [file join $src corner.inc] [file join $src pins.inc] $g
        set f [open [file join $src tb_chain_iq.spice]]; set deck [read $f]; close $f
        set cut [string first "* pass1-end" $deck]
        if {$cut < 0} { puts "chain_fsweep: tb_chain_iq has no pass1-end marker"; exit 1 }
        set f [open [file join $g fsweep.spice] w]; puts $f "[string range $deck 0 $cut-1]$ctl[string range $deck [string last .endc $deck]+5 end]"; close $f
        lappend jobs [list fsweep/$name/$p $g fsweep.spice]
    }
}
ngs::run $jobs
# columns of a wrdata file with a single scale: header line of names, then rows
proc cols {file} {
    set f [open $file]; set lines [split [string trim [read $f]] \n]; close $f
    set names [lindex $lines 0]; set out {}
    foreach l [lrange $lines 1 end] { foreach n $names v $l { dict lappend out $n $v } }
    return $out
}
proc kv {file key} {
    set f [open $file]; set t [read $f]; close $f
    if {![regexp -line "^$key (\\S+)" $t -> v]} { return "" }; return $v
}
set curves {}; set bad 0; set band {}
foreach c $corners {
    set name [lindex $c 0]
    set d [file join $root build chain fsweep $name]
    set ok 1
    foreach p {i q} { if {[kv [file join $d $p result.txt] op_ok] ne "1"} { set ok 0 } }
    if {!$ok} { puts "chain_fsweep: $name: op check failed"; incr bad; continue }
    set rfi [cols [file join $d i fs_rf.txt]]; set rfq [cols [file join $d q fs_rf.txt]]
    set zxi [cols [file join $d i fs_zx.txt]]; set zxq [cols [file join $d q fs_zx.txt]]
    set zti [kv [file join $d i result.txt] zt_i]; set ztq [kv [file join $d q result.txt] zt_q]
    set k [expr {2*sqrt(2)/acos(-1)}]
    set rows {}; set gw ""; set sw ""
    foreach f [dict get $rfi frequency] ai [dict get $rfi ai] aq [dict get $rfq aq] xi [dict get $zxq zxi] xq [dict get $zxi zxq] \
            si [dict get $rfi s11] sq [dict get $rfq s11] {
        set gi [expr {20*log10($k*$ai/$xi*$zti)}]; set gq [expr {20*log10($k*$aq/$xq*$ztq)}]
        set g [expr {min($gi, $gq)}]; set s [expr {max($si, $sq)}]
        lappend rows [list $f $gi $gq $si $sq]
        if {$f >= 2.3e9 - 1 && $f <= 2.5e9 + 1} {
            if {$gw eq "" || $g < $gw} { set gw $g }
            if {$sw eq "" || $s > $sw} { set sw $s }
        }
    }
    set f [open [file join $root build chain fsweep $name.txt] w]
    puts $f "# freq_hz gain_i_db gain_q_db s11_i_db s11_q_db   (static form, $name)"
    foreach r $rows { puts $f [join [lmap v $r {format %.6g $v}] " "] }
    close $f
    puts [format "chain_fsweep: %-12s gain (worse of I/Q) over 2.3-2.5 GHz >= %.2f dB, S11 <= %.2f dB" $name $gw $sw]
    lappend curves $name $rows
}
if {$bad || ![llength $curves]} { exit 1 }

# ---- plot: gain (top panel) and S11 (bottom panel) against RF frequency, worse of I and Q, one colour per corner
source [file join $here spec.tcl]
source [file join $here svg.tcl]
foreach r [spec::rows] { set lim([dict get $r id]) [dict get $r limit] }
set W 700; set L 70; set PW 580; set PH 200
set colors {tt_1v80_27 black ss_1v62_125 blue ff_1v98_m40 red}
proc X {f} { expr {$::L + ($f - $::f0)/($::f1 - $::f0)*$::PW} }
# one panel at top T: y range lo..hi, step, label, limit, column picker
proc panel {T lo hi step ylab limv limlab pick} {
    global L PW PH f0 f1 curves colors
    set Y [list apply {{v lo hi T PH} { set v [expr {min(max($v,$lo),$hi)}]; expr {$T + $PH*(1-($v-$lo)/double($hi-$lo))} }}]
    set s ""
    foreach {x1 y1 x2 y2} [list $L $T [expr {$L+$PW}] $T $L [expr {$T+$PH}] [expr {$L+$PW}] [expr {$T+$PH}] $L $T $L [expr {$T+$PH}] [expr {$L+$PW}] $T [expr {$L+$PW}] [expr {$T+$PH}]] {
        append s [svg::ln $x1 $y1 $x2 $y2 black] }
    append s "<polygon points='[X 2.3e9],$T [X 2.5e9],$T [X 2.5e9],[expr {$T+$PH}] [X 2.3e9],[expr {$T+$PH}]' fill='#eeeeee'/>\n"
    for {set f $f0} {$f <= $f1 + 1} {set f [expr {$f + 2e8}]} {
        set x [X $f]; append s [svg::ln $x $T $x [expr {$T+$PH}] #cccccc]
        append s "<text x='[expr {$x-9}]' y='[expr {$T+$PH+14}]' font-size='11'>[format %.1f [expr {$f/1e9}]]</text>\n"
    }
    for {set v $lo} {$v <= $hi + 1e-9} {set v [expr {$v + $step}]} {
        set y [{*}$Y $v $lo $hi $T $PH]; append s [svg::ln $L $y [expr {$L+$PW}] $y #cccccc]
        append s "<text x='[expr {$L-30}]' y='[expr {$y+4}]' font-size='11'>[format %g $v]</text>\n"
    }
    set yl [{*}$Y $limv $lo $hi $T $PH]
    append s [svg::hdash $L [expr {$L+$PW}] $yl green] "<text x='[expr {$L+6}]' y='[expr {$yl-4}]' fill='green' font-size='11'>$limlab</text>\n"
    append s "<text x='14' y='[expr {$T+$PH/2}]' transform='rotate(-90 14 [expr {$T+$PH/2}])' font-size='12' text-anchor='middle'>$ylab</text>\n"
    foreach {name rows} $curves {
        set xy {}; foreach r $rows { lappend xy [X [lindex $r 0]] [{*}$Y [apply $pick $r] $lo $hi $T $PH] }
        append s [svg::path $xy [dict get $colors $name]]
    }
    return $s
}
set H [expr {2*$PH + 150}]
set s "<svg xmlns='http://www.w3.org/2000/svg' width='$W' height='$H' font-family='DejaVu Sans' font-size='12'>\n<rect width='$W' height='$H' fill='white'/>\n"
append s "<text x='$L' y='20' font-size='14'>Chain gain and S11 vs RF frequency (static form, worse of I and Q)</text>\n"
append s [panel 35 30 45 5 "conversion gain (dB)" $lim(gain) "gain limit $lim(gain) dB" {r {expr {min([lindex $r 1], [lindex $r 2])}}}]
append s [panel [expr {35+$PH+40}] -30 0 5 "S11 (dB)" $lim(s11) "S11 limit $lim(s11) dB" {r {expr {max([lindex $r 3], [lindex $r 4])}}}]
append s "<text x='[expr {$L+$PW/2-50}]' y='[expr {$H-12}]'>RF frequency (GHz); band 2.3-2.5 GHz shaded</text>\n"
set lx [expr {$L + $PW - 130}]; set ly [expr {35 + $PH - 45}]
foreach {name rows} $curves {
    append s [svg::ln $lx $ly [expr {$lx+24}] $ly [dict get $colors $name] 2] "<text x='[expr {$lx+30}]' y='[expr {$ly+4}]' font-size='11'>$name</text>\n"
    incr ly 15
}
append s "</svg>\n"
svg::save $s [file join $root doc chain_gain_freq] chain_fsweep
