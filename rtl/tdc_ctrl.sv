// Frame sequencer and grant decoder of the SA-TDC.
//
// A cycle counter runs through frames of 5 cycles (fine) or 10 cycles (coarse),
// with RST high in cycle 0 and ARM high from cycle 1 to the end of the frame.
// The clock edge that starts cycle 0 samples the decoded grants into registers
// clocked only at that edge, so CODE, VALID and ERR change once a frame and hold.
// RANGE is synchronised and applied at a frame boundary, together with the frame length.
// While rst_n is low, RANGE passes straight to range_o, so the bias powers up in the
// range that is asked for.

module tdc_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        range_i,
  input  logic [13:0] g,
  output logic        arm,
  output logic        rst,
  output logic        range_o,
  output logic [6:0]  code,
  output logic        valid,
  output logic        err
);

  localparam logic [3:0] FineLast   = 4'd4;
  localparam logic [3:0] CoarseLast = 4'd9;

  logic [6:0] grant_a, grant_b;
  assign grant_a = g[6:0];
  assign grant_b = g[13:7];

  // range synchroniser
  // During reset the three range flops are set or cleared from range_i directly,
  // so there is no range change, and no settling, when rst_n rises.
  logic range_meta, range_sync, range_next;

  tdc_range_flop meta_flop (.clk(clk), .load_n(rst_n), .load_value(range_i), .d(range_i),    .q(range_meta));
  tdc_range_flop sync_flop (.clk(clk), .load_n(rst_n), .load_value(range_i), .d(range_meta), .q(range_sync));

  // frame counter
  logic [3:0] cycle;
  logic       frame_end;
  logic [3:0] cycle_next;

  // Wrapping on >= also recovers a counter that was left above the frame length.
  assign frame_end  = cycle >= (range_o ? CoarseLast : FineLast);
  assign cycle_next = frame_end ? 4'd0 : cycle + 4'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cycle <= 4'd0;
    else        cycle <= cycle_next;

  assign range_next = frame_end ? range_sync : range_o;

  tdc_range_flop range_flop (.clk(clk), .load_n(rst_n), .load_value(range_i), .d(range_next), .q(range_o));

  // reset and arm
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rst <= 1'b1;
      arm <= 1'b0;
    end else begin
      rst <= cycle_next == 4'd0;
      arm <= cycle_next >= 4'd1;
    end

  // grant decode
  function automatic logic [6:0] decode(input logic [6:0] lead);
    decode[6] = lead[6];
    decode[5] = lead[5];
    for (int k = 4; k >= 0; k--)
      decode[k] = ~(decode[k+1] ^ lead[k]);
  endfunction

  logic [6:0] code_next;
  logic       valid_next;

  assign code_next  = decode(grant_a);
  assign valid_next = &(grant_a ^ grant_b);

  // capture, once a frame
  // We register the decoded result instead of the raw grants, so the outputs come
  // straight from flops and still change at the capture edge. The grants settle
  // 5 ns before that edge, which leaves ample time for the XNOR chain.
  logic capture_clk;

  tdc_clock_gate capture_gate (
    .clk      (clk),
    .enable   (frame_end),
    .gated_clk(capture_clk)
  );

  always_ff @(posedge capture_clk or negedge rst_n)
    if (!rst_n) begin
      code  <= 7'd0;
      valid <= 1'b0;
      err   <= 1'b0;
    end else begin
      code  <= code_next;
      valid <= valid_next;
      err   <= ~valid_next;
    end

endmodule
