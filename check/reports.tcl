# Layout report readers: each turns one tool report into the count that a spec/layout.spec row holds, or "missing" when
# the report is absent, empty or not a complete report of its tool (Magic, KLayout and netgen exit 0 on failure, so the
# figure comes from the report, never from an exit code). Also the measurement writer of the layout figures
# (build/meas/lay_<block>.meas, scope single) and the reader of spec/extraction.spec (extraction-corner pairs).
#   reports::magic_drc LOG ?var?                 error boxes of a check/bgr_drc.tcl log (DRC_BOXES / DRC_RULE lines)
#   reports::klayout_drc LYRDB ?var?             <item> elements of a KLayout report database
#   reports::lvs LVSOUT LAYSPICE PORTS CELL ?var?  netgen findings + schematic ports missing from the layout's top .subckt
#   reports::guardring OUT ?var?                 faults of check/bgr_guardring.tcl's RING lines
#   ?var?: a variable of the caller that receives the findings (one text per counted error; the reason when missing)
#   reports::meas_put FILE BENCH {key value ...} sets keys in a single-scope measurement file, keeping its other keys
# Command line (mk/bgr.mk bgr-layout): tclsh check/reports.tcl -meas FILE -bench B ?-drc_magic LOG? ?-drc_klayout LYRDB?
source [file join [file dirname [info script]] spec.tcl]
namespace eval reports {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # text of a report, or "" when it is absent, unreadable or empty (only white space)
    proc text {file} {
        if {$file eq "" || ![file isfile $file] || [catch {open $file r} h]} { return "" }
        fconfigure $h -encoding utf-8
        if {[catch {read $h} t]} { set t "" }
        close $h
        if {[string trim $t] eq ""} { return "" }
        return $t
    }

    # Magic drc(full) log of check/bgr_drc.tcl: the last DRC_BOXES total (the script counts the boxes of drc listall why);
    # the DRC_RULE lines' box counts are summed too and the larger count is taken. Missing: no log, no DRC_BOXES line
    # (Magic stopped before the end) or no 'DRC style is now "drc(full)"' line from Magic (another deck ran).
    proc magic_drc {log {fv ""}} {
        if {$fv ne ""} { upvar 1 $fv found }
        set found {}
        set t [text $log]
        if {$t eq ""} { set found [list "no Magic DRC log $log"]; return missing }
        if {![regexp {DRC style is now "drc\(full\)"} $t]} { set found [list "log has no drc(full) style line"]; return missing }
        set totals [regexp -all -inline -line {^DRC_BOXES: (\d+)\s*$} $t]
        if {![llength $totals]} { set found [list "log has no DRC_BOXES line (Magic did not finish)"]; return missing }
        set total [lindex $totals end]
        set sum 0
        foreach {- rule n} [regexp -all -inline -line {^DRC_RULE: (.*) \((\d+) boxes\)\s*$} $t] {
            incr sum $n
            lappend found "$rule: $n box[expr {$n == 1 ? "" : "es"}]"
        }
        return [expr {max($total, $sum)}]
    }

    # KLayout report database: the number of <item> elements. Missing: no file, not a complete <report-database>
    # (KLayout stopped while writing), or no rule category at all (sky130A_mr.drc without feol/beol checks nothing).
    proc klayout_drc {lyrdb {fv ""}} {
        if {$fv ne ""} { upvar 1 $fv found }
        set found {}
        set t [text $lyrdb]
        if {$t eq ""} { set found [list "no KLayout report $lyrdb"]; return missing }
        if {![regexp {<report-database>} $t] || ![regexp {</report-database>\s*$} $t]} {
            set found [list "not a complete KLayout report database"]; return missing
        }
        if {[klayout_categories $lyrdb] == 0} { set found [list "report has no rule categories (deck checked nothing)"]; return missing }
        set items [regexp -all -inline {<item>.*?</item>} $t]
        foreach it $items {
            if {[regexp {<category>'?([^<']*)'?</category>} $it -> c]} { dict incr per $c }
        }
        if {[info exists per]} { dict for {c n} $per { lappend found "$c: $n item[expr {$n == 1 ? "" : "s"}]" } }
        return [regexp -all {<item>} $t]
    }
    # rule categories declared in a KLayout report (before its items)
    proc klayout_categories {lyrdb} {
        set t [text $lyrdb]
        set a [string first <items> $t]
        if {$a >= 0} { set t [string range $t 0 $a] }
        regexp -all {<category>} $t
    }

    # ports of '.subckt CELL ...' in a SPICE netlist ('+' continuation lines joined); "" if the file or the subckt is absent
    proc subckt_ports {spice cell} {
        set t [text $spice]
        set t [string map {"\n+" " "} $t]
        foreach l [split $t \n] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $l -> nm rest] && $nm eq $cell} {
                return [lmap p $rest { expr {[string match *=* $p] ? [continue] : $p} }]
            }
        }
        return ""
    }

    # netgen lvs.out: 0 only on 'Final result: Circuits match uniquely.' with no property error, no pin-matching failure,
    # no 'Netlists do not match', and every schematic port (PORTS) on the top .subckt CELL of the layout netlist LAYSPICE.
    # One finding each: the final result when it is anything else; each property mismatch line (or one for 'Property errors
    # were found' without them); each '(no matching pin)' (or one for a pin-matching failure without them); 'Netlists do
    # not match' anywhere before the final result; each port missing from the layout. Missing: no report, a report without
    # a final result (netgen did not finish), no layout netlist, or no schematic ports to hold it against.
    proc lvs {lvsout layspice ports cell {fv ""}} {
        if {$fv ne ""} { upvar 1 $fv found }
        set found {}
        set t [text $lvsout]
        if {$t eq ""} { set found [list "no netgen report $lvsout"]; return missing }
        set lines [split $t \n]
        set k [lsearch -regexp $lines {^Final result:}]
        if {$k < 0} { set found [list "report has no final result (netgen did not finish)"]; return missing }
        set final [string trim [string range [lindex $lines $k] 13 end]]
        # the verdict may stand on the next line (netgen's stdout form)
        if {$final eq ""} { set final [string trim [lindex $lines $k+1]] }
        if {[text $layspice] eq ""} { set found [list "no layout netlist $layspice"]; return missing }
        if {![llength $ports]} { set found [list "no schematic ports to hold the layout against"]; return missing }
        if {$final ne "Circuits match uniquely."} { lappend found "final result: $final" }
        set prop [lsearch -all -regexp $lines {^\s*\S+\s+circuit1:.*circuit2:}]
        foreach i $prop {
            # the device pair stands on the nearest line above ('<layout device> vs. <schematic device>:')
            set dev ""
            for {set j [expr {$i - 1}]} {$j >= 0 && $j >= $i - 20} {incr j -1} {
                if {[regexp { vs\. } [lindex $lines $j]]} { set dev "[string trim [lindex $lines $j]] "; break }
            }
            lappend found "property error: $dev[regsub -all {\s+} [string trim [lindex $lines $i]] " "]"
        }
        if {![llength $prop] && [regexp -line {^Property errors were found} $t]} { lappend found "property errors were found" }
        set nopin [lsearch -all -regexp $lines {\(no matching pin\)}]
        foreach i $nopin {
            set l [lindex $lines $i]
            lappend found "pin without a match: [regsub -all {\s+} [string map {| " | "} $l] " "]"
        }
        if {![llength $nopin] && [regexp {failed pin matching} $t]} { lappend found "top level cell failed pin matching" }
        if {[lsearch -regexp [lrange $lines 0 $k-1] {Netlists do not match}] >= 0} { lappend found "netlists do not match" }
        set lay [subckt_ports $layspice $cell]
        if {![llength $lay]} { lappend found "layout netlist has no .subckt $cell" }
        foreach p $ports {
            if {$p ni $lay} { lappend found "schematic port $p not on the layout's .subckt $cell" }
        }
        return [llength $found]
    }

    # check/bgr_guardring.tcl output (KLayout): one fault per expected RING line (tap, li, met1, licon) that is absent or
    # ends BAD, per other RING line that ends BAD, and one if no device instance was found (DEVICES 0 or no line).
    # Missing: no output, or neither a DEVICES nor a RING line (the ring script did not run).
    proc guardring {out {fv ""}} {
        if {$fv ne ""} { upvar 1 $fv found }
        set found {}
        set t [text $out]
        if {$t eq ""} { set found [list "no guard-ring output $out"]; return missing }
        set rl [regexp -all -inline -line {^RING .*$} $t]
        if {![llength $rl] && ![regexp -line {^DEVICES } $t]} { set found [list "no DEVICES or RING line"]; return missing }
        if {![regexp -line {^DEVICES (\d+)} $t -> nd] || $nd == 0} { lappend found "no device instance found" }
        foreach nm {tap li met1 licon} {
            set l [lsearch -inline -regexp $rl "^RING $nm "]
            if {$l eq ""} { lappend found "no RING $nm line" } elseif {![regexp {\sOK\s*$} $l]} { lappend found [string trim $l] }
        }
        foreach l $rl {
            if {[lindex $l 1] ni {tap li met1 licon} && ![regexp {\sOK\s*$} $l]} { lappend found [string trim $l] }
        }
        return [llength $found]
    }

    # Set keys in a single-scope measurement file (bench BENCH, corner layout), keeping the other keys of the same bench;
    # a file of another bench is replaced. Written whole to a temporary file and renamed.
    proc meas_put {file bench kv} {
        set vals [dict create]
        if {[text $file] ne ""} {
            set m [spec::read_meas $file]
            if {[dict get $m bench] eq $bench} { set vals [dict get $m vals] }
        }
        foreach {k v} $kv { dict set vals $k $v }
        file mkdir [file dirname $file]
        set h [open $file.tmp w]
        puts $h "# layout figures (check/reports.tcl), held by spec/layout.spec\nbench $bench\ncorner layout\nscope single"
        dict for {k v} $vals { puts $h "$k $v" }
        close $h
        file rename -force $file.tmp $file
    }
}

# spec/extraction.spec: the process-corner / extraction-style pairs (one Tcl list per row: corner process style {reason})
namespace eval extraction {
    proc specfile {} { file join $reports::root spec extraction.spec }
    proc pairs {{fn ""}} {
        if {$fn eq ""} { set fn [specfile] }
        set out {}
        foreach l [spec::table $fn 4 extraction] {
            lassign $l c p s why
            if {![regexp {^\w+\(\w*\)$} $s]} { error "extraction: $c: style must read name(variant), not $s" }
            if {[string length $why] < 10} { error "extraction: $c needs its reason" }
            lappend out [dict create corner $c process $p style $s reason $why]
        }
        return $out
    }
    # the styles of the table, each once, in table order
    proc styles {{fn ""}} {
        set out {}
        foreach r [pairs $fn] { if {[dict get $r style] ni $out} { lappend out [dict get $r style] } }
        return $out
    }
    # file-name tag of a style: its variant, 'nom' for the empty one (ngspice() -> nom, ngspice(hrhc) -> hrhc)
    proc tag {style} {
        if {![regexp {^\w+\((\w*)\)$} $style -> v]} { error "extraction: not a style: $style" }
        expr {$v eq "" ? "nom" : $v}
    }
    # extracted netlist of a cell for a style: DIR/CELL.pex_rc_<tag>.spice
    proc netlist {dir cell style} { file join $dir $cell.pex_rc_[tag $style].spice }
    # the pair of a corner: its own row, else the first row of its process; an error if neither exists
    proc pair {corner process {fn ""}} {
        set rows [pairs $fn]
        foreach r $rows { if {[dict get $r corner] eq $corner} { return $r } }
        foreach r $rows { if {[dict get $r process] eq $process} { return $r } }
        error "extraction: no extraction style for corner $corner (process $process) in spec/extraction.spec"
    }
    # extraction styles a Magic tech file defines ('style NAME variants (a),(b),...' or 'style NAME')
    proc tech_styles {tech} {
        set h [open $tech]; set t [read $h]; close $h
        set a [string first "\nextract\n" $t]
        if {$a < 0} { return {} }
        set t [string range $t $a [string first "\nend\n" $t $a]]
        set out {}
        foreach {- nm var} [regexp -all -inline -line {^\s*style\s+(\S+)(?:\s+variants\s+(\S+))?} $t] {
            if {$var eq ""} { lappend out $nm; continue }
            foreach v [split $var ,] { lappend out $nm$v }
        }
        return $out
    }
}

# command line: parse the named reports and write their figures into one measurement file
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set opt [dict create -meas "" -bench "" -drc_magic "" -drc_klayout ""]
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { puts stderr "reports: unknown option $k"; exit 2 }
        dict set opt $k $v
    }
    if {[dict get $opt -meas] eq "" || [dict get $opt -bench] eq ""} { puts stderr "reports: -meas FILE -bench B required"; exit 2 }
    set kv {}
    foreach {o key proc} {-drc_magic drc_magic_boxes magic_drc -drc_klayout drc_klayout_items klayout_drc} {
        if {[dict get $opt $o] eq ""} continue
        set n [reports::$proc [dict get $opt $o] found]
        puts "$key $n ([dict get $opt $o])"
        foreach f $found { puts "    $f" }
        if {$o eq "-drc_klayout" && $n ne "missing"} { puts "    [reports::klayout_categories [dict get $opt $o]] rule categories" }
        lappend kv $key $n
    }
    reports::meas_put [dict get $opt -meas] [dict get $opt -bench] $kv
}
