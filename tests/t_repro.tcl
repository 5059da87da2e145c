# Reproducible, count-bounded ngspice runs (check/ngspice.tcl): one thread per run, the project's seeded noise source
# repeats bit for bit in another folder, and a transient over its point limit fails with a message naming the limit.
source [file join $t::root check ngspice.tcl]
set rd [file join $t::root build tests repro]
file delete -force $rd
file mkdir $rd
proc slurp {f} { if {![file exists $f]} { return "" }; set h [open $f]; set t [read $h]; close $h; return $t }

# (a) the .spiceinit of every run
ngs::spiceinit [file join $rd init]
set si [slurp [file join $rd init .spiceinit]]
check ".spiceinit: one thread per run (set num_threads=1)" {[regexp -line {^set num_threads=1$} $si]} {$si}
check ".spiceinit: kit settings kept (hsa)"                {[regexp -line {^set ngbehavior=hsa$} $si]} {$si}
check ".spiceinit: transient-op fallback pinned (optran)"  {[regexp -line {^optran( \S+){6}$} $si]} {$si}
set keep $ngs::limits
dict set ngs::limits optran off
ngs::spiceinit [file join $rd init]
check ".spiceinit: optran off = step 0 (deselected)"       {[regexp -line {^optran 1 1 1 0 10u 0$} [slurp [file join $rd init .spiceinit]]]}
set ngs::limits $keep

# the generator: the same seed gives the same samples, pinned values (a change of the stream changes every noise run)
check "ngs::gauss: same seed, same samples"   {[ngs::gauss 5 64] eq [ngs::gauss 5 64]}
check "ngs::gauss: pinned stream (seed 1)"    {[lmap x [ngs::gauss 1 3] {format %.12f $x}] eq {0.865503297469 -1.303432873117 0.166330117502}} {[ngs::gauss 1 3]}
set g [ngs::gauss 3 4000]; set s2 0.0; foreach x $g { set s2 [expr {$s2 + $x*$x}] }
check "ngs::gauss: unit variance (4000 samples, within 10 %)" {abs($s2/4000 - 1.0) < 0.1} {[expr {$s2/4000}]}
check "ngs::num: SPICE suffixes" {[ngs::num 1m] == 1e-3 && [ngs::num 20p] == 20e-12 && [ngs::num 2meg] == 2e6 && [ngs::num 35n] == 35e-9}

# (b) a tiny deck with the project's noise source (as the NF bench's), run twice in two folders and once with another seed
proc noisedeck {dir seed} {
    file mkdir $dir
    set f [open [file join $dir n.sp] w]
    puts $f "* seeded noise\n*ngs noise n.inc seed=$seed rms=1m hold=20p stop=2n VRF a 0 dc 0\n.include n.inc\nR1 a b 50\nC1 b 0 1p"
    puts $f ".control\ntran 20p 2n 0 20p\nlinearize v(a) v(b)\nwrdata w.dat v(a) v(b)\n.endc\n.end"
    close $f
}
set keep $ngs::limits
foreach {n seed} {s7a 7 s7b 7 s8 8} { noisedeck [file join $rd $n] $seed }
set rcs [ngs::run [lmap n {s7a s7b s8} {list $n [file join $rd $n] n.sp}] 3]
check "noise runs: rc 0"                               {[lsort -unique [dict values $rcs]] eq {0}} {$rcs}
set wa [slurp [file join $rd s7a w.dat]]; set wb [slurp [file join $rd s7b w.dat]]; set w8 [slurp [file join $rd s8 w.dat]]
check "noise file written into each run folder"        {[file exists [file join $rd s7a n.inc]] && [file exists [file join $rd s7b n.inc]]}
check "same seed, two folders: byte-identical waveform" {$wa ne "" && $wa eq $wb}
check "another seed: a different waveform"             {$w8 ne "" && $w8 ne $wa}
set vs {}; foreach l [split $wa \n] { if {[llength $l] >= 2 && [lindex $l 0] > 0} { lappend vs [lindex $l 1] } }
set s2 0.0; foreach v $vs { set s2 [expr {$s2 + $v*$v}] }
check "noise: 100 samples of about 1 mV rms on the 20 ps grid" {[llength $vs] == 100 && abs(sqrt($s2/100) - 1e-3) < 3e-4} {[llength $vs] samples, rms [expr {[llength $vs] ? sqrt($s2/[llength $vs]) : 0}]}
set ngs::limits $keep

# (c) a transient over the point limit: the run fails (rc 97), the runner names the run, the limit and the deck, and the
# deck stops before its next control line (no partial result written after the tran)
set cd [file join $rd limit]
file mkdir $cd
set f [open [file join $cd rc.sp] w]
puts $f "* over the point limit\nV1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 10p 20n\necho done > after.txt\n.endc\n.end"
close $f
set sc [file join $rd limit.tcl]
set f [open $sc w]
puts $f "source [list [file join $t::root check ngspice.tcl]]\ndict set ngs::limits tranpoints 200\nputs \"rcs \[ngs::run \[list \[list overlimit [list $cd] rc.sp\]\] 1\]\""
close $f
lassign [run_cmd tclsh $sc] rc out
check "over the limit: rc 97 for the run"      {[regexp {rcs overlimit 97} $out]} {$out}
check "over the limit: runner names run, limit and deck" {[regexp {ngs: FAILED overlimit: .*tranpoints=200.*rc\.sp} $out]} {$out}
check "over the limit: deck stopped after the tran" {![file exists [file join $cd after.txt]] && [regexp -line {^ngs-limit tranpoints=200} [slurp [file join $cd rc.log]]]}
