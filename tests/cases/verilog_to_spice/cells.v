// Pin directions of the test cell library

module lib__inv_1 (Y, A);
  output Y;
  input A;
endmodule

module lib__dfrtp_1 (Q, CLK, D, RESET_B);
  output Q;
  input CLK;
  input D;
  input RESET_B;
  supply1 VPWR;
  supply0 VGND;
endmodule

module lib__conb_1 (HI, LO);
  output HI;
  output LO;
endmodule

module lib__fill_1 ();
endmodule

module lib__lpbuf_1 (X, A);
  output X;
  input A;
endmodule
