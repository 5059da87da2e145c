# Writes the datasheet table (doc/datasheet.md section) from spec/ and the measured figures, pre- and post-layout.
# usage: tclsh check/datasheet.tcl ?-out FILE?   (reads build/meas and build/meas_post)
source [file join [file dirname [info script]] spec.tcl]
set out [file join $spec::root build datasheet_table.md]
if {[lindex $argv 0] eq "-out"} { set out [lindex $argv 1] }
set pre [spec::load_dir [file join $spec::root build meas]]
set post [spec::load_dir [file join $spec::root build meas_post]]
set req [corners::names ci]
proc cell {j key} { spec::fmt [dict get $j $key] }
# the worst figure of a judged row and its corner label (entries whose label starts with corner only, if given)
proc worstof {j dir {corner ""}} {
    set w ""; set wc ""
    foreach p [dict get $j per] { lassign $p c v
        if {($corner ne "" && [lindex [split $c /] 0] ne $corner) || ![string is double -strict $v]} continue
        if {$w eq "" || ($dir eq "min" ? $v < $w : $v > $w)} { set w $v; set wc $c } }
    list $w $wc
}
# typical: the tt_1v80_27 figure (of a row held on several benches, the worst of their tt figures)
proc typ {j dir} { lassign [worstof $j $dir tt_1v80_27] w; expr {$w eq "" ? "" : [spec::fmt $w]} }
proc worstc {j dir} { lassign [worstof $j $dir] w wc; expr {$w eq "" ? "" : "[spec::fmt $w] ($wc)"} }
set lines {}
lappend lines "| figure | unit | brief | our limit | typical | worst corner | margin | verdict | post-layout worst | post verdict |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|"
foreach r [spec::rows] {
    set j [spec::judge $r $pre $req]; set k [spec::judge $r $post $req]
    lappend lines "| [dict get $r text] | [dict get $r unit] | [dict get $r brief] | [dict get $r limit] | [typ $j [dict get $r dir]] | [worstc $j [dict get $r dir]] | [cell $j margin] | [dict get $j verdict] | [worstc $k [dict get $r dir]] | [dict get $k verdict] |"
}
set f [open $out w]; puts $f [join $lines \n]; close $f
puts [join $lines \n]
