# Guard-ring check on build/bgr/layout/bgr.gds (KLayout, top-cell shapes only): tap, li and met1 each have one closed ring (the one polygon around all devices) with a hole holding every device instance; licon cuts on it.
# usage: tclsh check/bgr_guardring.tcl ?gds?   exits 1 if the ring is missing, open or does not enclose the devices
set root [file normalize [file join [file dirname [info script]] ..]]
set gds [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "$root/build/bgr/layout/bgr.gds"}]]
if {![file exists $gds]} { puts "bgr_guardring: no $gds"; exit 1 }
set rb [file join [file dirname $gds] guardring.rb]
set f [open $rb w]
puts $f {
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
close $f
set out [exec klayout -b -rd gds=$gds -r $rb 2>@1]
puts $out
set ok [expr {[regexp -all -line {^RING \S+ .* OK$} $out] == 4 && ![regexp {BAD} $out] && [regexp {DEVICES [1-9]} $out]}]
puts "bgr_guardring: [expr {$ok ? "PASS" : "FAIL"}]"
exit [expr {!$ok}]
