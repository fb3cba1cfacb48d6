// Range flop that is set or cleared from its load input while load_n is low

module tdc_range_flop (
  input  logic clk,
  input  logic load_n,
  input  logic load_value,
  input  logic d,
  output logic q
);

  logic set_n, reset_n;

  assign set_n   = ~(~load_n & load_value);
  assign reset_n = ~(~load_n & ~load_value);

`ifdef SYNTHESIS
  // Yosys reads no flop with both an asynchronous set and reset, so the kit's
  // cell is instantiated.
  sky130_fd_sc_hd__dfbbp_1 flop_cell (
    .CLK    (clk),
    .D      (d),
    .SET_B  (set_n),
    .RESET_B(reset_n),
    .Q      (q),
    .Q_N    ()
  );
`else
  always_ff @(posedge clk or negedge set_n or negedge reset_n)
    if (!reset_n)    q <= 1'b0;
    else if (!set_n) q <= 1'b1;
    else             q <= d;
`endif

endmodule
