# LVS of the bandgap layout: Magic extraction of build/bgr/layout/bgr.mag, xschem LVS netlist, netgen (build/bgr/lvs).
# usage: tclsh check/bgr_lvs.tcl   (after make bgr-ring)
#   check/reports.tcl (reports::lvs) counts netgen's findings in lvs.out plus the schematic ports missing from the layout
#   netlist's top .subckt, and writes them as lvs_errors into build/meas/lay_bgr.meas ('missing' when a tool produced no
#   report). 0 only on "Final result: Circuits match uniquely." with no property error, no pin-matching failure and no
#   "Netlists do not match" (netgen exits 0 in every case). The verdict is the spec row's (spec/layout.spec bgr_lvs, held by
#   mk/bgr.mk bgr-lvs and bgr-test): this script exits 0 once the figure is written.
source [file join [file dirname [info script]] reports.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set dir $root/build/bgr/lvs; file mkdir $dir
set pdk $::env(PDK_ROOT)
# no report of an earlier run may stand in for this one
foreach f {bgr_sch.spice bgr_lay.spice lvs.out lvs.json} { file delete -force $dir/$f }
puts "bgr_lvs: xschem LVS netlist"
catch {exec xschem -n -s -q -x -r --rcfile $pdk/sky130A/libs.tech/xschem/xschemrc --tcl {set top_is_subckt 1; set bespice_listen_port {}; set lvs_netlist 1} \
    -o $dir -N bgr_sch.spice $root/xschem/bgr.sch >& $dir/xschem.log}
puts "bgr_lvs: Magic extraction"
set f [open $dir/extract.tcl w]
puts $f "crashbackups stop\naddpath $root/build/bgr/layout\nload bgr\nselect top cell\nextract do local\nextract all\next2spice lvs\next2spice -o bgr_lay.spice\nquit -noprompt"
close $f
catch {exec sh -c "cd $dir && magic -dnull -noconsole -rcfile $pdk/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl > extract.log 2>&1"}
puts "bgr_lvs: netgen"
if {[file exists $dir/bgr_lay.spice] && [file exists $dir/bgr_sch.spice]} {
    cd $dir
    catch {exec netgen -batch lvs "bgr_lay.spice bgr" "bgr_sch.spice bgr" $pdk/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs.out -json > netgen.log 2>@1}
}
foreach l [split [reports::text $dir/lvs.out] \n] { if {[regexp {^(Number of (devices|nets)|Final result|Property errors)} $l]} { puts "  $l" } }
# the schematic's ports (its top .subckt in the LVS netlist) must all be on the layout's top .subckt
set ports [reports::subckt_ports $dir/bgr_sch.spice bgr]
puts "  schematic ports: $ports"
set n [reports::lvs $dir/lvs.out $dir/bgr_lay.spice $ports bgr found]
foreach x $found { puts "  $x" }
puts "bgr_lvs: lvs_errors $n (report build/bgr/lvs/lvs.out)"
reports::meas_put [file join $root build meas lay_bgr.meas] lay_bgr [list lvs_errors $n]
exit 0
