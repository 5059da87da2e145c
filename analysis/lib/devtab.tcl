# Device tables from analysis/char/run_char.tcl: gm/ID lookup by interpolation (no typed-in device figures).
namespace eval devtab {
    variable cache {}
    variable cols {L vgs idw gm_id ft cggw gdsw vth vdsat}
    variable root [file normalize [file join [file dirname [info script]] ../..]]
    proc dir {} {
        variable root
        if {[info exists ::env(UXS_CHAR_DIR)]} { return $::env(UXS_CHAR_DIR) }
        return [file join $root build char]
    }
    proc _file {name} {
        set f [file join [dir] $name]
        if {![file exists $f]} { error "devtab: table $f missing; run `make char` (tclsh analysis/char/run_char.tcl)" }
        return $f
    }
    # load dev corner -> dict L -> list of rows {vgs idw gm_id ft cggw gdsw vth vdsat}, sorted by vgs
    proc load {dev corner} {
        variable cache
        if {[dict exists $cache $dev $corner]} { return [dict get $cache $dev $corner] }
        set f [open [_file ${dev}_$corner.tbl]]; set d {}
        foreach line [split [read $f] \n] {
            if {$line eq "" || [string index $line 0] eq "#"} continue
            dict lappend d [format %g [lindex $line 0]] [lrange $line 1 end]
        }
        close $f
        dict for {L rows} $d { dict set d $L [lsort -real -index 0 $rows] }
        dict set cache $dev $corner $d
        return $d
    }
    proc lengths {dev corner} { lsort -real [dict keys [load $dev $corner]] }
    proc _rows {dev corner L} {
        set d [load $dev $corner]; set k [format %g $L]
        if {![dict exists $d $k]} { error "devtab: L=$L not in $dev $corner (have [lengths $dev $corner])" }
        return [dict get $d $k]
    }
    proc _mix {a b f} {
        variable cols
        set r {}
        foreach k [lrange $cols 1 end] x $a y $b { dict set r $k [expr {$x + $f*($y-$x)}] }
        return $r
    }
    # Index of the gm/ID peak reached from strong inversion: scanning down in VGS, the first point where
    # gm/ID stops rising (excludes the pfet's spurious weak-inversion hump).
    proc _peak {rows} {
        set i [expr {[llength $rows]-1}]
        while {$i > 0 && [lindex $rows $i-1 2] > [lindex $rows $i 2]} { incr i -1 }
        return $i
    }
    proc gmid_max {dev corner L} { set rows [_rows $dev $corner $L]; lindex $rows [_peak $rows] 2 }
    proc at_gmid {dev corner L gmid} {
        set rows [_rows $dev $corner $L]; set p [_peak $rows]
        for {set i [expr {[llength $rows]-2}]} {$i >= $p} {incr i -1} {
            set a [lindex $rows $i]; set b [lindex $rows $i+1]
            set ga [lindex $a 2]; set gb [lindex $b 2]
            if {($ga-$gmid)*($gb-$gmid) <= 0 && $ga != $gb} { return [_mix $a $b [expr {($gmid-$ga)/($gb-$ga)}]] }
        }
        error "devtab: $dev $corner L=$L never reaches gm/ID=$gmid (max [format %.2f [lindex $rows $p 2]] S/A)"
    }
    proc at_vgs {dev corner L vgs} {
        set rows [_rows $dev $corner $L]
        for {set i 0} {$i < [llength $rows]-1} {incr i} {
            set a [lindex $rows $i]; set b [lindex $rows $i+1]
            if {$vgs >= [lindex $a 0] && $vgs <= [lindex $b 0]} {
                return [_mix $a $b [expr {($vgs-[lindex $a 0])/([lindex $b 0]-[lindex $a 0])}]]
            }
        }
        error "devtab: |VGS|=$vgs outside the $dev $corner L=$L sweep"
    }
    proc passive {key} {
        variable cache
        if {![dict exists $cache passives]} {
            set f [open [_file passives.tbl]]; set d {}
            foreach line [split [read $f] \n] {
                if {$line eq "" || [string index $line 0] eq "#"} continue
                dict set d [lindex $line 0] [lindex $line 1]
            }
            close $f; dict set cache passives $d
        }
        if {![dict exists $cache passives $key]} { error "devtab: no passive '$key' in passives.tbl" }
        dict get $cache passives $key
    }
}
