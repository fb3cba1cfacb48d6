module top(a, y);
  input [1:0] a;
  output y;
  wire \a_1 ;
  lib__inv_1 first (.A(a[1]), .Y(\a_1 ));
  lib__inv_1 second (.A(\a_1 ), .Y(y));
endmodule
