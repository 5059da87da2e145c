# Runs ngspice decks as parallel batch processes (one per corner), each in its own run folder with the kit's .spiceinit.
#
# Every run is bounded by counts, not by seconds, and repeats bit for bit (ngspice 45, measured; flow-notes 2, 11):
# - .spiceinit: `set num_threads=1`. This ngspice links libgomp and uses 2 threads unless told; with 2 the same deck
#   gave different dc-sweep results in 1 of 4 runs (run_char's tt deck, last digits from vgs 0.86 V on), with 1 never.
# - ngs::limits (a dict the caller sets before ngs::run; it applies to every run of the call):
#     tranpoints N   each `tran` line of a deck's control block gets `stop after N` before it, so the transient stops at
#                    its N-th written point (ngspice counts the points it writes: from tstart on, not the steps before
#                    tstart; `reset` and `mc_source` drop a stop, hence one before every tran). A tran that reached N
#                    points makes the deck quit with rc 97 ($ngs::limitrc) before its next control line (a stopped tran
#                    otherwise returns as a success), and ngs::run prints the run, the deck, its line and the limit.
#                    "" = no limit.
#     optran {it gmin src tstep tstop ramp}   ngspice's transient-op fallback, written into .spiceinit (ngspice's own
#                    default 1 1 1 100n 10u 0; "off" or tstep 0 switches it off: the op then ends after Newton, gmin
#                    and source stepping, all bounded). No count bounds it: `stop after` does not reach it, and a
#                    chattering circuit crawls in it for ever (its work grows with tstop). The chain's ops use it
#                    (seen: tb_chain_op at ff_1v98_m40), so it stays on by default; a deck that needs no fallback op
#                    can switch it off.
#   ngspice bounds the rest by itself: Newton stops after itl1 (op), itl2 (dc steps, gmin and source steps) or itl4 (per
#   time point) iterations, each raised to at least 100 (smaller values do nothing, larger ones raise the limit), gmin
#   and source stepping end after a bounded number of steps, dc/ac/noise sweeps have their point count. `.option itl5`,
#   `limpts` and `cptime` are accepted and ignored; `option ...` lines in .spiceinit are ignored (no circuit yet).
# - Noise: trnoise cannot be seeded in ngspice 45 (its samples come from a pool filled from the process id at start-up;
#   `set rndseed`, `setseed` and `.option seed` do not reach it). A deck asks for seeded noise with a directive line
#     *ngs noise <file> seed=<n> rms=<v> hold=<t> stop=<t> <element line without its value>
#   and ngs::run writes <file> into the run folder: "<element line> pwl(0 0 hold v1 2hold v2 ...)", a Gaussian sample
#   of rms <v> every <hold> up to <stop>, linear in between, the first 0: the process of trnoise(<v> <hold> 0 0) (whose
#   samples ngspice also joins linearly), from the project's own generator (ngs::gauss: xorshift64* seeded by
#   splitmix64, Box-Muller), so the same seed gives the same file on every machine. The deck includes it (.include).
#   ngspice evaluates a pwl source in a time that grows with its length: fine for thousands of samples (the NF bench:
#   1751), slow for 1e5 (50000 samples on an RC: 12.7 s against 0.9 s with trnoise).
namespace eval ngs {
    variable lib "$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice"
    variable running 0
    variable done
    variable info {}
    variable limits {tranpoints 1000000 optran {1 1 1 100n 10u 0}}
    variable limitrc 97
    variable M64 0xFFFFFFFFFFFFFFFF

    proc jobs {} {
        if {[info exists ::env(NGSPICE_JOBS)]} { return $::env(NGSPICE_JOBS) }
        if {[catch {exec nproc} n]} { set n 2 }
        return $n
    }
    # ngspice reads .spiceinit from its start directory: hsa mode makes W the total width with nf.
    proc spiceinit {dir} {
        variable limits
        file mkdir $dir
        set f [open [file join $dir .spiceinit] w]
        puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
        set ot [expr {[dict exists $limits optran] ? [dict get $limits optran] : ""}]
        if {$ot eq "off"} { set ot {1 1 1 0 10u 0} }
        if {[llength $ot] == 6} { puts $f "optran $ot" }
        close $f
    }
    # SPICE number with an optional scale suffix (1m, 20p, 35n, 2meg) -> double
    proc num {s} {
        set s [string tolower $s]
        if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $s -> m sfx]} { error "ngs: not a number: $s" }
        set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} $sfx]
        return [expr {double($m)*$scale}]
    }
    # n standard normal samples from seed (integer >= 0): splitmix64 seeds a xorshift64* stream, Box-Muller makes pairs
    proc gauss {seed n} {
        variable M64
        set z [expr {($seed + 0x9E3779B97F4A7C15) & $M64}]
        set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $M64}]
        set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $M64}]
        set x [expr {$z ^ ($z >> 31)}]
        if {$x == 0} { set x 1 }
        set out {}
        set twopi [expr {2*acos(-1)}]
        while {[llength $out] < $n} {
            set u {}
            foreach k {1 2} {
                set x [expr {$x ^ ($x >> 12)}]
                set x [expr {$x ^ (($x << 25) & $M64)}]
                set x [expr {$x ^ ($x >> 27)}]
                set r [expr {($x * 0x2545F4914F6CDD1D) & $M64}]
                lappend u [expr {(($r >> 11) + 0.5) / 9007199254740992.0}]
            }
            lassign $u u1 u2
            set a [expr {sqrt(-2.0*log($u1))}]
            lappend out [expr {$a*cos($twopi*$u2)}] [expr {$a*sin($twopi*$u2)}]
        }
        return [lrange $out 0 [expr {$n-1}]]
    }
    # the include file of a `*ngs noise` directive: element line + pwl of rms-scaled samples every hold up to stop
    proc noisefile {path seed rms hold stop element} {
        set n [expr {int(ceil($stop/$hold - 1e-9)) + 1}]
        set g [gauss $seed $n]
        set f [open $path w]
        puts $f "* seeded white noise (check/ngspice.tcl ngs::noisefile): seed $seed, rms $rms V per sample, hold $hold s, $n samples"
        puts $f "$element pwl("
        set line "+ 0 0"
        for {set i 1} {$i <= $n} {incr i} {
            append line " [format %.10g [expr {$i*$hold}]] [format %.6e [expr {$rms*[lindex $g [expr {$i-1}]]}]]"
            if {$i % 8 == 0} { puts $f $line; set line "+" }
        }
        puts $f "$line )"
        close $f
    }
    # the copy of a deck that runs: noise files written, the count limits put around every control-block tran
    proc prepare {dir deck} {
        variable limits; variable limitrc
        set f [open [file join $dir $deck]]; set text [read $f]; close $f
        if {[regexp -nocase -line {^[^*].*\mtrnoise\s*\(} $text]} {
            puts "ngs: note: [file join $dir $deck] uses trnoise, which ngspice 45 cannot seed (use a `*ngs noise` line)"
        }
        foreach {line file rest} [regexp -all -inline -line {^\*ngs noise (\S+) (.*)$} $text] {
            set kv {}; set el {}
            foreach w $rest { if {[regexp {^(seed|rms|hold|stop)=(\S+)$} $w -> k v]} { dict set kv $k $v } else { lappend el $w } }
            foreach k {seed rms hold stop} { if {![dict exists $kv $k]} { error "ngs: $dir/$deck: '$line' has no $k=" } }
            if {![llength $el]} { error "ngs: $dir/$deck: '$line' names no element" }
            noisefile [file join $dir $file] [dict get $kv seed] [num [dict get $kv rms]] [num [dict get $kv hold]] \
                [num [dict get $kv stop]] [join $el]
        }
        set np [expr {[dict exists $limits tranpoints] ? [dict get $limits tranpoints] : ""}]
        set out {}; set inctl 0; set ln 0
        foreach l [split $text \n] {
            incr ln
            if {[regexp -nocase {^\s*\.control\M} $l]} { set inctl 1 } elseif {[regexp -nocase {^\s*\.endc\M} $l]} { set inctl 0 }
            if {$inctl && $np ne "" && [regexp -nocase {^\s*tran\s} $l]} {
                lappend out "stop after $np" $l "if length(time) ge $np" \
                    "  echo ngs-limit tranpoints=$np deck-line=$ln" "  quit $limitrc" "end"
            } else {
                lappend out $l
            }
        }
        set run "[file rootname $deck].ngs[file extension $deck]"
        set f [open [file join $dir $run] w]; puts -nonewline $f [join $out \n]; close $f
        return $run
    }
    proc _finish {chan key} {
        variable running; variable done; variable info; variable limitrc
        if {![eof $chan]} { read $chan; return }
        fconfigure $chan -blocking 1
        set rc 0
        if {[catch {close $chan} err opts]} {
            set ec [dict get $opts -errorcode]
            set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
        }
        lassign [dict get $info $key] dir deck log
        set hit {}
        if {![catch {open $log} lf]} {
            regexp -line {^ngs-limit (tranpoints=\S+) deck-line=(\d+)} [read $lf] -> lim dl
            close $lf
            if {[info exists lim]} { set hit "$lim, tran at line $dl" }
        }
        if {$hit ne ""} {
            if {$rc == 0} { set rc $limitrc }
            puts "ngs: FAILED $key: transient stopped by the count limit ($hit) of [file join $dir $deck]; log $log"
        } elseif {$rc != 0} {
            puts "ngs: $key: ngspice exit code $rc ([file join $dir $deck]; log $log)"
        }
        flush stdout
        dict set done $key $rc
        incr running -1
    }
    # run {{name dir deck} ...}: runs `ngspice -b` on the deck (limited copy <deck root>.ngs<ext>) in dir, log in
    # dir/<deck root>.log; returns dict name -> rc (rc $ngs::limitrc for a run stopped by a count limit).
    proc run {joblist {maxjobs ""}} {
        variable running; variable done; variable info
        if {$maxjobs eq ""} { set maxjobs [jobs] }
        set done {}; set running 0; set k 0; set n [llength $joblist]
        foreach j $joblist {
            lassign $j name dir deck
            while {$running >= $maxjobs} { vwait ngs::running }
            incr k; puts "  ngspice \[$k/$n\] $name"; flush stdout
            spiceinit $dir
            set rdeck [prepare $dir $deck]
            set log [file join $dir [file rootname $deck].log]
            dict set info $name [list $dir $deck $log]
            set chan [open [list | sh -c "cd '$dir' && exec ngspice -b '$rdeck' >'$log' 2>&1"] r]
            fconfigure $chan -blocking 0
            fileevent $chan readable [list ngs::_finish $chan $name]
            incr running
        }
        while {$running > 0} { vwait ngs::running }
        return $done
    }
}
