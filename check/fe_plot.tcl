# Front-end figures (doc/fe_*.svg, converted to PNG by ImageMagick) from the bench outputs in build/fe/<bench>/<corner>.
# usage: tclsh check/fe_plot.tcl   (plots what exists: S11 vs frequency at the CI corners, Z_AI against the hand curves
# at tt, IIP3 vs tone spacing (full form, build/fe/tb_fe_iip3/tt_1v80_27 after `make fe-full`), OOB blocker compression)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set doc [file join $root doc]
set corners {tt_1v80_27 ss_1v62_125 ff_1v98_m40}
set colors {tt_1v80_27 black ss_1v62_125 blue ff_1v98_m40 red}

# lines as thin filled polygons (check/svg.tcl: ImageMagick's SVG renderer ignores strokes)
source [file join [file dirname [file normalize [info script]]] svg.tcl]
interp alias {} ln {} svg::ln
# series: list of {name color dash points}; points {x y}; xlog 0/1; hlines: list of {y label}
proc plot {file title xl yl xlog xr yr series {hlines {}}} {
    lassign $xr x0v x1v; lassign $yr y0v y1v
    set W 680; set H 420; set L 70; set T 30; set PW 580; set PH 330
    set X [list apply {{v xlog x0v x1v L PW} {
        if {$xlog} { expr {$L + $PW*log10($v/$x0v)/log10($x1v/$x0v)} } else { expr {$L + $PW*($v-$x0v)/double($x1v-$x0v)} } }}]
    set Y [list apply {{v y0v y1v T PH} { set v [expr {min(max($v,$y0v),$y1v)}]; expr {$T + $PH*(1-($v-$y0v)/double($y1v-$y0v))} }}]
    set o "<svg xmlns='http://www.w3.org/2000/svg' width='$W' height='$H' font-family='DejaVu Sans' font-size='11'>\n<rect width='$W' height='$H' fill='white'/>\n"
    append o "<text x='$L' y='18' font-size='13'>$title</text>\n"
    append o [ln $L $T [expr {$L+$PW}] $T black][ln $L [expr {$T+$PH}] [expr {$L+$PW}] [expr {$T+$PH}] black][ln $L $T $L [expr {$T+$PH}] black][ln [expr {$L+$PW}] $T [expr {$L+$PW}] [expr {$T+$PH}] black]
    # grid: 6 divisions each way (decades when log)
    if {$xlog} { set xt {}; for {set e [expr {int(floor(log10($x0v)))}]} {$e <= int(ceil(log10($x1v)))} {incr e} { set v [expr {pow(10,$e)}]; if {$v >= $x0v && $v <= $x1v} { lappend xt $v } } } else {
        set xt {}; for {set k 0} {$k <= 6} {incr k} { lappend xt [expr {$x0v + $k*($x1v-$x0v)/6.0}] } }
    foreach v $xt { set x [{*}$X $v $xlog $x0v $x1v $L $PW]
        append o [ln $x $T $x [expr {$T+$PH}] #cccccc] "<text x='[expr {$x-12}]' y='[expr {$T+$PH+14}]'>[format %g $v]</text>\n" }
    for {set k 0} {$k <= 6} {incr k} { set v [expr {$y0v + $k*($y1v-$y0v)/6.0}]; set y [{*}$Y $v $y0v $y1v $T $PH]
        append o [ln $L $y [expr {$L+$PW}] $y #cccccc] "<text x='[expr {$L-40}]' y='[expr {$y+4}]'>[format %.4g $v]</text>\n" }
    append o "<text x='[expr {$L+$PW/2-40}]' y='[expr {$H-8}]'>$xl</text>\n<text x='12' y='[expr {$T+$PH/2}]' transform='rotate(-90 12 [expr {$T+$PH/2}])'>$yl</text>\n"
    foreach h $hlines { lassign $h v lab; set y [{*}$Y $v $y0v $y1v $T $PH]
        for {set xx $L} {$xx < $L+$PW} {set xx [expr {$xx+9}]} { append o [ln $xx $y [expr {$xx+5}] $y green] }
        append o "<text x='[expr {$L+$PW-150}]' y='[expr {$y-4}]' fill='green'>$lab</text>\n" }
    set k 0
    foreach s $series { lassign $s name color dash pts
        set prev {}; set seg 0
        foreach p $pts { lassign $p xv yv; if {$xv < $x0v || $xv > $x1v} continue
            set cur [list [{*}$X $xv $xlog $x0v $x1v $L $PW] [{*}$Y $yv $y0v $y1v $T $PH]]
            if {[llength $prev] && ($dash eq "" || $seg % 2 == 0)} { append o [ln {*}$prev {*}$cur $color 1.6] }
            set prev $cur; incr seg }
        foreach p $pts { lassign $p xv yv; if {$xv < $x0v || $xv > $x1v} continue
            if {[llength $pts] < 30} { append o "<circle cx='[format %.1f [{*}$X $xv $xlog $x0v $x1v $L $PW]]' cy='[format %.1f [{*}$Y $yv $y0v $y1v $T $PH]]' r='2.5' fill='$color'/>\n" } }
        append o "<text x='[expr {$L+10}]' y='[expr {$T+16+14*$k}]' fill='$color'>$name</text>\n"; incr k
    }
    append o "</svg>\n"
    set fh [open $file w]; puts -nonewline $fh $o; close $fh
    set png [file rootname $file].png
    if {[catch {exec convert $file $png} err]} { puts "fe_plot: convert failed for $file: $err" } else { puts "fe_plot: wrote $png" }
}
proc readdat {f {col 1}} {
    set pts {}
    if {![file exists $f]} { return {} }
    set fh [open $f]; foreach l [split [read $fh] \n] { if {[llength $l] > $col && [string is double -strict [lindex $l 0]]} { lappend pts [list [lindex $l 0] [lindex $l $col]] } }; close $fh
    return $pts
}
proc readcsv {f} {
    set rows {}
    if {![file exists $f]} { return {} }
    set fh [open $f]; gets $fh; while {[gets $fh l] >= 0} { if {$l ne ""} { lappend rows [split $l ,] } }; close $fh
    return $rows
}

# S11 vs frequency (static-LO .ac, 1.4-3.4 GHz)
set ser {}
foreach c $corners { set p [readdat [file join $root build fe tb_fe_s11 $c s11wide.dat]]
    if {[llength $p]} { lappend ser [list $c [dict get $colors $c] {} [lmap q $p {list [expr {[lindex $q 0]/1e9}] [lindex $q 1]}]] } }
if {[llength $ser]} { plot [file join $doc fe_s11.svg] "Front end S11 (static LO, balun + 2.4 pF series C)" "frequency (GHz)" "S11 (dB)" 0 {1.4 3.4} {-35 0} $ser {{-10 "limit -10 dB"}} }

# Z_AI against the hand curves, tt (fe_post writes zai.csv: f, plain sim, xcpl CM sim, xcpl diff sim, eq1 hand, eq7 hand)
set rows [readcsv [file join $root build fe tb_fe_zai tt_1v80_27 zai.csv]]
if {[llength $rows]} {
    set ser {}
    foreach col {1 2 4 5} name {{plain AI, sim} {NMOS/PMOS cross-coupled, CM, sim} {eq. (1) hand, dashed} {eq. (7) hand, dashed}} color {red blue red blue} dash {{} {} {5,3} {5,3}} {
        lappend ser [list $name $color $dash [lmap r $rows {list [lindex $r 0] [expr {20*log10(max([lindex $r $col],1e-3))}]}]] }
    plot [file join $doc fe_zai.svg] "Z_AI (tt 1.80 V 27 C): simulated vs hand" "frequency (Hz)" "|Z| (dB ohm)" 1 {1e6 3e9} {30 75} $ser
}

# IIP3 vs tone spacing (full form at tt if run; else the short form's two spacings at each corner)
set ser {}
foreach c $corners { set rows [readcsv [file join $root build fe tb_fe_iip3 $c iip3_sweep.csv]]
    if {![llength $rows]} continue
    set pts {}
    foreach r $rows { set d [lindex $r 0]; set v {}
        foreach {p i m} [lrange $r 1 end] { lappend v [list $p $i $m] }
        set v [lsort -real -index 0 $v]
        # IIP3 at each spacing from the adjacent pair with the IM3 slope nearest 3 (as fe_post), lower of the two
        set best {}; set bd 1e9
        for {set k 0} {$k < [llength $v]-1} {incr k} { lassign [lindex $v $k] p0 i0 m0; lassign [lindex $v [expr {$k+1}]] p1 i1 m1
            set sl [expr {($m1-$m0)/($p1-$p0)}]; if {abs($sl-3) < $bd} { set bd [expr {abs($sl-3)}]; set best [expr {min($i0,$i1)}] } }
        if {$best ne ""} { lappend pts [list $d $best] } }
    lappend ser [list $c [dict get $colors $c] {} [lsort -real -index 0 $pts]] }
if {[llength $ser]} { plot [file join $doc fe_iip3.svg] "Two-tone IIP3 vs tone spacing (static LO; short form: 171.4 and 200 MHz only)" "tone spacing d (MHz)" "IIP3 (dBm)" 1 {4 700} {-10 30} $ser {{0 "limit 0 dBm"}} }

# out-of-band blocker compression (blocker 200 MHz above the wanted tone)
set ser {}
foreach c $corners { set rows [readcsv [file join $root build fe tb_fe_p1db $c p1db_sweep.csv]]
    if {[llength $rows]} { lappend ser [list $c [dict get $colors $c] {} $rows] } }
if {[llength $ser]} { plot [file join $doc fe_p1db.svg] "Wanted-tone gain vs blocker level (blocker 200 MHz out of band)" "blocker (dBm available)" "wanted gain change (dB)" 0 {-40 8} {-4 1} $ser {{-1 "-1 dB"}} }
