// seq: the kabir-fold sequencer, clocked at 50 MHz by clk50.
//
// en is synchronised by two flops. From OFF (ring_load = 1, all else 0) a rising en
// walks BIAS (bias_en = 1 for four cycles, so the bias and the front end settle) ->
// ARM (ring_load = 0 for one cycle) -> RUN (clk_en = 1, ready = 1). A falling en in
// any state but OFF gives one cycle with clk_en = 0 (STOP: the phase generator's
// clock gate closes while the bias is still up), then OFF. rst_n resets to OFF
// asynchronously.
//
// Every output is a flop output (or its inverse), so none glitches: clk_en crosses
// into the clk5 domain through the phase generator's own two-flop synchroniser.
//
// Power-down (architecture R3): in OFF with en low, every flop but the two of the
// en synchroniser sits behind a kit clock gate (sg13g2_lgcp_1) whose enable is
// low, so only the synchroniser toggles with clk50.
module seq (
    input  logic clk50,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic ring_load,
    output logic clk_en,
    output logic ready
);
  typedef enum logic [2:0] {
    OFF  = 3'd0,
    BIAS = 3'd1,
    ARM  = 3'd2,
    RUN  = 3'd3,
    STOP = 3'd4
  } state_t;

  // Cycles spent in BIAS: four at 50 MHz = 80 ns (architecture, enable budget).
  localparam logic [1:0] BIAS_LAST = 2'd3;

  // en synchroniser: the only flops on the free-running clock.
  logic en_meta, en_sync;
  always_ff @(posedge clk50 or negedge rst_n)
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end

  state_t state, state_next;
  logic [1:0] count, count_next;

  // Clock gate: the state flops see clk50 only outside OFF or when en_sync asks to
  // leave it. The kit cell latches gate_on while clk50 is low.
  logic gate_on, clk_g;
  assign gate_on = (state != OFF) || en_sync;
  sg13g2_lgcp_1 u_icg (
      .CLK (clk50),
      .GATE(gate_on),
      .GCLK(clk_g)
  );

  always_comb begin
    state_next = state;
    count_next = 2'd0;
    unique case (state)
      OFF:  if (en_sync) state_next = BIAS;
      BIAS:
        if (!en_sync) state_next = STOP;
        else if (count == BIAS_LAST) state_next = ARM;
        else begin
          state_next = BIAS;
          count_next = count + 2'd1;
        end
      ARM:  state_next = en_sync ? RUN : STOP;
      RUN:  if (!en_sync) state_next = STOP;
      STOP: state_next = OFF;
      default: state_next = OFF;
    endcase
  end

  // Registered outputs, decoded from the next state so that they change on the
  // same edge as the state. ring_load is stored inverted so that reset (all flops
  // cleared) gives ring_load = 1.
  logic ring_load_n;
  always_ff @(posedge clk_g or negedge rst_n)
    if (!rst_n) begin
      state       <= OFF;
      count       <= 2'd0;
      bias_en     <= 1'b0;
      ring_load_n <= 1'b0;
      clk_en      <= 1'b0;
      ready       <= 1'b0;
    end else begin
      state       <= state_next;
      count       <= count_next;
      bias_en     <= (state_next != OFF);
      ring_load_n <= (state_next == ARM) || (state_next == RUN) || (state_next == STOP);
      clk_en      <= (state_next == RUN);
      ready       <= (state_next == RUN);
    end

  assign ring_load = ~ring_load_n;
endmodule
