# LO-running S11 of the chain at its 50 ohm port, b/a by DFT of a transient: the second method beside tb_chain_iq's static .ac S11.
# usage: tclsh check/chain_s11tran.tcl ?-set tt|ci|<corner>? ?-tones {frf:flo ...}? ?-settle 3n? ?-win 10n? ?-shift 1n? ?-step 4p? ?-level -40? ?-window rect|hann? ?-post 1?   (make chain-iq first; -post 1: figures from the last run)
# Per corner and tone: the I deck of tb_chain_iq (build/chain/tb_chain_iq/<corner>/i: its netlist, corner.inc and
# pins.inc, so the op chain-iq checked; the 1 MH pins hold it at t = 0 and are open at RF) with the static LO and the
# gate drivers replaced by tb_chain_gain's ideal 25 % quadrature LO (0..VDD, 15 ps edges) and one sine of available
# power `level` dBm at frf from the 50 ohm source. The LO pins sit at their mean VDD/4 in the op (node lom), so the 2 pF
# gate coupling capacitors start at their periodic charge: the run is periodic after ~1 ns. Port voltage V = v(rfin),
# current into the port I = (v(rfs) - v(rfin))/50, a = (V + 50 I)/2 = v(rfs)/2, b = (V - 50 I)/2 = V - v(rfs)/2; S11 =
# b/a at frf from a DFT of the last `win` of the run (frf and flo on the grid 1/win, checked: the window holds whole
# periods of the tone, the LO and every mixing product, so the rectangular window separates them exactly). Tones: the
# band edges and centre, the LO 100 MHz below each (the LO tunes with the channel; IF 100 MHz keeps the window at 10 ns;
# measured at tt, 2.4 GHz: IF +50 MHz within 0.07 dB / 0.5 deg of it, IF -100 MHz (LO above) 0.14 dB / 1 deg, an
# in-channel IF of +10 MHz (100 ns window, -50 dBm) 0.09 dB / 5.8 deg). Per tone also the same DFT over a window `shift`
# earlier (a periodic run gives the same figure: s11_tran_periodic_db, the largest difference), the wave leaving at the
# LO image 2 flo - frf (s11_image_<f>_db, info), and the static S11 at frf, complex, from tb_chain_iq's I deck (.ac on
# its pinned op): per-tone differences in dB, degrees and as |S_tran - S_static|/|S_static| (a swapped sign of b shows as
# 180 deg, a swapped port current as |S11| inverted, swapped band edges as ~18 deg). Writes
# build/meas/tb_chain_s11tran__<corner>.meas; judges no limit (the caller holds the agreement against spec/). Exit 1 if
# a figure is missing or not a number.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here corners.tcl]
source [file join $here ngspice.tcl]
source [file join $here chain_pins.tcl]
source [file join $here spec.tcl]
set cset tt; set post 0; set step 4p; set settle 3n; set win 10n; set shift 1n; set window rect; set level -40
set tones {2.3e9:2.2e9 2.4e9:2.3e9 2.5e9:2.4e9}
foreach {k v} $argv {
    switch -- $k {
        -set { set cset $v } -step { set step $v } -settle { set settle $v } -win { set win $v } -shift { set shift $v }
        -window { set window $v } -level { set level $v } -tones { set tones $v } -post { set post $v }
        default { puts "chain_s11tran: unknown option $k"; exit 2 }
    }
}
if {$window ni {rect hann}} { puts "chain_s11tran: -window rect or hann"; exit 2 }
# SPICE number (4p, 10n, 2.4e9) -> double (ngs::num), or a clear exit
proc num {s} {
    if {[catch {ngs::num $s} v]} { puts "chain_s11tran: not a number: $s"; exit 2 }
    return $v
}
set winv [num $win]; set shiftv [num $shift]
set tstop [expr {[num $settle] + $winv}]
if {[num $settle] < $shiftv} { puts "chain_s11tran: -settle must be >= -shift"; exit 2 }
# key of a tone: 2.4e9 -> 2g4
proc fkey {f} { string map {. g} [string trimright [string trimright [format %.3f [expr {$f/1e9}]] 0] .] }
foreach tn $tones {
    if {[llength [split $tn :]] != 2} { puts "chain_s11tran: tone $tn is not frf:flo"; exit 2 }
    lassign [split $tn :] frf flo
    foreach f [list $frf $flo] {
        set c [expr {$f*$winv}]
        if {abs($c - round($c)) > 1e-6} { puts "chain_s11tran: $f Hz is not on the 1/$win grid"; exit 2 }
    }
    # a periodic rectangular window separates whole bins; Hann leaks into the next bin (the LO must be 2 bins away)
    if {abs($frf - $flo) < ($window eq "hann" ? 2.0 : 1.0)/$winv - 1} { puts "chain_s11tran: tone $frf too close to its LO for a $window window of $win"; exit 2 }
}
set corners [expr {$cset eq "ci" ? [corners::get ci] : [list [corners::lookup [expr {$cset eq "tt" ? "tt_1v80_27" : $cset}]]]}]
set emf [expr {sqrt(8*50*pow(10, $level/10.0)*1e-3)}]

# the transient deck: tb_chain_iq's netlist with the LO running, no gate drivers, one RF tone, this control
proc trandeck {text frf flo} {
    global emf step tstop winv shiftv
    set n 0
    foreach {re by} [list {(?n)^\.param flo=\S+$} ".param flo=$flo" \
                         {(?n)^VS rfs rfs2 .*$} "VS rfs rfs2 dc 0 sin(0 $emf $frf)" \
                         {(?n)^VS2 rfs2 0 .*$} "VS2 rfs2 0 0"] {
        incr n [regsub $re $text $by text]
    }
    # tb_chain_gain's LO, returned to node lom: VDD/4 (the LO's mean) in the op, 0 from 1 ps on
    foreach {a ph} {0 0.00 90 0.25 180 0.50 270 0.75} {
        set by "VL$a lo$a lom pulse(0 {vdd} {$ph/flo} 15p 15p {0.25/flo-15p} {1/flo})"
        if {$a == 0} { set by "VLOM lom 0 pulse({vdd/4} 0 0 1p 1p 1 2)\n$by" }
        incr n [regsub "(?n)^VL$a lo$a 0 .*$" $text $by text]
    }
    # the static bench's gate drivers go: the AC-coupled LO drives the gates
    incr n [regsub -all {(?n)^BG(0|90|180|270) .*$} $text "* gate driver removed: LO running" text]
    if {$n != 11} { puts "chain_s11tran: tb_chain_iq deck: 11 substitutions expected, $n made"; exit 1 }
    set c0 [string first .control $text]; set c1 [string last .endc $text]
    if {$c0 < 0 || $c1 < $c0} { puts "chain_s11tran: tb_chain_iq deck without a control block"; exit 1 }
    set ctl ".control
set num_threads=1
option method=gear
echo \"# tb_chain_s11tran\" > result.txt
op
set filetype=ascii
write op.raw
save v(rfin) v(rfs)
tran $step $tstop [expr {$tstop - $winv - $shiftv}]
linearize v(rfin) v(rfs)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata s11t.dat v(rfin) v(rfs)
echo \"tran_done 1\" >> result.txt
rusage
"
    return "[string range $text 0 $c0-1]$ctl[string range $text $c1 end]"
}
# the static deck: tb_chain_iq's I deck itself (I+ held on) to its op check, then complex S11 at each tone
proc staticdeck {text} {
    global tones
    set c0 [string first .control\n $text]
    if {$c0 < 0} { puts "chain_s11tran: tb_chain_iq deck without a control block"; exit 1 }
    set text [string replace $text $c0 $c0+8 ".control\nset num_threads=1\n"]
    set c1 [string first "* pass1-end" $text $c0]
    if {$c1 < 0} { puts "chain_s11tran: tb_chain_iq has no pass1-end marker"; exit 1 }
    set ctl "alter @vs\[acmag\] = 1\n"
    foreach tn $tones {
        set frf [lindex [split $tn :] 0]; set k [fkey $frf]
        append ctl "ac lin 1 $frf $frf\nlet g = 2*v(rfin)-1\nlet t = real(g)\necho \"st_${k}_re \$&t\" >> result.txt\nlet t = imag(g)\necho \"st_${k}_im \$&t\" >> result.txt\n"
    }
    append ctl "echo \"op_ok \$okall\" >> result.txt\nrusage\n"
    return "[string range $text 0 $c1-1]$ctl[string range $text [string last .endc $text] end]"
}

set jobs {}; set plan {}
foreach c $corners {
    set name [lindex $c 0]
    set src [file join $root build chain tb_chain_iq $name i]
    if {![file exists [file join $src pins.inc]] || ![file exists [file join $src tb_chain_iq.spice]]} {
        puts "chain_s11tran: no pass-2 deck of tb_chain_iq at $src (make chain-iq first)"; exit 1
    }
    set f [open [file join $src tb_chain_iq.spice]]; set text [read $f]; close $f
    set d [file join $root build chain tb_chain_s11tran $name]
    foreach {sub deck} [concat {*}[lmap tn $tones {list f[fkey [lindex [split $tn :] 0]] [trandeck $text {*}[split $tn :]]}] [list static [staticdeck $text]]] {
        set g [file join $d $sub]
        lappend jobs [list tb_chain_s11tran/$name/$sub $g tb_chain_s11tran.spice]
        if {$post} continue
        file mkdir $g
        foreach old [glob -nocomplain -directory $g *.txt *.dat *.raw *.log] { file delete $old }
        file copy -force [file join $src corner.inc] [file join $src pins.inc] $g
        set f [open [file join $g tb_chain_s11tran.spice] w]; puts $f $deck; close $f
    }
    dict set plan $name $d
}
# count limit (check/ngspice.tcl): the window and its 1 ns shift at 4 ps write ~2750 points; a stuck run stops at 20000
dict set ngs::limits tranpoints 20000
set t0 [clock milliseconds]
if {!$post} {
    ngs::run $jobs
    puts "chain_s11tran: [llength $jobs] run(s) in [expr {([clock milliseconds]-$t0)/1000.0}] s wall, NGSPICE_JOBS=[ngs::jobs]"
}

# complex DFT sum x w e^{-j 2 pi f t} over n samples from index i0 (w: rectangular, or the periodic Hann window)
proc dft {t x i0 n f window} {
    set pi [expr {acos(-1)}]; set re 0.0; set im 0.0
    for {set m 0} {$m < $n} {incr m} {
        set w [expr {$window eq "hann" ? 0.5 - 0.5*cos(2*$pi*$m/$n) : 1.0}]
        set ph [expr {2*$pi*$f*[lindex $t $i0+$m]}]
        set xx [expr {$w*[lindex $x $i0+$m]}]
        set re [expr {$re + $xx*cos($ph)}]; set im [expr {$im - $xx*sin($ph)}]
    }
    list $re $im
}
# The window of length win ending at tend on the linearized grid: {i0 n}, {} if the data fall short
proc winidx {t tend win} {
    set np [llength $t]
    if {$np < 2} { return {} }
    set dt [expr {([lindex $t end] - [lindex $t 0])/($np - 1)}]
    set n [expr {round($win/$dt)}]
    set i0 [expr {round(($tend - $win - [lindex $t 0])/$dt)}]
    if {$i0 < 0 || $i0 + $n > $np || abs($n*$dt - $win) > 1e-3*$dt} { return {} }
    list $i0 $n
}
# complex b(fo)/a(frf) over the window ending at tend: a = Vs/2, b = V - Vs/2, so b/a = (2 V(fo) - Vs(fo))/Vs(frf);
# fo = frf: S11 = 2 V/Vs - 1. A common window scale cancels in the ratio. {} if the data fall short.
proc bawin {t vin vs frf tend win window {fo ""}} {
    if {$fo eq ""} { set fo $frf }
    set w [winidx $t $tend $win]
    if {![llength $w]} { return {} }
    lassign $w i0 n
    lassign [dft $t $vin $i0 $n $fo $window] vr vi
    lassign [dft $t $vs $i0 $n $fo $window] xr xi
    lassign [dft $t $vs $i0 $n $frf $window] sr si
    set m [expr {$sr*$sr + $si*$si}]
    if {$m <= 0} { return {} }
    set br [expr {2*$vr - $xr}]; set bi [expr {2*$vi - $xi}]
    list [expr {($br*$sr + $bi*$si)/$m}] [expr {($bi*$sr - $br*$si)/$m}]
}
proc db {g} { expr {10*log10([lindex $g 0]**2 + [lindex $g 1]**2)} }
proc deg {g} { expr {atan2([lindex $g 1], [lindex $g 0])*180/acos(-1)} }
# phase difference wrapped to (-180, 180]
proc dphase {a b} { set d [expr {fmod($a - $b + 540.0, 360.0) - 180.0}]; expr {$d == -180.0 ? 180.0 : $d} }
proc isnum {v} { string is double -strict $v }
# seconds of one ngspice run (its rusage line; the runs set num_threads=1: one core each)
proc runsec {g} {
    set sec 0.0
    if {[file exists [file join $g tb_chain_s11tran.log]]} {
        set f [open [file join $g tb_chain_s11tran.log]]; regexp {Total elapsed time \(seconds\) = (\S+)} [read $f] -> sec; close $f
    }
    return $sec
}
# pin currents of a pinned op above this (nA) mean it is not the op chain-iq checked (chain_run's limit)
set pin_max_na [spec::limit pin_max_na]
set bad 0
set measdir [file join $root build meas]; file mkdir $measdir
foreach c $corners {
    set name [lindex $c 0]
    set d [dict get $plan $name]
    set out [dict create]; set need {}
    set worst ""; set pm -1; set per 0.0; set cpu 0.0
    set iq [readvals [file join $root build chain tb_chain_iq $name i]]
    set iqok [expr {[dict exists $iq op_ok] && [dict get $iq op_ok] == 1}]
    if {!$iqok} { puts "chain_s11tran: $name: tb_chain_iq's I deck has no valid op" }
    set st [readvals [file join $d static]]
    set stok [expr {$iqok && [dict exists $st op_ok] && [dict get $st op_ok] == 1}]
    foreach tn $tones {
        lassign [split $tn :] frf flo
        set fk [fkey $frf]; set k s11_tran_$fk; set g [file join $d f$fk]
        lappend need $k s11_xcheck_${fk}_db s11_xcheck_${fk}_deg
        set v [readvals $g]
        set pmx [pinmax [rawop [file join $g op.raw]]]
        set pm [expr {max($pm, $pmx)}]
        set cpu [expr {$cpu + [runsec $g]}]
        if {!$iqok || ![dict exists $v tran_done] || $pmx < 0 || $pmx > $pin_max_na || ![file exists [file join $g s11t.dat]]} {
            puts "chain_s11tran: $name $fk GHz: no valid run (pins [format %.3g $pmx] nA; log [file join $g tb_chain_s11tran.log])"; continue
        }
        set f [open [file join $g s11t.dat]]; set lines [split [string trim [read $f]] \n]; close $f
        set t {}; set vin {}; set vs {}
        foreach l [lrange $lines 1 end] { if {[llength $l] == 3} { lassign $l tt a b; lappend t $tt; lappend vin $a; lappend vs $b } }
        set r [bawin $t $vin $vs $frf $tstop $winv $window]
        set rs [bawin $t $vin $vs $frf [expr {$tstop - $shiftv}] $winv $window]
        if {![llength $r] || ![llength $rs]} { puts "chain_s11tran: $name $fk GHz: the run does not cover the windows"; continue }
        dict set out $k [format %.3f [db $r]]
        dict set out ${k}_deg [format %.2f [deg $r]]
        dict set out lo_${fk}_hz [format %.6g $flo]
        set per [expr {max($per, abs([db $r] - [db $rs]))}]
        # info, what the static form cannot show: the wave leaving the port at the LO image 2 flo - frf per incident a
        # (the mixer's time variation seen at the port)
        set im [bawin $t $vin $vs $frf $tstop $winv $window [expr {2*$flo - $frf}]]
        if {[llength $im]} { dict set out s11_image_${fk}_db [format %.2f [db $im]] }
        if {$worst eq "" || [db $r] > $worst} { set worst [db $r] }
        # static S11 at the tone (I+ on) and the per-tone differences, LO-running minus static
        if {$stok && [dict exists $st st_${fk}_re] && [isnum [dict get $st st_${fk}_re]] && [isnum [dict get $st st_${fk}_im]]} {
            set s [list [dict get $st st_${fk}_re] [dict get $st st_${fk}_im]]
            dict set out s11_static_$fk [format %.3f [db $s]]
            dict set out s11_static_${fk}_deg [format %.2f [deg $s]]
            dict set out s11_xcheck_${fk}_db [format %.3f [expr {[db $r] - [db $s]}]]
            dict set out s11_xcheck_${fk}_deg [format %.2f [dphase [deg $r] [deg $s]]]
            # the same as one figure: |S11_tran - S11_static| / |S11_static|
            dict set out s11_xcheck_${fk}_rel [format %.4f [expr {hypot([lindex $r 0]-[lindex $s 0], [lindex $r 1]-[lindex $s 1])/hypot([lindex $s 0], [lindex $s 1])}]]
        }
    }
    set ntone [llength $tones]
    set w missing
    if {$worst ne "" && [llength [lsearch -all -regexp [dict keys $out] {^lo_.*_hz$}]] == $ntone} { set w [format %.3f $worst] }
    set out [dict merge [dict create s11_tran_worst $w] $out]
    dict set out s11_tran_periodic_db [format %.4f $per]
    # the per-tone agreement as three non-negative figures, for a max limit: largest |dB|, |deg| and relative vector error
    foreach {sk pk fmt} {s11_xcheck_abs_db _db %.3f s11_xcheck_abs_deg _deg %.2f s11_xcheck_rel_max _rel %.4f} {
        set vs [lmap tn $tones { set x s11_xcheck_[fkey [lindex [split $tn :] 0]]$pk; expr {[dict exists $out $x] ? abs([dict get $out $x]) : "missing"} }]
        dict set out $sk [if {"missing" in $vs} { list missing } else { format $fmt [tcl::mathfunc::max {*}$vs] }]
        lappend need $sk
    }
    dict set out pin_max_na [format %.3g $pm]
    dict set out run_s_tran [format %.1f $cpu]
    dict set out run_s_total [format %.1f [expr {$cpu + [runsec [file join $d static]]}]]
    # the static row figure (tb_chain_iq: worst of the I+ on and Q+ on states over 2.3-2.5 GHz) and the difference
    set s11st missing
    set sf [file join $measdir tb_chain_s11__$name.meas]
    if {[file exists $sf]} { set f [open $sf]; regexp -line {^s11 (\S+)} [read $f] -> s11st; close $f }
    dict set out s11_static $s11st
    dict set out s11_xcheck_diff_db missing
    if {[isnum $s11st] && [isnum [dict get $out s11_tran_worst]]} { dict set out s11_xcheck_diff_db [format %.3f [expr {[dict get $out s11_tran_worst] - $s11st}]] }
    set miss {}
    foreach k [concat s11_tran_worst s11_static s11_xcheck_diff_db $need] {
        if {![dict exists $out $k]} { dict set out $k missing }
        if {![isnum [dict get $out $k]]} { lappend miss $k }
    }
    set f [open [file join $measdir tb_chain_s11tran__$name.meas] w]
    puts $f "bench tb_chain_s11tran\ncorner $name"
    # a one-corner run (CI: tt) is the figure of that corner alone (the spec check needs no other corner)
    if {[dict size $plan] == 1} { puts $f "scope single" }
    puts $f "# LO-running S11: ideal 25 % LO, tones [join [lmap tn $tones {string map {: " LO "} $tn}] ", "] Hz at $level dBm; $window DFT over the last $win of $settle + $win (step $step, gear); static = tb_chain_s11 (row) and tb_chain_iq's I deck per tone"
    dict for {k v} $out { puts $f "$k $v" }
    close $f
    if {[llength $miss]} { incr bad; puts "chain_s11tran: $name: MISSING $miss" }
    puts "  tb_chain_s11tran/$name: [join [lmap {k v} $out {format %s=%s $k $v}] { }]"
}
exit [expr {$bad ? 1 : 0}]
