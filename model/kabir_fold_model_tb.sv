// kabir_fold_model_tb: the mixer bench (benches/mixer.sp) on the model: one start
// (rst_n, then en), then RF tones in turn from the 50 ohm source's EMF, with clk5 at
// 5 f_lo and clk50 at 50 MHz as in the transistor benches. Writes a table (one row
// per output step: time, bb0p..bb4n, ph0, t_ph0 (gate 0's first rise), tone, vdd,
// en, ready) that kabir.model
// reads with the mixer bench's own measurement (kabir.post.tone_windows).
//
//   +kabir_fold_params=FILE  parameter file (kabir.model)
//   +out=FILE                table to write
//   +flo=HZ +fif=HZ +emf=V   LO, IF, EMF peak (defaults 300e6, 15e6, 0.02)
//   +tones=N1,N2,...          harmonic index of each tone in turn (default 1,3,7)
//   +t_first=S +t_tone=S      first tone change, then one every t_tone (350 ns, 175 ns);
//                             the run ends t_tone after the last change (700 ns)
//   +dt_out=S                 output step (33.3 ps)
//   +en_fall=S                en falls at this time (default: never)
`timescale 1ps / 1fs

module kabir_fold_model_tb;
  real vdd, rf_in, flo, fif, emf, t_first, t_tone, dt_out, t_stop, en_fall;
  logic clk5 = 0, clk50 = 0, rst_n = 0, en = 0;
  real bb[10];
  logic ready;
  int tones[8], ntones, tone, fd;
  string out, tlist;

  kabir_fold_model dut (
      .vdd(vdd), .vss(0.0), .rf_in(rf_in), .clk5(clk5), .clk50(clk50), .rst_n(rst_n), .en(en),
      .trim_cg3(1'b1), .trim_cg2(1'b0), .trim_cg1(1'b0), .trim_cg0(1'b0),
      .trim_cs3(1'b1), .trim_cs2(1'b0), .trim_cs1(1'b0), .trim_cs0(1'b0),
      .trim_tu3(1'b1), .trim_tu2(1'b0), .trim_tu1(1'b0), .trim_tu0(1'b0),
      .trim_tc3(1'b1), .trim_tc2(1'b0), .trim_tc1(1'b0), .trim_tc0(1'b0),
      .bb0p(bb[0]), .bb0n(bb[1]), .bb1p(bb[2]), .bb1n(bb[3]), .bb2p(bb[4]),
      .bb2n(bb[5]), .bb3p(bb[6]), .bb3n(bb[7]), .bb4p(bb[8]), .bb4n(bb[9]),
      .ready(ready));

  initial begin
    int c, k, pos;
    if (!$value$plusargs("flo=%g", flo)) flo = 300e6;
    if (!$value$plusargs("fif=%g", fif)) fif = 15e6;
    if (!$value$plusargs("emf=%g", emf)) emf = 0.02;
    if (!$value$plusargs("t_first=%g", t_first)) t_first = 350e-9;
    if (!$value$plusargs("t_tone=%g", t_tone)) t_tone = 175e-9;
    if (!$value$plusargs("dt_out=%g", dt_out)) dt_out = 1.0 / (flo * 100.0);
    if (!$value$plusargs("en_fall=%g", en_fall)) en_fall = -1.0;
    if (!$value$plusargs("out=%s", out)) $fatal(1, "kabir_fold_model_tb: give +out=FILE");
    if (!$value$plusargs("tones=%s", tlist)) tlist = "1,3,7";
    ntones = 0;
    pos = 0;
    for (k = 0; k <= tlist.len(); k++)
      if (k == tlist.len() || tlist.getc(k) == ",") begin
        c = $sscanf(tlist.substr(pos, k - 1), "%d", tones[ntones]);
        if (c != 1 || tones[ntones] < 1) $fatal(1, "kabir_fold_model_tb: bad +tones=%s", tlist);
        ntones++;
        pos = k + 1;
      end
    t_stop = t_first + (ntones - 1) * t_tone;
    if (ntones == 1) t_stop = t_first;
    vdd = 0.0;
    #1 vdd = dut.u_core.vdd_p;  // the parameters' supply (read at time 0)
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "kabir_fold_model_tb: cannot write %s", out);
    $fwrite(fd, "time bb0p bb0n bb1p bb1n bb2p bb2n bb3p bb3n bb4p bb4n ph0 t_ph0 tone vdd en ready\n");
  end

  // clk50: rises at 3.1 ns, 20 ns period; rst_n at 4.1 ns, en at 5.1 ns (the benches'
  // 50 % points); clk5 rises at 2.02 ns, 5 f_lo
  initial begin
    #3100;
    forever begin
      clk50 = 1;
      #10000;
      clk50 = 0;
      #10000;
    end
  end
  initial begin
    #4100 rst_n = 1;
    #1000 en = 1;
    if (en_fall > 0) begin
      #(en_fall * 1e12 - 5100);
      en = 0;
    end
  end
  initial begin
    #1;
    #(2020 - 1);
    forever begin
      clk5 = 1;
      #(0.5e12 / (5.0 * flo));
      clk5 = 0;
      #(0.5e12 / (5.0 * flo));
    end
  end

  // RF: the EMF of the tone in turn, written twice per model step (1/2000 of the LO period)
  initial begin
    real t, f;
    int i;
    tone = tones[0];
    rf_in = 0.0;
    #1;
    forever begin
      #(1e12 / (flo * 2000.0));
      t = $realtime * 1e-12;
      i = (t < t_first) ? 0 : 1 + $rtoi((t - t_first) / t_tone);
      if (i >= ntones) i = ntones - 1;
      tone = tones[i];
      f = tone * flo + fif;
      rf_in = emf * $sin(2.0 * 3.14159265358979 * f * t);
    end
  end

  initial begin
    real t;
    #1;
    forever begin
      #(dt_out * 1e12);
      t = $realtime * 1e-12;
      // rows at the model's analog time, which runs a few steps behind (npath_model)
      $fwrite(fd, "%.9e", dut.u_core.ta);
      for (int i = 0; i < 10; i++) $fwrite(fd, " %.9e", bb[i]);
      $fwrite(fd, " %.3f %.9e %0d %.4f %0d %0d\n", dut.u_core.lvl[0] ? vdd : 0.0, dut.u_core.t_g0, tone, vdd, en, ready);
      if (t >= t_stop) begin
        $fclose(fd);
        $finish;
      end
    end
  end
endmodule
