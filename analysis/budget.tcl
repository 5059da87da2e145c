# Chain budgets: current, current-reuse factor chi, conversion gain, NF and IIP3 estimates.
namespace eval budget {
    variable pi [expr {acos(-1)}]
    variable kT [expr {1.380649e-23*300.15}]
    # chi = (I_LNTA + I_BBI + I_BBQ)/(I_BBI + I_BBQ - I_LNTA)  (brief; paper sec. III)
    proc chi {i_lnta i_bbi i_bbq} { expr {($i_lnta + $i_bbi + $i_bbq)/($i_bbi + $i_bbq - $i_lnta)} }
    # chi as the ratio it stands for, I_conv/I_stacked, with the stacked (drawn) current measured: any topology
    proc chi_port {i_lnta i_bbi i_bbq i_drawn} { expr {($i_lnta + $i_bbi + $i_bbq)/$i_drawn} }
    # largest non-stacked current x per opamp (2nd + 3rd stage + CMFB) for chi >= chi_min, with I_BB = I_LNTA + x
    proc x_max {i_lnta chi_min} { expr {$i_lnta*(3.0 - $chi_min)/(2.0*($chi_min - 1.0))} }
    # conversion gain [dB] from the available voltage at the matched 50 ohm port to the differential IF output:
    #   v_node = n*V/2 per side (1:n balun, n^2 = balun_n2), i_rf = gm_eff*v_node, eta = share of i_rf reaching the
    #   mixer, 25 % mixer: I_IF = (sqrt2/pi) i_rf, v_out,diff = 2*R2*I_IF, minus the balun loss
    proc gain_db {gm_eff n2 eta r2 loss_db} {
        variable pi
        set n [expr {sqrt($n2)}]
        expr {20*log10($gm_eff*$n/2.0*$eta*sqrt(2.0)/$pi*2.0*$r2) - $loss_db}
    }
    # noise factor estimate (our own model; the paper's eq. (2) is cut in the text):
    #   F_FE = 1 + gamma/(1+A) [CG with cross-coupling gain A]
    #        + 4(gamma g_ai + 1/R_AI)/gm_eff per AI, two AIs (NMOS and PMOS) per side [AI white noise at RF]
    #        + gamma g_src/gm_eff for the split port's DC current sources at the input nodes (a noise current at the
    #          matched input node reaches the output at half amplitude; the source's own output power is kT gm_eff)
    #   times the 25 % mixer harmonic folding pi^2/8, plus the balun loss (a lossy passive at the input: F = L)
    #   plus the baseband: OTA input noise v_ota^2 = 2*4kT*gamma/gm1 (pseudo-differential pair) times the noise
    #   gain (1 + R2/|Z_x|) at the IF, referred to the input by the signal gain, against 4kT*Rs of the source.
    proc nf {gamma a gm_eff g_ai r_ai loss_db gm1 r2 zx gain_db rs {g_src 0.0}} {
        variable pi; variable kT
        set f_fe [expr {1.0 + $gamma/(1.0+$a) + 2*4*($gamma*$g_ai + 1.0/$r_ai)/$gm_eff + $gamma*$g_src/$gm_eff}]
        set f_mix [expr {$f_fe*$pi*$pi/8.0}]
        set l [expr {pow(10, $loss_db/10.0)}]
        set vota2 [expr {2*4*$kT*$gamma/$gm1}]
        set nout2 [expr {$vota2*pow(1.0 + $r2/$zx, 2)}]
        # source noise at the output: 4kTRs as an EMF is 2x the available voltage -> kTRs per available-volt^2
        set g2 [expr {pow(10, $gain_db/10.0)}]
        set f_bb [expr {$nout2/($g2*$kT*$rs)}]
        set f [expr {$l*$f_mix + $f_bb}]
        dict create f_fe $f_fe nf_fe [expr {10*log10($f_fe)}] nf_mix [expr {10*log10($f_mix)}] \
            f_bb $f_bb nf [expr {10*log10($f)}]
    }
    # IIP3 [dBm] of the push-pull CG: i = g1*u + g3*u^3 summed over NMOS and PMOS, u = (1+A)*v_node, v_node = n V/2
    proc iip3_dbm {g1 g3 a n2 rs} {
        set au [expr {sqrt(4.0/3.0*abs($g1/$g3))}]
        set v [expr {$au/(1.0+$a)*2.0/sqrt($n2)}]
        expr {10*log10($v*$v/(2.0*$rs)/1e-3)}
    }
}
