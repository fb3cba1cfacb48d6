module top(a, vss);
  input a;
  output vss;
  lib__inv_1 gate (.A(a), .Y(vss));
endmodule
