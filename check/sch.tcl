# Tiny xschem writer shared by the schematic generators: devices placed on a grid, every pin tied by a lab_pin (no wires).
namespace eval sch {
    variable body {} n 0 lab 0 pins {}
    # pin offsets (rot 0, flip 0) of the symbols used
    variable off [dict create \
        nfet {D {20 -30} G {-20 0} S {20 30} B {20 0}} \
        pfet {D {20 30} G {-20 0} S {20 -30} B {20 0}} \
        res  {P {0 -30} M {0 30} B {-20 0}} \
        mim  {c0 {0 -30} c1 {0 30}} \
        two  {p {0 -30} m {0 30}} \
        vcvs {p {0 -30} m {0 30} cp {-40 -20} cm {-40 20}}]
    proc new {} { variable body {}; variable n 0; variable lab 0; variable pins {} }
    proc _xy {} {
        variable n
        set x [expr {($n % 8) * 300}]; set y [expr {($n / 8) * 300}]
        incr n
        return [list $x $y]
    }
    proc _labs {x y offs netmap} {
        variable body; variable lab
        foreach {p net} $netmap {
            lassign [dict get $offs $p] dx dy
            incr lab
            append body "C {lab_pin.sym} [expr {$x+$dx}] [expr {$y+$dy}] 0 0 {name=l$lab sig_type=std_logic lab=$net}\n"
        }
    }
    # generic instance: sym file, offset class or explicit offset dict, attribute string, pin->net list
    proc inst {sym offs attrs netmap} {
        variable body; variable off
        if {[dict exists $off $offs]} { set offs [dict get $off $offs] }
        lassign [_xy] x y
        append body "C {$sym} $x $y 0 0 {$attrs}\n"
        _labs $x $y $offs $netmap
    }
    # MOSFET: type n|p, W, L, nf, mult; pins D G S B
    proc fet {t name W L nf mult D G S B} {
        set m [expr {$t eq "n" ? "nfet_01v8" : "pfet_01v8"}]
        set a "name=$name W=$W L=$L nf=$nf mult=$mult ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 model=$m spiceprefix=X"
        inst sky130_fd_pr/$m.sym [expr {$t eq "n" ? "nfet" : "pfet"}] $a [list D $D G $G S $S B $B]
    }
    # res_xhigh_po_<w> of length L (um), mult in parallel; pins P M B
    proc res {name w L mult P M B} {
        inst sky130_fd_pr/res_xhigh_po_$w.sym res "name=$name L=$L model=res_xhigh_po_$w spiceprefix=X mult=$mult" [list P $P M $M B $B]
    }
    # MIM cap W x L um, MF units in parallel
    proc mim {name W L MF c0 c1} {
        inst sky130_fd_pr/cap_mim_m3_1.sym mim "name=$name model=cap_mim_m3_1 W=$W L=$L MF=$MF spiceprefix=X" [list c0 $c0 c1 $c1]
    }
    # ideal elements (benches only)
    proc vsrc {name value p m} { inst vsource.sym two "name=$name value=\"$value\" savecurrent=false" [list p $p m $m] }
    proc isrc {name value p m} { inst isource.sym two "name=$name value=\"$value\"" [list p $p m $m] }
    proc bsrc {name var func p m} { inst bsource.sym two "name=$name VAR=$var FUNC=\"$func\" m=1" [list p $p m $m] }
    proc rid  {name value p m} { inst res.sym two "name=$name value=$value footprint=1206 device=resistor m=1" [list p $p m $m] }
    proc cid  {name value p m} { inst capa.sym two "name=$name value=$value footprint=1206 device=capacitor m=1" [list p $p m $m] }
    # port of the cell (dir in|out|inout), in symbol pin order
    proc port {net dir} {
        variable body; variable pins
        set s [dict get {in ipin.sym out opin.sym inout iopin.sym} $dir]
        set y [expr {-200 - 40 * [llength $pins]}]
        append body "C {$s} -400 $y 0 0 {name=p[llength $pins] lab=$net}\n"
        lappend pins [list $net $dir]
    }
    # subcircuit instance of one of our symbols (pins on the left at y = 20*i)
    proc sub {sym name portnets} {
        set offs {}; set i 0
        foreach {p net} $portnets { dict set offs $p [list -100 [expr {20 * $i}]]; incr i }
        inst $sym $offs "name=$name" $portnets
    }
    proc code {name text} {
        variable body
        set t [string map [list \" "\\\\\""] $text]
        append body "C {code_shown.sym} -900 -200 0 0 {name=$name only_toplevel=false value=\"$t\"}\n"
    }
    proc save {file} {
        variable body
        set f [open $file w]
        puts $f "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
        puts -nonewline $f $body
        close $f
    }
    # symbol with the ports given (list of {net dir}) on its left edge, pin i at (-100, 20*i)
    proc symbol {file title ports} {
        set h [expr {20 * [llength $ports]}]
        set f [open $file w]
        puts $f "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}"
        puts $f "L 4 -80 -20 80 -20 {}\nL 4 -80 $h 80 $h {}\nL 4 -80 -20 -80 $h {}\nL 4 80 -20 80 $h {}"
        set i 0
        foreach p $ports {
            lassign $p net dir
            set y [expr {20 * $i}]
            puts $f "L 4 -100 $y -80 $y {}"
            puts $f "B 5 -102.5 [expr {$y-2.5}] -97.5 [expr {$y+2.5}] {name=$net dir=$dir}"
            puts $f "T {$net} -75 [expr {$y-6}] 0 0 0.2 0.2 {}"
            incr i
        }
        puts $f "T {@symname} -60 [expr {$h+5}] 0 0 0.3 0.3 {}\nT {@name} -60 -45 0 0 0.2 0.2 {}"
        close $f
    }
}
