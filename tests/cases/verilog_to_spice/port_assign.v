module top(a, y, z);
  input a;
  output y;
  output z;
  lib__inv_1 gate (.A(a), .Y(y));
  assign z = a;
endmodule
