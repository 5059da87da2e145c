# Spec tables, the unmet list and the measurement reader: the one place that holds figures against spec/*.spec.
source [file join [file dirname [info script]] corners.tcl]

namespace eval spec {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # verdict records of this process (see record): file name, or "" for none
    variable recfile ""
    # the rows of every gate table, read once per process (allrows)
    variable all ""

    # The rows of a table file of spec/ (spec tables, the unmet list, the extraction pairs): one Tcl list per line,
    # blank lines and '#' comments skipped; a line that is not a list of one of the counts in nfields is an error (tag:
    # the reader's name in the message).
    proc table {file nfields tag} {
        set f [open $file]; set text [read $f]; close $f
        set out {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {[catch {llength $line} n] || $n ni $nfields} { error "$tag: bad row in [file tail $file]: $line" }
            lappend out $line
        }
        return $out
    }

    # Rows of one spec table as dicts. Fields (a Tcl list per row):
    #   id brief limit unit dir bench text reason ?key?
    # brief: the brief's figure, or - for a block gate the brief does not name; key: the measurement key the row holds
    # (default: the id; two rows of one key hold its two sides, e.g. a min and a max)
    proc rows {{file ""}} {
        variable root
        if {$file eq ""} { set file [file join $root spec uxstackrx.spec] }
        set out {}
        foreach line [table $file {8 9} spec] {
            lassign $line id brief limit unit dir bench text reason key
            if {$key eq ""} { set key $id }
            if {![string is double -strict $limit]} { error "spec: $id: limit not a number: $limit" }
            if {$brief ne "-" && ![string is double -strict $brief]} { error "spec: $id: brief not a number: $brief" }
            if {$dir ni {min max}} { error "spec: $id: dir must be min or max, not $dir" }
            lappend out [dict create id $id brief $brief limit $limit unit $unit dir $dir \
                             bench $bench text $text reason $reason key $key file [file tail $file]]
        }
        return $out
    }
    # every gate table of the project (spec/*.spec but the unmet list and the extraction pairs)
    proc files {} {
        variable root
        lmap f [lsort [glob -directory [file join $root spec] *.spec]] {
            expr {[file tail $f] in {unmet.spec extraction.spec} ? [continue] : $f}
        }
    }
    proc allrows {} {
        variable all
        if {$all eq ""} { set all {}; foreach f [files] { lappend all {*}[rows $f] } }
        return $all
    }
    # one row by id, from any table
    proc row {id} {
        foreach r [allrows] { if {[dict get $r id] eq $id} { return $r } }
        error "spec: no row $id in spec/"
    }
    proc limit {id} { dict get [row $id] limit }
    # does v pass every one of the rows ids (e.g. the two sides of a window)?
    proc ok {v args} {
        foreach id $args { if {[gate [row $id] $v] ne "ok"} { return 0 } }
        return 1
    }

    # One value against one row: ok | over limit | missing | unparsable (NaN, inf and non-numbers are unparsable)
    proc gate {row v} {
        # (string compare: expr would read "nan" as a number and fail)
        if {[string equal $v ""] || [string equal $v missing]} { return missing }
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} { return unparsable }
        set lim [dict get $row limit]
        expr {([dict get $row dir] eq "min" ? $v >= $lim : $v <= $lim) ? "ok" : "over limit"}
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

    # Judge one row: returns dict verdict (PASS|FAIL|UNMET|NOT MEASURED), worst, margin, per (list corner value note).
    # A row's bench may name several benches joined by '+' (e.g. a block bench and the same figure in place): every
    # one must have run, each at every required corner, and the row holds the worst of all; the corner of such a row
    # is labelled 'corner/bench'. A value over its limit at a corner that spec/unmet.spec lists for this row is UNMET
    # (printed, not failing); within its limit there, it FAILs with the message to remove the listed row. Missing and
    # unparsable values fail whether listed or not.
    proc judge {row by required} {
        set id [dict get $row id]; set key [expr {[dict exists $row key] ? [dict get $row key] : $id}]
        set benches [split [dict get $row bench] +]
        set dir [dict get $row dir]
        set ran [lmap b $benches { expr {[dict exists $by $b] ? $b : [continue]} }]
        if {![llength $ran]} {
            return [dict create verdict "NOT MEASURED" worst "" margin "" per {} why "bench [join $benches { and }] has not run"]
        }
        set per {}; set bad {}; set worst ""; set unmet {}
        foreach bench $benches {
            set tag [expr {[llength $benches] > 1 ? "/$bench" : ""}]
            if {$bench ni $ran} { lappend bad "bench $bench has not run"; continue }
            set seen {}; set single 0
            foreach m [dict get $by $bench] {
                set c [dict get $m corner]
                if {[dict get $m scope] eq "single"} { set single 1 }
                lappend seen $c
                set v ""; if {[dict exists [dict get $m vals] $key]} { set v [dict get [dict get $m vals] $key] }
                set g [gate $row $v]
                set listed [unmet::listed $id $c]
                switch -- $g {
                    ok {
                        if {$listed} {
                            lappend per [list $c$tag $v "within limit, but listed"]
                            lappend bad "$c$tag: $v meets the limit: remove the row '$id $c' from spec/unmet.spec"
                            record $row $c$tag $v FIXED
                        } else { lappend per [list $c$tag $v ""]; record $row $c$tag $v PASS }
                    }
                    "over limit" {
                        if {$listed} {
                            lappend per [list $c$tag $v "UNMET (spec/unmet.spec)"]; lappend unmet "$c$tag: $v"
                            record $row $c$tag $v UNMET
                        } else { lappend per [list $c$tag $v "over limit"]; lappend bad "$c$tag: $v"; record $row $c$tag $v FAIL }
                    }
                    default {
                        set shown ""; if {![string equal $v ""]} { set shown " '$v'" }
                        lappend per [list $c$tag $v $g]; lappend bad "$c$tag: $g$shown"
                        record $row $c$tag $v FAIL
                        continue
                    }
                }
                if {$worst eq "" || ($dir eq "min" ? $v < $worst : $v > $worst)} { set worst $v }
            }
            if {!$single} {
                foreach c $required {
                    if {$c ni $seen} { lappend bad "$c$tag: corner not run"; record $row $c$tag "" FAIL }
                }
            }
        }
        set lim [dict get $row limit]
        set margin [expr {$worst eq "" ? "" : ($dir eq "min" ? $worst - $lim : $lim - $worst)}]
        set verdict [expr {[llength $bad] ? "FAIL" : [llength $unmet] ? "UNMET" : "PASS"}]
        return [dict create verdict $verdict worst $worst margin $margin per $per \
                    why [join [concat $bad [lmap u $unmet {expr {"$u listed as unmet"}}]] "; "]]
    }

    # Verdict records: one line per judged value (check id corner value limit dir verdict), appended to recfile;
    # check/ci_summary.tcl counts them and prints the unmet list against them.
    proc record {row corner v verdict} {
        variable recfile
        if {$recfile eq ""} return
        file mkdir [file dirname $recfile]
        set f [open $recfile a]
        puts $f [list [file rootname [file tail $recfile]] [dict get $row id] $corner $v [dict get $row limit] [dict get $row dir] $verdict]
        close $f
    }
    # start this process's verdict file build/verdicts/<name>.tsv (emptied), unless UXS_NO_VERDICTS is set (tests)
    proc verdicts {name} {
        variable recfile; variable root
        if {[info exists ::env(UXS_NO_VERDICTS)]} { set recfile ""; return }
        set recfile [file join $root build verdicts $name.tsv]
        file mkdir [file dirname $recfile]
        close [open $recfile w]
    }

    proc fmt {v} { if {[catch {format %.4g $v} s]} { return $v }; return $s }
}

# The list of figures not yet met (spec/unmet.spec, or $UXS_UNMET for tests): one Tcl list per row,
#   figure bench corner measured limit {why}
# figure: a spec row id, or fault:<name> for a planted fault its check does not catch; bench: the bench or make target
# that measures it (a long form outside CI is named by its make target, e.g. 'make chain-corners'); corner: a corner
# name or 'all'.
namespace eval unmet {
    variable cache {}
    variable loaded 0
    proc file {} {
        if {[info exists ::env(UXS_UNMET)]} { return $::env(UXS_UNMET) }
        ::file join $spec::root spec unmet.spec
    }
    proc rows {} {
        variable cache; variable loaded
        if {$loaded} { return $cache }
        set out {}
        set fn [file]
        if {[::file exists $fn]} {
            foreach line [spec::table $fn 6 unmet] {
                lassign $line fig bench corner meas lim why
                if {[string length $why] < 10} { error "unmet: row $fig $corner needs its reason" }
                lappend out [dict create figure $fig bench $bench corner $corner measured $meas limit $lim why $why]
            }
        }
        set cache $out; set loaded 1
        return $out
    }
    # is figure id listed at corner c (a corner label 'c/bench' counts as c)?
    proc listed {id c} {
        set c [lindex [split $c /] 0]
        foreach r [rows] {
            if {[dict get $r figure] eq $id && ([dict get $r corner] eq "all" || $c in [dict get $r corner])} { return 1 }
        }
        return 0
    }
}
