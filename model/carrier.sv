// ---------------------------------------------------------------------------------------------------------------
// carrier.sv: the carrier's triangle from CLK, real-number
// ---------------------------------------------------------------------------------------------------------------
// CLK through R_t into C_t with the leak R_leak across it (cells/carrier.spice):
//   d tri/dt = -s (CLK high) or +s (CLK low), less (tri - mean) / tau
// The slope s gives a differential peak pk at steady state; each CLK edge is a peak (rising: top, falling: bottom).
// Held at its mean while rel (chop_clock's TREL) = 0. Released while CLK is high (TREL rises on its rising edge),
// the first half period runs at half slope with the leak cancelled, as the cell's held DN and cross leaks do:
//   d tri/dt = -s/2 until CLK falls
// so the first peak is a steady one and the mean starts at mean. Released while CLK is low, both halves start at
// once. Exact over a step: the step is a whole fraction of a CLK half-period.
module carrier #(
    parameter real DT = 1.0e-9,        // model step
    parameter real TCLK = 1.0 / 2.1e6  // CLK period
) (
    input  logic tick,
    input  logic clk,
    input  logic rel,
    input  real  pk,     // differential peak, V
    input  real  tau,    // leak time constant of the differential mean, s
    input  real  mean,   // differential mean (offset), V
    output real  tri_d   // TRIP - TRIN, V
);
  real a, s, x;

  // steady-state peak of a leaky integrator: pk = s tau tanh(TCLK / (4 tau))
  always_comb begin
    a = $exp(-DT / tau);
    s = pk / (tau * ((1.0 - $exp(-TCLK / (2.0 * tau))) / (1.0 + $exp(-TCLK / (2.0 * tau)))));
  end

  logic first;  // released, CLK not yet low: the half-slope first half period

  initial begin
    x = 0.0;
    first = 1'b1;
  end
  always @(posedge tick) begin
    if (!rel) begin
      x     <= mean;
      first <= 1'b1;
    end else if (first && clk) begin
      x <= x - 0.5 * s * DT;
    end else begin
      first <= 1'b0;
      x     <= mean + (x - mean) * a + (clk ? -s : s) * tau * (1.0 - a);
    end
  end

  assign tri_d = x;
endmodule
