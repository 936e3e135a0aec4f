// ---------------------------------------------------------------------------------------------------------------
// a2.sv: second integrator with its zero, real-number
// ---------------------------------------------------------------------------------------------------------------
// R2 from O1, Rz in series with C2 from the virtual ground S2 to O2, per side; fully differential OTA:
//   O2_d = -A2(s) S2_d,  A2(s) = a0 / (1 + s a0 / wu)
//   i_d = (O1_d - S2_d) / R2,   d vc2/dt = i_d / C2,   O2_d = S2_d - Rz i_d - vc2
//   so S2_d = (O2_d + k O1_d + vc2) / (1 + k), k = Rz / R2
// Ideal: O2 = -(1 / (s R2 C2) + Rz / R2) O1. O2_d implicit over a step. C2 shorted while EN = 0.
module a2 #(
    parameter real DT = 1.0e-9
) (
    input  logic tick,
    input  logic en,
    input  real  o1_d,
    input  real  r2, c2, rz, a0, gbw, o2_max,
    output real  o2_d
);
  localparam real PI = 3.14159265358979;
  real vc2 = 0.0, o2 = 0.0;
  real k, s2, i_d, wu, vc2_new, o2_new;

  always_comb begin
    k = rz / r2;
    s2 = (o2 + k * o1_d + vc2) / (1.0 + k);
    i_d = (o1_d - s2) / r2;
    wu = 2.0 * PI * gbw;
    vc2_new = vc2 + DT * i_d / c2;
    o2_new = (o2 - DT * wu * (k * o1_d + vc2_new) / (1.0 + k)) / (1.0 + DT * (wu / (1.0 + k) + wu / a0));
  end

  always @(posedge tick) begin
    if (!en) begin
      vc2 <= 0.0;
      o2  <= 0.0;
    end else begin
      vc2 <= vc2_new;
      o2  <= (o2_new > o2_max) ? o2_max : ((o2_new < -o2_max) ? -o2_max : o2_new);
    end
  end

  assign o2_d = o2;
endmodule
