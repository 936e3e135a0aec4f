// ---------------------------------------------------------------------------------------------------------------
// bridge_leg.sv: one H-bridge leg with dead time and body diodes, real-number
// ---------------------------------------------------------------------------------------------------------------
// A command edge at t_cmd turns the conducting device off at t_cmd + toff and the other on at t_cmd + ton (each
// direction its own, from the block's gate timing: the dead time is ton - toff). In the dead time a body diode
// carries the coil's current: the output sits vd below PGND if the current flows out of the leg,
// vd above PVDD if it flows in. Each state's voltage is weighed by its time inside the step.
//   high: v_pv - i_out ron_p    low: v_pg - i_out ron_n
module bridge_leg #(
    parameter real DT = 1.0e-9
) (
    input  logic tick,
    input  real  t,
    input  logic cmd,            // 1: high side on
    input  real  t_cmd,          // time of the latest command edge
    input  real  toff_r, ton_r, toff_f, ton_f, ron_p, ron_n, vd,
    input  real  i_out,          // current out of the leg into the load, at the step's start
    input  real  v_pv, v_pg,     // supply pins inside their routing resistance
    output real  v_avg,          // the output's average over the step
    output real  f_pv,           // share of the step conducting to PVDD (high side or its diode)
    output real  f_pg            // share conducting to PGND
);
  localparam int LOW = 0, DEAD = 1, HIGH = 2, QN = 8;
  logic cmd_q = 1'b0;
  int   st = LOW;
  real  qt[QN];
  int   qs[QN];
  int   qh = 0, qn = 0;

  function automatic real v_of(input int s);
    if (s == HIGH) return v_pv - i_out * ron_p;
    if (s == LOW)  return v_pg - i_out * ron_n;
    return (i_out > 0.0) ? v_pg - vd : v_pv + vd;
  endfunction

  function automatic bit to_pv(input int s);
    return (s == HIGH) || (s == DEAD && i_out <= 0.0);
  endfunction

  always @(posedge tick) begin
    automatic real tc = t, acc = 0.0, apv = 0.0, apg = 0.0, seg, t_off, t_on, t_last;
    automatic int  s = st, h = qh, n = qn;
    // queue the new command's two transitions, never before what is queued
    if (cmd != cmd_q) begin
      t_last = (n > 0) ? qt[(h + n - 1) % QN] : t;
      t_off = t_cmd + (cmd ? toff_r : toff_f);
      t_on = t_cmd + (cmd ? ton_r : ton_f);
      if (t_off < t_last) t_off = t_last;
      if (t_on < t_off) t_on = t_off;
      if (n <= QN - 2) begin
        qt[(h + n) % QN] = t_off;            qs[(h + n) % QN] = DEAD;
        qt[(h + n + 1) % QN] = t_on;         qs[(h + n + 1) % QN] = cmd ? HIGH : LOW;
        n = n + 2;
      end else $fatal(1, "bridge_leg: transition queue full");
    end
    cmd_q <= cmd;
    // walk this step's transitions
    while (n > 0 && qt[h] < t + DT) begin
      seg = ((qt[h] > tc) ? qt[h] : tc) - tc;
      acc = acc + seg * v_of(s);
      if (to_pv(s)) apv = apv + seg; else apg = apg + seg;
      tc = tc + seg;
      s = qs[h];
      h = (h + 1) % QN;
      n = n - 1;
    end
    seg = t + DT - tc;
    acc = acc + seg * v_of(s);
    if (to_pv(s)) apv = apv + seg; else apg = apg + seg;
    st <= s;
    qh <= h;
    qn <= n;
    v_avg <= acc / DT;
    f_pv <= apv / DT;
    f_pg <= apg / DT;
  end
endmodule
