# Plots of the bandgap (SVG written here, PNG by ImageMagick convert): VBG vs temperature at the CI corners, pre- and
# post-layout (doc/bgr_vbg_temp.png), start-up transient, 1 us VDD ramp, pre/post at the CI corners (doc/bgr_startup.png).
# Every line is drawn as a filled polygon: this ImageMagick 7.1 build's internal SVG renderer draws no stroked paths
# (its MVG starts with stroke-opacity 0 and ignores stroke colours), fills work.
# usage: tclsh check/bgr_plots.tcl   (after make bgr-test: reads build/bgr/{pre,post}/tb_bgr_{temp,startup}/<corner>/)
source [file join [file dirname [info script]] corners.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
proc rd {f cols} {
    set h [open $f]; set out {}
    while {[gets $h l] >= 0} { if {[string is double -strict [lindex $l 0]]} { lappend out [lmap c $cols {lindex $l $c}] } }
    close $h; return $out
}
# a line segment as a filled quadrilateral of width w (px); a polyline as its segments, dashed: 6 px on, 4 px off
proc seg {x1 y1 x2 y2 col {w 1.8}} {
    set dx [expr {$x2-$x1}]; set dy [expr {$y2-$y1}]; set l [expr {hypot($dx,$dy)}]
    if {$l == 0} { return "" }
    set nx [expr {-$dy/$l*$w/2}]; set ny [expr {$dx/$l*$w/2}]
    return "<polygon points='[format %.2f,%.2f [expr {$x1+$nx}] [expr {$y1+$ny}]] [format %.2f,%.2f [expr {$x2+$nx}] [expr {$y2+$ny}]] [format %.2f,%.2f [expr {$x2-$nx}] [expr {$y2-$ny}]] [format %.2f,%.2f [expr {$x1-$nx}] [expr {$y1-$ny}]]' fill='$col'/>\n"
}
proc pline {pts col dash {w 1.8}} {
    set s ""; set ph 0.0
    foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
        lassign $a x1 y1; lassign $b x2 y2
        if {!$dash} { append s [seg $x1 $y1 $x2 $y2 $col $w]; continue }
        set l [expr {hypot($x2-$x1,$y2-$y1)}]; set u 0.0
        while {$u < $l} {
            set on [expr {fmod($ph,10.0) < 6.0}]; set step [expr {min($l-$u, $on ? 6.0-fmod($ph,10.0) : 10.0-fmod($ph,10.0))}]
            if {$on} { append s [seg [expr {$x1+($x2-$x1)*$u/$l}] [expr {$y1+($y2-$y1)*$u/$l}] [expr {$x1+($x2-$x1)*($u+$step)/$l}] [expr {$y1+($y2-$y1)*($u+$step)/$l}] $col $w] }
            set u [expr {$u+$step}]; set ph [expr {$ph+$step}]
        }
    }
    return $s
}
# one SVG line chart: series = list of {label colour dash points}
proc chart {file title xl yl xr yr series} {
    lassign $xr x0 x1 xs; lassign $yr y0 y1 ys
    set W 720; set H 440; set L 80; set R 20; set T 40; set B 60
    set px [list apply {{v x0 x1 L W R} {expr {$L + ($v-$x0)/($x1-$x0)*($W-$L-$R)}}}]
    set s "<svg xmlns='http://www.w3.org/2000/svg' width='$W' height='$H' font-family='DejaVu Sans' font-size='12'>\n<rect width='$W' height='$H' fill='white'/>\n"
    append s "<text x='[expr {$W/2}]' y='22' text-anchor='middle' font-size='15'>$title</text>\n"
    set X {apply {{v x0 x1 L W R} {expr {$L + double($v-$x0)/($x1-$x0)*($W-$L-$R)}}}}
    set Y {apply {{v y0 y1 T H B} {expr {$H - $B - double($v-$y0)/($y1-$y0)*($H-$T-$B)}}}}
    for {set v $x0} {$v <= $x1 + 1e-9} {set v [expr {$v + $xs}]} {
        set x [{*}$X $v $x0 $x1 $L $W $R]
        append s "[seg $x $T $x [expr {$H-$B}] #cccccc 1]<text x='$x' y='[expr {$H-$B+18}]' text-anchor='middle'>[format %g $v]</text>\n"
    }
    for {set v $y0} {$v <= $y1 + 1e-9} {set v [expr {$v + $ys}]} {
        set y [{*}$Y $v $y0 $y1 $T $H $B]
        append s "[seg $L $y [expr {$W-$R}] $y #cccccc 1]<text x='[expr {$L-6}]' y='[expr {$y+4}]' text-anchor='end'>[format %g $v]</text>\n"
    }
    append s [pline [list [list $L $T] [list [expr {$W-$R}] $T] [list [expr {$W-$R}] [expr {$H-$B}]] [list $L [expr {$H-$B}]] [list $L $T]] black 0 1]
    append s "<text x='[expr {($W+$L)/2}]' y='[expr {$H-15}]' text-anchor='middle'>$xl</text>\n"
    append s "<text x='18' y='[expr {($H)/2}]' text-anchor='middle' transform='rotate(-90 18 [expr {$H/2}])'>$yl</text>\n"
    set k 0
    foreach sr $series {
        lassign $sr lab col dash pts
        set q {}
        foreach p $pts { lassign $p a b
            if {$a < $x0 || $a > $x1} continue
            set b [expr {min(max($b, $y0), $y1)}]
            lappend q [list [{*}$X $a $x0 $x1 $L $W $R] [{*}$Y $b $y0 $y1 $T $H $B]] }
        append s [pline $q $col $dash]
        set ly [expr {$T + 16 + 16*$k}]
        append s [pline [list [list [expr {$W-$R-190}] [expr {$ly-4}]] [list [expr {$W-$R-160}] [expr {$ly-4}]]] $col $dash 2]
        append s "<text x='[expr {$W-$R-154}]' y='$ly'>$lab</text>\n"
        incr k
    }
    append s "</svg>\n"
    set f [open $file w]; puts -nonewline $f $s; close $f
    if {[catch {exec convert $file [file rootname $file].png} err] && ![file exists [file rootname $file].png]} { error "convert: $err" }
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
chart $root/build/bgr/plots/bgr_startup.svg "Start-up, VDD ramp 0 to VDD in 1 us (solid: schematic, dashed: extracted)" "time (us)" "VBG (V)" {0 30 5} {0 1.4 0.2} $ss
foreach p {bgr_vbg_temp bgr_startup} { file copy -force $root/build/bgr/plots/$p.png $root/doc/$p.png }
