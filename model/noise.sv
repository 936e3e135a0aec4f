// ---------------------------------------------------------------------------------------------------------------
// noise.sv: seeded white Gaussian noise of a given density
// ---------------------------------------------------------------------------------------------------------------
// A new sample each step, sigma = en / sqrt(2 DT): white to the model's Nyquist frequency with density en
// (V/sqrt(Hz), one-sided). xorshift64* and Box-Muller, so a seed gives the same record on every machine.
module noise #(
    parameter real DT = 1.0e-9
) (
    input  logic        tick,
    input  logic [31:0] seed,
    input  real         en,
    output real         v
);
  localparam real PI = 3.14159265358979;
  logic [63:0] s = 64'h0;
  real x = 0.0;

  function automatic logic [63:0] step(input logic [63:0] a);
    logic [63:0] b = a;
    b = b ^ (b >> 12);
    b = b ^ (b << 25);
    b = b ^ (b >> 27);
    return b;
  endfunction

  function automatic real uniform(input logic [63:0] a);
    logic [63:0] m = a * 64'h2545F4914F6CDD1D;
    return (real'(m >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  always @(posedge tick) begin
    automatic logic [63:0] s1, s2;
    s1 = step((s == 64'h0) ? {32'h9E3779B9, seed ^ 32'h5DEECE66} : s);
    s2 = step(s1);
    s <= s2;
    x <= en / $sqrt(2.0 * DT) * $sqrt(-2.0 * $ln(uniform(s1))) * $cos(2.0 * PI * uniform(s2));
  end

  assign v = x;
endmodule
