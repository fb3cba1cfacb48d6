module top(y);
  output y;
  lib__inv_1 gate (.A(1'b0), .Y(y));
endmodule
