# Parasitic extraction of build/bgr/layout/bgr.mag (Magic): C to substrate and coupling (cthresh 0) and the routing's
# resistance (extresist; VSS excluded: the substrate ring and pnp collectors gave 16.5k of the 17k resistors and made the
# temperature sweep ~10x slower; VSS carries the core current only through the R strings' bottom ends); no resistance inside
# the kit device cells (their .res.ext are dropped: terminal resistances belong to the device models; the pnp's base/collector
# ring mesh alone was 388 resistors per instance, x49). Device cells stay subcircuits (instance names survive: loop bench finds Mn2).
# One netlist per extraction style of spec/extraction.spec (the extraction corners: sky130A.tech 'extract style ngspice' variants,
# high/low wire R and C), build/bgr/layout/bgr.pex_rc_<variant>.spice (variant 'nom' for ngspice()): check/bgr_run.tcl -post 1
# simulates each corner with the netlist of its pair.
# usage: tclsh check/bgr_pex.tcl   (after make bgr-ring); exits 1 if a style is not in the kit's tech file, or a netlist is
#        missing, was not extracted in its style, has no .subckt bgr with the schematic's ports in order, or too few capacitors
source [file join [file dirname [info script]] reports.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set dir $root/build/bgr/layout
set pdk $::env(PDK_ROOT)
set styles [extraction::styles]
set known [extraction::tech_styles $pdk/sky130A/libs.tech/magic/sky130A.tech]
foreach s $styles {
    if {$s ni $known} { puts "bgr_pex: style $s of spec/extraction.spec is not in sky130A.tech ($known)"; exit 1 }
}
file delete -force {*}[glob -nocomplain -directory $dir bgr.pex_rc*.spice]
set ports {VDD VSS vbg vref_cm1 vref_cm2 ibias_n_5u_1 ibias_n_5u_2 ibias_n_5u_3 ibias_n_5u_4 ibias_p_5u_1 ibias_p_5u_2}
# a SPICE value with its scale suffix (0.89658f, 79.9559, 1.2k) as a number, or "" if it is none
proc spice_num {v} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk])?$} $v -> x s] || ![string is double -strict $x]} { return "" }
    expr {$x * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $s]]}
}
set ok 1
foreach style $styles {
    set tag [extraction::tag $style]
    set out [file tail [extraction::netlist $dir bgr $style]]
    set f [open $dir/pex_$tag.tcl w]
    puts $f "crashbackups stop
extract style $style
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
foreach f \[glob -nocomplain sky130_fd_pr__*.res.ext\] { file delete \$f }
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $out
quit -noprompt"
    close $f
    # one style at a time: the .ext/.sim/.res.ext files of a run are written in $dir
    catch {exec sh -c "cd $dir && magic -dnull -noconsole -rcfile $pdk/sky130A/libs.tech/magic/sky130A.magicrc pex_$tag.tcl > pex_$tag.log 2>&1"}
    if {![file exists $dir/$out]} { puts "bgr_pex: $style: no netlist (see build/bgr/layout/pex_$tag.log)"; set ok 0; continue }
    set h [open $dir/pex_$tag.log]; set lg [read $h]; close $h
    if {![string match "*Extraction style is now \"$style\"*" $lg]} { puts "bgr_pex: $style: Magic did not switch to the style (pex_$tag.log)"; set ok 0 }
    set h [open $dir/$out]; set t [string map {"\n+" " "} [read $h]]; close $h
    if {![regexp -line {^\.subckt bgr (.*)$} $t -> pl] || [lrange $pl 0 end] ne $ports} { puts "bgr_pex: $style: top subckt ports '[expr {[info exists pl] ? $pl : ""}]' != $ports"; set ok 0 }
    set nc [regexp -all -line {^C\S* } $t]; set nr [regexp -all -line {^R\S* } $t]; set nx [regexp -all -line {^X\S* } $t]
    # total parasitic C and R of the netlist (values in F and ohm): what the style changes
    set csum 0.0; foreach {- v} [regexp -all -inline -line {^C\S* \S+ \S+ (\S+)} $t] { if {[set x [spice_num $v]] ne ""} { set csum [expr {$csum + $x}] } }
    set rsum 0.0; foreach {- v} [regexp -all -inline -line {^R\S* \S+ \S+ (\S+)} $t] { if {[set x [spice_num $v]] ne ""} { set rsum [expr {$rsum + $x}] } }
    puts [format "bgr_pex: %-14s %s: %d bytes, %d subcircuit instances, %d capacitors (%.4g pF), %d parasitic resistors (%.5g ohm)" \
              $style $out [string length $t] $nx $nc [expr {$csum*1e12}] $nr $rsum]
    if {$nc < 20} { puts "bgr_pex: $style: too few parasitic capacitors"; set ok 0 }
}
puts "bgr_pex: [expr {$ok ? "OK" : "FAIL"}]"
exit [expr {!$ok}]
