# Corner lists, defined once for every bench and check: {name process vdd temp}.
namespace eval corners {
    # CI set: typical and the two extreme corners (brief: typical + at least two extremes)
    variable ci {
        {tt_1v80_27     tt 1.80  27}
        {ss_1v62_125    ss 1.62 125}
        {ff_1v98_m40    ff 1.98 -40}
    }
    # supply +-10 % at typical process and temperature (the I/Q error systematic at nominal and VDD +-10 %, issue 6)
    variable vdd10 {
        {tt_1v62_27     tt 1.62  27}
        {tt_1v80_27     tt 1.80  27}
        {tt_1v98_27     tt 1.98  27}
    }
    # Full PVT set: 5 process corners x 3 supplies x 3 temperatures = 45 points (make corners)
    variable pvt45 {}
    foreach p {tt ss ff sf fs} {
        foreach v {1.62 1.80 1.98} {
            foreach t {-40 27 125} {
                set vn [string map {. v} [format %.2f $v]]
                set tn [expr {$t < 0 ? "m[expr {-$t}]" : $t}]
                lappend pvt45 [list ${p}_${vn}_${tn} $p $v $t]
            }
        }
    }
    unset p v t vn tn
    # the reference's full form: 5 process corners x 3 supplies at 27 C (each bench sweeps temperature itself)
    variable bgr45 [lsearch -all -inline -index 3 -exact $pvt45 27]
    # Monte Carlo: fixed seeds 1..N (seeds), at tt with the mismatch library section tt_mm, 1.8 V, 27 C
    variable mc {{mc_tt_1v80_27 tt_mm 1.80 27}}
    variable mc_ci 30
    variable mc_full 300
    proc seeds {n} { set l {}; for {set s 1} {$s <= $n} {incr s} { lappend l $s }; return $l }
    # seed count of a Monte Carlo form: ci or full (every runner takes its count from here)
    proc nmc {form} {
        switch -- $form { ci { variable mc_ci; return $mc_ci } full { variable mc_full; return $mc_full } }
        error "corners: Monte Carlo form must be ci or full, not $form"
    }
    proc get {set} { variable $set; return [set $set] }
    proc names {set} { lmap c [get $set] {lindex $c 0} }
    proc lookup {name} {
        foreach c [concat [get ci] [get pvt45]] { if {[lindex $c 0] eq $name} { return $c } }
        error "unknown corner $name"
    }
}
