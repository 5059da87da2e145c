# Writes the NF benches (issue 6, brief item 4; method in doc/nf-method.md):
#   xschem/tb_chain_nf_i.sch, tb_chain_nf_q.sch  .noise benches, I (Q) switches held on (static LO)
#   xschem/tb_chain_nf_tran.sch                  transient-noise cross-check (I path, static LO; seeded noise)
# The benches hold the chain's own cells (bgr, chain_bias, frontend, tia_i, tia_q, the well resistors) wired exactly as
# xschem/chain.sch: the chain schematic is netlisted here (build/nf/net/chain.spice) and its instance lines are copied
# net for net, so a change of chain.sch or of a cell's pins follows on the next run. Two departures, bench-side only:
#   - the on path's switch gates (frontend pin vg0 / vg90, tied to the half's CM in the chain) are driven to
#     CM + 0.75 VDD by an ideal source: the high level of the AC-coupled 0..VDD 25 % LO (static "LO high");
#   - the on path's baseband pins (bip/bin or bqp/bqn) reach the TIA inputs through 0 V sense sources and the
#     noiseless bench resistors RTP/RTN (the baseband impedance translated to RF); noiseless RSB1 + switch-noise RSB2
#     across the TIA inputs (the RF side translated to baseband). Values are set in the control block by `alter`.
set here [file dirname [file normalize [info script]]]
source [file join $here sch.tcl]
source [file join $here nf_post.tcl]
set root [file dirname $here]
set xs [file join $root xschem]
set net [file join $root build nf net]
set pi [expr {acos(-1)}]
# LO harmonics folded (odd k up to 15) and the LO edge time of the chain benches (check/chain_tb.tcl: 15p edges)
set harm {1 3 5 7 9 11 13 15}
set tedge 15e-12
file mkdir $net

# ---- netlist chain.sch and read its top-level instances
cd $xs
set rc [catch {exec xschem -n -s -q -x -r --rcfile $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
    --tcl {set bespice_listen_port {}} -o $net -N chain.spice [file join $xs chain.sch] 2>@1} out]
if {$rc || ![file exists [file join $net chain.spice]]} { puts "nf_tb: xschem failed on chain.sch:\n$out"; exit 1 }
set f [open [file join $net chain.spice]]; set txt [string map {"\n+" " "} [read $f]]; close $f
set subpins {}
foreach {- name pins} [regexp -all -inline -line {^\.subckt (\S+) (.*)$} $txt] { dict set subpins $name $pins }
set top {}; set intop 0
foreach line [split $txt \n] {
    if {[string match "\*\*.subckt chain *" $line]} { set intop 1; continue }
    if {[string match "\*\*.ends*" $line] && $intop} { break }
    if {$intop && [string match X* $line]} { lappend top $line }
}
if {![llength $top]} { puts "nf_tb: no instances found in chain.spice"; exit 1 }

# instance of one of our symbols with pin positions read from its .sym (as check/chain_sch.tcl's symsub)
proc symsub {sym name portnets} {
    set f [open $::xs/$sym]; set t [read $f]; close $f
    set offs {}
    foreach {- x1 y1 x2 y2 pn} [regexp -all -inline {B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) } $t] {
        dict set offs $pn [list [expr {($x1+$x2)/2}] [expr {($y1+$y2)/2}]]
    }
    if {[dict size $offs] != [llength $portnets]/2} { error "$sym: [dict size $offs] pins, [expr {[llength $portnets]/2}] given" }
    foreach {p n} $portnets { if {![dict exists $offs $p]} { error "$sym has no pin $p" } }
    sch::inst $sym $offs "name=$name" $portnets
}
# the chain's top-level ports become bench nets
set portmap {VDD vdd VDDREF vddref VSS 0}
proc bnet {n} { expr {[dict exists $::portmap $n] ? [dict get $::portmap $n] : $n} }

# place the chain's instances; fe_over: frontend pin -> bench net overrides
proc place_chain {fe_over} {
    global top subpins
    foreach line $top {
        set w [regexp -all -inline {\S+} $line]
        set inst [lindex $w 0]
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) sky130_fd_pr__res_xhigh_po_(\S+) L=(\S+) mult=(\S+)} $line -> p m b rw l mu]} {
            sch::res [string range $inst 1 end] $rw $l $mu [bnet $p] [bnet $m] [bnet $b]
            continue
        }
        if {[regexp {^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+) MF=(\S+)} $line -> c0 c1 cw cl mf]} {
            sch::mim [string range $inst 1 end] $cw $cl $mf [bnet $c0] [bnet $c1]
            continue
        }
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np])fet_01v8 L=(\S+) W=(\S+) nf=(\S+) .* mult=(\S+)} $line -> dd gg ss bb t fl fw fnf mu]} {
            sch::fet $t [string range $inst 1 end] $fw $fl $fnf $mu [bnet $dd] [bnet $gg] [bnet $ss] [bnet $bb]
            continue
        }
        set cell [lindex $w end]
        if {![dict exists $subpins $cell] || ![file exists $::xs/$cell.sym]} { error "nf_tb: chain instance $inst ($cell) not handled" }
        set pins [dict get $subpins $cell]
        set nets [lrange $w 1 end-1]
        if {[llength $pins] != [llength $nets]} { error "nf_tb: $inst: [llength $pins] pins, [llength $nets] nets" }
        set pn {}
        foreach p $pins n $nets {
            if {$cell eq "frontend" && [dict exists $fe_over $p]} { set n [dict get $fe_over $p] } else { set n [bnet $n] }
            lappend pn $p $n
        }
        symsub $cell.sym $inst $pn
    }
}

# bench elements shared with the chain benches: the balun and supplies, taken from check/chain_tb.tcl's `common`
# (its nodesets dropped: the runner seeds every node from the chain's tt operating point)
set f [open [file join $here chain_tb.tcl]]; set ctb [read $f]; close $f
if {![regexp {\nset common \{\n(.*?)\n\}\n} $ctb -> common]} { puts "nf_tb: no `set common` block in chain_tb.tcl"; exit 1 }
set common [string map {xc. {}} $common]
# Stand-in for the mixer cell's missing DC bleed (doc/chain.md "Short"): the mixer's RF nodes between the combiner MIMs
# and the switches have no DC path while their switches are off, and the op fails at ss/ff. 1 Mohm, noiseless, from each
# of them to its half's baseband CM, attached by hierarchical name (bench element; at RF it is ~1e4 x the switch path).
# Added only while the mixer cell has no bleed of its own (a kit resistor from mip to bwi).
set mixbody {}
regexp {\n\.subckt mixer [^\n]*\n(.*?)\n\.ends} $txt -> mixbody
set cellbleed [regexp -line {^X\S+ (mip bwi|bwi mip) \S+ sky130_fd_pr__res} $mixbody]
if {!$cellbleed} { append common {
RBL1 xfe.xm.mip bwi 1e6 noisy=0
RBL2 xfe.xm.min bwi 1e6 noisy=0
RBL3 xfe.xm.mqp bwq 1e6 noisy=0
RBL4 xfe.xm.mqn bwq 1e6 noisy=0
}}
puts "nf_tb: mixer cell bleed [expr {$cellbleed ? "present" : "absent: bench stand-in added"}]"

# ---- .noise bench for path p (i or q)
proc nfbench {p} {
    global common xs
    set on [dict get {i vg0 q vg90} $p]
    set bw bw$p
    sch::new
    place_chain [list $on vgon b${p}p bpm b${p}n bnm]
    set sw "@m.xfe.xm.xs${p}1.msky130_fd_pr__nfet_01v8"
    # LO harmonics k (odd) and their weights: ideal 25 % coefficient |c_k|^2 = 2/(pi k)^2 times the trapezoid-edge
    # factor e_k = sinc^2(k flo te) of the bench LO's te = 15 ps edges (doc/nf-method.md)
    set zm {}; set rfnoise {}; set ysum {}; set rhonum {}
    foreach k $::harm {
        set x [expr {$k*2.4e9*$::tedge}]
        set ek [expr {pow(sin($::pi*$x)/($::pi*$x), 2)}]
        set ak [expr {4.0/($::pi*$::pi*$k*$k)*$ek}]
        set fk [expr {$k*2.4e9}]
        append zm "ac lin 1 $fk $fk\nlet zr = real(v(bpm)-v(bnm))\nlet zi = imag(v(bpm)-v(bnm))\n"
        append zm "let yr = real(1/(v(bpm)-v(bnm)))\nlet ym = mag(1/(v(bpm)-v(bnm)))\n"
        append zm "set yr$k = \"\$&yr\"\nset ym$k = \"\$&ym\"\necho \"zm${k}_re \$&zr\" >> result.txt\necho \"zm${k}_im \$&zi\" >> result.txt\n"
        append ysum " + $ak*\$yr$k"
        append rhonum " + $ak*\$ym$k*\$ym$k"
        if {$k == 1} { set fk 2.401e9 }
        append rfnoise "let rh = \$rt1v*$ek/[expr {2*$k*$k}]\nalter @rtp\[resistance\] = \$&rh\nalter @rtn\[resistance\] = \$&rh\n"
        append rfnoise "noise v(od) vrf lin 1 $fk $fk 1\nprint all > nrf_k$k.txt\n"
    }
    set text "$common
VRF rfs 0 dc 0 ac 1
VL0 lo0 0 0
VL90 lo90 0 0
VL180 lo180 0 0
VL270 lo270 0 0
* static LO: the on switches' gates at the half's CM + 0.75 VDD (high level of the AC-coupled 25 % LO)
EVG vgon $bw vdd 0 0.75
* differential RF current into the ${p} switches' baseband side: v(od) = i(VSP) - i(VSN) (1 ohm)
VSP bpm bpx 0
VSN bnm bnx 0
* LTP/LTN: DC shorts (the op never changes); 1 H cuts the path at the IF and at RF for the impedance measurements
LTP bpx bpy 1
LTN bnx bny 1
RTP bpy x${p}p 1 noisy=0
RTN bny x${p}n 1 noisy=0
FOP 0 od VSP 1
FON od 0 VSN 1
ROD od 0 1 noisy=0
* RF side seen from the baseband: noiseless translated part + switch noise (values by alter)
RSB1 x${p}p sb 1e9 noisy=0
RSB2 sb x${p}n 1
* test currents: into the TIA inputs (Z_BB, transimpedance) and into the switches' baseband side (Z_RF + 2 Ron)
IZB x${p}n x${p}p dc 0 ac 0
IZM bnm bpm dc 0 ac 0
.control
set noaskquit
[opctl]
let rsw = 1/${sw}\[gds\]
echo \"rsw \$&rsw\" >> result.txt
set rswv = \"\$&rsw\"
* Z_BB: TIA input impedance at the IF (mixer cut off by LTP/LTN = 1 H)
alter @vrf\[acmag\] = 0
alter @izb\[acmag\] = 1
ac lin 1 1e6 1e6
let zr = real(v(x${p}p)-v(x${p}n))
let zi = imag(v(x${p}p)-v(x${p}n))
set zbbre = \"\$&zr\"
echo \"zbb_re \$&zr\" >> result.txt
echo \"zbb_im \$&zi\" >> result.txt
* Z_M = 2 Ron + Z_RF: the switches and the RF side from the baseband pins, at the LO harmonics
alter @izb\[acmag\] = 0
alter @izm\[acmag\] = 1
$zm
alter @izm\[acmag\] = 0
alter @vrf\[acmag\] = 1
alter @ltp\[inductance\] = 1e-15
alter @ltn\[inductance\] = 1e-15
* RF part: noise current into the mixer at the LO harmonics k = 1,3,5,7, load 2 Ron + (4/pi^2) Re Z_BB / k^2
let rt1 = 4/(pi*pi)*\$zbbre
set rt1v = \"\$&rt1\"
echo \"rt1 \$&rt1\" >> result.txt
$rfnoise
* baseband part: TIA noise at the IF referred to a differential input current (IZB), source RSB1 + RSB2
let rh = \$rt1v/2
alter @rtp\[resistance\] = \$&rh
alter @rtn\[resistance\] = \$&rh
let ys = 0 $ysum
let rho = 2*\$rswv*(0 $rhonum)/ys
* the switch share cannot exceed the whole source resistance (Re Z_M < 2 Ron at high k when Re Z_RF < 0)
if rho gt 0.99
  let rho = 0.99
end
let rsb1 = (1-rho)/ys
let rsb2 = rho/ys
alter @rsb1\[resistance\] = \$&rsb1
alter @rsb2\[resistance\] = \$&rsb2
echo \"ys \$&ys\" >> result.txt
echo \"rho \$&rho\" >> result.txt
echo \"rsb1 \$&rsb1\" >> result.txt
noise v(out${p}p,out${p}n) izb lin 1 1e6 1e6 1
print all > nbb.txt
.endc"
    sch::code CTL [string map {\{ \\\{ \} \\\}} [string trim $text]]
    sch::save $xs/tb_chain_nf_$p.sch
}

# ---- transient-noise cross-check (I path, static LO): white noise on the 50 ohm source's EMF; the RF current into the
# I switches (od) and the EMF itself are written for a DFT over 2.3-2.5 GHz (check/nf_post.tcl); the same deck's .ac
# over that band is the deterministic reference |H|^2. The noise is the process of trnoise(1m 20p 0 0) (1 mV rms per
# 20 ps sample, linear in between) with a fixed seed: ngspice 45 cannot seed trnoise (check/ngspice.tcl), so the
# runner (ngs::run) writes the samples into the run folder from the `*ngs noise` line (same seed, same file).
set nf_seed 1
set nf_tstop 35n
proc tranbench {} {
    global common xs nf_seed nf_tstop
    sch::new
    place_chain [list vg0 vgon bip bpm bin bnm]
    # rth: the k = 1 load per side, (4/pi^2) Re Z_BB / 2, from the same corner's tb_chain_nf_i (runner: corner.inc)
    set text "$common
* RF source: EMF with seeded white noise (ngs::run writes rfnoise.inc from the next line: check/ngspice.tcl)
*ngs noise rfnoise.inc seed=$nf_seed rms=1m hold=20p stop=$nf_tstop VRF rfs 0 dc 0 ac 1
.include rfnoise.inc
VL0 lo0 0 0
VL90 lo90 0 0
VL180 lo180 0 0
VL270 lo270 0 0
EVG vgon bwi vdd 0 0.75
VSP bpm bpx 0
VSN bnm bnx 0
RTP bpx xip {rth} noisy=0
RTN bnx xin {rth} noisy=0
FOP 0 od VSP 1
FON od 0 VSN 1
ROD od 0 1 noisy=0
.control
set noaskquit
[opctl]
ac lin 41 2.3e9 2.5e9
wrdata hac.dat od
tran 20p $nf_tstop 0 20p
linearize od rfs
wrdata tran.dat od rfs
.endc"
    sch::code CTL [string map {\{ \\\{ \} \\\}} [string trim $text]]
    sch::save $xs/tb_chain_nf_tran.sch
}

# ---- baseband source admittance of the switching mixer (not in CI, check/nf_run.tcl -ys): LO running (the chain
# benches' LO), a 1 mV differential 10 MHz tone in series between the I switches' baseband pins and the TIA inputs;
# the tone's current (sine fit) gives |Z_BB + Z_S| with Z_S the source impedance the mixer presents at the baseband,
# against the model's 1/Y_S from tb_chain_nf_i (doc/nf-method.md). The .ac at the op (LO low: switches off) gives Z_BB.
proc ysbench {} {
    global common lo xs
    sch::new
    place_chain [list bip bpm bin bnm]
    set text "$common$lo
VRF rfs 0 0
VTP bpm xip dc 0 ac 0.5 sin(0 0.5m 10e6)
VTN bnm xin dc 0 ac 0.5 180 sin(0 -0.5m 10e6)
.options method=gear
.control
set noaskquit
[opctl]
ac lin 1 10e6 10e6
let zr = real(1/((i(vtp)-i(vtn))/2))
let zi = imag(1/((i(vtp)-i(vtn))/2))
echo \"zbb10_re \$&zr\" >> result.txt
echo \"zbb10_im \$&zi\" >> result.txt
tran 5p 260n 60n
let id = (i(vtp)-i(vtn))/2
linearize id
wrdata ys.dat id
.endc"
    sch::code CTL [string map {\{ \\\{ \} \\\}} [string trim $text]]
    sch::save $xs/tb_chain_nf_ys.sch
}
if {![regexp {\nset lo \{\n(.*?)\n\}\n} $ctb -> lo]} { puts "nf_tb: no `set lo` block in chain_tb.tcl"; exit 1 }
set lo "\n$lo\n"

nfbench i
nfbench q
tranbench
ysbench
puts "nf_tb: wrote tb_chain_nf_i tb_chain_nf_q tb_chain_nf_tran tb_chain_nf_ys ([llength $top] chain instances)"
