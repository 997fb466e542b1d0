// seq_reset_tb: the reset test of the sequencer after synthesis, in Icarus
// (iverilog -g2012 -gno-specify), compiled and run by kabir.logic: seq is the gate
// netlist that signoff judges (the seq subcircuit of build/seq/seq.spice, from
// `make seq`, written as structural Verilog) on the kit's cell Verilog, whose flops
// and clock-gate latch start unknown (x) as silicon starts unknown.
//
// Every input is driven from time 0: clk50 at 50 MHz, en low, rst_n low for three
// cycles and then released mid-cycle. Each output (bias_en, ring_load, clk_en, ready)
// is sampled in the middle of every clk50 cycle after the release: eight cycles with
// en low, then an en pulse (fourteen cycles: through BIAS and ARM into RUN), then
// eight cycles with en low again (STOP, then OFF). Every sample that is x or z counts.
//
// Output: one line per unknown sample ("UNKNOWN <time> ns: ..."), then
// "unknown_outputs = N" and, last, "samples = M". The run stops with an error (and no
// such lines) if the en pulse never reaches RUN (ready never 1): then the samples after
// the pulse would not test what they are for.
`timescale 1ns / 10ps

module seq_reset_tb;
  localparam int N_IDLE = 8;  // cycles sampled with en low, before and after the pulse
  localparam int N_PULSE = 14;  // en high: 2 synchroniser + 4 BIAS + 1 ARM, then RUN

  logic clk50 = 1'b0, rst_n = 1'b0, en = 1'b0;
  wire bias_en, ring_load, clk_en, ready;

  seq dut (
      .clk50(clk50),
      .rst_n(rst_n),
      .en(en),
      .bias_en(bias_en),
      .ring_load(ring_load),
      .clk_en(clk_en),
      .ready(ready)
  );

  always #10 clk50 = ~clk50;  // rises at 10 ns, 20 ns period

  int samples = 0, unknown = 0;
  bit saw_ready = 0;

  task automatic sample_one(string name, logic v, string when);
    samples++;
    if ($isunknown(v)) begin
      unknown++;
      $display("UNKNOWN %0.1f ns: %s = %b (%s)", $realtime, name, v, when);
    end
  endtask

  // n cycles, each sampled at clk50's falling edge (mid-cycle)
  task automatic sample_cycles(int n, string when);
    repeat (n) begin
      @(negedge clk50);
      sample_one("bias_en", bias_en, when);
      sample_one("ring_load", ring_load, when);
      sample_one("clk_en", clk_en, when);
      sample_one("ready", ready, when);
      if (ready === 1'b1) saw_ready = 1;
    end
  endtask

  initial begin
    repeat (3) @(negedge clk50);
    rst_n = 1'b1;  // released mid-cycle, clk50 low
    sample_cycles(N_IDLE, "after reset, en low");
    en = 1'b1;
    sample_cycles(N_PULSE, "en pulse");
    en = 1'b0;
    sample_cycles(N_IDLE, "after the en pulse");
    if (!saw_ready) $fatal(1, "seq_reset_tb: the en pulse never reached RUN (ready never 1)");
    $display("unknown_outputs = %0d", unknown);
    $display("samples = %0d", samples);
    $finish;
  end
endmodule
