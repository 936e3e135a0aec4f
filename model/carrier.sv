// ---------------------------------------------------------------------------------------------------------------
// carrier.sv: the carrier's triangle from CLK, real-number
// ---------------------------------------------------------------------------------------------------------------
// CLK through R_t into C_t with the leak R_leak across it (cells/carrier.spice):
//   d tri/dt = -s (CLK high) or +s (CLK low), less (tri - mean) / tau
// The slope s gives a differential peak pk at steady state; each CLK edge is a peak (rising: top, falling: bottom).
// Held at its mean while RST_N = 0. Exact over a step: the step is a whole fraction of a CLK half-period.
module carrier #(
    parameter real DT = 1.0e-9,        // model step
    parameter real TCLK = 1.0 / 2.1e6  // CLK period
) (
    input  logic tick,
    input  logic clk,
    input  logic rst_n,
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

  initial x = 0.0;
  always @(posedge tick) begin
    if (!rst_n) x <= mean;
    else x <= mean + (x - mean) * a + (clk ? -s : s) * tau * (1.0 - a);
  end

  assign tri_d = x;
endmodule
