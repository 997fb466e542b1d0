// kabir_fold_model: a real-number model of the kabir_fold IP with its ports
// (cells/kabir_fold.spice): supply, RF and baseband as reals, clocks and controls as
// logic. The sequencer is rtl/seq.sv itself (with the kit's clock-gate cell); the
// phase generator's logic is pg_model; the front end, the gates' measured delays and
// the switched network are npath_model, whose parameters come from the block runs of
// one corner and one LO (kabir.model writes them; plusarg +kabir_fold_params=FILE).
//
// Conventions: rf_in is the EMF of the 50 ohm source (the block runs measure the
// front end per volt of EMF, the source and its 100 pF board block included); each
// baseband pin carries the interface's next stage (0.5 pF, in the measured pin load)
// and sits at the taps' output common mode vcm. The parameters hold one trim code
// (1000 on all four trims), one supply and one LO: the model stops with an error
// when the trims, vdd or clk5 disagree with them.
`timescale 1ps / 1fs

module kabir_fold_model (
    input  real  vdd,
    input  real  vss,
    input  real  rf_in,
    input  logic clk5,
    input  logic clk50,
    input  logic rst_n,
    input  logic en,
    input  logic trim_cg3, trim_cg2, trim_cg1, trim_cg0,
    input  logic trim_cs3, trim_cs2, trim_cs1, trim_cs0,
    input  logic trim_tu3, trim_tu2, trim_tu1, trim_tu0,
    input  logic trim_tc3, trim_tc2, trim_tc1, trim_tc0,
    output real  bb0p, bb0n, bb1p, bb1n, bb2p, bb2n, bb3p, bb3n, bb4p, bb4n,
    output logic ready
);
  logic bias_en, ring_load, clk_en, run;
  logic [9:0] ph;
  real bb[10];

  seq u_seq (
      .clk50(clk50),
      .rst_n(rst_n),
      .en(en),
      .bias_en(bias_en),
      .ring_load(ring_load),
      .clk_en(clk_en),
      .ready(ready)
  );

  pg_model u_pg (
      .clk5(clk5),
      .bias_en(bias_en),
      .ring_load(ring_load),
      .clk_en(clk_en),
      .ph(ph),
      .run(run)
  );

  npath_model u_core (
      .vdd(vdd),
      .rf_in(rf_in),
      .bias_en(bias_en),
      .ph(ph),
      .bb(bb)
  );

  assign bb0p = bb[0];
  assign bb0n = bb[1];
  assign bb1p = bb[2];
  assign bb1n = bb[3];
  assign bb2p = bb[4];
  assign bb2n = bb[5];
  assign bb3p = bb[6];
  assign bb3n = bb[7];
  assign bb4p = bb[8];
  assign bb4n = bb[9];

  // What the parameters hold: trim code 1000, the corner's vdd (1%), clk5 at 5 f_lo (0.5%).
  wire [15:0] trims = {trim_cg3, trim_cg2, trim_cg1, trim_cg0, trim_cs3, trim_cs2, trim_cs1, trim_cs0,
                       trim_tu3, trim_tu2, trim_tu1, trim_tu0, trim_tc3, trim_tc2, trim_tc1, trim_tc0};
  always @(posedge bias_en) begin
    if (trims !== 16'b1000_1000_1000_1000)
      $fatal(1, "kabir_fold_model: trims %b: the parameters hold code 1000 on every trim only", trims);
    if (vdd - vss < 0.99 * u_core.vdd_p || vdd - vss > 1.01 * u_core.vdd_p)
      $fatal(1, "kabir_fold_model: supply %g V: the parameters were measured at %g V", vdd - vss, u_core.vdd_p);
  end
  real t_clk;
  initial t_clk = -1.0;
  always @(posedge clk5) begin
    real t;
    t = $realtime * 1e-12;
    if (bias_en && t_clk > 0.0)
      if ((t - t_clk) * 5.0 * u_core.f_lo < 0.995 || (t - t_clk) * 5.0 * u_core.f_lo > 1.005)
        $fatal(1, "kabir_fold_model: clk5 period %g s: the parameters were measured at LO %g Hz (clk5 %g Hz)",
               t - t_clk, u_core.f_lo, 5.0 * u_core.f_lo);
    t_clk = t;
  end
endmodule
