// ---------------------------------------------------------------------------------------------------------------
// jurlo_model.sv: Jurlo's real-number model, the blocks wired as cells/jurlo.spice
// ---------------------------------------------------------------------------------------------------------------
// The loop: a1_core (CH_in, R_IN, R_FB, CH_vir, A1, C1) -> a2 -> comparator against the carrier -> hbridge ->
// speaker, fed back through fb_chopper's sense lines and CH_fb; rtl/chop_clock.sv itself makes CHOP, EN and the
// carrier's release TREL.
// Every parameter is a plusarg +name=value in SI units, written by tools/model_params.py from block
// simulations at the run's corner; a missing one stops the model.
module jurlo_model #(
    parameter real DT = 1.0e-9,
    parameter real TCLK = 1.0 / 2.1e6
) (
    input  logic tick,
    input  real  t,
    input  logic clk, rst_n, div20,
    input  real  v_inp, v_inn,         // input sources, before their 100 ohm
    input  real  pvdd_src,             // PVDD before its 50 mohm
    input  logic [31:0] seed,          // the noise's
    output real  v_outp, v_outn, i_load, i_pvdd,
    output real  o1_d, o2_d, tri_d,
    output logic chop, en
);
  // ---- parameters ----
  real rs, rpv, rpg, rload, lload;
  real rin_a, rin_b, rfb_a, rfb_b, rsense_p, rsense_n, tsense;
  real chin_r0, chin_r1, chin_r2, chin_d1, chin_d2, chin_d3, chin_d4;
  real chfb_ron, chfb_d1, chfb_d2, chfb_d3, chfb_d4;
  real c1, a1_a0, a1_gbw, a1_cmrr_db, a1_vos, vscm0, o1_max;
  real r2, c2, rz, a2_a0, a2_gbw, o2_max;
  real tri_pk, tri_mean, tri_tau;
  real cmp_td, cmp_hys, cmp_vos;
  real hb_toff_r, hb_ton_r, hb_toff_f, hb_ton_f, hb_ron_p, hb_ron_n, hb_vd, hb_skew_n;
  real lv_td, skew_r, skew_f;
  real a1_en;

  function automatic real arg(input string name);
    real v;
    if (!$value$plusargs({name, "=%f"}, v)) $fatal(1, "jurlo_model: parameter +%s= missing", name);
    return v;
  endfunction

  initial begin
    rs = arg("rs");  rpv = arg("rpv");  rpg = arg("rpg");  rload = arg("rload");  lload = arg("lload");
    rin_a = arg("rin_a");  rin_b = arg("rin_b");  rfb_a = arg("rfb_a");  rfb_b = arg("rfb_b");
    rsense_p = arg("rsense_p");  rsense_n = arg("rsense_n");  tsense = arg("tsense");
    chin_r0 = arg("chin_r0");  chin_r1 = arg("chin_r1");  chin_r2 = arg("chin_r2");
    chin_d1 = arg("chin_d1");  chin_d2 = arg("chin_d2");  chin_d3 = arg("chin_d3");  chin_d4 = arg("chin_d4");
    chfb_ron = arg("chfb_ron");
    chfb_d1 = arg("chfb_d1");  chfb_d2 = arg("chfb_d2");  chfb_d3 = arg("chfb_d3");  chfb_d4 = arg("chfb_d4");
    c1 = arg("c1");  a1_a0 = arg("a1_a0");  a1_gbw = arg("a1_gbw");  a1_cmrr_db = arg("a1_cmrr_db");
    a1_vos = arg("a1_vos");  vscm0 = arg("vscm0");  o1_max = arg("o1_max");
    r2 = arg("r2");  c2 = arg("c2");  rz = arg("rz");  a2_a0 = arg("a2_a0");  a2_gbw = arg("a2_gbw");
    o2_max = arg("o2_max");
    tri_pk = arg("tri_pk");  tri_mean = arg("tri_mean");  tri_tau = arg("tri_tau");
    cmp_td = arg("cmp_td");  cmp_hys = arg("cmp_hys");  cmp_vos = arg("cmp_vos");
    hb_toff_r = arg("hb_toff_r");  hb_ton_r = arg("hb_ton_r");  hb_toff_f = arg("hb_toff_f");
    hb_ton_f = arg("hb_ton_f");
    hb_ron_p = arg("hb_ron_p");  hb_ron_n = arg("hb_ron_n");  hb_vd = arg("hb_vd");  hb_skew_n = arg("hb_skew_n");
    lv_td = arg("lv_td");  skew_r = arg("skew_r");  skew_f = arg("skew_f");
    a1_en = arg("a1_en");
  end

  // ---- logic ----
  logic trel;
  chop_clock u_logic (.CLK(clk), .RST_N(rst_n), .DIV20(div20), .CHOP(chop), .EN(en), .TREL(trel));

  // ---- choppers' timing: CH_vir and A1's choppers, CH_in (both from CHOPLV), CH_fb (its own lanes) ----
  real w_vir, w_in, w_fb;
  chop_phase #(.DT(DT)) u_phvir (.tick(tick), .t(t), .chop(chop), .d_r(lv_td), .d_f(lv_td), .w(w_vir));
  chop_phase #(.DT(DT)) u_phin  (.tick(tick), .t(t), .chop(chop), .d_r(lv_td), .d_f(lv_td), .w(w_in));
  chop_phase #(.DT(DT)) u_phfb  (.tick(tick), .t(t), .chop(chop), .d_r(lv_td + skew_r), .d_f(lv_td + skew_f),
                                 .w(w_fb));

  // ---- blocks ----
  real v_ops, v_ons, s_d, v_scm, t_pwm, v_n;
  logic pwm;

  // input-referred noise of the input network and A1 (density from their .noise run), on the differential input
  noise #(.DT(DT)) u_noise (.tick(tick), .seed(seed), .en(a1_en), .v(v_n));

  a1_core #(.DT(DT)) u_a1 (
      .tick(tick), .en(en), .v_inp(v_inp + 0.5 * v_n), .v_inn(v_inn - 0.5 * v_n), .v_ops(v_ops), .v_ons(v_ons),
      .w_in(w_in), .w_fb(w_fb), .w_vir(w_vir), .rs(rs),
      .rin_a(rin_a), .rin_b(rin_b), .rfb_a(rfb_a), .rfb_b(rfb_b), .rsense_p(rsense_p), .rsense_n(rsense_n),
      .chin_r0(chin_r0), .chin_r1(chin_r1), .chin_r2(chin_r2),
      .chin_d1(chin_d1), .chin_d2(chin_d2), .chin_d3(chin_d3), .chin_d4(chin_d4),
      .chfb_ron(chfb_ron), .chfb_d1(chfb_d1), .chfb_d2(chfb_d2), .chfb_d3(chfb_d3), .chfb_d4(chfb_d4),
      .c1(c1), .a0(a1_a0), .gbw(a1_gbw), .cmrr_db(a1_cmrr_db), .vos(a1_vos), .vscm0(vscm0), .o1_max(o1_max),
      .o1_d(o1_d), .s_d(s_d), .v_scm(v_scm));

  a2 #(.DT(DT)) u_a2 (
      .tick(tick), .en(en), .o1_d(o1_d), .r2(r2), .c2(c2), .rz(rz), .a0(a2_a0), .gbw(a2_gbw), .o2_max(o2_max),
      .o2_d(o2_d));

  carrier #(.DT(DT), .TCLK(TCLK)) u_tri (
      .tick(tick), .clk(clk), .rel(trel), .pk(tri_pk), .tau(tri_tau), .mean(tri_mean), .tri_d(tri_d));

  comparator #(.DT(DT)) u_cmp (
      .tick(tick), .t(t), .o2_d(o2_d), .tri_d(tri_d), .td(cmp_td), .hys(cmp_hys), .vos(cmp_vos), .pwm(pwm), .t_edge(t_pwm));

  hbridge #(.DT(DT)) u_hb (
      .tick(tick), .t(t), .en(en), .pwm(pwm), .t_pwm(t_pwm), .toff_r(hb_toff_r), .ton_r(hb_ton_r), .toff_f(hb_toff_f),
      .ton_f(hb_ton_f),
      .ron_p(hb_ron_p), .ron_n(hb_ron_n), .vd(hb_vd), .skew_n(hb_skew_n), .pvdd_src(pvdd_src), .rpv(rpv),
      .rpg(rpg), .rload(rload), .lload(lload), .v_outp(v_outp), .v_outn(v_outn), .i_load(i_load),
      .i_pvdd(i_pvdd));

  fb_chopper #(.DT(DT)) u_fbc (
      .tick(tick), .v_outp(v_outp), .v_outn(v_outn), .tsense(tsense), .v_ops(v_ops), .v_ons(v_ons));
endmodule
