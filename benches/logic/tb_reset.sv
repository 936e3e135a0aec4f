// ---------------------------------------------------------------------------------------------------------------
// tb_reset.sv: chop_clock's reset test in Icarus, failing on X or Z outputs
// ---------------------------------------------------------------------------------------------------------------
// Sixteen instances share one running 2.1 MHz CLK (period T, rising at T/2 + kT): DIV20 driven 0, driven 1, driven
// x (contention) and undriven (z, a floating pin), each with RST_N going from x to 0 at time 0 and released at
// 3.1, 3.35, 3.6 or 3.85 T (either side of CLK's rise at 3.5 T). CHOP, EN and TREL of every instance are sampled
// 16 times a CLK period, off the CLK edges (at (k + 1/2) T/16), from the first CLK edge (T/2) to 100 T (over four
// /21 chop periods past the release). An output counts once in "unknown_outputs = N" if any sample of it is x or z.
`timescale 1ns / 1ps
module tb_reset;
  localparam real T = 1.0e3 / 2.1;           // CLK period, ns
  localparam int NV = 4;                     // DIV20: 0, 1, x, z
  localparam int NP = 4;                     // release phases
  localparam int N = NV * NP;
  localparam int PERIODS = 100;

  logic clk = 1'b0;
  logic [N-1:0] rst_n;
  wire  [N-1:0] chop, en, trel;
  bit   [N-1:0] bad_chop = '0, bad_en = '0, bad_trel = '0;
  int   samples = 0;

  always #(T / 2) clk = ~clk;

  for (genvar v = 0; v < NV; v++) begin : g_div
    wire div;
    if (v == 0) assign div = 1'b0;
    else if (v == 1) assign div = 1'b1;
    else if (v == 2) assign div = 1'bx;
    // v == 3: no driver, z
    for (genvar p = 0; p < NP; p++) begin : g_rel
      chop_clock dut (.CLK(clk), .RST_N(rst_n[v*NP+p]), .DIV20(div), .CHOP(chop[v*NP+p]), .EN(en[v*NP+p]),
                      .TREL(trel[v*NP+p]));
      initial begin
        rst_n[v*NP+p] = 1'b0;
        #((3.0 + phase(p)) * T) rst_n[v*NP+p] = 1'b1;
      end
    end
  end

  function automatic real phase(input int p);
    return 0.1 + 0.25 * p;
  endfunction

  function automatic string name(input int i);
    string v;
    v = i / NP == 0 ? "0" : i / NP == 1 ? "1" : i / NP == 2 ? "x" : "z";
    return $sformatf("DIV20 = %s, released at %.2f T", v, 3.0 + phase(i % NP));
  endfunction

  initial begin
    #(T / 2 + T / 32);
    repeat (16 * PERIODS) begin
      for (int i = 0; i < N; i++) begin
        if ($isunknown(chop[i]) && !bad_chop[i]) begin
          bad_chop[i] = 1'b1;
          $display("UNKNOWN: CHOP = %b at %.2f T (%s)", chop[i], $realtime / T, name(i));
        end
        if ($isunknown(en[i]) && !bad_en[i]) begin
          bad_en[i] = 1'b1;
          $display("UNKNOWN: EN = %b at %.2f T (%s)", en[i], $realtime / T, name(i));
        end
        if ($isunknown(trel[i]) && !bad_trel[i]) begin
          bad_trel[i] = 1'b1;
          $display("UNKNOWN: TREL = %b at %.2f T (%s)", trel[i], $realtime / T, name(i));
        end
      end
      samples++;
      #(T / 16);
    end
    $display("sampled %0d outputs at %0d times each", 3 * N, samples);
    $display("unknown_outputs = %0d", $countones(bad_chop) + $countones(bad_en) + $countones(bad_trel));
    $finish;
  end
endmodule
