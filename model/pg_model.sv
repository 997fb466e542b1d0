// pg_model: the phase generator's logic (cells/phasegen.spice), clocked by clk5.
//
// ck = NAND(clk5, bias_en): with bias_en low nothing toggles. clk_en (clk50 domain)
// is synchronised by two flops on ck's rising edge (clk5 falling), cleared by
// ring_load; a latch, transparent while ck is low (clk5 high), holds the result as
// run, so the gated ring clock never carries a runt pulse. The synchroniser changes
// only while clk5 is low, so the latch takes it at clk5's rising edge: here a flop on
// that edge, whose old value the ring B flops still see at the same edge (the gate
// opens at a clk5 rising edge and gives no ring B edge there, as in the cell). Ring A (five stages) shifts
// on the gated clock's rising edge (clk5 falling), A0 <= NOR(A0..A3), so a lost or
// doubled token heals in five clocks; ring B samples ring A half a clock later
// (clk5 rising), B(x) <= A(x). ring_load forces A0 = B0 = 1 and the rest 0.
//
//   ph(2x)   = B(x-1) & A(x) & run     starts on clk5 falling, ends on clk5 rising
//   ph(2x+1) = A(x)   & B(x) & run     starts on clk5 rising,  ends on clk5 falling
//
// so each phase is half a clk5 period, one tenth of the LO period, and phase s starts
// with the clk5 edge that begins slot s. These are the phases as logic, at the clk5
// edges; the switch gates follow them with the measured delays (npath_model).
`timescale 1ps / 1fs

module pg_model (
    input  logic       clk5,
    input  logic       bias_en,
    input  logic       ring_load,
    input  logic       clk_en,
    output logic [9:0] ph,
    output logic       run
);
  logic s1, s2;  // clk_en synchroniser
  logic [4:0] a, b;  // ring A, ring B (one-hot)

  always_ff @(negedge clk5 or posedge ring_load)
    if (ring_load) {s2, s1} <= 2'b00;
    else if (bias_en) {s2, s1} <= {s1, clk_en};

  // The clock gate's latch (transparent while ck is low: it takes s2 as clk5 rises).
  always_ff @(posedge clk5 or posedge ring_load)
    if (ring_load) run <= 1'b0;
    else if (bias_en) run <= s2;

  always_ff @(negedge clk5 or posedge ring_load)
    if (ring_load) a <= 5'b00001;
    else if (run && bias_en) a <= {a[3:0], ~|a[3:0]};

  always_ff @(posedge clk5 or posedge ring_load)
    if (ring_load) b <= 5'b00001;
    else if (run && bias_en) b <= a;

  always_comb
    for (int x = 0; x < 5; x++) begin
      ph[2*x]   = b[(x+4)%5] & a[x] & run;
      ph[2*x+1] = a[x] & b[x] & run;
    end
endmodule
