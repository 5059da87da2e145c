# SVG primitives that ImageMagick's internal renderer draws (it ignores stroke attributes and drops fill='none'
# shapes): every line is a thin filled polygon.
namespace eval svg {
    # a straight line from (x1,y1) to (x2,y2), width w
    proc ln {x1 y1 x2 y2 col {w 1.0}} {
        set dx [expr {$x2-$x1}]; set dy [expr {$y2-$y1}]; set l [expr {max(1e-9, hypot($dx,$dy))}]
        set nx [expr {-$dy/$l*$w/2.0}]; set ny [expr {$dx/$l*$w/2.0}]
        set pts [lmap {a b} [list [expr {$x1+$nx}] [expr {$y1+$ny}] [expr {$x2+$nx}] [expr {$y2+$ny}] \
                     [expr {$x2-$nx}] [expr {$y2-$ny}] [expr {$x1-$nx}] [expr {$y1-$ny}]] {format %.2f,%.2f $a $b}]
        return "<polygon points='[join $pts { }]' fill='$col'/>\n"
    }
    # a polyline through {x y x y ...}
    proc path {xy col {w 1.6}} {
        set s ""
        foreach {x1 y1} [lrange $xy 0 end-2] {x2 y2} [lrange $xy 2 end] { if {$x2 ne ""} { append s [ln $x1 $y1 $x2 $y2 $col $w] } }
        return $s
    }
    # a dashed horizontal line
    proc hdash {x1 x2 y col} {
        set s ""; for {set x $x1} {$x < $x2} {set x [expr {$x + 9}]} { append s [ln $x $y [expr {min($x + 5, $x2)}] $y $col 1.2] }
        return $s
    }
    # write the SVG text to <out>.svg and convert it to <out>.png; tag names the caller in messages
    proc save {s out tag} {
        set fh [open $out.svg w]; puts -nonewline $fh $s; close $fh
        if {[catch {exec convert $out.svg $out.png 2>@1} err]} { puts "$tag: PNG not written: $err"; exit 1 }
        puts "$tag: wrote $out.svg/.png"
    }
}
