# Out-of-band 1 dB compression of the chain (original Fig. 20): small-signal gain at 2.4 GHz against a blocker 200 MHz
# away, static-LO form on tb_chain_iip3's decks (I+ on, held at tb_chain_iq's settled op; make chain-iip3 first).
# usage: tclsh check/chain_p1db.tcl ?-set tt|ci|<corner>? ?-nosim?   (long: one ~8 min transient per blocker level and
# corner; -nosim: only the figures and the plot from the transients already run)
# Per blocker level: the wanted EMF tone at 2.4 GHz (-40 dBm available) and the blocker at 2.6 GHz, 50 ns, the I half's
# RF current (differential voltage across C1, as tb_chain_iq's a) DFT'd at 2.4 GHz with a Hann window over the deck's
# saved interval (tb_chain_iip3's: 20-30 ns, pins released at 0 ns, since issue 13; 30-40 ns before);
# compression = that amplitude per EMF against the small-signal a of tb_chain_iq's .ac (same deck, same op). P1dB = the
# blocker level (available power) where the wanted gain is 1 dB down, interpolated; writes build/chain/p1db/<corner>.txt,
# build/meas_p1db/tb_chain_p1db__<corner>.meas (key p1db_oob_dbm) and doc/chain_p1db.svg/.png.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here corners.tcl]
source [file join $here ngspice.tcl]
source [file join $here chain_post.tcl]
source [file join $here svg.tcl]
set cset tt; set sim 1
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] { -set { set cset [lindex $argv [incr i]] } -nosim { set sim 0 } default { puts "chain_p1db: unknown option [lindex $argv $i]"; exit 2 } }
}
set corners [expr {$cset eq "ci" ? [corners::get ci] : [list [corners::lookup [expr {$cset eq "tt" ? "tt_1v80_27" : $cset}]]]}]
set wanted_dbm -40
set levels {-30 -15 -9 -6 -4 -2 0}
proc kv {file key} {
    if {![file exists $file]} { return "" }
    set f [open $file]; set t [read $f]; close $f
    if {![regexp -line "^$key (\\S+)" $t -> v]} { return "" }; return $v
}
# count limit (check/ngspice.tcl): a tran stops and its run fails at 10000 written points (the 20-30 ns window at 4 ps:
# about 2500)
dict set ngs::limits tranpoints 10000
set win {}
set jobs {}
foreach c $corners {
    set name [lindex $c 0]
    set src [file join $root build chain tb_chain_iip3 $name l0]
    if {![file exists [file join $src spins.inc]] || ![file exists [file join $src tb_chain_iip3.spice]]} {
        puts "chain_p1db: no tb_chain_iip3 deck at $src (make chain-iip3 first)"; exit 1
    }
    set f [open [file join $src tb_chain_iip3.spice]]; set deck [read $f]; close $f
    # chain_run writes the deck with op_ok 1 only when tb_chain_iq's pass-1 op of the corner was valid
    if {![string match {*echo "op_ok 1"*} $deck]} { puts "chain_p1db: the deck at $src has no valid op (make chain-iq first)"; exit 1 }
    # the DFT window is the deck's saved interval: tran <step> <stop> <start>
    if {![regexp -line {^tran \S+ (\S+) (\S+)} $deck -> t1 t0]} { puts "chain_p1db: no tran line in $src"; exit 1 }
    dict set win $name [list $t0 $t1]
    set k 0
    foreach lv $levels {
        set g [file join $root build chain p1db $name b$k]; file mkdir $g; incr k
        if {!$sim} continue
        foreach old [glob -nocomplain -directory $g *.txt *.dat] { file delete $old }
        file copy -force [file join $src corner.inc] [file join $src spins.inc] $g
        set t [regsub {alter @vs\[sin\] = \[[^\]]*\]} $deck "alter @vs\[sin\] = \[ 0 [chainpost::emfamp $wanted_dbm] 2.4e9 \]"]
        set t [regsub {alter @vs2\[sin\] = \[[^\]]*\]} $t "alter @vs2\[sin\] = \[ 0 [chainpost::emfamp $lv] 2.6e9 \]"]
        if {$t eq $deck} { puts "chain_p1db: tone lines not found in $src"; exit 1 }
        set f [open [file join $g tb_chain_p1db.spice] w]; puts $f $t; close $f
        lappend jobs [list p1db/$name/b$lv $g tb_chain_p1db.spice]
    }
}
ngs::run $jobs
set curves {}; set bad 0
file mkdir [file join $root build meas_p1db]
foreach c $corners {
    set name [lindex $c 0]
    set iq [file join $root build chain tb_chain_iq $name i result.txt]
    set a [expr {hypot([kv $iq rf_i_re], [kv $iq rf_i_im])}]
    set pts {}; set k 0
    foreach lv $levels {
        set g [file join $root build chain p1db $name b$k]; incr k
        if {[kv [file join $g result.txt] op_ok] ne "1" || ![file exists [file join $g ip3.dat]]} { puts "chain_p1db: $name blocker $lv dBm: no result"; incr bad; continue }
        lassign [chainpost::tdat [file join $g ip3.dat]] t x
        set w [chainpost::hannamp $t $x {*}[dict get $win $name] 2.4e9]
        lappend pts $lv [expr {20*log10($w/[chainpost::emfamp $wanted_dbm]/$a)}]
    }
    # P1dB: first crossing of -1 dB, linear in dB between levels
    set p1 ""
    foreach {l0 g0} [lrange $pts 0 end-2] {l1 g1} [lrange $pts 2 end] {
        if {$l1 ne "" && $p1 eq "" && $g0 > -1 && $g1 <= -1} { set p1 [expr {$l0 + ($l1-$l0)*(-1-$g0)/($g1-$g0)}] }
    }
    set f [open [file join $root build chain p1db $name.txt] w]
    puts $f "# blocker_dbm gain_change_db   ($name, wanted $wanted_dbm dBm at 2.4 GHz, blocker at 2.6 GHz)"
    foreach {l g} $pts { puts $f [format "%g %.4f" $l $g] }
    close $f
    set f [open [file join $root build meas_p1db tb_chain_p1db__$name.meas] w]
    puts $f "bench tb_chain_p1db\ncorner $name\np1db_oob_dbm [expr {$p1 eq "" ? "not_reached" : [format %.2f $p1]}]"
    foreach {l g} $pts { puts $f "gain_change_db_at_[string map {- m} $l] [format %.4f $g]" }
    close $f
    puts "chain_p1db: $name: [join [lmap {l g} $pts {format {%g dBm: %.2f dB} $l $g}] {, }]; P1dB [expr {$p1 eq "" ? "not reached" : [format %.2f $p1]}] dBm"
    lappend curves $name $pts $p1
}
# plot: gain change against blocker level, one colour per corner
set W 640; set H 400; set L 70; set T 40; set PW 520; set PH 290
set xlo [lindex $levels 0]; set xhi [lindex $levels end]; set ylo -4.0; set yhi 1.0
proc X {v} { expr {$::L + $::PW*($v - $::xlo)/double($::xhi - $::xlo)} }
proc Y {v} { set v [expr {min(max($v, $::ylo), $::yhi)}]; expr {$::T + $::PH*(1 - ($v - $::ylo)/($::yhi - $::ylo))} }
set s "<svg xmlns='http://www.w3.org/2000/svg' width='$W' height='$H' font-family='DejaVu Sans' font-size='11'>\n<rect width='$W' height='$H' fill='white'/>\n"
append s "<text x='$L' y='22' font-size='13'>Chain: 2.4 GHz gain change against a blocker at 2.6 GHz (static LO, I path)</text>\n"
for {set v $xlo} {$v <= $xhi} {incr v 5} { set x [X $v]; append s [svg::ln $x $T $x [expr {$T+$PH}] #cccccc] "<text x='[expr {$x-8}]' y='[expr {$T+$PH+14}]'>$v</text>\n" }
for {set v $ylo} {$v <= $yhi} {set v [expr {$v + 1}]} { set y [Y $v]; append s [svg::ln $L $y [expr {$L+$PW}] $y #cccccc] "<text x='[expr {$L-24}]' y='[expr {$y+4}]'>[format %g $v]</text>\n" }
append s [svg::ln $L $T [expr {$L+$PW}] $T black][svg::ln $L [expr {$T+$PH}] [expr {$L+$PW}] [expr {$T+$PH}] black][svg::ln $L $T $L [expr {$T+$PH}] black][svg::ln [expr {$L+$PW}] $T [expr {$L+$PW}] [expr {$T+$PH}] black]
append s [svg::hdash $L [expr {$L+$PW}] [Y -1] green] "<text x='[expr {$L+6}]' y='[expr {[Y -1]-4}]' fill='green'>-1 dB</text>\n"
append s "<text x='[expr {$L+$PW/2-80}]' y='[expr {$H-10}]'>blocker available power (dBm)</text>\n"
append s "<text x='14' y='[expr {$T+$PH/2}]' transform='rotate(-90 14 [expr {$T+$PH/2}])' text-anchor='middle'>gain change (dB)</text>\n"
set colors {tt_1v80_27 black ss_1v62_125 blue ff_1v98_m40 red}
set ly [expr {$T + $PH - 60}]
foreach {name pts p1} $curves {
    set col [expr {[dict exists $colors $name] ? [dict get $colors $name] : "gray"}]
    set xy {}; foreach {l g} $pts { lappend xy [X $l] [Y $g] }
    append s [svg::path $xy $col 1.8]
    append s [svg::ln [expr {$L+20}] $ly [expr {$L+44}] $ly $col 2] "<text x='[expr {$L+50}]' y='[expr {$ly+4}]'>$name: P1dB [expr {$p1 eq "" ? "not reached" : [format "%.1f dBm" $p1]}]</text>\n"
    incr ly 15
}
append s "</svg>\n"
svg::save $s [file join $root doc chain_p1db] chain_p1db
exit [expr {$bad ? 1 : 0}]
