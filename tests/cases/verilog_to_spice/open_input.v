module top(clk, rst_n, q);
  input clk;
  input rst_n;
  output q;
  lib__dfrtp_1 flop (.CLK(clk), .RESET_B(rst_n), .Q(q));
endmodule
