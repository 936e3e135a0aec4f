// ---------------------------------------------------------------------------------------------------------------
// hbridge.sv: AD-mode H-bridge, supply routing and the speaker, real-number
// ---------------------------------------------------------------------------------------------------------------
// OUTP follows PWM, OUTN follows PWMB (skew_n later); both legs low while EN = 0. PVDD and PGND reach the legs
// through their routing resistance; the speaker is rload in series with lload between OUTP and OUTN:
//   v_pv = pvdd_src - rpv i_pv,   v_pg = -rpg i_pg,   lload di/dt = v_outp - v_outn - rload i
// Values are the averages over the step before this one (the legs' one-step latency).
module hbridge #(
    parameter real DT = 1.0e-9
) (
    input  logic tick,
    input  real  t,
    input  logic en,
    input  logic pwm,
    input  real  t_pwm,                 // time of the latest PWM edge
    input  real  toff_r, ton_r, toff_f, ton_f, ron_p, ron_n, vd, skew_n,
    input  real  pvdd_src, rpv, rpg, rload, lload,
    output real  v_outp, v_outn,        // step averages
    output real  i_load,                // from OUTP through the speaker to OUTN
    output real  i_pvdd                 // drawn from PVDD, step average
);
  logic en_q = 1'b0;
  real  i = 0.0, i_pv = 0.0, i_pg = 0.0, v_pv, v_pg, tc_p, tc_n, a;
  real  fpv_p, fpg_p, fpv_n, fpg_n;

  always_comb begin
    v_pv = pvdd_src - rpv * i_pv;
    v_pg = -rpg * i_pg;
    // a command from EN takes effect now, one from PWM at its edge
    tc_p = (en && en_q) ? t_pwm : t;
    tc_n = (en && en_q) ? t_pwm + skew_n : t;
    a = $exp(-DT * rload / lload);
  end

  bridge_leg #(.DT(DT)) u_legp (
      .tick(tick), .t(t), .cmd(en & pwm), .t_cmd(tc_p), .toff_r(toff_r), .ton_r(ton_r), .toff_f(toff_f), .ton_f(ton_f),
      .ron_p(ron_p), .ron_n(ron_n), .vd(vd), .i_out(i), .v_pv(v_pv), .v_pg(v_pg),
      .v_avg(v_outp), .f_pv(fpv_p), .f_pg(fpg_p));

  bridge_leg #(.DT(DT)) u_legn (
      .tick(tick), .t(t), .cmd(en & ~pwm), .t_cmd(tc_n), .toff_r(toff_r), .ton_r(ton_r), .toff_f(toff_f), .ton_f(ton_f),
      .ron_p(ron_p), .ron_n(ron_n), .vd(vd), .i_out(-i), .v_pv(v_pv), .v_pg(v_pg),
      .v_avg(v_outn), .f_pv(fpv_n), .f_pg(fpg_n));

  always @(posedge tick) begin
    en_q <= en;
    i    <= i * a + (v_outp - v_outn) / rload * (1.0 - a);
    i_pv <= fpv_p * i - fpv_n * i;
    i_pg <= fpg_p * i - fpg_n * i;
  end

  assign i_load = i;
  assign i_pvdd = i_pv;
endmodule
