// ---------------------------------------------------------------------------------------------------------------
// a1_core.sv: chopped input network and first integrator, real-number
// ---------------------------------------------------------------------------------------------------------------
// Sides a and b are the X nodes: R_IN a/b from the inputs through CH_in, R_FB a/b from the sense lines through CH_fb.
// CH_vir maps X a/b onto A1's inputs S_P/S_N, straight or crossed; A1 integrates on C1 (S_P to O1P, S_N to O1N).
//   CH_in  straight: S1 INP->a, S2 INN->b     crossed: S3 INP->b, S4 INN->a
//   CH_fb  straight: G3 OUTN->a, G4 OUTP->b   crossed: G1 OUTP->a, G2 OUTN->b  (cells/fb_chopper.spice)
// Each side is a Thevenin source (V, G) averaged over the step with the choppers' crossed shares w_in, w_fb:
//   G_a = sum w_k / R_k,   V_a = sum (w_k / R_k) v_k / G_a
// A1 (fully differential, O1_d = -A(s) (S_d + e), A(s) = a0 / (1 + s a0 / wu)):
//   q = O1_d - S_d (C1's differential voltage),  dq/dt = -i_d / C1
//   dO1_d/dt = -wu (S_d + e) - (wu / a0) O1_d
//   e = vos (1 - 2 w_vir)  [A1's own choppers]  +  (v_Scm - vscm0) / CMRR  [chopped CMRR's in-band residue]
// Semi-implicit over a step (q first, then O1_d implicitly): stable for any wu DT.
// While EN = 0, C1 is shorted: q = O1_d = 0.
module a1_core #(
    parameter real DT = 1.0e-9
) (
    input  logic tick,
    input  logic en,
    input  real  v_inp, v_inn,            // source voltages before the 100 ohm
    input  real  v_ops, v_ons,            // sense-line voltages (OUTP, OUTN filtered)
    input  real  w_in, w_fb, w_vir,       // crossed shares of CH_in, CH_fb, CH_vir and A1's choppers
    input  real  rs,                      // source resistance per side
    input  real  rin_a, rin_b, rfb_a, rfb_b, rsense_p, rsense_n,
    input  real  chin_r0, chin_r1, chin_r2, chin_d1, chin_d2, chin_d3, chin_d4,
    input  real  chfb_ron, chfb_d1, chfb_d2, chfb_d3, chfb_d4,
    input  real  c1, a0, gbw, cmrr_db, vos, vscm0, o1_max,
    output real  o1_d,                    // O1P - O1N
    output real  s_d,                     // S_P - S_N
    output real  v_scm                    // S nodes' common mode
);
  localparam real PI = 3.14159265358979;
  real q = 0.0, o1 = 0.0;
  real r_s1, r_s2, r_s3, r_s4, g_s1, g_s2, g_s3, g_s4, g_g1, g_g2, g_g3, g_g4;
  real g_a, g_b, v_a, v_b, g_p, g_n, v_p, v_n, i_d, e, wu, q_new, o1_new;

  // CH_in's on-resistance against its input voltage
  function automatic real ron_in(input real v, input real d);
    return chin_r0 + chin_r1 * (v - 0.9) + chin_r2 * (v - 0.9) * (v - 0.9) + d;
  endfunction

  always_comb begin
    // paths into side a and side b
    g_s1 = (1.0 - w_in) / (rs + ron_in(v_inp, chin_d1) + rin_a);
    g_s4 = w_in / (rs + ron_in(v_inn, chin_d4) + rin_a);
    g_s2 = (1.0 - w_in) / (rs + ron_in(v_inn, chin_d2) + rin_b);
    g_s3 = w_in / (rs + ron_in(v_inp, chin_d3) + rin_b);
    g_g3 = (1.0 - w_fb) / (rsense_n + chfb_ron + chfb_d3 + rfb_a);
    g_g1 = w_fb / (rsense_p + chfb_ron + chfb_d1 + rfb_a);
    g_g4 = (1.0 - w_fb) / (rsense_p + chfb_ron + chfb_d4 + rfb_b);
    g_g2 = w_fb / (rsense_n + chfb_ron + chfb_d2 + rfb_b);
    g_a = g_s1 + g_s4 + g_g1 + g_g3;
    g_b = g_s2 + g_s3 + g_g2 + g_g4;
    v_a = (g_s1 * v_inp + g_s4 * v_inn + g_g1 * v_ops + g_g3 * v_ons) / g_a;
    v_b = (g_s2 * v_inn + g_s3 * v_inp + g_g2 * v_ons + g_g4 * v_ops) / g_b;
    // CH_vir: sides onto S_P / S_N
    g_p = (1.0 - w_vir) * g_a + w_vir * g_b;
    g_n = (1.0 - w_vir) * g_b + w_vir * g_a;
    v_p = ((1.0 - w_vir) * g_a * v_a + w_vir * g_b * v_b) / g_p;
    v_n = ((1.0 - w_vir) * g_b * v_b + w_vir * g_a * v_a) / g_n;
    // the S nodes' common mode is the network's (A1's inputs draw no current)
    v_scm = (g_p * v_p + g_n * v_n) / (g_p + g_n);
    s_d = o1 - q;
    i_d = g_p * (v_p - v_scm - 0.5 * s_d) - g_n * (v_n - v_scm + 0.5 * s_d);
    e = vos * (1.0 - 2.0 * w_vir) + (v_scm - vscm0) * $pow(10.0, -cmrr_db / 20.0);
    wu = 2.0 * PI * gbw;
    q_new = q - DT * i_d / c1;
    o1_new = (o1 + DT * wu * (q_new - e)) / (1.0 + DT * (wu + wu / a0));
  end

  always @(posedge tick) begin
    if (!en) begin
      q  <= 0.0;
      o1 <= 0.0;
    end else begin
      q  <= q_new;
      o1 <= (o1_new > o1_max) ? o1_max : ((o1_new < -o1_max) ? -o1_max : o1_new);
    end
  end

  assign o1_d = o1;
endmodule
