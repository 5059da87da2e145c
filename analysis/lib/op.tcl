# Operating point of a sized device at any corner: fixed current density I/W -> |VGS|, gm, Vdsat (from devtab).
source [file join [file dirname [info script]] devtab.tcl]
namespace eval op {
    # dict of devtab quantities at current density idw [A/um] (bisection on |VGS|; idw rises with VGS)
    proc at_idw {dev corner L idw} {
        set lo 0.05; set hi 1.79
        for {set i 0} {$i < 40} {incr i} {
            set m [expr {($lo+$hi)/2}]
            if {[dict get [devtab::at_vgs $dev $corner $L $m] idw] < $idw} { set lo $m } else { set hi $m }
        }
        devtab::at_vgs $dev $corner $L [expr {($lo+$hi)/2}]
    }
    # Taylor coefficients g1, g3 [A/V, A/V^3] of |ID|(|VGS|) of a W-um device at |VGS| vgs (central differences)
    proc g13 {dev corner L W vgs {h 0.03}} {
        foreach k {-2 -1 1 2} { set i($k) [expr {$W*[dict get [devtab::at_vgs $dev $corner $L [expr {$vgs+$k*$h}]] idw]}] }
        set g1 [expr {($i(1)-$i(-1))/(2*$h)}]
        set g3 [expr {($i(2) - 2*$i(1) + 2*$i(-1) - $i(-2))/(2*pow($h,3))/6.0}]
        list $g1 $g3
    }
    # corner names of the device tables, in the order printed
    variable corners {tt_27 ss_m40 ss_125 ff_m40 ff_125}
}
