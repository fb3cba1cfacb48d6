// Glitch-free clock gate for the once-a-frame capture registers

module tdc_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  // The kit's integrated gate is instantiated so that its Liberty marks it as a
  // clock gate, and the flow then checks enable setup and hold against clk.
  sky130_fd_sc_hd__dlclkp_1 gate_cell (
    .CLK (clk),
    .GATE(enable),
    .GCLK(gated_clk)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
