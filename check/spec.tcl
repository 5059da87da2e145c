# Spec table and measurement reader: the one place that holds figures against spec/uxstackrx.spec.
source [file join [file dirname [info script]] corners.tcl]

namespace eval spec {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Rows of the spec table as dicts.
    proc rows {{file ""}} {
        variable root
        if {$file eq ""} { set file [file join $root spec uxstackrx.spec] }
        set f [open $file]; set text [read $f]; close $f
        set out {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {[catch {llength $line} n] || $n != 8} { error "spec: bad row: $line" }
            lassign $line id brief limit unit dir bench text reason
            foreach v [list $brief $limit] {
                if {![string is double -strict $v]} { error "spec: $id: not a number: $v" }
            }
            if {$dir ni {min max}} { error "spec: $id: dir must be min or max, not $dir" }
            lappend out [dict create id $id brief $brief limit $limit unit $unit dir $dir \
                             bench $bench text $text reason $reason]
        }
        return $out
    }

    # Read one measurement file: returns dict with keys bench corner scope vals(dict key->raw string).
    # Format: '# comment', 'bench NAME', 'corner NAME', 'scope single' (optional), then 'key value' lines.
    proc read_meas {file} {
        set f [open $file]; set text [read $f]; close $f
        set m [dict create bench "" corner "" scope corner vals {}]
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            set k [lindex [split $line] 0]
            set v [string trim [string range $line [string length $k] end]]
            switch -- $k {
                bench - corner - scope { dict set m $k $v }
                default { dict set m vals $k $v }
            }
        }
        return $m
    }

    # All measurement files of a directory, grouped: bench -> list of meas dicts.
    proc load_dir {dir} {
        set by {}
        foreach file [lsort [glob -nocomplain -directory $dir *.meas]] {
            set m [read_meas $file]
            dict set m file $file
            if {[dict get $m bench] eq ""} {
                regsub {__.*$} [file rootname [file tail $file]] {} b
                dict set m bench $b
            }
            dict lappend by [dict get $m bench] $m
        }
        return $by
    }

    # Judge one row: returns dict verdict (PASS|FAIL|NOT MEASURED), worst, margin, per (list corner value note).
    # A row's bench may name several benches joined by '+' (e.g. a block bench and the same figure in place): every
    # one must have run, each at every required corner, and the row holds the worst of all; the corner of such a row
    # is labelled 'corner/bench'.
    proc judge {row by required} {
        set id [dict get $row id]; set benches [split [dict get $row bench] +]
        set lim [dict get $row limit]; set dir [dict get $row dir]
        set ran [lmap b $benches { expr {[dict exists $by $b] ? $b : [continue]} }]
        if {![llength $ran]} {
            return [dict create verdict "NOT MEASURED" worst "" margin "" per {} why "bench [join $benches { and }] has not run"]
        }
        set per {}; set bad {}; set worst ""
        foreach bench $benches {
            set tag [expr {[llength $benches] > 1 ? "/$bench" : ""}]
            if {$bench ni $ran} { lappend bad "bench $bench has not run"; continue }
            set seen {}; set single 0
            foreach m [dict get $by $bench] {
                set c [dict get $m corner]
                if {[dict get $m scope] eq "single"} { set single 1 }
                lappend seen $c
                set c $c$tag
                if {![dict exists [dict get $m vals] $id]} {
                    lappend per [list $c "" missing]; lappend bad "$c: missing"; continue
                }
                set v [dict get [dict get $m vals] $id]
                if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                    lappend per [list $c $v unparsable]; lappend bad "$c: unparsable '$v'"; continue
                }
                set ok [expr {$dir eq "min" ? $v >= $lim : $v <= $lim}]
                lappend per [list $c $v [expr {$ok ? "" : "over limit"}]]
                if {!$ok} { lappend bad "$c: $v" }
                if {$worst eq "" || ($dir eq "min" ? $v < $worst : $v > $worst)} { set worst $v }
            }
            if {!$single} {
                foreach c $required { if {$c ni $seen} { lappend bad "$c$tag: corner not run" } }
            }
        }
        set margin [expr {$worst eq "" ? "" : ($dir eq "min" ? $worst - $lim : $lim - $worst)}]
        return [dict create verdict [expr {[llength $bad] ? "FAIL" : "PASS"}] worst $worst \
                    margin $margin per $per why [join $bad "; "]]
    }

    proc fmt {v} { if {[catch {format %.4g $v} s]} { return $v }; return $s }
}
