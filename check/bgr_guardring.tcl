# Guard-ring check on build/bgr/layout/bgr.gds (KLayout, top-cell shapes only): tap, li and met1 each have one closed ring (the one polygon around all devices) with a hole holding every device instance; licon cuts on it.
# usage: tclsh check/bgr_guardring.tcl ?gds?
#   KLayout's output goes to guardring.txt beside the GDS; check/reports.tcl (reports::guardring) counts its faults and, for the
#   flow's GDS, writes them as guardring_faults into build/meas/lay_bgr.meas ('missing' when the check could not run).
#   The verdict is the spec row's (spec/layout.spec bgr_guardring, held by mk/bgr.mk bgr-ring): this script exits 0 once the
#   figure is written, 2 on a usage error.
source [file join [file dirname [info script]] reports.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set flowgds [file normalize $root/build/bgr/layout/bgr.gds]
if {[llength $argv] > 1} { puts "usage: tclsh check/bgr_guardring.tcl ?gds?"; exit 2 }
set gds [file normalize [expr {[llength $argv] ? [lindex $argv 0] : $flowgds}]]
set txt [file join [file dirname $gds] guardring.txt]
file delete -force $txt
set rb [file join [file dirname $gds] guardring.rb]
set deck {
ly = RBA::Layout.new; ly.read($gds); top = ly.top_cell
dev = RBA::Box.new; n = 0
top.each_inst { |i| dev += i.bbox; n += 1 }
puts "DEVICES #{n} bbox #{dev.to_s}"
{"tap" => [65,44], "li" => [67,20], "met1" => [68,20]}.each do |nm, (l, d)|
  r = RBA::Region.new(top.shapes(ly.layer(l, d))).merged
  polys = r.each.to_a
  # the ring: the polygon whose hull holds all devices; routing on li/met1 inside is other polygons (or joins it, adding holes)
  ring = polys.select { |p| p.bbox.contains?(dev.p1) && p.bbox.contains?(dev.p2) }
  holes = ring.map { |p| p.holes }.sum
  big = ring.size == 1 ? (0...ring[0].holes).map { |h| ring[0].each_point_hole(h).inject(RBA::Box.new) { |b, pt| b + pt } } : []
  inside = ring.size == 1 && big.any? { |hb| hb.contains?(dev.p1) && hb.contains?(dev.p2) }
  puts "RING #{nm} polygons #{polys.size} ring #{ring.size} holes #{holes} encloses #{inside} #{inside ? 'OK' : 'BAD'}"
end
c = RBA::Region.new(top.shapes(ly.layer(66, 44)))
puts "RING licon cuts #{c.count} #{c.count >= 4 ? 'OK' : 'BAD'}"
}
if {![file exists $gds]} {
    puts "bgr_guardring: no $gds"
} elseif {[catch {set f [open $rb w]; puts $f $deck; close $f} err]} {
    puts "bgr_guardring: $err"
} elseif {[catch {exec klayout -b -rd gds=$gds -r $rb 2>@1} out]} {
    puts "bgr_guardring: klayout failed: $out"
} else {
    set f [open $txt w]; puts $f $out; close $f
    puts $out
}
set n [reports::guardring $txt found]
foreach x $found { puts "  $x" }
puts "bgr_guardring: guardring_faults $n"
if {$gds eq $flowgds} { reports::meas_put [file join $root build meas lay_bgr.meas] lay_bgr [list guardring_faults $n] }
exit 0
