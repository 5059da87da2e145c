# LVS of the bandgap layout: Magic extraction of build/bgr/layout/bgr.mag, xschem LVS netlist, netgen; parses the report (netgen exits 0 on failure).
# usage: tclsh check/bgr_lvs.tcl   (after make bgr-ring) exits 1 unless "Circuits match uniquely" and no property errors
set root [file normalize [file join [file dirname [info script]] ..]]
set dir $root/build/bgr/lvs; file mkdir $dir
set pdk $::env(PDK_ROOT)
puts "bgr_lvs: xschem LVS netlist"
exec xschem -n -s -q -x -r --rcfile $pdk/sky130A/libs.tech/xschem/xschemrc --tcl {set top_is_subckt 1; set bespice_listen_port {}; set lvs_netlist 1} \
    -o $dir -N bgr_sch.spice $root/xschem/bgr.sch >& $dir/xschem.log
puts "bgr_lvs: Magic extraction"
set f [open $dir/extract.tcl w]
puts $f "crashbackups stop\naddpath $root/build/bgr/layout\nload bgr\nselect top cell\nextract do local\nextract all\next2spice lvs\next2spice -o bgr_lay.spice\nquit -noprompt"
close $f
exec sh -c "cd $dir && magic -dnull -noconsole -rcfile $pdk/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl > extract.log 2>&1"
puts "bgr_lvs: netgen"
cd $dir
exec netgen -batch lvs "bgr_lay.spice bgr" "bgr_sch.spice bgr" $pdk/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs.out -json > netgen.log 2>@1
set fh [open $dir/lvs.out]; set out [read $fh]; close $fh
foreach l [split $out \n] { if {[regexp {^(Number of (devices|nets)|Final result|Circuits match|Property errors)} $l]} { puts "  $l" } }
puts "  unmatched net/device lines: [regexp -all {no matching} $out]"
# PASS only on netgen's final verdict "Circuits match uniquely." with no property errors, no pin-matching failure,
# and every schematic port present in the layout's pin list
set ok [expr {[regexp -line {^Final result: Circuits match uniquely\.$} $out] && ![regexp -nocase {Property errors were found|failed pin matching|Netlists do not match} $out]}]
foreach p {VDD VSS vbg vref_cm1 vref_cm2 ibias_n_5u_1 ibias_n_5u_2 ibias_n_5u_3 ibias_n_5u_4 ibias_p_5u_1 ibias_p_5u_2} {
    if {![regexp -line "^\\.subckt bgr .*\\m$p\\M" [string map {"\n+" " "} [exec cat $dir/bgr_lay.spice]]]} { puts "  layout has no pin $p"; set ok 0 }
}
puts "bgr_lvs: [expr {$ok ? "PASS" : "FAIL (see build/bgr/lvs/lvs.out)"}]"
exit [expr {!$ok}]
