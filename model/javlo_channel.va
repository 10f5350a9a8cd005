// javlo_channel: behavioural model of one Javlo channel (csa, CR-RC shaper with its Kipnis-Zimmermann baseline
// loop, trimdac, comparator with hysteresis), a drop-in for the transistor channel spice/javlo_channel.spice.
//
// Ports: in cal vth t4 t3 t2 t1 t0 disc vdd vss, as the transistor channel, then the observable nodes
// csa_out, sh_out, vth_ch and vref (outputs; leave them unconnected or load them with a high impedance).
//
// Compiled by OpenVAF (make model -> build/model/javlo_channel.osdi). OpenVAF is continuous-time only, so the
// model has no events: the comparator's state is a node with positive feedback and a time constant, and the
// clipping of csa_out and of the shaper's gain stage are smooth clamps. The bench (scripts/model_bench.py) fits
// every parameter at each corner from block simulations; model/javlo_typ.inc holds the typical ones.
//
// Signal path and polarity (architecture, "Signal path"): Q > 0 into in; csa_out falls by about Q/Cf1; Cc
// couples that step onto sh_in (fb), the shaper's virtual ground; the inverting gain stage with Cf2 from shx to
// fb makes shx rise; the NMOS follower gives sh_out = A_sf (shx - V_gs). The blr senses sh_out - vref and
// drives fb with g_b near balance, limited at I_rec: tau_d = Cf2/(A_sf g_b) near the baseline and, past the
// knee, ToT ~ (Q Cc/Cf1)/I_rec. disc is high while sh_out > vth_ch, with hysteresis.
//
// Every level is a voltage from vss at the corner of the fit.

`include "constants.vams"
`include "disciplines.vams"

module javlo_channel(in, cal, vth, t4, t3, t2, t1, t0, disc, vdd, vss, csa_out, sh_out, vth_ch, vref);
    inout in, cal, vth, t4, t3, t2, t1, t0, disc, vdd, vss, csa_out, sh_out, vth_ch, vref;
    electrical in, cal, vth, t4, t3, t2, t1, t0, disc, vdd, vss, csa_out, sh_out, vth_ch, vref;
    electrical fb;      // sh_in: the shaper's input node (Cc, Cf2, the gain stage's gate, the blr's output)
    electrical shx;     // the shaper's gain-stage output (Cf2, Cx, the follower's gate)
    electrical ib;      // the blr's output current through its mirrors' pole, as a voltage (V = I * S_I)
    electrical cy;      // the comparator's state, -1 (disc low) to +1 (disc high)
    electrical r1, r2;  // the DC reset's current through its two slow stages, as voltages (V = I * S_R)
    electrical z1;      // the csa's slow output branch (G_z in series with C_z = G_z tau_z)

    // ---- csa: charge-sensitive preamplifier ----
    parameter real Cf1    = 100e-15 from (0:inf);  // feedback capacitor (F)
    parameter real Cinj   = 50e-15  from [0:inf);  // calibration injection capacitor from cal to in (F)
    parameter real C_in   = 0       from [0:inf);  // capacitance of in to vss inside the csa (input device) (F)
    parameter real A0     = 8000    from (0:inf);  // open-loop gain, in to csa_out
    parameter real gm1    = 2e-3    from (0:inf);  // input transconductance (S)
    parameter real C_L    = 1e-12   from (0:inf);  // capacitance of csa_out to vss, without Cc (F)
    parameter real G_z    = 0       from [0:inf);  // the open-loop gain's slow step: extra output conductance
    parameter real tau_z  = 1e-6    from (0:inf);  //   G_z above 1/(2 pi tau_z) (cascode and load nodes) (S, s)
    parameter real V_in0  = 0.64;                  // DC level of in (V)
    parameter real V_refc = 0.79;                  // csa_out's DC level, held there by the reset (V)
    parameter real I_r    = 100e-12 from (0:inf);  // the DC reset's largest current (A)
    parameter real g_r    = 2e-9    from (0:inf);  // the DC reset's conductance near vrefc (S)
    parameter real tau_r  = 10e-6   from (0:inf);  // time constant of each of the reset path's two slow stages (s)
    parameter real V_clo  = 0.2;                   // csa_out's lowest level (its load's compliance) (V)
    parameter real V_chi  = 1.1;                   // csa_out's highest level (V)

    // ---- shaper: Cc, gain stage with Cf2, follower ----
    parameter real Cc     = 0.55e-12 from (0:inf); // coupling capacitor csa_out to fb (F)
    parameter real Cf2    = 16e-15  from (0:inf);  // gain-stage feedback capacitor shx to fb (F)
    parameter real C_fb   = 30e-15  from [0:inf);  // capacitance of fb to vss (gain stage's gate, wiring) (F)
    parameter real gm2    = 20e-6   from (0:inf);  // gain stage's transconductance (S)
    parameter real A2     = 300     from (0:inf);  // gain stage's DC gain, fb to shx
    parameter real Cx     = 0.35e-12 from (0:inf); // capacitance of shx to vss (the integration pole) (F)
    parameter real V_fb0  = 0.285;                 // fb's DC level (V)
    parameter real V_shx0 = 0.45;                  // shx's DC level (V)
    parameter real A_sf   = 0.85    from (0:inf);  // follower's gain, shx to sh_out
    parameter real V_gs   = 0.30;                  // follower's level shift: sh_out = A_sf (shx - V_gs) (V)
    parameter real V_sat  = 0.5;                   // sh_out's saturated level (gain stage at its upper clamp) (V)
    parameter real V_slo  = 0.05;                  // sh_out's lowest level (gain stage at its lower clamp) (V)

    // ---- blr: Kipnis-Zimmermann baseline loop ----
    parameter real V_ref  = 0.13;                  // the reference the blr holds sh_out at (vref) (V)
    parameter real V_bos  = 0.0;                   // blr offset: sh_out - vref where its current is zero (V)
    parameter real g_b    = 35e-9   from (0:inf);  // transconductance near balance (S)
    parameter real I_rec  = 4e-9    from (0:inf);  // recovery current limit, sh_out above vref (A)
    parameter real I_recn = 4e-9    from (0:inf);  // current limit, sh_out below vref (A)
    parameter real p_b    = 1.5     from [1:inf);  // knee sharpness: K(x) = x / (1 + |x|^(2 p_b))^(1/(2 p_b))
    parameter real lam_p  = 0       from [0:inf);  // the sourcing mirror's output conductance: exp(lam_p (fb - V_fb0))
    parameter real vk_p   = 1       from (0:inf);  //   and its fall near vss: (1 - exp(-fb/vk_p)) (1/V, V)
    parameter real lam_n  = 0       from [0:inf);  // the sinking mirror's, the same with lam_n and vk_n
    parameter real vk_n   = 1       from (0:inf);
    parameter real tau_b  = 0.1e-6  from (0:inf);  // the blr's mirror pole (s)

    // ---- trimdac: vth_ch = vth + V_tos + (code - 16) I_lsb R_t ----
    parameter real R_t    = 100e3   from (0:inf);  // rppd from vth to vth_ch (Ohm)
    parameter real I_lsb  = 33e-9   from [0:inf);  // one code's current into R_t (A)
    parameter real V_tos  = 0.0;                   // vth_ch - vth at code 16 (V)

    // ---- comparator: continuous-time, with hysteresis ----
    parameter real V_trr  = 0.0;                   // rising trip point, sh_out - vth_ch (V)
    parameter real V_hys  = 0.07    from (0:inf);  // hysteresis: rising minus falling trip point (V)
    parameter real tau_c  = 5e-9    from (0:inf);  // time constant of its state (s)

    // ---- supply ----
    parameter real I_dd   = 0       from [0:inf);  // the channel's supply current (A), drawn from vdd

    // numerical scales (no physics): smooth-clamp softness, the blr current's voltage scale, the comparator's
    // decision width, output resistances of the observable nodes
    parameter real V_soft = 2e-3    from (0:inf);
    parameter real G_cl   = 1e-3    from (0:inf);
    parameter real S_I    = 1e8     from (0:inf);
    parameter real S_R    = 1e10    from (0:inf);
    parameter real V_w    = 2e-3    from (0:inf);
    parameter real R_o    = 1e3     from (0:inf);

    real e_in, v_co, v_fb, v_shx, v_sh, x_b, k_b, i_m, f_b, i_b, v_thr, b4, b3, b2, b1, b0, code, u_c, v_dd;

    analog function real softplus;   // smooth max(x, 0) with softness s
        input x, s;
        real x, s;
        softplus = (x > 30 * s) ? x : s * ln(1 + exp(x / s));
    endfunction

    analog function real bit;        // a trim pin as 0 or 1, at half the supply
        input v, vd;
        real v, vd;
        bit = 0.5 * (1 + tanh((v - 0.5 * vd) / 0.02));
    endfunction

    analog begin
        v_dd  = V(vdd, vss);
        e_in  = V(in, vss) - V_in0;
        v_co  = V(csa_out, vss);
        v_fb  = V(fb, vss);
        v_shx = V(shx, vss);
        v_sh  = V(sh_out, vss);

        // csa: the input device's gm1 into csa_out, output conductance gm1/A0 (gm1/A0 + G_z above 1/(2 pi tau_z):
        // the gain falls in a step from A0 to about gm1/G_z, so csa_out keeps falling for microseconds as the
        // strip gives up its share), Cf1 from csa_out to in; its
        // output clips softly at V_clo and V_chi (the amplifier's gain is lost there and the charge stays on
        // the strip); the DC reset removes charge from in while csa_out is off vrefc, linear (g_r) near it and
        // limited at I_r, through two slow stages of tau_r each (its nA mirrors and the held sink: after a hit
        // the recovery of csa_out starts some microseconds late).
        I(in, vss)      <+ C_in * ddt(V(in, vss));
        I(cal, in)      <+ Cinj * ddt(V(cal, in));
        I(in, csa_out)  <+ Cf1 * ddt(V(in, csa_out));
        I(csa_out, vss) <+ gm1 * e_in + (gm1 / A0) * (v_co - V_refc) + C_L * ddt(v_co);
        I(csa_out, z1)  <+ G_z * V(csa_out, z1);
        I(z1, vss)      <+ G_z * tau_z * ddt(V(z1, vss));
        I(csa_out, vss) <+ G_cl * (softplus(v_co - V_chi, V_soft) - softplus(V_clo - v_co, V_soft));
        I(r1, vss)      <+ (V(r1, vss) - S_R * I_r * tanh(g_r * (V_refc - v_co) / I_r)) / R_o;
        I(r1, vss)      <+ tau_r * ddt(V(r1, vss)) / R_o;
        I(r2, vss)      <+ (V(r2, vss) - V(r1, vss)) / R_o;
        I(r2, vss)      <+ tau_r * ddt(V(r2, vss)) / R_o;
        I(in, vss)      <+ V(r2, vss) / S_R;

        // shaper: Cc from csa_out to fb, the gain stage (gm2, gain A2, Cx at shx) with Cf2 from shx to fb; shx
        // clamps softly at the levels that put sh_out at V_sat and V_slo
        I(csa_out, fb)  <+ Cc * ddt(V(csa_out, fb));
        I(fb, vss)      <+ C_fb * ddt(v_fb);
        I(shx, fb)      <+ Cf2 * ddt(V(shx, fb));
        I(shx, vss)     <+ gm2 * (v_fb - V_fb0) + (gm2 / A2) * (v_shx - V_shx0) + Cx * ddt(v_shx);
        I(shx, vss)     <+ G_cl * (softplus(v_shx - (V_gs + V_sat / A_sf), V_soft)
                                   - softplus((V_gs + V_slo / A_sf) - v_shx, V_soft));
        // the follower
        I(sh_out, vss)  <+ (v_sh - A_sf * (v_shx - V_gs)) / R_o;

        // blr: current into fb against sh_out - vref. The pair splits its tail as (1 + K)/2 and (1 - K)/2, with
        // K = x / (1 + |x|^(2 p_b))^(1/(2 p_b)), x = g_b (sh_out - vref - V_bos) / I_m, so that the current is
        // g_b near balance and reaches I_rec (sourcing) and -I_recn (sinking) past the knee; each side's 40:1
        // output mirror gives less as fb falls below its level V_fb0 (fb falls far while the shaper is
        // saturated): its output conductance, exp(lam (fb - V_fb0)), and its fall towards vss, (1 - exp(-fb/vk))
        // over the same at V_fb0; the current goes through the mirrors' pole tau_b.
        i_m = 0.5 * (I_rec + I_recn);
        x_b = g_b * (v_sh - V_ref - V_bos) / i_m;
        k_b = x_b / pow(1 + pow(x_b * x_b, p_b), 1 / (2 * p_b));
        f_b = softplus(v_fb, 5e-3);
        i_b = 0.5 * (1 + k_b) * I_rec * exp(lam_p * (v_fb - V_fb0)) * (1 - exp(-f_b / vk_p)) / (1 - exp(-V_fb0 / vk_p))
              - 0.5 * (1 - k_b) * I_recn * exp(lam_n * (v_fb - V_fb0)) * (1 - exp(-f_b / vk_n)) / (1 - exp(-V_fb0 / vk_n));
        I(ib, vss)      <+ (V(ib, vss) - S_I * i_b) / R_o;
        I(ib, vss)      <+ tau_b * ddt(V(ib, vss)) / R_o;
        I(vss, fb)      <+ V(ib, vss) / S_I;
        I(vref, vss)    <+ (V(vref, vss) - V_ref) / R_o;

        // trimdac: offset binary, code 16 gives no shift; the DAC's current flows through R_t from vth
        b4 = bit(V(t4, vss), v_dd);
        b3 = bit(V(t3, vss), v_dd);
        b2 = bit(V(t2, vss), v_dd);
        b1 = bit(V(t1, vss), v_dd);
        b0 = bit(V(t0, vss), v_dd);
        code = 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0;
        I(vth, vth_ch)  <+ V(vth, vth_ch) / R_t;
        I(vss, vth_ch)  <+ (code - 16) * I_lsb + V_tos / R_t;

        // comparator: state cy relaxes with tau_c to tanh((sh_out - vth_ch - V_mid + V_hys/2 cy) / V_w); the
        // positive feedback V_hys/2 cy makes it bistable, rising at V_trr and falling at V_trr - V_hys
        v_thr = V(vth_ch, vss);
        u_c = (v_sh - v_thr - (V_trr - 0.5 * V_hys) + 0.5 * V_hys * V(cy, vss)) / V_w;
        I(cy, vss)      <+ (V(cy, vss) - tanh(u_c)) / R_o;
        I(cy, vss)      <+ tau_c * ddt(V(cy, vss)) / R_o;
        I(disc, vss)    <+ (V(disc, vss) - 0.5 * v_dd * (1 + V(cy, vss))) / R_o;

        I(vdd, vss)     <+ I_dd;
    end
endmodule
