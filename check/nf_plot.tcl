# Bar chart of the largest NF contributors (share of F - 1, in units of F) at one corner, from build/nf/contrib__<corner>.txt
# (written by check/nf_run.tcl). SVG by Tcl, PNG by ImageMagick. usage: tclsh check/nf_plot.tcl ?corner? ?n?
set root [file dirname [file dirname [file normalize [info script]]]]
set corner [expr {[llength $argv] > 0 ? [lindex $argv 0] : "tt_1v80_27"}]
set n [expr {[llength $argv] > 1 ? [lindex $argv 1] : 12}]
set f [open [file join $root build nf contrib__$corner.txt]]
set rows {}
foreach l [split [read $f] \n] { if {[llength $l] == 2} { lappend rows $l } }
close $f
set rows [lrange $rows 0 [expr {$n-1}]]
set meas [file join $root build meas tb_chain_nf__$corner.meas]
set nf ?
if {[file exists $meas]} { set fh [open $meas]; regexp -line {^nf (\S+)} [read $fh] -> nf; close $fh }
set vmax 0.0
foreach r $rows { set vmax [expr {max($vmax, [lindex $r 1])}] }
set W 760; set bh 22; set x0 230; set top 50
set H [expr {$top + $bh*[llength $rows] + 40}]
set s "<svg xmlns='http://www.w3.org/2000/svg' width='$W' height='$H' font-family='DejaVu Sans' font-size='12'>\n"
append s "<rect width='$W' height='$H' fill='white'/>\n"
append s "<text x='10' y='22' font-size='14'>NF contributors at $corner (share of F - 1 in units of F; NF [format %.2f $nf] dB)</text>\n"
set i 0
foreach r $rows {
    lassign $r name v
    set y [expr {$top + $i*$bh}]
    set w [expr {($W - $x0 - 80)*$v/$vmax}]
    append s "<text x='[expr {$x0-6}]' y='[expr {$y+15}]' text-anchor='end'>$name</text>\n"
    append s "<rect x='$x0' y='[expr {$y+3}]' width='$w' height='[expr {$bh-6}]' fill='#4a7ab5'/>\n"
    append s "<text x='[expr {$x0+$w+4}]' y='[expr {$y+15}]'>[format %.3f $v]</text>\n"
    incr i
}
append s "</svg>\n"
set out [file join $root doc nf_contrib_$corner]
set fh [open $out.svg w]; puts -nonewline $fh $s; close $fh
exec convert $out.svg $out.png 2>@1
puts "nf_plot: wrote $out.svg/.png"
