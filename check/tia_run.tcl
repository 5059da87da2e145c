# Runs a baseband bench (tb_tia_*) over a corner set and writes build/meas/<bench>__<corner>.meas.
# usage: tclsh check/tia_run.tcl <bench> ?ci|pvt45|corner-name ...? ?-meas DIR?
set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]
source [file join $here ngspice.tcl]
source [file join $here spec.tcl]
set root [file dirname $here]

set bench [lindex $argv 0]
set sets [lrange $argv 1 end]
set measdir [file join $root build meas]
if {[set i [lsearch $sets -meas]] >= 0} {
    set measdir [file normalize [lindex $sets [expr {$i+1}]]]; set sets [lreplace $sets $i [expr {$i+1}]]
}
if {$sets eq ""} { set sets ci }
set corners {}
foreach s $sets {
    if {$s in {ci pvt45}} { lappend corners {*}[corners::get $s] } else { lappend corners [corners::lookup $s] }
}

# netlist the bench once
set net [file join $root build tia net]
file mkdir $net $measdir
cd [file join $root xschem]
set rc [catch {exec xschem -n -s -q -x -r --rcfile $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
    --tcl {set bespice_listen_port {}} -o $net -N $bench.spice [file join $root xschem $bench.sch] 2>@1} out]
if {$rc || ![file exists [file join $net $bench.spice]]} { puts "tia_run: xschem failed for $bench:\n$out"; exit 1 }
set f [open [file join $net $bench.spice]]; set deck [read $f]; close $f

# one directory per corner, holding the deck and its corner.inc
set jobs {}
foreach c $corners {
    lassign $c name proc vdd temp
    set d [file join $root build tia $bench $name]
    file mkdir $d
    file delete -force [file join $d result.txt]
    # the op search's temperature continuation (tia_gen.tcl, method 4) sweeps from 27 C to the corner temperature
    set tstep [expr {$temp == 27 ? 1 : $temp - 27}]
    set f [open [file join $d $bench.spice] w]; puts $f [string map [list @TCOR@ $temp @TSTEP@ $tstep] $deck]; close $f
    set f [open [file join $d corner.inc] w]
    puts $f "* corner $name\n.lib $ngs::lib $proc\n.param vdd=$vdd\n.temp $temp\n.option savecurrents"
    close $f
    lappend jobs [list $name $d $bench.spice]
}
puts "tia_run: $bench, [llength $jobs] corner(s)"
set t0 [clock milliseconds]
ngs::run $jobs

# result.txt -> .meas; the spec keys hold the worse of the I and Q paths
set bad 0
foreach c $corners {
    set name [lindex $c 0]
    set d [file join $root build tia $bench $name]
    set vals [dict create]
    if {[file exists [file join $d result.txt]]} {
        set f [open [file join $d result.txt]]
        foreach line [split [read $f] \n] {
            if {[llength $line] == 2} { dict set vals {*}$line }
        }
        close $f
    }
    foreach {spec cmp} {tia_lg_2m min tia_pm min} {
        set vs {}
        foreach p {i q} {
            if {[dict exists $vals ${spec}_$p]} { lappend vs [dict get $vals ${spec}_$p] }
        }
        # operating-point sanity: a bench that solved to a wrong state must not report figures. The op figures are
        # written as keys (tia_op_*_<p>) and their limits come from spec/baseband.spec, which holds them too.
        foreach p {i q} {
            if {[dict exists $vals vd1_cm_$p]} {
                set vt [expr {$p eq "i" ? 1.2 : 0.42}]
                set vdd [lindex $c 2]
                if {[catch {
                    dict set vals tia_op_vd1_err_$p [format %.4f [expr {abs([dict get $vals vd1_cm_$p]-$vt)}]]
                    dict set vals tia_op_vout_hr_$p [format %.4f [expr {min([dict get $vals vout_cm_$p], $vdd - [dict get $vals vout_cm_$p])}]]
                    dict set vals tia_op_dcm2_$p [format %.4f [expr {abs([dict get $vals dcm2_$p])}]]
                }]} { foreach k {vd1_err vout_hr dcm2} { dict set vals tia_op_${k}_$p nan } }
                set off [lmap k {vd1_err vout_hr dcm2} { expr {[spec::ok [dict get $vals tia_op_${k}_$p] tia_op_${k}_$p] ? [continue] : $k} }]
                if {[llength $off]} {
                    puts "  $name: path $p operating point off target"
                    set vs [lreplace $vs 0 end opfail]
                    if {[string match tb_tia_loop* $bench]} {
                        dict set vals ${spec}_$p opfail
                    } else {
                        # block benches: every figure of the path is void
                        foreach k [dict keys $vals tia_*_$p] { if {![string match tia_op_* $k]} { dict set vals $k opfail } }
                    }
                }
            }
        }
        if {[string match tb_tia_loop* $bench]} {
            if {[llength $vs] && [string is double -strict [lindex $vs 0]] && ([llength $vs] < 2 || [string is double -strict [lindex $vs 1]])} {
                dict set vals $spec [tcl::mathfunc::$cmp {*}$vs]
            } else {
                dict set vals $spec missing; incr bad
            }
        }
    }
    set f [open [file join $measdir ${bench}__$name.meas] w]
    # a path-only loop bench (tb_tia_loop_q) reports under the spec bench, in its own -meas directory
    puts $f "bench [expr {[string match tb_tia_loop* $bench] ? "tb_tia_loop" : $bench}]\ncorner $name"
    dict for {k v} $vals { puts $f "$k $v" }
    close $f
    puts "  $name: [join [lmap {k v} $vals {if {[string match *_i $k] || [string match *_q $k] || $k in {tia_lg_2m tia_pm}} {format "%s=%s" $k $v} else continue}] { }]"
}
puts "tia_run: $bench done in [expr {([clock milliseconds]-$t0)/1000.0}] s"
exit [expr {$bad ? 1 : 0}]
