// Smoke testbench of tdc_ctrl, for the RTL and for the synthesised netlist

`timescale 1ns / 1ps

module ctrl_smoke_tb;

  localparam real Period = 10.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        range_i = 1'b0;
  logic [13:0] g = '0;
  logic        arm, rst, range_o, valid, err;
  logic [6:0]  code;

  int failures = 0;
  int unknowns = 0;
  int checks = 0;

  tdc_ctrl dut (
    .clk(clk), .rst_n(rst_n), .range_i(range_i), .g(g),
    .arm(arm), .rst(rst), .range_o(range_o), .code(code), .valid(valid), .err(err)
  );

  always #(Period / 2) clk = ~clk;

  task automatic expect_bits(input string what, input logic [15:0] seen, input logic [15:0] wanted);
    checks++;
    if (seen !== wanted) begin
      failures++;
      $display("FAIL %s: got %b, expected %b at %0t", what, seen, wanted, $time);
    end
  endtask

  // no unknown output once reset is asserted
  logic reset_seen = 1'b0;

  always @(negedge clk)
    if (reset_seen && ^{arm, rst, range_o, code, valid, err} === 1'bx) begin
      unknowns++;
      $display("FAIL unknown output at %0t: arm=%b rst=%b range_o=%b code=%b valid=%b err=%b",
               $time, arm, rst, range_o, code, valid, err);
    end

  // results move only just after a capture edge
  realtime last_rise = 0;

  always @(posedge clk) last_rise = $realtime;

  always @(code or valid or err)
    if (rst_n && reset_seen && !(rst && $realtime - last_rise < 2.0)) begin
      failures++;
      $display("FAIL code, valid or err changed outside a capture at %0t", $time);
    end

  always @(range_o)
    if (rst_n && reset_seen && !(rst && $realtime - last_rise < 2.0)) begin
      failures++;
      $display("FAIL range_o changed outside a frame boundary at %0t", $time);
    end

  // Grants are cleared while RST is high and set in the window, as the analog
  // top does, and the next capture edge takes them.
  task automatic convert(input logic [6:0] grant_a, input logic [6:0] grant_b);
    @(posedge rst);
    #1 g = '0;
    @(posedge arm);
    #13 g = {grant_b, grant_a};
    @(posedge rst);
    #3;
  endtask

  task automatic expect_result(input string what, input logic [6:0] wanted_code,
                               input logic wanted_valid, input logic wanted_err);
    expect_bits({what, " code"}, code, wanted_code);
    expect_bits({what, " valid"}, valid, wanted_valid);
    expect_bits({what, " err"}, err, wanted_err);
  endtask

  // rst and arm in the middle of every cycle of one frame
  task automatic check_frame(input string what, input int length, input logic wanted_range);
    logic [15:0] rst_seen, arm_seen, rst_wanted, arm_wanted;
    rst_seen = '0;
    arm_seen = '0;
    rst_wanted = 16'b1;
    arm_wanted = '0;
    for (int cycle = 1; cycle < length; cycle++) arm_wanted[cycle] = 1'b1;
    @(posedge rst);
    for (int cycle = 0; cycle <= length; cycle++) begin
      #(Period / 2);
      rst_seen[cycle] = rst;
      arm_seen[cycle] = arm;
      expect_bits({what, " range_o"}, range_o, wanted_range);
      @(posedge clk);
    end
    rst_wanted[length] = 1'b1;
    expect_bits({what, " rst by cycle"}, rst_seen, rst_wanted);
    expect_bits({what, " arm by cycle"}, arm_seen, arm_wanted);
  endtask

  initial begin
    // reset from an unknown start
    #1 rst_n = 1'b0;
    reset_seen = 1'b1;
    #1 expect_bits("reset state", {arm, rst, range_o, code, valid, err}, 12'b010_0000000_00);
    #(3 * Period) rst_n = 1'b1;
    #1 expect_bits("just after reset", {arm, rst, range_o, code, valid, err}, 12'b010_0000000_00);

    // first frame after reset
    @(posedge clk) #1 expect_bits("cycle 1 after reset", {rst, arm}, 2'b01);
    @(posedge clk) #1 expect_bits("cycle 2 after reset", {rst, arm}, 2'b01);

    check_frame("fine frame", 5, 1'b0);

    // Decode: +5 LSB reads s = 1, m = 5, and -3 LSB reads s = 0, m = 2.
    convert(7'b1011000, 7'b0100111);
    expect_result("+5 LSB", 7'b1000101, 1'b1, 1'b0);
    convert(7'b0011100, 7'b1100011);
    expect_result("-3 LSB", 7'b0000010, 1'b1, 1'b0);
    convert(7'b1111111, 7'b0000000);
    expect_result("+63 LSB", 7'b1111111, 1'b1, 1'b0);

    // both grants in stage 3, then no grant in stage 0
    convert(7'b1011000, 7'b0101111);
    expect_result("both grants", 7'b1000101, 1'b0, 1'b1);
    convert(7'b0011100, 7'b1100010);
    expect_result("no grant", 7'b0000010, 1'b0, 1'b1);
    convert(7'b0011100, 7'b1100011);
    expect_result("valid again", 7'b0000010, 1'b1, 1'b0);

    // range change in mid-frame takes effect at a boundary
    @(posedge rst) #2 range_i = 1'b1;
    repeat (3) @(posedge clk);
    #1 expect_bits("range held in mid-frame", range_o, 1'b0);
    @(posedge rst) #1 expect_bits("range at the boundary", range_o, 1'b1);
    check_frame("coarse frame", 10, 1'b1);
    convert(7'b0011100, 7'b1100011);
    expect_result("coarse -3 LSB", 7'b0000010, 1'b1, 1'b0);

    // A change in the last cycles misses the synchroniser and waits a frame.
    @(posedge rst) repeat (8) @(posedge clk);
    #2 range_i = 1'b0;
    @(posedge rst) #1 expect_bits("late change waits", range_o, 1'b1);
    @(posedge rst) #1 expect_bits("late change a frame later", range_o, 1'b0);
    check_frame("fine frame again", 5, 1'b0);

    // reset in mid-frame
    @(posedge arm) #2 rst_n = 1'b0;
    #1 expect_bits("reset in mid-frame", {arm, rst, range_o, code, valid, err}, 12'b010_0000000_00);
    #(2 * Period) rst_n = 1'b1;
    check_frame("fine frame after second reset", 5, 1'b0);

    // RANGE passes straight through while rst_n is low, and holds when it rises
    @(posedge arm) #2 rst_n = 1'b0;
    #1 range_i = 1'b1;
    #1 expect_bits("range follows in reset", range_o, 1'b1);
    #(2 * Period) rst_n = 1'b1;
    check_frame("coarse frame straight after reset", 10, 1'b1);
    @(posedge arm) #2 rst_n = 1'b0;
    #1 range_i = 1'b0;
    #1 expect_bits("range back in reset", range_o, 1'b0);
    #(2 * Period) rst_n = 1'b1;
    check_frame("fine frame straight after reset", 5, 1'b0);

    $display("ctrl_smoke: %0d checks, %0d failures, %0d unknown outputs", checks, failures, unknowns);
    $finish;
  end

  initial begin
    #8000;
    $display("ctrl_smoke: timed out");
    $finish;
  end

endmodule
