# Tool check: finds every tool and the kit the flow needs, prints versions, exits 1 naming what is missing.
set tools {
    xschem   {xschem -v}                {XSCHEM V(\S+)}
    ngspice  {ngspice -v}               {ngspice-(\S+)}
    magic    {magic --version}          {^(\S+)}
    netgen   {netgen -batch quit}       {Netgen (\S+)}
    klayout  {klayout -v}               {KLayout (\S+)}
    openvaf  {openvaf --version}        {OpenVAF\S* (\S+)}
}
set missing {}
puts [format "%-9s %-12s %s" tool version path]
foreach {name cmd re} $tools {
    if {[set path [auto_execok $name]] eq ""} { lappend missing $name; puts [format "%-9s %-12s" $name MISSING]; continue }
    catch {exec {*}$cmd < /dev/null 2>@1} out
    set ver ?
    regexp -line $re $out -> ver
    puts [format "%-9s %-12s %s" $name $ver $path]
}
puts [format "%-9s %-12s %s" tclsh [info patchlevel] [info nameofexecutable]]
# the kit: $PDK (default sky130A, the only kit this project is drawn for) under $PDK_ROOT
set kit [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
if {$kit ne "sky130A"} {
    lappend missing "the kit sky130A (PDK=$kit names another kit: this project is drawn for sky130A only)"
} elseif {![info exists ::env(PDK_ROOT)]} {
    lappend missing "PDK_ROOT (environment variable)"
} else {
    foreach f {libs.tech/combined/sky130.lib.spice libs.tech/xschem/xschemrc
               libs.tech/magic/sky130A.magicrc libs.tech/netgen/sky130A_setup.tcl
               libs.tech/klayout/drc/sky130A_mr.drc} {
        if {![file exists [file join $::env(PDK_ROOT) $kit $f]]} { lappend missing "\$PDK_ROOT/$kit/$f (kit $kit)" }
    }
    puts [format "%-9s %-12s %s" kit $kit $::env(PDK_ROOT)/$kit]
}
if {[llength $missing]} { puts stderr "doctor: missing: [join $missing {, }]"; exit 1 }
puts "doctor: all tools and the sky130A kit found"
