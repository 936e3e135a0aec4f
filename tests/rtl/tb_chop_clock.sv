// Short Icarus test of chop_clock's divide ratios and duty: counts CLK periods between CHOP edges in both DIV20
// settings, checks that CHOP rises on rising CLK edges and falls on falling ones in /21, that TREL rises on the
// second rising CLK edge after RST_N's release, EN 3 CLK periods later and CHOP's first edge 1 period after EN,
// and that a DIV20 change mid-phase gives no short phase. Prints "N passed, N failed".
`timescale 1ns / 1ps
module tb_chop_clock;
  logic clk = 1'b0, rst_n = 1'b0, div20 = 1'b0;
  logic chop, en, trel;
  int passed = 0, failed = 0;
  realtime t_rst, t_rel, t_en;
  localparam real T = 476.190;  // 2.1 MHz

  chop_clock dut (.CLK(clk), .RST_N(rst_n), .DIV20(div20), .CHOP(chop), .EN(en), .TREL(trel));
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
    t_rst = $realtime;
    check("EN, CHOP and TREL low in reset", en === 1'b0 && chop === 1'b0 && trel === 1'b0);
    @(posedge trel);
    t_rel = $realtime;
    check("TREL rises on a rising CLK edge", clk === 1'b1);
    check($sformatf("TREL %.2f periods after RST_N, want 1.2 (the second rising edge)", (t_rel - t_rst) / T),
          (t_rel - t_rst) / T > 1.19 && (t_rel - t_rst) / T < 1.21);
    @(posedge en);
    t_en = $realtime;
    check("EN rises on a rising CLK edge", clk === 1'b1);
    check($sformatf("EN %.2f periods after TREL, want 3", (t_en - t_rel) / T),
          (t_en - t_rel) / T > 2.99 && (t_en - t_rel) / T < 3.01);
    check("CHOP low when EN rises", chop === 1'b0);
    fork
      begin
        @(posedge chop);
        check($sformatf("CHOP's first edge %.2f periods after EN, want 1", ($realtime - t_en) / T),
              ($realtime - t_en) / T > 0.99 && ($realtime - t_en) / T < 1.01);
      end
      measure(4, 10.5, 10.5, 1);
    join
    rst_n = 1'b0;
    #1;
    check("RST_N clears TREL, EN and CHOP at once", trel === 1'b0 && en === 1'b0 && chop === 1'b0);
    #(2.55 * T) rst_n = 1'b1;
    repeat (2) @(posedge chop);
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
