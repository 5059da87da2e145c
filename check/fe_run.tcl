# Runs front-end benches (tb_fe_*) over corners and writes build/meas/<bench>__<corner>.meas.
# usage: tclsh check/fe_run.tcl ?-set ci|pvt45|tt|<corner>? ?-form short|full? ?-meas DIR? bench ...
set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]
source [file join $here ngspice.tcl]
source [file join $here fe_post.tcl]
source [file join $here spec.tcl]
set root [file dirname $here]

set cset ci; set form short; set measdir [file join $root build meas]; set benches {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -set { set cset [lindex $argv [incr i]] }
        -form { set form [lindex $argv [incr i]] }
        -meas { set measdir [file normalize [lindex $argv [incr i]]] }
        default { lappend benches $a }
    }
}
set corners [expr {$cset in {ci pvt45} ? [corners::get $cset] : [list [corners::lookup [expr {$cset eq "tt" ? "tt_1v80_27" : $cset}]]]}]

# keys each bench must produce (a missing one fails the run)
set need {tb_fe_s11 {fe_s11 fe_in_cg_ma} tb_fe_zai {fe_zai_peak_ohm fe_zai_fpeak_hz}
          tb_fe_iip3 {fe_iip3_200m_dbm fe_iip3_peak_dbm} tb_fe_iip3_plain {fe_iip3_peak_dbm} tb_fe_s11sw {fe_s11sw} tb_fe_p1db {fe_p1db_dbm}}

set net [file join $root build fe net]
file mkdir $net $measdir
set jobs {}
foreach bench $benches {
    cd [file join $root xschem]
    set rc [catch {exec xschem -n -s -q -x -r --rcfile $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
        --tcl {set bespice_listen_port {}} -o $net -N $bench.spice [file join $root xschem $bench.sch] 2>@1} out]
    if {$rc || ![file exists [file join $net $bench.spice]]} { puts "fe_run: xschem failed for $bench:\n$out"; exit 1 }
    set f [open [file join $net $bench.spice]]; set deck [read $f]; close $f
    foreach c $corners {
        lassign $c name proc vdd temp
        set d [file join $root build fe $bench $name]
        file mkdir $d
        file delete -force [file join $d result.txt] [file join $d sweep.txt] [file join $d gain.dat] [file join $d p1db_sweep.csv] [file join $d iip3_sweep.csv]
        set f [open [file join $d $bench.spice] w]; puts $f $deck; close $f
        set f [open [file join $d corner.inc] w]
        puts $f "* corner $name, form $form\n.lib $ngs::lib $proc\n.param vdd=$vdd form=[expr {$form eq "full"}]\n.temp $temp"
        close $f
        lappend jobs [list $bench/$name $d $bench.spice]
    }
}
puts "fe_run: [llength $jobs] run(s), form $form, NGSPICE_JOBS=[ngs::jobs]"
set t0 [clock milliseconds]
ngs::run $jobs
set bad 0
foreach j $jobs {
    lassign $j key d
    lassign [split $key /] bench name
    set vals [dict create]
    if {[file exists [file join $d result.txt]]} {
        set f [open [file join $d result.txt]]
        foreach line [split [read $f] \n] { if {[llength $line] == 2} { dict set vals {*}$line } }
        close $f
    }
    if {[string match tb_fe_iip3* $bench]} { set vals [dict merge $vals [fepost::iip3 $d]] }
    if {$bench eq "tb_fe_zai"} { set vals [dict merge $vals [fepost::zai $d]] }
    if {$bench eq "tb_fe_p1db"} { set vals [dict merge $vals [fepost::p1db $d]] }
    set missing {}
    foreach k [dict get $need $bench] {
        if {![dict exists $vals $k] || ![string is double -strict [dict get $vals $k]]} { lappend missing $k; dict set vals $k missing }
    }
    # operating-point sanity: a latched bias solution must not pass as a measurement
    # (the CG current inside half and twice its spec window, spec/frontend.spec: a latched bias is far outside it)
    if {[dict exists $vals fe_in_cg_ma] && !([dict get $vals fe_in_cg_ma] > 0.5*[spec::limit fe_in_cg_ma] && [dict get $vals fe_in_cg_ma] < 2*[spec::limit fe_in_cg_ma_max])} { lappend missing {fe_in_cg_ma (op latched?)} }
    if {[llength $missing]} { incr bad; puts "  $key: MISSING $missing (log [file join $d $bench.log])" }
    set f [open [file join $measdir ${bench}__$name.meas] w]
    puts $f "bench $bench\ncorner $name\n# form $form"
    dict for {k v} $vals { puts $f "$k $v" }
    close $f
    puts "  $key: [join [lmap {k v} $vals {format %s=%s $k $v}] { }]"
}
puts "fe_run: done in [expr {([clock milliseconds]-$t0)/1000.0}] s"
exit [expr {$bad ? 1 : 0}]
