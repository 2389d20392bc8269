// Self-checking testbench for hd_pwm.

`timescale 1ns / 1ps

// The port soft is a keyword from SystemVerilog 2012 on.
`begin_keywords "1800-2009"

module hd_pwm_tb;

  localparam real CLOCK_HALF_NS = 5.086263;  // 98.304 MHz
  localparam int  QUARTER = 24;
  localparam int  FULL = 48;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic       pvdd_ok = 1'b1;
  logic [4:0] offset = 5'd16;
  logic [5:0] left_a = 6'd16, left_b = 6'd16, right_a = 6'd16, right_b = 6'd16;
  logic       clip_clear = 1'b0;
  logic       take, pwm_l, pwm_r, off, pump_clk, clip;
  logic [1:0] soft;

  hd_pwm #(
      .SOFT_QUARTER_START(QUARTER),
      .SOFT_FULL_START(FULL)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .pvdd_ok(pvdd_ok),
      .offset(offset),
      .left_a(left_a),
      .left_b(left_b),
      .right_a(right_a),
      .right_b(right_b),
      .take(take),
      .pwm_l(pwm_l),
      .pwm_r(pwm_r),
      .off(off),
      .pump_clk(pump_clk),
      .soft(soft),
      .clip(clip),
      .clip_clear(clip_clear)
  );

  always #(CLOCK_HALF_NS) clk = ~clk;

  // BOOKKEEPING
  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;
  logic [7:0] unknown_seen = '0;
  bit   watch_unknown = 1'b0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %t: %s", $realtime, what);
    end
  endtask

  // Outputs are read at the falling edge, half a clock after they change.
  int position = 0;  // clocks since the last take
  always @(negedge clk) begin
    position = take ? 0 : position + 1;
    if (watch_unknown) begin
      logic [7:0] now;
      now = {$isunknown(take), $isunknown(pwm_l), $isunknown(pwm_r), $isunknown(off),
             $isunknown(pump_clk), $isunknown(soft), $isunknown(clip), 1'b0};
      if (now & ~unknown_seen) begin
        $display("FAIL %t: unknown output after reset (mask %b)", $realtime, now);
        unknown_seen = unknown_seen | now;
      end
    end
  end

  task automatic wait_take(input int count = 1);
    repeat (count) begin
      @(negedge clk);
      while (!take) @(negedge clk);
    end
  endtask

  task automatic wait_position(input int target);
    @(negedge clk);
    while (position != target) @(negedge clk);
  endtask

  // CARRIER CAPTURE
  // One carrier of every output, from take (position 0) to position 63.
  logic [63:0] level_l, level_r, level_pump;

  task automatic capture;
    wait_take();
    for (int p = 0; p < 64; p++) begin
      if (p > 0) @(negedge clk);
      level_l[p]    = pwm_l;
      level_r[p]    = pwm_r;
      level_pump[p] = pump_clk;
    end
  endtask

  // Count the edges of a captured steady carrier, taken as periodic.
  task automatic edges(input logic [63:0] level, output int rises, output int falls, output int first_rise,
                       output int first_fall, output int high);
    rises = 0;
    falls = 0;
    first_rise = -1;
    first_fall = -1;
    high = 0;
    for (int p = 0; p < 64; p++) begin
      logic previous;
      previous = level[(p + 63) % 64];
      if (level[p]) high++;
      if (level[p] && !previous) begin
        rises++;
        if (first_rise < 0) first_rise = p;
      end
      if (!level[p] && previous) begin
        falls++;
        if (first_fall < 0) first_fall = p;
      end
    end
  endtask

  task automatic check_channel(input string name, input logic [63:0] level, input int shift, input int code_a,
                               input int code_b);
    int rises, falls, first_rise, first_fall, high;
    string label;
    edges(level, rises, falls, first_rise, first_fall, high);
    label = $sformatf("%s (%0d,%0d) offset %0d", name, code_a, code_b, shift);
    check(high == code_a + code_b, $sformatf("%s: %0d high ticks", label, high));
    if (code_a + code_b == 0 || code_a + code_b == 64) begin
      check(rises == 0 && falls == 0, $sformatf("%s: %0d rises, %0d falls", label, rises, falls));
    end else begin
      check(rises == 1 && first_rise == (shift + 32 - code_a) % 64,
            $sformatf("%s: %0d rises, first at %0d", label, rises, first_rise));
      check(falls == 1 && first_fall == (shift + 32 + code_b) % 64,
            $sformatf("%s: %0d falls, first at %0d", label, falls, first_fall));
    end
  endtask

  // Present a pair on both channels and hold it until the carriers are steady.
  task automatic present(input int la, input int lb, input int ra, input int rb);
    left_a  = 6'(la);
    left_b  = 6'(lb);
    right_a = 6'(ra);
    right_b = 6'(rb);
    wait_take(3);
  endtask

  // EDGE CASES
  int pair_a[8] = '{16, 29, 2, 0, 32, 0, 10, 27};
  int pair_b[8] = '{16, 30, 3, 0, 32, 32, 27, 10};
  int offsets[4] = '{0, 8, 16, 31};

  task automatic test_edges;
    for (int o = 0; o < 4; o++) begin
      offset = 5'(offsets[o]);
      for (int i = 0; i < 8; i++) begin
        int j;
        j = (i + 3) % 8;
        present(pair_a[i], pair_b[i], pair_a[j], pair_b[j]);
        capture();
        check_channel("pwm_l", level_l, 0, pair_a[i], pair_b[i]);
        check_channel("pwm_r", level_r, offsets[o], pair_a[j], pair_b[j]);
        check(!clip, "clip stays clear for codes up to 32");
      end
    end
    offset = 5'd16;
  endtask

  // PUMP CLOCK AND TAKE
  task automatic test_pump;
    int rises, falls, first_rise, first_fall, high, takes;
    capture();
    edges(level_pump, rises, falls, first_rise, first_fall, high);
    check(rises == 1 && first_rise == 8, $sformatf("pump_clk rises at %0d", first_rise));
    check(falls == 1 && first_fall == 40, $sformatf("pump_clk falls at %0d", first_fall));
    takes = 0;
    repeat (64 * 4) begin
      @(negedge clk);
      if (take) takes++;
    end
    check(takes == 4, $sformatf("%0d takes in 4 carriers", takes));
  endtask

  // CLIPPING
  task automatic test_clip(input int which, input int code);
    int codes[4];
    codes = '{16, 16, 16, 16};
    codes[which] = code;
    present(codes[0], codes[1], codes[2], codes[3]);
    check(clip, $sformatf("clip set by %0d on input %0d", code, which));
    capture();
    codes[which] = 32;
    check_channel("pwm_l clipped", level_l, 0, codes[0], codes[1]);
    check_channel("pwm_r clipped", level_r, 16, codes[2], codes[3]);
    present(16, 16, 16, 16);
    wait_take(2);
    check(clip, "clip is sticky");
    @(negedge clk);
    clip_clear = 1'b1;
    @(negedge clk);
    clip_clear = 1'b0;
    check(!clip, "clip_clear clears clip");
    wait_take(3);
    check(!clip, "clip stays clear");
  endtask

  // SOFT START AND DISABLE
  task automatic test_sequence;
    int carrier;
    bit quiet;

    // Disabled carriers
    en = 1'b0;
    wait_take(3);
    quiet = 1'b1;
    repeat (128) begin
      @(negedge clk);
      quiet &= off && !pwm_l && !pwm_r && !pump_clk && soft == 2'b00;
    end
    check(quiet, "outputs quiet while disabled");

    // Enable in mid carrier
    present(16, 16, 32, 32);
    wait_position(30);
    en = 1'b1;
    quiet = 1'b1;
    while (position != 63) begin
      @(negedge clk);
      quiet &= off && !pwm_l && !pwm_r && !pump_clk;
    end
    check(quiet, "enable waits for the carrier boundary");
    @(negedge clk);
    check(take && !off, "off falls with take");

    // The right channel starts with its own first whole carrier
    quiet = 1'b1;
    while (position != offset - 1) begin
      quiet &= !pwm_r;
      @(negedge clk);
    end
    quiet &= !pwm_r;
    @(negedge clk);
    check(quiet && pwm_r, "pwm_r starts at the right carrier after enable");

    // Soft steps, counted from the first enabled carrier
    for (carrier = 0; carrier < FULL + 4; carrier++) begin
      logic [1:0] expected;
      if (carrier > 0) wait_take();
      expected = carrier < QUARTER ? 2'b00 : carrier < FULL ? 2'b01 : 2'b11;
      check(soft == expected, $sformatf("soft %b in enabled carrier %0d", soft, carrier));
    end

    // Disable in mid carrier
    wait_position(20);
    en = 1'b0;
    quiet = 1'b1;
    while (position != 63) begin
      @(negedge clk);
      quiet &= !off && soft == 2'b11;
    end
    check(quiet, "disable waits for the carrier boundary");
    @(negedge clk);
    check(take && off && !pwm_l && !pwm_r && !pump_clk && soft == 2'b00, "disable at take");

    // Enable again restarts the sequence
    wait_position(10);
    en = 1'b1;
    wait_take();
    check(!off && soft == 2'b00, "second enable starts at soft 00");
    wait_take(QUARTER);
    check(soft == 2'b01, "second enable reaches soft 01");
  endtask

  // PVDD PRESENCE
  // A missing PVDD acts as en low at the next sample, however short it was.
  task automatic test_pvdd;
    bit quiet;
    en = 1'b1;
    wait_take(FULL + 2);
    check(!off && soft == 2'b11, "full size before the PVDD tests");

    // A glitch of three clocks between samples still stops the next carrier
    wait_position(20);
    pvdd_ok = 1'b0;
    repeat (3) @(negedge clk);
    pvdd_ok = 1'b1;
    quiet = 1'b1;
    while (position != 63) begin
      @(negedge clk);
      quiet &= !off && soft == 2'b11;
    end
    check(quiet, "a PVDD glitch acts at the carrier boundary");
    @(negedge clk);
    check(take && off && !pwm_l && !pwm_r && !pump_clk && soft == 2'b00, "a PVDD glitch stops one carrier");
    wait_take();
    check(!off && soft == 2'b00, "after a PVDD glitch the soft count starts again");

    // PVDD missing for several carriers
    wait_position(30);
    pvdd_ok = 1'b0;
    wait_take(2);
    quiet = 1'b1;
    repeat (128) begin
      @(negedge clk);
      quiet &= off && !pwm_l && !pwm_r && !pump_clk && soft == 2'b00;
    end
    check(quiet, "outputs and pump quiet while PVDD is missing");

    // PVDD back in mid carrier: that carrier's sample still saw it missing, so the
    // channels and the pump start one carrier later, at soft 00.
    wait_position(10);
    pvdd_ok = 1'b1;
    wait_take();
    check(off && soft == 2'b00, "PVDD must be present through a whole sample window");
    wait_take();
    check(!off && soft == 2'b00, "PVDD back starts at soft 00");
    wait_take(QUARTER);
    check(soft == 2'b01, "PVDD back reaches soft 01 after the quarter count");
  endtask

  // RESET
  // The first carrier after reset only samples en, so enable lands 64 clocks on.
  task automatic test_reset;
    int clocks;
    bit quiet;
    wait_position(40);
    rst_n = 1'b0;
    #1;
    check(off && !take && !pwm_l && !pwm_r && !pump_clk && soft == 2'b00 && !clip,
          "asynchronous reset clears the outputs");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    clocks = 0;
    quiet = 1'b1;
    while (off && clocks < 200) begin
      @(negedge clk);
      clocks++;
      quiet &= off ? !pwm_l && !pwm_r && !pump_clk && !take : take;
    end
    check(quiet && clocks == 64, $sformatf("enable after reset at clock %0d", clocks));
  endtask

  // MAIN
  initial begin
    $timeformat(-9, 1, " ns", 0);
    #0.1;
    rst_n = 1'b0;
    watch_unknown = 1'b1;
    #1;
    check(off && !take && !pwm_l && !pwm_r && !pump_clk && soft == 2'b00 && !clip, "reset values");
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    en = 1'b1;
    wait_take(2);
    test_edges();
    test_pump();
    test_clip(0, 33);
    test_clip(1, 63);
    test_clip(2, 63);
    test_clip(3, 33);
    test_sequence();
    test_pvdd();
    test_reset();

    unknown_outputs = $countones(unknown_seen);
    check(unknown_outputs == 0, "no unknown output after reset");
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

  initial begin
    #2ms;
    $display("FAIL: bench timed out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $stop(0);
  end

endmodule

`end_keywords
