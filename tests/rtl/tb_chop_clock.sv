// Short Icarus test of chop_clock's divide ratios and duty: counts CLK periods between CHOP edges in both DIV20
// settings, checks that CHOP rises on rising CLK edges and falls on falling ones in /21, that EN rises on a rising
// CLK edge after reset, and that a DIV20 change mid-phase gives no short phase. Prints "N passed, N failed".
`timescale 1ns / 1ps
module tb_chop_clock;
  logic clk = 1'b0, rst_n = 1'b0, div20 = 1'b0;
  logic chop, en;
  int passed = 0, failed = 0;
  realtime t_rise, t_fall, t_prev_rise;
  localparam real T = 476.190;  // 2.1 MHz

  chop_clock dut (.CLK(clk), .RST_N(rst_n), .DIV20(div20), .CHOP(chop), .EN(en));
  always #(T / 2) clk = ~clk;

  task automatic check(input string what, input bit ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL: %s at %0t", what, $realtime);
    end
  endtask

  // High and low phase lengths of CHOP in CLK periods, over n whole periods, and the CLK level at each edge.
  task automatic measure(input int n, input real hi_want, input real lo_want, input bit alt_edges);
    realtime r0, f0, r1;
    @(posedge chop);
    for (int i = 0; i < n; i++) begin
      r0 = $realtime;
      check("CHOP rises on a rising CLK edge", clk === 1'b1);
      @(negedge chop);
      f0 = $realtime;
      if (alt_edges) check("CHOP falls on a falling CLK edge", clk === 1'b0);
      @(posedge chop);
      r1 = $realtime;
      check($sformatf("high phase %.2f periods, want %.1f", (f0 - r0) / T, hi_want),
            (f0 - r0) / T > hi_want - 0.01 && (f0 - r0) / T < hi_want + 0.01);
      check($sformatf("low phase %.2f periods, want %.1f", (r1 - f0) / T, lo_want),
            (r1 - f0) / T > lo_want - 0.01 && (r1 - f0) / T < lo_want + 0.01);
    end
  endtask

  initial begin
    #(3.3 * T) rst_n = 1'b1;  // released between edges
    check("EN low and CHOP low in reset", en === 1'b0 && chop === 1'b0);
    @(posedge en);
    check("EN rises on a rising CLK edge", clk === 1'b1);
    measure(4, 10.5, 10.5, 1);
    div20 = 1'b1;
    // the change takes effect at a wrap: skip the phases around it, checking only that none is short
    fork
      begin
        realtime e;
        e = $realtime;
        repeat (4) begin
          @(chop);
          check("no CHOP phase shorter than 10 periods after DIV20 changes", ($realtime - e) / T > 9.99);
          e = $realtime;
        end
      end
    join
    measure(4, 10.0, 10.0, 0);
    div20 = 1'b0;
    repeat (4) @(chop);
    measure(3, 10.5, 10.5, 1);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
