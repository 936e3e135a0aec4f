// ---------------------------------------------------------------------------------------------------------------
// chop_phase.sv: one chopper's crossed share of each model step
// ---------------------------------------------------------------------------------------------------------------
// A chopper commutes d_r after CHOP rises and d_f after it falls (its switches' own delay). w is the share of the
// step [t, t + DT) that the chopper spends crossed (CHOP high), so that a commutation inside a step weighs its
// two states by time. CHOP changes only on CLK edges, which fall on step boundaries; d_r and d_f must be >= DT.
module chop_phase #(
    parameter real DT = 1.0e-9
) (
    input  logic tick,
    input  real  t,      // time of this step's start
    input  logic chop,
    input  real  d_r,
    input  real  d_f,
    output real  w
);
  logic chop_q = 1'b0, lvl_old = 1'b0, lvl_new = 1'b0;
  real  t_sw = -1.0;

  always @(posedge tick) begin
    chop_q <= chop;
    if (chop != chop_q) begin
      lvl_old <= lvl_new;
      lvl_new <= chop;
      t_sw    <= t + (chop ? d_r : d_f);
    end
  end

  always_comb begin
    if (t + DT <= t_sw)      w = lvl_old ? 1.0 : 0.0;
    else if (t >= t_sw)      w = lvl_new ? 1.0 : 0.0;
    else if (lvl_new)        w = (t + DT - t_sw) / DT;
    else                     w = (t_sw - t) / DT;
  end
endmodule
