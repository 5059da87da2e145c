# One-copy Tian probe helpers (check/tian.tcl): the cell substitution and the margin arithmetic of tian::extra.
source [file join $t::root check tian.tcl]
set cell ".subckt tia_i VDD VSS xp xn outp outn d1p d1n vref1 ibias\nXA VDD VSS gp gn outp outn d1p d1n vref1 ibias ota_i\nXR xp xn gp gn outp outn VSS tia_rauch\n.ends\n"
set deck "* top\n$cell\n.subckt tia_q VDD VSS xp xn outp outn d1p d1n vref1 ibias\nXR xp xn gp gn outp outn VSS tia_rauch\n.ends\n"
set p [tian::probecell $deck tia_i "XR xp xn gp gn outp outn VSS tia_rauch"]
check "probecell: Rauch output moved to fbp/fbn in tia_i" {[regexp {\.subckt tia_i[^.]*XR xp xn gp gn fbp fbn VSS tia_rauch} $p]} {$p}
check "probecell: series source fb -> OTA output"         {[regexp {VTP fbp outp dc 0 ac 0\n} $p] && [regexp {VTN fbn outn dc 0 ac 0 180\n} $p]} {$p}
check "probecell: tia_q untouched"                        {[regexp {\.subckt tia_q[^\n]*\nXR xp xn gp gn outp outn VSS tia_rauch\n\.ends} $p]} {$p}
check "probecell: a missing cell is an error"             {[catch {tian::probecell $deck tia_x "XR"}]} {}
# a synthetic loop: |T| = 40 dB falling 20 dB/dec from 1 MHz, phase dipping to -150 deg at 3 MHz, -180 at 200 MHz
set f [file join [file dirname [info script]] .. build t_tian.txt]
file mkdir [file dirname $f]
set h [open $f w]
foreach {fr db ph} {1e6 40 -90 3e6 30 -150 1e7 20 -100 1e8 0 -120 1.5e8 -5 -170 2.5e8 -10 -190 1e9 -30 -270} { puts $h "$fr $db $fr $ph" }
close $h
lassign [tian::extra $f] gm phmin
check "extra: gain margin at the -180 deg crossing (interpolated)" {abs($gm - 7.5) < 1e-6} {$gm}
check "extra: lowest phase margin where |T| > 1"                  {abs($phmin - 30) < 1e-6} {$phmin}
file delete $f
check "extra: missing file -> none"                               {[tian::extra $f] eq {none none}} {}
