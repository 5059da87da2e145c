# Magic full DRC of build/bgr/layout/bgr.mag (box grown 2 um; counts the error boxes of drc listall why). Run in build/bgr/layout
# by mk/bgr.mk bgr-layout, output to drc.log. check/reports.tcl (reports::magic_drc) reads that log: Magic's 'DRC style is now
# "drc(full)"' line, one 'DRC_RULE: <rule> (<n> boxes)' line per rule and the 'DRC_BOXES: <total>' line (the figure
# drc_magic_boxes of spec/layout.spec bgr_drc_magic); keep these formats.
crashbackups stop
drc euclidean on
drc style drc(full)
drc on
load bgr
select top cell
expand
box grow c 2um
drc check
drc catchup
set n 0
foreach {msg boxes} [drc listall why] {
    incr n [llength $boxes]
    puts "DRC_RULE: $msg ([llength $boxes] boxes)"
    foreach b [lrange $boxes 0 1] { puts "    at (um) [lmap v $b {format %.3f [expr {$v*[cif scale out]}]}]" }
}
puts "DRC_BOXES: $n"
quit -noprompt
