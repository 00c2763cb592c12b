// constraint_top.v  one dfxtp_4 between ports, for the constraint lookups
module constraint_top (clk, d, q);
  input clk, d;
  output q;
  sky130_fd_sc_hd__dfxtp_4 r (.CLK(clk), .D(d), .Q(q));
endmodule
