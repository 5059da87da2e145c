# Plots of the baseband benches as SVG (converted to PNG by ImageMagick): loop-gain Bode plots, transimpedance, noise.
# usage: tclsh check/tia_plot.tcl bode <i|q> <outbase> <bench> <corner> ...   (magnitude + phase of the loop gain T)
#        tclsh check/tia_plot.tcl zt <outbase> <corner> ...                  (|Zt| of I and Q, tb_tia_ac)
#        tclsh check/tia_plot.tcl noise <outbase> <corner> ...               (input-referred noise of I and Q, tb_tia_noise)
# Data: build/tia/<bench>/<corner>/{loop_x,zt_x,noise_x}.txt written by the benches (wrdata: x y x y ...).
set root [file normalize [file join [file dirname [info script]] ..]]

proc readcols {file cols} {
    set f [open $file]; set out {}
    foreach line [split [read $f] \n] {
        if {[llength $line] < 2} continue
        set r {}
        foreach c $cols { lappend r [lindex $line $c] }
        lappend out $r
    }
    close $f
    return $out
}
# lines as thin filled polygons (check/svg.tcl: ImageMagick's SVG renderer ignores strokes)
source [file join [file dirname [file normalize [info script]]] svg.tcl]
interp alias {} ln {} svg::ln
set colors {#1f4e9c #c0392b #2e8b57 #8e44ad #d68910 #555555}
# one panel: series = list of {label points}, x logarithmic; returns svg text placed at y0
proc panel {series y0 h ylabel xlabel {ymin ""} {ymax ""} {ylog 0} {hlines {}} {ny 6}} {
    global colors
    set x0 70; set w 620
    set xs {}; set ys {}
    foreach s $series { foreach p [lindex $s 1] { lappend xs [lindex $p 0]; lappend ys [lindex $p 1] } }
    set xmin [expr {floor(log10([tcl::mathfunc::min {*}$xs]))}]; set xmax [expr {ceil(log10([tcl::mathfunc::max {*}$xs]))}]
    if {$ylog} { set ys [lmap v $ys {expr {log10($v)}}] }
    if {$ymin eq ""} { set ymin [tcl::mathfunc::min {*}$ys] }
    if {$ymax eq ""} { set ymax [tcl::mathfunc::max {*}$ys] }
    if {$ylog} { set ymin [expr {floor($ymin)}]; set ymax [expr {ceil($ymax)}] }
    set X [list apply {{v x0 w a b} { expr {$x0 + $w*(log10($v)-$a)/($b-$a)} }}]
    set t "[ln $x0 $y0 [expr {$x0+$w}] $y0 black][ln $x0 [expr {$y0+$h}] [expr {$x0+$w}] [expr {$y0+$h}] black]"
    append t "[ln $x0 $y0 $x0 [expr {$y0+$h}] black][ln [expr {$x0+$w}] $y0 [expr {$x0+$w}] [expr {$y0+$h}] black]"
    for {set d $xmin} {$d <= $xmax} {set d [expr {$d+1}]} {
        set x [expr {$x0 + $w*($d-$xmin)/($xmax-$xmin)}]
        append t [ln $x $y0 $x [expr {$y0+$h}] #cccccc]
        append t "<text x='$x' y='[expr {$y0+$h+14}]' font-size='11' text-anchor='middle'>1e[expr {int($d)}]</text>\n"
    }
    for {set k 0} {$k <= $ny} {incr k} {
        set v [expr {$ymin + ($ymax-$ymin)*$k/double($ny)}]
        set y [expr {$y0 + $h - $h*$k/double($ny)}]
        append t [ln $x0 $y [expr {$x0+$w}] $y #cccccc]
        set lab [expr {$ylog ? [format "%.2g" [expr {pow(10,$v)}]] : [format "%.4g" $v]}]
        append t "<text x='[expr {$x0-4}]' y='[expr {$y+4}]' font-size='11' text-anchor='end'>$lab</text>\n"
    }
    foreach hl $hlines {
        lassign $hl v lab
        if {$ylog} { set v [expr {log10($v)}] }
        set y [expr {$y0 + $h - $h*($v-$ymin)/($ymax-$ymin)}]
        for {set xx $x0} {$xx < $x0+$w} {set xx [expr {$xx+8}]} { append t [ln $xx $y [expr {$xx+4}] $y #444444] }
        append t "<text x='[expr {$x0+$w-4}]' y='[expr {$y-3}]' font-size='10' text-anchor='end'>$lab</text>\n"
    }
    set k 0
    foreach s $series {
        lassign $s label pts
        set col [lindex $colors [expr {$k % [llength $colors]}]]
        set d {}
        foreach p $pts {
            lassign $p xv yv
            if {$ylog} { set yv [expr {log10($yv)}] }
            set yv [expr {max($ymin, min($ymax, $yv))}]
            lappend d "[format %.1f [expr {$x0 + $w*(log10($xv)-$xmin)/($xmax-$xmin)}]],[format %.1f [expr {$y0 + $h - $h*($yv-$ymin)/($ymax-$ymin)}]]"
        }
        # segments as thin polygons (see ln)
        for {set i 1} {$i < [llength $d]} {incr i} {
            lassign [split [lindex $d [expr {$i-1}]] ,] xa ya; lassign [split [lindex $d $i] ,] xb yb
            append t [ln $xa $ya $xb $yb $col 1.8]
        }
        append t "<text x='[expr {$x0+8}]' y='[expr {$y0+16+14*$k}]' font-size='12' fill='$col'>$label</text>\n"
        incr k
    }
    append t "<text x='16' y='[expr {$y0+$h/2}]' font-size='12' transform='rotate(-90 16 [expr {$y0+$h/2}])' text-anchor='middle'>$ylabel</text>\n"
    append t "<text x='[expr {$x0+$w/2}]' y='[expr {$y0+$h+30}]' font-size='12' text-anchor='middle'>$xlabel</text>\n"
    return $t
}
proc write {outbase title body height} {
    set f [open $outbase.svg w]
    puts $f "<svg xmlns='http://www.w3.org/2000/svg' width='720' height='$height' font-family='DejaVu Sans'>"
    puts $f "<rect width='100%' height='100%' fill='white'/>\n<text x='360' y='20' font-size='14' text-anchor='middle'>$title</text>"
    puts $f $body
    puts $f "</svg>"
    close $f
    exec convert $outbase.svg $outbase.png 2>@1
    puts "tia_plot: wrote $outbase.svg/.png"
}
set what [lindex $argv 0]
switch -- $what {
    bode {
        lassign $argv - x outbase bench
        set mag {}; set ph {}
        foreach c [lrange $argv 4 end] {
            set d [readcols [file join $root build tia $bench $c loop_$x.txt] {0 1 3}]
            lappend mag [list $c [lmap r $d {lrange $r 0 1}]]
            lappend ph [list $c [lmap r $d {list [lindex $r 0] [expr {[lindex $r 2] > 0 ? [lindex $r 2]-360 : [lindex $r 2]}]}]]
        }
        set b [panel $mag 40 260 "|T| (dB)" "" -40 100 0 {{30 "30 dB"} {0 ""}} 7]
        append b [panel $ph 350 220 "phase of T (deg)" "frequency (Hz)" -360 0 0 {{-135 "PM 45 deg"} {-180 ""}} 8]
        write $outbase "TIA loop gain, [string toupper $x] path ($bench)" $b 620
    }
    zt {
        lassign $argv - outbase
        set s {}
        foreach c [lrange $argv 2 end] {
            foreach x {i q} {
                set d [readcols [file join $root build tia tb_tia_ac $c zt_$x.txt] {0 1}]
                lappend s [list "[string toupper $x] $c" $d]
            }
        }
        write $outbase "TIA transimpedance (v(outp)-v(outn))/i_in, tb_tia_ac" [panel $s 40 320 "|Zt| (dB ohm)" "frequency (Hz)" 40 100 0 {} 6] 410
    }
    noise {
        lassign $argv - outbase
        set s {}
        foreach c [lrange $argv 2 end] {
            foreach x {i q} {
                set d [readcols [file join $root build tia tb_tia_noise $c noise_$x.txt] {0 3}]
                lappend s [list "[string toupper $x] $c" $d]
            }
        }
        write $outbase "TIA input-referred noise current, tb_tia_noise" [panel $s 40 320 "i_n (A/sqrt(Hz))" "frequency (Hz)" "" "" 1 {{4.58e-12 "NF budget at 1 MHz"}}] 410
    }
    default { puts stderr "usage: tia_plot.tcl bode|zt|noise ..."; exit 2 }
}
