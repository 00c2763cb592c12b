// ----------------------------------------------------------------------------
// tradeoff.v  two dfxtp_1 flops, r1 launching into r2
// ----------------------------------------------------------------------------
module tradeoff (clk, data_in, data_out);
  input  clk;
  input  data_in;
  output data_out;

  wire launched;

  sky130_fd_sc_hd__dfxtp_1 r1 (.CLK(clk), .D(data_in),  .Q(launched));
  sky130_fd_sc_hd__dfxtp_1 r2 (.CLK(clk), .D(launched), .Q(data_out));
endmodule
