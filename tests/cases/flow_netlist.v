// top: written by flow/run.py from the simulated SPICE netlist, do not edit
module top (clk, d, q, qn);
  input clk;
  input d;
  output q;
  output qn;
  wire ck_n;
  inv u_inv (.Y(ck_n), .A(clk));
  dff u_ff (.Q(q), .CLK(ck_n), .D(d));
  inv u_out (.Y(qn), .A(q));
endmodule
