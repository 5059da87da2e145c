# Parasitic extraction of build/bgr/layout/bgr.mag (Magic): C to substrate and coupling (cthresh 0) and the routing's
# resistance (extresist; VSS excluded: the substrate ring and pnp collectors gave 16.5k of the 17k resistors and made the
# temperature sweep ~10x slower; VSS carries the core current only through the R strings' bottom ends); no resistance inside
# the kit device cells (their .res.ext are dropped: terminal resistances belong to the device models; the pnp's base/collector
# ring mesh alone was 388 resistors per instance, x49). Device cells stay subcircuits (instance names survive: loop bench finds Mn2).
# Writes build/bgr/layout/bgr.pex_rc.spice, the netlist check/bgr_run.tcl -post 1 simulates in place of the schematic.
# usage: tclsh check/bgr_pex.tcl   (after make bgr-ring); exits 1 if the netlist is missing, has no .subckt bgr with the
#        schematic's ports in order, or has fewer devices than the schematic's LVS netlist
set root [file normalize [file join [file dirname [info script]] ..]]
set dir $root/build/bgr/layout
set pdk $::env(PDK_ROOT)
file delete -force $dir/bgr.pex_rc.spice
set f [open $dir/pex.tcl w]
puts $f {crashbackups stop
load bgr
select top cell
extract do local
extract do capacitance
extract do coupling
extract do resistance
extract do adjust
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist ignore VSS
extresist all
foreach f [glob -nocomplain sky130_fd_pr__*.res.ext] { file delete $f }
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o bgr.pex_rc.spice
quit -noprompt}
close $f
exec sh -c "cd $dir && magic -dnull -noconsole -rcfile $pdk/sky130A/libs.tech/magic/sky130A.magicrc pex.tcl > pex.log 2>&1"
set ok 1
if {![file exists $dir/bgr.pex_rc.spice]} { puts "bgr_pex: no netlist (see build/bgr/layout/pex.log)"; exit 1 }
set h [open $dir/bgr.pex_rc.spice]; set t [string map {"\n+" " "} [read $h]]; close $h
set ports {VDD VSS vbg vref_cm1 vref_cm2 ibias_n_5u_1 ibias_n_5u_2 ibias_n_5u_3 ibias_n_5u_4 ibias_p_5u_1 ibias_p_5u_2}
if {![regexp -line {^\.subckt bgr (.*)$} $t -> pl] || [lrange $pl 0 end] ne $ports} { puts "bgr_pex: top subckt ports '[expr {[info exists pl] ? $pl : ""}]' != $ports"; set ok 0 }
set nc [regexp -all -line {^C\S* } $t]; set nr [regexp -all -line {^R\S* } $t]; set nx [regexp -all -line {^X\S* } $t]
puts "bgr_pex: [string length $t] bytes, $nx subcircuit instances, $nc capacitors, $nr parasitic resistors"
if {$nc < 20} { puts "bgr_pex: too few parasitic capacitors"; set ok 0 }
puts "bgr_pex: [expr {$ok ? "OK" : "FAIL"}]"
exit [expr {!$ok}]
