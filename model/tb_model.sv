// ---------------------------------------------------------------------------------------------------------------
// tb_model.sv: the model's bench: sources, clock, reset and the record
// ---------------------------------------------------------------------------------------------------------------
// As the transistor benches drive jurlo: CLK at 2.1 MHz starting high, RST_N released at 1.25 CLK periods, the
// inputs as differential sines around 0.9 V through 100 ohm, PVDD with a sine ripple. Plusargs (SI units):
//   +tstop +tsave +dec +out=FILE   run length, first recorded time, steps per record row, record file
//   +vin_pk +fin                   differential input peak and frequency (0 for a shorted input)
//   +pvdd +rip_pk +frip            PVDD, its ripple's peak and frequency
//   +div20 +seed                   the DIV20 pin, the noise's seed
// The record is ngspice wrdata's form: a header of names, one row per dec steps, each value that block's average
// (the bridge's voltages are exact integrals over the step), stamped at the block's middle.
`timescale 1ns / 1ps
module tb_model;
  localparam real TCLK = 1.0 / 2.1e6;
  localparam int  NHALF = 100;                // steps per CLK half period
  localparam real DT = TCLK / (2.0 * NHALF);
  localparam real PI = 3.14159265358979;

  real tstop, tsave, vin_pk, fin, pvdd, rip_pk, frip, div20_r, seed_r, dec_r;
  string out;
  int fd, dec;
  longint n = 0, nstop;
  logic tick = 1'b0;

  function automatic real arg(input string name);
    real v;
    if (!$value$plusargs({name, "=%f"}, v)) $fatal(1, "tb_model: +%s= missing", name);
    return v;
  endfunction

  initial begin
    tstop = arg("tstop");  tsave = arg("tsave");  dec_r = arg("dec");
    vin_pk = arg("vin_pk");  fin = arg("fin");  pvdd = arg("pvdd");  rip_pk = arg("rip_pk");  frip = arg("frip");
    div20_r = arg("div20");  seed_r = arg("seed");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "tb_model: +out= missing");
    dec = int'(dec_r);
    nstop = longint'(tstop / DT);
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb_model: cannot write %s", out);
    $fwrite(fd, "time v(outp) v(outn) v(pvdd_src) v(sp) v(sn) i(load) i(pvdd)\n");
    forever #1 tick = ~tick;
  end

  // ---- sources ----
  real t, v_sp, v_sn, pvdd_src;
  logic clk, rst_n;
  always_comb begin
    t = real'(n) * DT;
    clk = ((n / longint'(NHALF)) % 2) == 0;
    rst_n = n >= 5 * NHALF / 2;
    v_sp = 0.9 + 0.5 * vin_pk * $sin(2.0 * PI * fin * t);
    v_sn = 0.9 - 0.5 * vin_pk * $sin(2.0 * PI * fin * t);
    pvdd_src = pvdd + rip_pk * $sin(2.0 * PI * frip * t);
  end

  // ---- the model ----
  real v_outp, v_outn, i_load, i_pvdd, o1_d, o2_d, tri_d;
  logic chop, en;
  jurlo_model #(.DT(DT), .TCLK(TCLK)) dut (
      .tick(tick), .t(t), .clk(clk), .rst_n(rst_n), .div20(div20_r > 0.5), .v_inp(v_sp), .v_inn(v_sn),
      .pvdd_src(pvdd_src), .seed(32'(longint'(seed_r))), .v_outp(v_outp), .v_outn(v_outn), .i_load(i_load),
      .i_pvdd(i_pvdd), .o1_d(o1_d), .o2_d(o2_d), .tri_d(tri_d), .chop(chop), .en(en));

  // ---- record: the bridge's averages at tick n are those of step n - 1 ----
  real sp = 0, sn = 0, sv = 0, sa = 0, sb = 0, si = 0, sq = 0;
  int k = 0;
  always @(posedge tick) begin
    if (n >= nstop) begin
      $fclose(fd);
      $finish;
    end
    n <= n + 1;
    if (n >= 1 && real'(n - 1) * DT >= tsave) begin
      automatic real tm = real'(n - 1) * DT + 0.5 * DT;
      sp = sp + v_outp;  sn = sn + v_outn;  si = si + i_load;  sq = sq + i_pvdd;
      sv = sv + pvdd + rip_pk * $sin(2.0 * PI * frip * tm);
      sa = sa + 0.9 + 0.5 * vin_pk * $sin(2.0 * PI * fin * tm);
      sb = sb + 0.9 - 0.5 * vin_pk * $sin(2.0 * PI * fin * tm);
      k = k + 1;
      if (k == dec) begin
        $fwrite(fd, "%.12e %.9e %.9e %.9e %.9e %.9e %.9e %.9e\n", tm - 0.5 * DT * real'(dec - 1),
                sp / dec, sn / dec, sv / dec, sa / dec, sb / dec, si / dec, sq / dec);
        sp = 0; sn = 0; sv = 0; sa = 0; sb = 0; si = 0; sq = 0; k = 0;
      end
    end
  end
endmodule
