// ---------------------------------------------------------------------------------------------------------------
// fb_chopper.sv: the feedback chopper's sense lines, real-number
// ---------------------------------------------------------------------------------------------------------------
// Each bridge output reaches CH_fb through its sense line (rsense into a MIM cap to PGND): a first-order low-pass
// of time constant tsense, exact over a step. CH_fb's gates and their skews are in a1_core and chop_phase.
module fb_chopper #(
    parameter real DT = 1.0e-9
) (
    input  logic tick,
    input  real  v_outp, v_outn,
    input  real  tsense,
    output real  v_ops, v_ons
);
  real sp = 0.0, sn = 0.0, a;
  always_comb a = $exp(-DT / tsense);
  always @(posedge tick) begin
    sp <= v_outp + (sp - v_outp) * a;
    sn <= v_outn + (sn - v_outn) * a;
  end
  assign v_ops = sp;
  assign v_ons = sn;
endmodule
