# Plants each named fault (check/faults/<name>.patch) in a temporary copy and requires its check (<name>.cmd) to fail.
# usage: tclsh check/plant_faults.tcl ?name ...?   (default: every fault)   exits 1 if any fault is not caught
set root [file normalize [file join [file dirname [info script]] ..]]
set fdir [file join $root check faults]
set names [expr {[llength $argv] ? $argv : [lmap p [lsort [glob -nocomplain -directory $fdir *.patch]] {file rootname [file tail $p]}]}]

# A clean copy of the sources (tracked and untracked-but-not-ignored files; build/ is never copied).
proc copy_sources {root dest} {
    file delete -force $dest; file mkdir $dest
    exec sh -c "cd '$root' && git ls-files -co --exclude-standard -z | xargs -0 tar -cf - | tar -C '$dest' -xf -"
}

set caught 0; set missed {}; set k 0
foreach name $names {
    incr k
    set patch [file join $fdir $name.patch]; set cmdf [file join $fdir $name.cmd]
    if {![file exists $patch] || ![file exists $cmdf]} { lappend missed "$name (no .patch or .cmd)"; continue }
    set f [open $cmdf]; set cmd [string trim [read $f]]; close $f
    set dest [file join $root build faults $name]
    puts "fault \[$k/[llength $names]\] $name: $cmd"; flush stdout
    # the same check must pass on a clean copy, or a crash would count as a catch
    set clean [file join $root build faults ${name}__clean]
    copy_sources $root $clean
    if {[catch {exec sh -c "cd '$clean' && $cmd" > [file join $clean fault.log] 2>@1}]} {
        puts "  INVALID: the check fails on the clean copy too (log $clean/fault.log)"; lappend missed "$name (fails clean)"; continue
    }
    copy_sources $root $dest
    if {[catch {exec patch -p1 -d $dest -i $patch 2>@1} out]} {
        puts "  patch does not apply: $out"; lappend missed "$name (patch does not apply)"; continue
    }
    set log [file join $dest fault.log]
    set rc [catch {exec sh -c "cd '$dest' && $cmd" > $log 2>@1}]
    if {$rc} {
        incr caught; puts "  CAUGHT (check failed on the faulted copy; log $log)"
    } else {
        lappend missed $name; puts "  NOT CAUGHT: the check passed on the faulted copy (log $log)"
    }
}
puts "faults: $caught caught, [llength $missed] not caught[expr {[llength $missed] ? ": [join $missed {, }]" : ""}]"
exit [expr {[llength $missed] || $caught == 0 ? 1 : 0}]
