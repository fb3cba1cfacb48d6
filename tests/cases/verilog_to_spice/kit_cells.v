module top(clk, rst_n, d, q, one);
  input clk;
  input rst_n;
  input d;
  output q;
  output one;
  sky130_fd_sc_hd__dfrtp_1 flop (.Q(q), .CLK(clk), .D(d), .RESET_B(rst_n));
  sky130_fd_sc_hd__conb_1 tie (.HI(one));
  sky130_fd_sc_hd__tapvpwrvgnd_1 tap ();
endmodule
