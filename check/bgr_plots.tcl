# Plots of the bandgap (SVG written here, PNG by ImageMagick convert): VBG vs temperature at the CI corners, pre- and
# post-layout (doc/bgr_vbg_temp.png), start-up transient, 1 us VDD ramp, pre/post at the CI corners (doc/bgr_startup.png).
# usage: tclsh check/bgr_plots.tcl   (after make bgr-test: reads build/bgr/{pre,post}/tb_bgr_{temp,startup}/<corner>/)
source [file join [file dirname [info script]] corners.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
proc rd {f cols} {
    set h [open $f]; set out {}
    while {[gets $h l] >= 0} { if {[string is double -strict [lindex $l 0]]} { lappend out [lmap c $cols {lindex $l $c}] } }
    close $h; return $out
}
# one SVG line chart: series = list of {label colour dash points}
proc chart {file title xl yl xr yr series} {
    lassign $xr x0 x1 xs; lassign $yr y0 y1 ys
    set W 720; set H 440; set L 80; set R 20; set T 40; set B 60
    set px [list apply {{v x0 x1 L W R} {expr {$L + ($v-$x0)/($x1-$x0)*($W-$L-$R)}}}]
    set s "<svg xmlns='http://www.w3.org/2000/svg' width='$W' height='$H' font-family='sans-serif' font-size='12'>\n<rect width='$W' height='$H' fill='white'/>\n"
    append s "<text x='[expr {$W/2}]' y='22' text-anchor='middle' font-size='15'>$title</text>\n"
    set X {apply {{v x0 x1 L W R} {expr {$L + double($v-$x0)/($x1-$x0)*($W-$L-$R)}}}}
    set Y {apply {{v y0 y1 T H B} {expr {$H - $B - double($v-$y0)/($y1-$y0)*($H-$T-$B)}}}}
    for {set v $x0} {$v <= $x1 + 1e-9} {set v [expr {$v + $xs}]} {
        set x [{*}$X $v $x0 $x1 $L $W $R]
        append s "<line x1='$x' y1='$T' x2='$x' y2='[expr {$H-$B}]' stroke='#ddd'/><text x='$x' y='[expr {$H-$B+18}]' text-anchor='middle'>[format %g $v]</text>\n"
    }
    for {set v $y0} {$v <= $y1 + 1e-9} {set v [expr {$v + $ys}]} {
        set y [{*}$Y $v $y0 $y1 $T $H $B]
        append s "<line x1='$L' y1='$y' x2='[expr {$W-$R}]' y2='$y' stroke='#ddd'/><text x='[expr {$L-6}]' y='[expr {$y+4}]' text-anchor='end'>[format %g $v]</text>\n"
    }
    append s "<rect x='$L' y='$T' width='[expr {$W-$L-$R}]' height='[expr {$H-$T-$B}]' fill='none' stroke='black'/>\n"
    append s "<text x='[expr {($W+$L)/2}]' y='[expr {$H-15}]' text-anchor='middle'>$xl</text>\n"
    append s "<text x='18' y='[expr {($H)/2}]' text-anchor='middle' transform='rotate(-90 18 [expr {$H/2}])'>$yl</text>\n"
    set k 0
    foreach sr $series {
        lassign $sr lab col dash pts
        set d ""
        foreach p $pts { lassign $p a b
            if {$a < $x0 || $a > $x1} continue
            set b [expr {min(max($b, $y0), $y1)}]
            append d "[format %.1f [{*}$X $a $x0 $x1 $L $W $R]],[format %.1f [{*}$Y $b $y0 $y1 $T $H $B]] " }
        append s "<polyline fill='none' stroke='$col' stroke-width='1.8' [expr {$dash ? "stroke-dasharray='6,4'" : ""}] points='$d'/>\n"
        set ly [expr {$T + 16 + 16*$k}]
        append s "<line x1='[expr {$W-$R-190}]' y1='[expr {$ly-4}]' x2='[expr {$W-$R-160}]' y2='[expr {$ly-4}]' stroke='$col' stroke-width='2' [expr {$dash ? "stroke-dasharray='6,4'" : ""}]/><text x='[expr {$W-$R-154}]' y='$ly'>$lab</text>\n"
        incr k
    }
    append s "</svg>\n"
    set f [open $file w]; puts -nonewline $f $s; close $f
    exec convert $file [file rootname $file].png
    puts "wrote [file rootname $file].png"
}
set cols {tt_1v80_27 #1f77b4 ss_1v62_125 #d62728 ff_1v98_m40 #2ca02c}
set sv {}; set ss {}
foreach {c col} $cols {
    foreach tag {pre post} dash {0 1} {
        set f $root/build/bgr/$tag/tb_bgr_temp/$c/vbg_t.txt
        if {[file exists $f]} { lappend sv [list "$c $tag" $col $dash [lmap r [rd $f {0 1}] {list [lindex $r 0] [expr {[lindex $r 1]*1e3}]}]] } else { puts "no $f" }
        set f $root/build/bgr/$tag/tb_bgr_startup/$c/startup_1e-6
        if {[file exists $f]} { lappend ss [list "$c $tag" $col $dash [lmap r [rd $f {0 3}] {list [expr {[lindex $r 0]*1e6}] [lindex $r 1]}]] } else { puts "no $f" }
    }
}
file mkdir $root/build/bgr/plots
chart $root/build/bgr/plots/bgr_vbg_temp.svg "VBG vs temperature, CI corners (solid: schematic, dashed: extracted)" "temperature (C)" "VBG (mV)" {-40 125 15} {610 616 1} $sv
chart $root/build/bgr/plots/bgr_startup.svg "Start-up, VDD ramp 0 to VDD in 1 us (solid: schematic, dashed: extracted)" "time (us)" "VBG (V)" {0 30 5} {0 0.8 0.1} $ss
foreach p {bgr_vbg_temp bgr_startup} { file copy -force $root/build/bgr/plots/$p.png $root/doc/$p.png }
