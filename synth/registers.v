// ----------------------------------------------------------------------------
// registers.v  plain positive-edge register design for mapping
// ----------------------------------------------------------------------------
module registers (
    input  wire       clk,
    input  wire [3:0] data,
    input  wire       serial_in,
    output wire [3:0] data_out,
    output wire       serial_out
);

  reg [3:0] stage_1;
  reg [3:0] stage_2;
  reg [2:0] shift;

  // Two pipeline stages and a shift register, none with reset or enable
  always @(posedge clk) begin
    stage_1 <= data;
    stage_2 <= stage_1;
    shift   <= {shift[1:0], serial_in};
  end

  assign data_out   = stage_2;
  assign serial_out = shift[2];

endmodule
