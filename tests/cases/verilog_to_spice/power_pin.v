module top(a, y);
  input a;
  output y;
  lib__inv_1 gate (.A(a), .Y(y), .VPWR(a));
endmodule
