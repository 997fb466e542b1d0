// logic_tb: the self-checking logic bench of the sequencer (rtl/seq.sv, u_seq) and the
// phase generator's logic (model/pg_model.sv, u_pg) inside the real-number model
// kabir_fold_model, built by Verilator (make logic) and run by kabir.logic.
//
// The model runs on the parameter file given by +kabir_fold_params=FILE (block runs
// at tt, LO 300 MHz): clk5 at 1.5 GHz, clk50 at 50 MHz, every trim at code 1000, the
// parameters' supply, no RF (rf_in = 0: the logic does not depend on it).
//
// Checks (each counted; each miss is one failure, printed with its time):
//   sequencer, sampled in the middle of every clk50 cycle (state u_seq.state and the
//   outputs bias_en, ring_load, clk_en, ready against the state's row below):
//     en rising: two cycles in OFF (the two-flop synchroniser), BIAS four cycles,
//       ARM one, then RUN;
//     en falling in BIAS (first and last cycle), in ARM and in RUN: the state runs on
//       for the synchroniser's two cycles, then one STOP cycle, then OFF;
//     rst_n low in OFF, BIAS, ARM, RUN and STOP: OFF at once (1 ps later, no clock
//       edge between), held while rst_n is low; then a re-enable to RUN;
//   phases (u_pg.ph), sampled 100 ps after every clk5 edge (they change at clk5 edges):
//     one-hot or zero; nonzero only while ring_load is low and clk_en high (or within
//       STOP_LAT of clk_en's fall: the phase generator's synchroniser); the first phase
//       of a start is ph1, then 2, ..., 9, 0, 1, ... one per half clk5 period; they stop
//       only when clk_en has fallen, and they are running START_LAT after clk_en rises;
//     while ring_load is high the rings hold their load (A = B = 00001) and run is low.
//
//   state   bias_en ring_load clk_en ready
//   OFF        0        1       0      0
//   BIAS       1        1       0      0
//   ARM        1        0       0      0
//   RUN        1        0       1      1
//   STOP       1        0       0      0
//
// Output: one line per failure ("FAIL <time> ns: ..."; the first MAX_PRINT only), then
// "failures = N" and, last, "checks = M". The run stops with an error (and no such
// lines) if it passes MAX_CYCLES clk50 cycles.
`timescale 1ps / 1fs

module logic_tb;
  localparam real F_CLK5 = 1.5e9;  // 5 f_lo, f_lo = 300 MHz (the parameter file's LO)
  localparam real T_CLK5 = 1e12 / F_CLK5;  // ps
  localparam real STOP_LAT = 4.0 * T_CLK5;  // clk_en fall -> phases off (pg_model: 2.5 periods at most)
  localparam real START_LAT = 4.0 * T_CLK5;  // clk_en rise -> phases running (same synchroniser)
  localparam int MAX_CYCLES = 400;  // clk50 cycles: the script takes ~170
  localparam int MAX_PRINT = 60;

  // The states of rtl/seq.sv (its state_t: same names and codes).
  typedef enum logic [2:0] {
    OFF  = 3'd0,
    BIAS = 3'd1,
    ARM  = 3'd2,
    RUN  = 3'd3,
    STOP = 3'd4
  } state_t;

  real vdd;
  logic clk5 = 0, clk50 = 0, rst_n = 0, en = 0;
  real bb[10];
  logic ready;

  kabir_fold_model dut (
      .vdd(vdd), .vss(0.0), .rf_in(0.0), .clk5(clk5), .clk50(clk50), .rst_n(rst_n), .en(en),
      .trim_cg3(1'b1), .trim_cg2(1'b0), .trim_cg1(1'b0), .trim_cg0(1'b0),
      .trim_cs3(1'b1), .trim_cs2(1'b0), .trim_cs1(1'b0), .trim_cs0(1'b0),
      .trim_tu3(1'b1), .trim_tu2(1'b0), .trim_tu1(1'b0), .trim_tu0(1'b0),
      .trim_tc3(1'b1), .trim_tc2(1'b0), .trim_tc1(1'b0), .trim_tc0(1'b0),
      .bb0p(bb[0]), .bb0n(bb[1]), .bb1p(bb[2]), .bb1n(bb[3]), .bb2p(bb[4]),
      .bb2n(bb[5]), .bb3p(bb[6]), .bb3n(bb[7]), .bb4p(bb[8]), .bb4n(bb[9]),
      .ready(ready));

  wire bias_en = dut.bias_en;
  wire ring_load = dut.ring_load;
  wire clk_en = dut.clk_en;
  wire [9:0] ph = dut.ph;

  int checks = 0, failures = 0, cycles = 0;

  function automatic void fail(string msg);
    failures++;
    if (failures <= MAX_PRINT) $display("FAIL %0.3f ns: %s", $realtime / 1000.0, msg);
    else if (failures == MAX_PRINT + 1) $display("(further failures counted, not printed)");
  endfunction

  function automatic void check(bit ok, string msg);
    checks++;
    if (!ok) fail(msg);
  endfunction

  // ---- clocks: as the model's mixer bench (clk50 rises at 3.1 ns, clk5 at 2.02 ns) ----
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
    #2020;
    forever begin
      clk5 = 1;
      #(T_CLK5 / 2.0);
      clk5 = 0;
      #(T_CLK5 / 2.0);
    end
  end
  always @(posedge clk50) begin
    cycles++;
    if (cycles > MAX_CYCLES) $fatal(1, "logic_tb: cycle limit (%0d clk50 cycles) reached", MAX_CYCLES);
  end

  // ---- sequencer checks ----
  function automatic logic [3:0] row(state_t s);  // {bias_en, ring_load, clk_en, ready}
    case (s)
      OFF:     return 4'b0100;
      BIAS:    return 4'b1100;
      ARM:     return 4'b1000;
      RUN:     return 4'b1011;
      STOP:    return 4'b1000;
      default: return 4'bxxxx;
    endcase
  endfunction

  function automatic void check_state(string what, state_t want);
    state_t got;
    logic [3:0] out;
    got = state_t'(dut.u_seq.state);
    out = {bias_en, ring_load, clk_en, ready};
    check(got === want, $sformatf("%s: state %s, expected %s", what, got.name(), want.name()));
    check(out === row(want), $sformatf(
          "%s: bias_en ring_load clk_en ready = %b %b %b %b, expected %b %b %b %b in %s",
          what, out[3], out[2], out[1], out[0], row(want)[3], row(want)[2], row(want)[1], row(want)[0],
          want.name()));
  endfunction

  // n clk50 cycles, each sampled at its falling edge (mid-cycle), in state want.
  // Inputs change right after a sample, so that the next rising edge is the first to
  // see them.
  task automatic expect_cycles(string what, state_t want, int n);
    repeat (n) begin
      @(negedge clk50);
      check_state(what, want);
    end
  endtask

  // en rises: the synchroniser's two cycles in OFF, then BIAS x4, ARM, and n_run of RUN.
  task automatic en_on(string what, int n_run);
    en = 1;
    expect_cycles({what, ", synchroniser"}, OFF, 2);
    expect_cycles({what, ", BIAS"}, BIAS, 4);
    expect_cycles({what, ", ARM"}, ARM, 1);
    expect_cycles({what, ", RUN"}, RUN, n_run);
  endtask

  // en falls: the state runs on for the synchroniser's two cycles (s1, s2; the second
  // is the one that sees en low), then STOP one cycle, then OFF.
  task automatic en_off(string what, state_t s1, state_t s2);
    en = 0;
    expect_cycles({what, ", synchroniser"}, s1, 1);
    expect_cycles({what, ", synchroniser"}, s2, 1);
    expect_cycles({what, ", STOP"}, STOP, 1);
    expect_cycles({what, ", OFF"}, OFF, 3);
  endtask

  // rst_n falls 2 ns after a sample (no clock edge near): OFF at once, and while held
  // for two cycles; released mid-cycle with en low (or high: a restart).
  task automatic reset_low(string what, bit en_after);
    #2000;
    rst_n = 0;
    #1;
    check_state({what, ", at once"}, OFF);
    en = en_after;
    expect_cycles({what, ", held"}, OFF, 2);
    rst_n = 1;
  endtask

  // ---- phase checks ----
  realtime t_en_rise = -1.0, t_en_fall = -1.0;
  always @(posedge clk_en) t_en_rise = $realtime;
  always @(negedge clk_en) t_en_fall = $realtime;

  bit ph_on = 0;  // phases running at the last sample
  int ph_last = -1;  // index of the last phase
  int starts = 0;  // starts seen (at least one per RUN)

  function automatic int ph_index(logic [9:0] p);
    for (int i = 0; i < 10; i++) if (p[i]) return i;
    return -1;
  endfunction

  task automatic sample_phases();
    realtime now;
    bit en_window, idle;
    int s;
    now = $realtime;
    check($onehot0(ph) && !$isunknown(ph), $sformatf("phases %b not one-hot or zero", ph));
    s = ph_index(ph);
    // clk_en high, or fallen less than STOP_LAT ago
    en_window = clk_en === 1'b1 || (t_en_fall >= 0.0 && now - t_en_fall <= STOP_LAT);
    // clk_en low for longer than STOP_LAT (or never high)
    idle = clk_en === 1'b0 && (t_en_fall < 0.0 || now - t_en_fall > STOP_LAT);
    if (s >= 0) begin
      check(ring_load === 1'b0, $sformatf("phase %0d on while ring_load is high", s));
      check(en_window, $sformatf("phase %0d on while clk_en is low", s));
      if (ph_on)
        check(s == (ph_last + 1) % 10, $sformatf("phase %0d follows phase %0d", s, ph_last));
      else begin
        starts++;
        check(s == 1, $sformatf("phases start at phase %0d, not 1", s));
        check(t_en_rise >= 0.0 && t_en_rise < now, $sformatf("phase %0d starts before clk_en rises", s));
      end
    end else begin
      if (ph_on) check(clk_en === 1'b0, $sformatf("phases stop after phase %0d with clk_en high", ph_last));
      if (clk_en === 1'b1 && now - t_en_rise > START_LAT)
        check(0, $sformatf("no phase %0.3f ns after clk_en rose", (now - t_en_rise) / 1000.0));
    end
    if (idle) check(s < 0, $sformatf("phase %0d on with clk_en low", s));
    if (ring_load === 1'b1)
      check(dut.u_pg.a === 5'b00001 && dut.u_pg.b === 5'b00001 && dut.u_pg.run === 1'b0,
            $sformatf("ring_load high: rings A %b B %b run %b, not loaded (00001 00001 0)",
                      dut.u_pg.a, dut.u_pg.b, dut.u_pg.run));
    ph_on = s >= 0;
    if (s >= 0) ph_last = s;
  endtask

  // From clk5's second period: Verilator starts every variable at zero with no edge at
  // time 0, so the rings take their load at the first clk5 edges (ring_load is high).
  initial begin
    #(2020 + 2.0 * T_CLK5);
    forever begin
      @(clk5);
      #100;
      sample_phases();
    end
  end

  // ---- the script ----
  int runs = 0;
  initial begin
    vdd = 0.0;
    #1 vdd = dut.u_core.vdd_p;  // the parameters' supply (read at time 0)
    // power-on reset, released mid-cycle
    expect_cycles("power-on reset", OFF, 2);
    rst_n = 1;
    expect_cycles("after reset", OFF, 2);

    // en rising, then falling in each state that can see it
    en_on("en rise", 6);
    en_off("en fall in RUN", RUN, RUN);
    runs++;

    en = 1;  // falls in BIAS's first cycle: the state that sees en low is BIAS (count 0)
    expect_cycles("en fall in BIAS: synchroniser", OFF, 2);
    expect_cycles("en fall in BIAS", BIAS, 1);
    en_off("en fall in BIAS", BIAS, BIAS);

    en = 1;  // falls so that the last BIAS cycle (count 3) sees it: STOP wins over ARM
    expect_cycles("en fall in last BIAS: synchroniser", OFF, 2);
    expect_cycles("en fall in last BIAS", BIAS, 2);
    en_off("en fall in last BIAS", BIAS, BIAS);

    en = 1;  // falls so that ARM sees it: STOP, not RUN
    expect_cycles("en fall in ARM: synchroniser", OFF, 2);
    expect_cycles("en fall in ARM", BIAS, 3);
    en_off("en fall in ARM", BIAS, ARM);

    en_on("re-enable", 4);
    en_off("en fall in RUN again", RUN, RUN);
    runs++;

    // rst_n low in each state, then a re-enable
    reset_low("reset in OFF", 0);
    expect_cycles("after reset in OFF", OFF, 1);

    en = 1;
    expect_cycles("reset in BIAS: synchroniser", OFF, 2);
    expect_cycles("reset in BIAS", BIAS, 2);
    reset_low("reset in BIAS", 0);
    expect_cycles("after reset in BIAS", OFF, 2);
    en_on("re-enable after reset in BIAS", 3);
    en_off("re-enable after reset in BIAS", RUN, RUN);
    runs++;

    en = 1;
    expect_cycles("reset in ARM: synchroniser", OFF, 2);
    expect_cycles("reset in ARM", BIAS, 4);
    expect_cycles("reset in ARM", ARM, 1);
    reset_low("reset in ARM", 0);
    expect_cycles("after reset in ARM", OFF, 2);
    en_on("re-enable after reset in ARM", 3);
    en_off("re-enable after reset in ARM", RUN, RUN);
    runs++;

    en_on("reset in RUN", 4);
    runs++;
    reset_low("reset in RUN", 0);
    expect_cycles("after reset in RUN", OFF, 2);
    en_on("re-enable after reset in RUN", 3);
    runs++;
    en_off("after re-enable", RUN, RUN);

    en_on("reset in STOP", 2);
    runs++;
    en = 0;
    expect_cycles("reset in STOP: synchroniser", RUN, 2);
    expect_cycles("reset in STOP", STOP, 1);
    reset_low("reset in STOP", 0);
    expect_cycles("after reset in STOP", OFF, 2);

    // rst_n low in RUN with en kept high: after release the sequencer starts again
    en_on("reset in RUN, en high", 3);
    runs++;
    reset_low("reset in RUN, en high", 1);
    en_on("restart after reset with en high", 4);
    runs++;
    en_off("restart after reset with en high", RUN, RUN);

    // every RUN above started the phases once
    check(starts == runs, $sformatf("phases started %0d times in %0d runs", starts, runs));

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end
endmodule
