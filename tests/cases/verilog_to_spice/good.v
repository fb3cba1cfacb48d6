/* two-bit shift register with a tie cell */

module shifter(clk, \reset_n , d, q, tied);
  input clk;
  input \reset_n ;
  input [1:0] d;
  output [1:0] q;
  output tied;
  wire [1:0] stage;
  wire \inner.net ;
  (* keep *)
  lib__dfrtp_1 first (
    .RESET_B(\reset_n ),
    .Q(stage[1]),
    .D(d[0]),
    .CLK(clk)
  );
  lib__inv_1 \u_inv.cell  (.Y(\inner.net ), .A(stage[1]));
  lib__dfrtp_1 second (.D(\inner.net ), .CLK(clk), .RESET_B(\reset_n ), .Q(stage[0]));
  lib__conb_1 tie (.HI(tied));
  lib__fill_1 filler ();
  assign q = {stage[0], stage[1]};
endmodule
