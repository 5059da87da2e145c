# Runs ngspice decks as parallel batch processes (one per corner), with the kit's .spiceinit beside each deck.
namespace eval ngs {
    variable lib "$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice"
    variable running 0
    # wall-clock limit per ngspice process in seconds ("" = none): a transient-op fallback can crawl for an hour
    variable timeout ""
    variable done

    proc jobs {} {
        if {[info exists ::env(NGSPICE_JOBS)]} { return $::env(NGSPICE_JOBS) }
        if {[catch {exec nproc} n]} { set n 2 }
        return $n
    }
    # ngspice reads .spiceinit from its start directory: hsa mode makes W the total width with nf.
    proc spiceinit {dir} {
        file mkdir $dir
        set f [open [file join $dir .spiceinit] w]
        puts $f "set ngbehavior=hsa\nset ng_nomodcheck"
        close $f
    }
    proc _finish {chan key} {
        variable running; variable done
        if {![eof $chan]} { read $chan; return }
        fconfigure $chan -blocking 1
        set rc 0
        if {[catch {close $chan} err opts]} {
            set ec [dict get $opts -errorcode]
            set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
        }
        dict set done $key $rc
        incr running -1
    }
    # run {{name dir deck} ...}: runs `ngspice -b deck` in dir, log in dir/<deck>.log; returns dict name -> rc.
    proc run {joblist {maxjobs ""}} {
        variable running; variable done
        if {$maxjobs eq ""} { set maxjobs [jobs] }
        set done {}; set running 0; set k 0; set n [llength $joblist]
        foreach j $joblist {
            lassign $j name dir deck
            while {$running >= $maxjobs} { vwait ngs::running }
            incr k; puts "  ngspice \[$k/$n\] $name"; flush stdout
            spiceinit $dir
            set log [file join $dir [file rootname $deck].log]
            variable timeout
            set tmo [expr {$timeout eq "" ? "" : "timeout $timeout "}]
            set chan [open [list | sh -c "cd '$dir' && exec ${tmo}ngspice -b '$deck' >'$log' 2>&1"] r]
            fconfigure $chan -blocking 0
            fileevent $chan readable [list ngs::_finish $chan $name]
            incr running
        }
        while {$running > 0} { vwait ngs::running }
        return $done
    }
}
