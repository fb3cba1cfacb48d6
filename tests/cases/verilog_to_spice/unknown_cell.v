module top(a, y);
  input a;
  output y;
  lib__nand2_1 gate (.A(a), .B(a), .Y(y));
endmodule
