// ---------------------------------------------------------------------------------------------------------------
// tb_logic.sv: chop_clock's self-checking bench around the model's carrier
// ---------------------------------------------------------------------------------------------------------------
// Runs under Verilator (--binary). A model step (DT = TCLK/200) is 2 ns of simulation time; CLK toggles every 100
// steps, so every length here is in steps (a CLK period is 200, a /21 phase 2100, a /20 phase 2000). Signals are
// sampled mid-step (negedge tick); stimulus changes a quarter step later, so nothing races a CLK edge.
//   ratio   every CHOP phase after a release is 2100 or 2000 steps, never shorter, and a period's two agree
//   peaks   at each CHOP edge the carrier's slope changes sign; rising edges at the top, falling edges at the
//           bottom in /21 and at the top in /20; successive /21 edges alternate top, bottom
//   div20   a period's ratio is a DIV20 value held within 3 CLK periods before its start (the reset value 0 too,
//           just after a release); DIV20 steady over that window sets it. Changes: a fixed-seed list of steps
//   release TREL rises on the second rising CLK edge after RST_N's release; the carrier, released by it, sits at
//           its mean until then, reaches a steady peak (within 0.1 %) at the next falling edge and averages its
//           mean (within 0.1 % of the peak) over the carrier period that follows
//   enable  EN rises 3 CLK periods after TREL with CHOP low, CHOP's first edge (rising, at the top) 1 period
//           after EN, and EN stays high; reset asserted mid-run holds CHOP, EN and TREL low from the next sample
// Prints one line per failure (the first 100), then "checks = N" and "failures = N".
`timescale 1ns / 1ps
module tb_logic;
  localparam real TCLK = 1.0 / 2.1e6;
  localparam real DT = TCLK / 200.0;
  localparam int HALF = 100;                 // steps per CLK half-period
  localparam int P = 2 * HALF;               // steps per CLK period
  localparam int PH21 = 21 * HALF;           // /21 phase
  localparam int PH20 = 20 * HALF;           // /20 phase
  localparam int WIN = 3 * P;                // DIV20 window before a wrap
  localparam int EN_MAX = 5 * P;             // EN latency bound after a release: TREL within 2, EN 3 later
  localparam real PK = 0.25;                 // the carrier's peak
  localparam int SEED = 32'h1ab5_c0de;

  logic tick = 1'b0, clk = 1'b0, rst_n = 1'b0, div20 = 1'b0;
  logic chop, en, trel;
  real  tri_d;
  int   step = 0;                            // index of the last rising tick

  chop_clock dut (.CLK(clk), .RST_N(rst_n), .DIV20(div20), .CHOP(chop), .EN(en), .TREL(trel));
  carrier #(.DT(DT), .TCLK(TCLK)) u_tri (.tick(tick), .clk(clk), .rel(trel), .pk(PK), .tau(3e-6), .mean(0.0),
                                         .tri_d(tri_d));

  always #1 tick = ~tick;
  always @(posedge tick) begin
    step <= step + 1;
    if ((step + 1) % HALF == 0) clk <= ~clk;
  end

  // ---- tallies
  int checks = 0, failures = 0;
  int periods21 = 0, periods20 = 0, alternations = 0, resets = 0, div_changes = 0;

  function automatic void fail(input string what);
    failures++;
    if (failures <= 100) $display("FAIL step %0d: %s", step, what);
  endfunction

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) fail(what);
  endfunction

  // ---- checker (mid-step samples)
  bit     hist [0:1023];                      // DIV20 at each sample, by step mod 1024
  bit     rst_q = 1'b0, chop_q = 1'b0, en_q = 1'b0, trel_q = 1'b0, clk_q = 1'b0;
  int     rises = 0;                          // rising CLK edges since the last release
  int     trel_step = -1, en_step = -1;       // since that release
  real    x_sum = 0.0;
  real    x_q = 0.0;
  int     rel = -1;                           // step of the last release
  int     last_edge = -1, last_rise = -1;     // since that release
  int     hi_len = 0;
  bit     allow0, allow1, en_up = 1'b0, last_top;
  // an edge waiting for the next sample's slope
  bit     pend = 1'b0, pend_rise, pend_first;
  int     pend_step;
  int     pend_gap;
  real    pend_x0, pend_x1;

  function automatic void window(input int k);
    allow0 = 1'b0;
    allow1 = 1'b0;
    for (int j = k > WIN ? k - WIN : 0; j <= k; j++)
      if (hist[j % 1024]) allow1 = 1'b1;
      else allow0 = 1'b1;
    if (k - rel < WIN) allow0 = 1'b1;
  endfunction

  always @(negedge tick) begin : sampler
    real d1, d2;
    bit top;
    hist[step % 1024] = div20;

    // the slope around an edge of the last sample
    if (pend && rst_n) begin
      d1 = pend_x1 - pend_x0;
      d2 = tri_d - pend_x1;
      top = d1 > 0.0;
      check((d1 > 0.0 && d2 < 0.0) || (d1 < 0.0 && d2 > 0.0),
            $sformatf("CHOP edge at step %0d: the carrier's slope keeps its sign (%g, %g V/step)", pend_step, d1,
                      d2));
      if (pend_rise)
        check(top, $sformatf("CHOP rises at step %0d at a bottom of the carrier", pend_step));
      else if (pend_gap == PH21)
        check(!top, $sformatf("CHOP falls at step %0d at a top in /21", pend_step));
      else
        check(top, $sformatf("CHOP falls at step %0d at a bottom in /20", pend_step));
      if (!pend_first) begin
        if (pend_gap == PH21) begin
          check(top != last_top, $sformatf("CHOP edges at steps %0d and %0d on the same peak in /21",
                                           pend_step - pend_gap, pend_step));
          alternations++;
        end else if (pend_gap == PH20)
          check(top == last_top, $sformatf("CHOP edges at steps %0d and %0d on different peaks in /20",
                                           pend_step - pend_gap, pend_step));
      end
      last_top = top;
    end
    pend = 1'b0;

    if (!rst_n) begin
      // in reset: CHOP, EN and TREL low from the first sample
      if (rst_q) begin
        resets++;
        check(!chop && !en && !trel, $sformatf("CHOP = %b, EN = %b, TREL = %b at the first sample in reset", chop,
                                               en, trel));
      end else if (chop || en || trel) fail($sformatf("CHOP = %b, EN = %b, TREL = %b in reset", chop, en, trel));
      last_edge = -1;
      last_rise = -1;
      en_up = 1'b0;
    end else begin
      if (!rst_q) begin
        rel = step;
        rises = 0;
        trel_step = -1;
        en_step = -1;
      end
      if (clk && !clk_q) rises++;
      // TREL: on the second rising CLK edge, then stays; the carrier held at its mean until then
      if (trel && !trel_q) begin
        check(clk && !clk_q && rises == 2 && trel_step < 0,
              $sformatf("TREL rises %0d steps after the release, at rising CLK edge %0d", step - rel, rises));
        trel_step = step;
      end
      if (!trel && trel_q) fail("TREL falls out of reset");
      if (trel_step < 0 || step == trel_step)
        check(tri_d == 0.0, $sformatf("the carrier at %g V before TREL, not at its mean", tri_d));
      // the carrier's start: a steady peak at the first falling edge, then the mean over one carrier period
      if (trel_step >= 0 && step == trel_step + HALF) begin
        check(tri_d < -PK * 0.999 && tri_d > -PK * 1.001,
              $sformatf("the carrier's first peak %g V, want %g", tri_d, -PK));
        x_sum = 0.0;
      end
      if (trel_step >= 0 && step > trel_step + HALF && step <= trel_step + HALF + P) x_sum += tri_d;
      if (trel_step >= 0 && step == trel_step + HALF + P)
        check(x_sum / P < PK * 1e-3 && x_sum / P > -PK * 1e-3,
              $sformatf("the carrier's mean %g V over its first period after release", x_sum / P));
      // EN: 3 CLK periods after TREL, with CHOP low, then stays
      if (en && !en_q) begin
        check(!en_up && last_edge < 0 && !chop, "EN rises after a CHOP edge or with CHOP high");
        check(trel_step >= 0 && step - trel_step == 3 * P,
              $sformatf("EN rises %0d steps after TREL, want %0d", step - trel_step, 3 * P));
        check(step - rel <= EN_MAX, $sformatf("EN rises %0d steps after the release", step - rel));
        en_up = 1'b1;
        en_step = step;
      end
      if (!en && en_q) fail("EN falls out of reset");
      if (!en_up && step - rel == EN_MAX + 1) check(1'b0, "EN not up 5 CLK periods after the release");
      if (!en_up && chop && !chop_q) fail("CHOP rises before EN");

      if (chop != chop_q) begin
        pend = 1'b1;
        pend_rise = chop;
        pend_first = last_edge < 0;
        pend_step = step;
        pend_gap = last_edge < 0 ? 0 : int'(step - last_edge);
        pend_x0 = x_q;
        pend_x1 = tri_d;
        if (last_edge < 0) begin
          check(chop && en, "CHOP's first edge after a release falls, or EN is low at it");
          check(step - en_step == P, $sformatf("CHOP's first edge %0d steps after EN, want %0d", step - en_step, P));
        end
        else begin
          check(pend_gap == PH21 || pend_gap == PH20,
                $sformatf("CHOP %0s phase of %0d steps (%.2f CLK periods)", chop ? "low" : "high", pend_gap,
                          real'(pend_gap) / P));
          check(pend_gap >= PH20, $sformatf("CHOP phase of %.2f CLK periods, shorter than 10",
                                            real'(pend_gap) / P));
          check(en, "EN low at a CHOP edge");
        end
        if (!chop && last_rise >= 0) hi_len = pend_gap;
        if (chop && last_rise >= 0) begin
          // a whole period: both phases one ratio, and a ratio DIV20 allowed at its start
          check(hi_len == pend_gap, $sformatf("CHOP period with phases of %.1f and %.1f CLK periods",
                                              real'(hi_len) / P, real'(pend_gap) / P));
          if (hi_len == PH21 && pend_gap == PH21) begin
            periods21++;
            check(allow0, $sformatf("/21 period from step %0d: DIV20 was 1 throughout the 3 CLK periods before",
                                    last_rise));
          end else if (hi_len == PH20 && pend_gap == PH20) begin
            periods20++;
            check(allow1, $sformatf("/20 period from step %0d: DIV20 was 0 throughout the 3 CLK periods before",
                                    last_rise));
          end
        end
        if (chop) begin
          last_rise = step;
          window(step);
        end
        last_edge = step;
      end
    end
    rst_q = rst_n;
    chop_q = chop;
    en_q = en;
    trel_q = trel;
    clk_q = clk;
    x_q = tri_d;
  end

  // ---- stimulus: a fixed-seed xorshift
  int unsigned rng = SEED;
  bit ph_seen [0:P-1];
  bit pos_seen [0:20];

  function automatic int unsigned rnd(input int unsigned n);
    rng ^= rng << 13;
    rng ^= rng >> 17;
    rng ^= rng << 5;
    return rng % n;
  endfunction

  // n whole steps, then a quarter step into the next one (between its sample and its rising tick)
  task automatic steps(input int n);
    repeat (n) @(negedge tick);
    #0.5;
  endtask

  task automatic set_div20(input bit v);
    int k;
    k = step + 1;                             // the first rising tick that sees it
    if (v != div20) begin
      div_changes++;
      ph_seen[k % P] = 1'b1;
      if (last_rise >= 0) pos_seen[((k - last_rise) / P) % 21] = 1'b1;
    end
    div20 = v;
  endtask

  int n_ph, n_pos;

  initial begin
    // 1: released at a CLK phase off the edges; /21 over 120 periods, then /20 over 120
    steps(333);
    rst_n = 1'b1;
    steps(120 * 2 * PH21);
    set_div20(1'b1);
    steps(120 * 2 * PH20 + 2 * PH21);
    // 2: 240 DIV20 changes, 1 to 4 periods apart, at steps from the list
    repeat (240) begin
      steps(2 * PH21 + rnd(3 * 2 * PH21));
      set_div20(!div20);
    end
    // 3: 60 changes 1 to 700 steps apart (shorter than the synchroniser's delay at times)
    repeat (60) begin
      steps(1 + rnd(700));
      set_div20(!div20);
    end
    steps(4 * 2 * PH21);
    // 4: reset asserted 30 times at listed steps, held 1 to 1200 steps, DIV20 drawn before each release
    repeat (30) begin
      steps(rnd(4 * 2 * PH21));
      rst_n = 1'b0;
      steps(1 + rnd(1200));
      set_div20(rnd(2) == 1);
      steps(1 + rnd(2 * P));
      rst_n = 1'b1;
      steps(2 * 2 * PH21 + rnd(2 * 2 * PH21));
    end
    // 5: /21 to the end
    set_div20(1'b0);
    steps(20 * 2 * PH21);

    // coverage of the bench itself
    n_ph = 0;
    n_pos = 0;
    foreach (ph_seen[i]) n_ph += int'(ph_seen[i]);
    foreach (pos_seen[i]) n_pos += int'(pos_seen[i]);
    $display("coverage: %0d DIV20 changes at %0d of %0d CLK phases and %0d of 21 count positions", div_changes,
             n_ph, P, n_pos);
    $display("coverage: %0d /21 and %0d /20 periods, %0d /21 alternations, %0d resets mid-run", periods21,
             periods20, alternations, resets);
    check(n_ph >= P / 2, "DIV20 changed at fewer than half the CLK phases");
    check(n_pos == 21, "DIV20 changed at fewer than 21 count positions");
    check(periods21 >= 200 && periods20 >= 200, "fewer than 200 periods of each ratio checked");
    check(alternations >= 400, "fewer than 400 /21 alternations checked");
    check(resets >= 30, "fewer than 30 resets mid-run");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
