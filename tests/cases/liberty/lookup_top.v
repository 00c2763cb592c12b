// lookup_top.v  one lookup_buf between two ports
module lookup_top (A, Y);
  input A;
  output Y;
  lookup_buf u1 (.A(A), .Y(Y));
endmodule
