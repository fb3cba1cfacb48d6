module top(a, y);
  input a;
  output y;
  lib__lpbuf_1 gate (.A(a), .X(y));
endmodule
