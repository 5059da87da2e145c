# DC pins of the chain benches (why: check/chain_tb.tcl, "One operating point for every analysis"): read an op from
# an ASCII raw file, write the pins that hold it, and the largest pin current of a pinned op. Sourced by chain_run, nf_run, chain_s11tran.
# node voltages and branch currents of an ASCII raw file: dict name -> value; its last point, or with avg 1 the mean
# over all its points (a settling transient's last microsecond: a slow ripple of the bias loops, 0.1 mV p-p in the
# Monte Carlo, then averages out instead of leaving its phase in the pins)
proc rawop {file {avg 0}} {
    set d [dict create]
    if {![file exists $file]} { return $d }
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set vi [lsearch -exact $lines Variables:]; set xi [lsearch -exact $lines Values:]
    if {$vi < 0 || $xi < 0} { return $d }
    set names [lmap l [lrange $lines $vi+1 $xi-1] {lindex [split [string trim $l] \t] 1}]
    set vals [lsearch -all -inline -not -exact [lrange $lines $xi+1 end] {}]
    if {[llength $vals] < [llength $names]} { return $d }
    set nn [llength $names]; set np [expr {[llength $vals]/$nn}]
    if {!$avg} { set first [expr {($np-1)*$nn}]; set np 1 } else { set first 0 }
    set sum [lrepeat $nn 0.0]
    for {set k 0} {$k < $np} {incr k} {
        for {set i 0} {$i < $nn} {incr i} {
            lset sum $i [expr {[lindex $sum $i] + [lindex [split [string trim [lindex $vals [expr {$first + $k*$nn + $i}]]] \t] end]}]
        }
    }
    foreach n $names v $sum { dict set d $n [expr {$v/$np}] }
    return $d
}
# pins for every circuit node of a pass-1 op; not the sources' nodes, nor the balun's (its inductors would close
# inductor loops with the pins), nor device-internal nodes (#)
# strip: prefix taken off the node names (the NF benches place the chain's cells flat, without the xc. instance)
# rel: when the settling form's switches start to open (SPICE time; open 0.7 ns later)
proc pins {op {sw 0} {strip ""} {rel 10n}} {
    set s "* DC pins: every node at its pass-1 voltage through 1 MH (bench elements)\n"; set k 0
    # settling form: a switch instead of the inductor, on for the initial op, open from rel (10 ns unless told)
    if {$sw} { set s "* pins released at $rel (settling transient)\nVPCTL pctl 0 pulse(1 0 $rel 1n 1n 1 2)\n.model swpin sw vt=0.5 vh=0.2 ron=1e-3 roff=1e15\n" }
    dict for {n v} $op {
        if {![regexp {^v\(([^)#]+)\)$} $n -> nd] || $nd in {vdd vddref lo0 lo90 lo180 lo270 rfs rfs2 rfin p0 p1 s1 inp inn}} continue
        # the mixer switch gates and their bias resistors (driven by the bench's gate drivers, different per path) and
        # the mixer's RF-side nodes with their 1 Mohm bias resistors (DC set through an on switch, settling with
        # ~25 us): left to Newton, which solves them from their pinned neighbours
        if {[regexp {^xc\.xfe\.xm\.(g|xrlo|m[iq][pn]$|xrbl)} $nd]} continue
        # the switch well / gate-bias nets and their 100 kohm resistors to each TIA input (they carry the bench gate
        # drivers' return; the NF benches drive the gates differently)
        if {$nd in {xc.bwi xc.bwq} || [string match xc.xrw* $nd]} continue
        # the pins' own nodes (a settled op's raw file has them)
        if {[regexp {^(pin\d+|pctl)$} $nd]} continue
        if {$strip ne ""} { if {![string match $strip* $nd]} continue; set nd [string range $nd [string length $strip] end] }
        incr k
        append s [expr {$sw ? "SPIN$k $nd pin$k pctl 0 swpin\n" : "LPIN$k $nd pin$k 1e6\n"}] "VPIN$k pin$k 0 dc $v\n"
    }
    return $s
}
# largest pin current (nA) of a pass-2 op; -1 if there is none
proc pinmax {op} {
    set m -1
    dict for {n v} $op { if {[string match i(vpin*) $n]} { set m [expr {max($m, abs($v)*1e9)}] } }
    return $m
}
# the key-value lines of a run folder's result.txt (a deck's echo lines) as a dict
proc readvals {d} {
    set vals [dict create]
    if {[file exists [file join $d result.txt]]} {
        set f [open [file join $d result.txt]]
        foreach line [split [read $f] \n] { if {[llength $line] == 2} { dict set vals {*}$line } }
        close $f
    }
    return $vals
}
# the smallest (fn min) or largest (fn max) of a bench's figures, or "missing" when any of them is not a plain number
# (opfail, missing, nan): the worst of several decks or paths, as chain_run writes it
proc extreme {fn vs} {
    if {[llength [lsearch -all -not -regexp $vs {^[-+0-9.eE]+$}]]} { return missing }
    tcl::mathfunc::$fn {*}$vs
}
