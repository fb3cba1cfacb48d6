// Self-checking bench of tdc_ctrl, on frames that benches/ctrl_bench.py writes from the model

`timescale 1ns / 1ps

module ctrl_bench;

  localparam real Period = 10.0;
  localparam int  MaxFrames = 8192;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        range_i = 1'b0;
  logic [13:0] g = '0;
  logic        arm, rst, range_o, valid, err;
  logic [6:0]  code;

  tdc_ctrl dut (
    .clk(clk), .rst_n(rst_n), .range_i(range_i), .g(g),
    .arm(arm), .rst(rst), .range_o(range_o), .code(code), .valid(valid), .err(err)
  );

  always #(Period / 2) clk = ~clk;

  // frames
  int          frame_count = 0;
  logic        frame_range  [MaxFrames];
  logic [13:0] frame_grants [MaxFrames];
  logic [6:0]  frame_code   [MaxFrames];
  logic        frame_valid  [MaxFrames];
  logic        frame_err    [MaxFrames];
  bit          reset_before [MaxFrames];
  string       frame_kind   [MaxFrames];

  // counts
  int frames = 0;
  int checks = 0;
  int failures = 0;
  int unknowns = 0;
  int samples = 0;
  int resets = 0;

  // what the outputs must hold until the next capture edge
  logic [6:0] held_code = '0;
  logic       held_valid = 1'b0;
  logic       held_err = 1'b0;
  string      held_from = "reset";

  bit      in_reset = 1'b0;
  bit      released = 1'b0;
  realtime capture_time = 0;

  task automatic stop_on_vectors(input string what);
    $display("ctrl_bench: %s", what);
    $finish;
  endtask

  task automatic read_vectors(input string path);
    int    fd, found, line_number;
    int    range_value, valid_value, err_value;
    string line, word, kind;
    logic [13:0] grants;
    logic [6:0]  code_value;
    bit    pending_reset;

    fd = $fopen(path, "r");
    if (fd == 0) stop_on_vectors({"cannot open the vector file ", path});
    line_number = 0;
    pending_reset = 1'b0;

    while ($fgets(line, fd)) begin
      line_number++;
      word = "";
      found = $sscanf(line, "%s", word);
      if (found < 1 || word.len() == 0 || word.substr(0, 0) == "#") continue;

      if (word == "reset") begin
        pending_reset = 1'b1;
        continue;
      end
      if (word != "frame") stop_on_vectors($sformatf("line %0d of the vectors is neither a frame nor a reset", line_number));

      found = $sscanf(line, "frame %d %h %h %d %d %s", range_value, grants, code_value, valid_value, err_value, kind);
      if (found != 6 || ^{grants, code_value} === 1'bx || range_value > 1 || range_value < 0
          || valid_value > 1 || valid_value < 0 || err_value > 1 || err_value < 0)
        stop_on_vectors($sformatf("line %0d of the vectors is garbled", line_number));
      if (frame_count == MaxFrames)
        stop_on_vectors($sformatf("more than %0d frames in the vectors", MaxFrames));

      frame_range[frame_count]  = range_value[0];
      frame_grants[frame_count] = grants;
      frame_code[frame_count]   = code_value;
      frame_valid[frame_count]  = valid_value[0];
      frame_err[frame_count]    = err_value[0];
      frame_kind[frame_count]   = kind;
      reset_before[frame_count] = pending_reset;
      pending_reset = 1'b0;
      frame_count++;
    end
    $fclose(fd);
    if (frame_count == 0) stop_on_vectors("the vector file holds no frame");
    if (pending_reset) stop_on_vectors("the vector file ends in a reset with no frame after it");
  endtask

  // checks
  task automatic expect_bits(input string what, input logic [15:0] seen, input logic [15:0] wanted);
    checks++;
    if (seen !== wanted) begin
      failures++;
      $display("FAIL %s: got %0h, expected %0h at %0.1f ns", what, seen, wanted, $realtime);
    end
  endtask

  task automatic expect_held(input string where);
    expect_bits({where, ", code of ", held_from}, code, held_code);
    expect_bits({where, ", valid of ", held_from}, valid, held_valid);
    expect_bits({where, ", err of ", held_from}, err, held_err);
  endtask

  task automatic expect_cycle(input string where, input logic wanted_rst, input logic wanted_arm,
                              input logic wanted_range);
    expect_bits({where, " rst"}, rst, wanted_rst);
    expect_bits({where, " arm"}, arm, wanted_arm);
    expect_bits({where, " range_o"}, range_o, wanted_range);
    expect_held(where);
  endtask

  // unknown outputs
  // After release every output is sampled. During reset only rst and arm are, because
  // range_o then follows range_i and the results are cleared.
  task automatic sample_unknowns(input string where);
    if (released) begin
      samples++;
      if (^{arm, rst, range_o, code, valid, err} === 1'bx) begin
        unknowns++;
        $display("UNKNOWN %s: arm=%b rst=%b range_o=%b code=%b valid=%b err=%b at %0.1f ns",
                 where, arm, rst, range_o, code, valid, err, $realtime);
      end
    end else if (in_reset) begin
      samples++;
      if (^{arm, rst} === 1'bx) begin
        unknowns++;
        $display("UNKNOWN %s in reset: arm=%b rst=%b at %0.1f ns", where, arm, rst, $realtime);
      end
    end
  endtask

  always @(negedge clk) sample_unknowns("mid-cycle");

  // Results and range_o may move only at a capture edge, which the bench counts itself.
  always @(code or valid or err)
    if (released && $realtime - capture_time > 0.5) begin
      failures++;
      $display("FAIL code, valid or err moved outside a capture edge at %0.1f ns", $realtime);
    end

  always @(range_o)
    if (released && $realtime - capture_time > 0.5) begin
      failures++;
      $display("FAIL range_o moved outside a frame boundary at %0.1f ns", $realtime);
    end

  // Reset, leaving the bench in the middle of cycle 0 of the first frame after it. With
  // mid_frame set, the reset cuts short a frame that already runs in next_range, because
  // run_frame moves range_i one frame ahead. While rst_n is low range_i is toggled, and
  // range_o must follow it straight away.
  task automatic reset_logic(input logic next_range, input bit mid_frame);
    if (mid_frame) begin
      expect_cycle("cycle 0 before reset", 1'b1, 1'b0, next_range);
      for (int cycle = 1; cycle <= 2; cycle++) begin
        @(negedge clk);
        expect_cycle($sformatf("cycle %0d before reset", cycle), 1'b0, 1'b1, next_range);
      end
      #2;
    end

    released = 1'b0;
    rst_n = 1'b0;
    in_reset = 1'b1;
    resets++;
    #1 expect_bits("reset rst, arm", {rst, arm}, 2'b10);
    expect_bits("reset code, valid, err", {code, valid, err}, '0);

    for (int step = 0; step < 4; step++) begin
      @(negedge clk);
      range_i = step[0] ? ~next_range : next_range;
      #1 expect_bits("range_o follows range_i in reset", range_o, range_i);
      expect_bits("reset rst, arm", {rst, arm}, 2'b10);
    end
    range_i = next_range;

    @(posedge clk);
    #2 rst_n = 1'b1;
    in_reset = 1'b0;
    released = 1'b1;
    held_code = '0;
    held_valid = 1'b0;
    held_err = 1'b0;
    held_from = "reset";
    @(negedge clk);
  endtask

  // One frame, from the middle of its cycle 0 to the middle of the next frame's. Grants
  // rise stage by stage early in the window and clear just after the capture edge, while
  // RST is high, as the MUTEXes do.
  task automatic run_frame(input int index);
    int    length;
    string name, range_name;
    length = frame_range[index] ? 10 : 5;
    range_name = frame_range[index] ? "coarse" : "fine";
    name = $sformatf("frame %0d (%s, %s)", index, frame_kind[index], range_name);

    expect_cycle({name, " cycle 0"}, 1'b1, 1'b0, frame_range[index]);
    if (index + 1 < frame_count) range_i = frame_range[index + 1];

    for (int cycle = 1; cycle < length; cycle++) begin
      @(posedge clk);
      if (cycle == 1) begin
        #2;
        for (int stage = 6; stage >= 0; stage--) begin
          g[stage] = frame_grants[index][stage];
          g[stage + 7] = frame_grants[index][stage + 7];
          #0.2;
        end
      end
      @(negedge clk);
      expect_cycle($sformatf("%s cycle %0d", name, cycle), 1'b0, 1'b1, frame_range[index]);
    end

    @(posedge clk);
    capture_time = $realtime;
    #1 g = '0;
    held_code = frame_code[index];
    held_valid = frame_valid[index];
    held_err = frame_err[index];
    held_from = name;
    sample_unknowns("after capture");
    expect_held({name, " capture"});
    frames++;
    @(negedge clk);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("vectors=%s", path)) stop_on_vectors("no +vectors=FILE given");
    read_vectors(path);

    #1;
    reset_logic(frame_range[0], 1'b0);
    for (int index = 0; index < frame_count; index++) begin
      if (index > 0 && reset_before[index]) reset_logic(frame_range[index], 1'b1);
      run_frame(index);
    end
    expect_cycle("after the last frame", 1'b1, 1'b0, frame_range[frame_count - 1]);

    $display("ctrl_bench summary frames=%0d checks=%0d failures=%0d unknown_outputs=%0d samples=%0d resets=%0d",
             frames, checks, failures, unknowns, samples, resets);
    $finish;
  end

  // Far beyond the longest file; a hang ends without a summary, which fails the run.
  initial begin
    #(MaxFrames * 12 * Period);
    $display("ctrl_bench: timed out");
    $finish;
  end

endmodule
