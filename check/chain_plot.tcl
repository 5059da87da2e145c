# Histograms of the chain's I/Q Monte Carlo (IRR, gain and phase error, DC offsets) from mc_iq.txt (check/chain_post.tcl
# mcreduce). SVG by Tcl, PNG by ImageMagick. usage: tclsh check/chain_plot.tcl ?mc_iq.txt?
set root [file dirname [file dirname [file normalize [info script]]]]
set src [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build chain tb_chain_iq_mc mc_tt_1v80_27 mc_iq.txt]}]
set f [open $src]
set cols {irr {} gerr {} perr {} offi {} offq {}}
foreach l [split [read $f] \n] {
    if {[string index $l 0] eq "#" || [llength $l] != 6} continue
    foreach k {irr gerr perr offi offq} v [lrange $l 1 end] { dict lappend cols $k $v }
}
close $f
set n [llength [dict get $cols irr]]
if {!$n} { puts "chain_plot: no samples in $src"; exit 1 }
# one histogram panel: values, title, unit, optional limit line (x)
proc panel {x0 y0 w h vals title unit {lim ""}} {
    set lo [tcl::mathfunc::min {*}$vals]; set hi [tcl::mathfunc::max {*}$vals]
    if {$lim ne ""} { set lo [expr {min($lo, $lim)}]; set hi [expr {max($hi, $lim)}] }
    set span [expr {$hi - $lo}]; if {$span <= 0} { set span 1.0 }
    set lo [expr {$lo - 0.05*$span}]; set hi [expr {$hi + 0.05*$span}]; set span [expr {$hi - $lo}]
    set nb 12; set bins [lrepeat $nb 0]
    foreach v $vals { set b [expr {min($nb-1, int(($v-$lo)/$span*$nb))}]; lset bins $b [expr {[lindex $bins $b]+1}] }
    set cmax [tcl::mathfunc::max {*}$bins]
    set s "<text x='$x0' y='[expr {$y0-8}]' font-size='13'>$title</text>\n"
    append s "<rect x='$x0' y='$y0' width='$w' height='$h' fill='none' stroke='#888'/>\n"
    set bw [expr {double($w)/$nb}]
    for {set i 0} {$i < $nb} {incr i} {
        set c [lindex $bins $i]; set bh [expr {($h-20)*$c/double($cmax)}]
        append s "<rect x='[expr {$x0+$i*$bw+1}]' y='[expr {$y0+$h-$bh}]' width='[expr {$bw-2}]' height='$bh' fill='#4a7ab5'/>\n"
        if {$c} { append s "<text x='[expr {$x0+$i*$bw+$bw/2}]' y='[expr {$y0+$h-$bh-3}]' text-anchor='middle' font-size='10'>$c</text>\n" }
    }
    if {$lim ne ""} {
        set xl [expr {$x0 + ($lim-$lo)/$span*$w}]
        append s "<line x1='$xl' y1='$y0' x2='$xl' y2='[expr {$y0+$h}]' stroke='#c33' stroke-width='2'/>\n"
        append s "<text x='[expr {$xl+3}]' y='[expr {$y0+14}]' fill='#c33' font-size='11'>limit $lim</text>\n"
    }
    append s "<text x='$x0' y='[expr {$y0+$h+14}]' font-size='11'>[format %.3g $lo] $unit</text>\n"
    append s "<text x='[expr {$x0+$w}]' y='[expr {$y0+$h+14}]' font-size='11' text-anchor='end'>[format %.3g $hi] $unit</text>\n"
    return $s
}
# the irr limit from the spec table (one source of truth)
source [file join $root check spec.tcl]
set lim ""
foreach r [spec::rows] { if {[dict get $r id] eq "irr"} { set lim [dict get $r limit] } }
set W 900; set H 560
set s "<svg xmlns='http://www.w3.org/2000/svg' width='$W' height='$H' font-family='DejaVu Sans' font-size='12'>\n<rect width='$W' height='$H' fill='white'/>\n"
append s "<text x='20' y='24' font-size='15'>Chain I/Q Monte Carlo: $n fixed seeds, tt_mm, 1.8 V, 27 C (tb_chain_iq per seed)</text>\n"
append s [panel 40 60 380 180 [dict get $cols irr] "image rejection (worst [format %.2f [tcl::mathfunc::min {*}[dict get $cols irr]]] dB)" dB $lim]
append s [panel 480 60 380 180 [dict get $cols gerr] "I/Q gain error" dB]
append s [panel 40 330 240 180 [dict get $cols perr] "I/Q phase error" deg]
append s [panel 320 330 240 180 [dict get $cols offi] "DC offset, I output" mV]
append s [panel 600 330 240 180 [dict get $cols offq] "DC offset, Q output" mV]
append s "</svg>\n"
set out [file join $root doc chain_mc]
set fh [open $out.svg w]; puts -nonewline $fh $s; close $fh
exec convert $out.svg $out.png 2>@1
puts "chain_plot: wrote $out.svg/.png ($n seeds)"
