// ---------------------------------------------------------------------------------------------------------------
// comparator.sv: continuous-time comparator against the carrier, real-number
// ---------------------------------------------------------------------------------------------------------------
// One pair behind passive sums: it decides on u = (O2_d - TRI_d - vos) / 2, with hysteresis hys (referred to
// O2_d - TRI_d), input offset vos and delay td (from the trip point). A crossing is placed inside its step by linear interpolation of u, so PWM edges
// keep sub-step timing. Outputs the latest edge: its time (PWM at mid-swing) and new level.
module comparator #(
    parameter real DT = 1.0e-9
) (
    input  logic tick,
    input  real  t,         // time of this step's start
    input  real  o2_d, tri_d,
    input  real  td, hys, vos,
    output logic pwm,       // level after the latest edge
    output real  t_edge     // time of the latest PWM edge
);
  real u_q = 0.0, u, th;
  logic lvl = 1'b0;
  real t_e = -1.0;

  always_comb begin
    u  = 0.5 * (o2_d - tri_d - vos);
    th = lvl ? -0.25 * hys : 0.25 * hys;   // half the hysteresis each way, on the halved input
  end

  always @(posedge tick) begin
    u_q <= u;
    if ((!lvl && u > th) || (lvl && u < th)) begin
      lvl <= !lvl;
      t_e <= t - DT + DT * (th - u_q) / (u - u_q) + td;
    end
  end

  assign pwm = lvl;
  assign t_edge = t_e;
endmodule
