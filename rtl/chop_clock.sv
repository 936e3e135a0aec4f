// ---------------------------------------------------------------------------------------------------------------
// chop_clock.sv: Jurlo's chopping clock, CLK/21 (CLK/20 on DIV20)
// ---------------------------------------------------------------------------------------------------------------
// Chopping clock of Jurlo. CLK is the 2.1 MHz bench clock whose edges are the carrier peaks (rising edge: one
// peak, falling edge: the other). A count on the rising edge, 0..20 (DIV20 = 0) or 0..19 (DIV20 = 1), and one
// falling-edge register make CHOP:
//   DIV20 = 0: high for 10.5 CLK periods and low for 10.5 (f_clk/21 = 100 kHz); CHOP rises on a rising CLK edge
//              and falls on a falling one, so successive chops land on alternate top and bottom carrier peaks.
//   DIV20 = 1: high for 10 and low for 10 periods (f_clk/20 = 105 kHz), rising edges only (test setting).
// DIV20 is synchronised and takes effect only when the count wraps, so a change never shortens a CHOP phase.
// Reset and release: RST_N clears everything at once; its release passes two rising-edge flops, and the second
// one is TREL, the carrier's release and the reset of the rest. TREL rises on a rising CLK edge, the carrier's
// bottom peak, where cells/carrier.spice starts its half-slope first half period; EN rises 3 CLK periods later and
// CHOP's first edge 1 period after EN, both on rising edges (carrier peaks).
// DIV20 has a pull-down at the pin (cells/jurlo.spice): a floating pin reads 0, as `=== 1'b1` reads it here.
`timescale 1ns / 1ps
module chop_clock (
    input  logic CLK,
    input  logic RST_N,
    input  logic DIV20,
    output logic CHOP,
    output logic EN,
    output logic TREL
);
  logic       rst_s1;    // reset synchroniser, first flop (TREL is the second)
  logic [4:0] cnt;
  logic       mode;      // divide by 20 while 1; changes only at the wrap
  logic       div_s1, div_s2;
  logic       hi;        // rising-edge register: high for counts 0..10 (0..9 when mode = 1)
  logic       lo;        // falling-edge register: high in the second half of count 10 (mode 0 only)

  wire [4:0] last = mode ? 5'd19 : 5'd20;
  wire [4:0] fall = mode ? 5'd10 : 5'd11;  // count at whose start hi drops

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      rst_s1 <= 1'b0;
      TREL   <= 1'b0;
    end else begin
      rst_s1 <= 1'b1;
      TREL   <= rst_s1;
    end
  end

  always_ff @(posedge CLK or negedge TREL) begin
    if (!TREL) begin
      cnt    <= 5'd17;    // 18, 19 (EN), 20, then the wrap: EN 3 and CHOP 4 CLK periods after TREL
      mode   <= 1'b0;
      div_s1 <= 1'b0;
      div_s2 <= 1'b0;
      hi     <= 1'b0;
      EN     <= 1'b0;
    end else begin
      div_s1 <= DIV20 === 1'b1;
      div_s2 <= div_s1;
      if (cnt == 5'd19) EN <= 1'b1;
      if (cnt == last) begin
        cnt  <= 5'd0;
        mode <= div_s2;
        hi   <= 1'b1;
      end else begin
        cnt <= cnt + 5'd1;
        if (cnt + 5'd1 == fall) hi <= 1'b0;
      end
    end
  end

  always_ff @(negedge CLK or negedge TREL) begin
    if (!TREL) lo <= 1'b0;
    else lo <= (cnt == 5'd10) && !mode;
  end

  // hi falls only while lo is high, and lo rises only while hi is high: the AND has no glitch.
  assign CHOP = hi & ~lo;
endmodule
