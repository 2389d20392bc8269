// Self-checking testbench for hd_pwm.

`timescale 1ns / 1ps

// The port soft is a keyword from SystemVerilog 2012 on.
`begin_keywords "1800-2009"

module hd_pwm_tb;

  import hd_pwm_edges::*;

  localparam real CLOCK_HALF_NS = 5.086263;  // 98.304 MHz
  localparam int  QUARTER = SOFT_QUARTER_START;
  localparam int  FULL = SOFT_FULL_START;
  localparam int  TONE_LIMIT = 4096;  // carriers a code file may hold

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic       ramp = 1'b0;
  logic       pvdd_ok = 1'b1;
  logic [4:0] offset = 5'd16;
  logic [5:0] left_a = 6'd16, left_b = 6'd16, right_a = 6'd16, right_b = 6'd16;
  logic       clip_clear = 1'b0;
  logic       take, pwm_l, pwm_r, off_l, off_r, pump_clk, clip;
  logic [1:0] soft;

  hd_pwm #(
      .SOFT_QUARTER_START(QUARTER),
      .SOFT_FULL_START(FULL)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .ramp(ramp),
      .pvdd_ok(pvdd_ok),
      .offset(offset),
      .left_a(left_a),
      .left_b(left_b),
      .right_a(right_a),
      .right_b(right_b),
      .take(take),
      .pwm_l(pwm_l),
      .pwm_r(pwm_r),
      .off_l(off_l),
      .off_r(off_r),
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
  logic [8:0] unknown_seen = '0;
  bit   watch_unknown = 1'b0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %t: %s", $realtime, what);
    end
  endtask

  // Outputs change at the rising edge and are read at the falling edge, half a clock later. The
  // position is updated 1 ns after the rising edge, so that no falling-edge process races it.
  int position = 0;  // clocks since the last take
  always @(posedge clk) begin
    #1;
    position = take ? 0 : position + 1;
  end

  always @(negedge clk) begin
    if (watch_unknown) begin
      logic [8:0] now;
      now = {$isunknown(take), $isunknown(pwm_l), $isunknown(pwm_r), $isunknown(off_l), $isunknown(off_r),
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

  // A tick of the next carrier
  task automatic next_carrier_at(input int target);
    wait_take();
    while (position != target) @(negedge clk);
  endtask

  // REFERENCE MODEL
  // At each rising edge the model takes the inputs of the tick that ends and predicts every output
  // of the tick that starts, from the package equations alone.
  // Carriers are counted from reset and kept in four slots, which hold the previous carrier and
  // the two ahead that a sample or a PVDD loss can reach.
  bit         model_live = 1'b0;
  int         model_carrier, model_tick;
  int         model_enabled;       // enabled carriers in a row before this one
  bit         model_en[4], model_lost[4], model_ramp[4];
  bit         model_on[4], model_start[4];  // channel switching, first carrier after a mute ramp
  int         model_offset[4];
  int         model_codes[4][4];   // left_a, left_b, right_a, right_b
  bit         model_clip;
  logic       expect_take, expect_pwm_l, expect_pwm_r, expect_off_l, expect_off_r, expect_pump, expect_clip;
  logic [1:0] expect_soft;

  function automatic int slot(input int carrier);
    return (carrier + 4) % 4;
  endfunction

  function automatic bit model_run(input int carrier);
    return model_en[slot(carrier)] && !model_lost[slot(carrier)];
  endfunction

  task automatic clear_slot(input int carrier);
    model_en[slot(carrier)] = 1'b0;
    model_lost[slot(carrier)] = 1'b0;
    model_ramp[slot(carrier)] = 1'b0;
    model_on[slot(carrier)] = 1'b0;
    model_start[slot(carrier)] = 1'b0;
    model_offset[slot(carrier)] = 0;
    for (int input_index = 0; input_index < 4; input_index++) model_codes[slot(carrier)][input_index] = 0;
  endtask

  task automatic model_predict;
    int now, previous, right;
    bit run_now, right_on;
    now = slot(model_carrier);
    previous = slot(model_carrier - 1);
    run_now = model_run(model_carrier);
    right = right_started(model_tick, model_offset[now]) ? now : previous;
    right_on = right_running(model_tick, model_offset[now], model_on[now], model_on[previous]);

    expect_take  = model_tick == 0 && model_carrier > 0;
    expect_off_l = !model_on[now];
    expect_off_r = !right_on;
    expect_pwm_l = model_on[now] && level(model_tick, played_code(model_codes[now][0], model_start[now]),
                                          played_code(model_codes[now][1], model_start[now]));
    expect_pwm_r = right_on && level(right_position(model_tick, model_offset[right]),
                                     played_code(model_codes[right][2], model_start[right]),
                                     played_code(model_codes[right][3], model_start[right]));
    expect_pump  = run_now && pump_level(model_tick);
    expect_soft  = run_now ? soft_code(model_enabled) : 2'b00;
    expect_clip  = model_clip;
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_live = 1'b1;
      for (int carrier = 0; carrier < 4; carrier++) clear_slot(carrier);
      model_carrier = 0;
      model_tick = 0;
      model_enabled = 0;
      model_clip = 1'b0;
      model_predict();
      discard_carrier();
    end else if (model_live) begin
      bit over;
      over = clipped(left_a) != left_a || clipped(left_b) != left_b || clipped(right_a) != right_a ||
             clipped(right_b) != right_b;

      // Inputs of the tick that ends
      if (!pvdd_ok) model_lost[slot(model_carrier + pvdd_acts_after(model_tick))] = 1'b1;
      if (sampled(model_tick)) begin
        int next;
        next = slot(model_carrier + 1);
        model_en[next] = en;
        model_ramp[next] = ramp;
        model_offset[next] = offset;
        model_codes[next][0] = left_a;
        model_codes[next][1] = left_b;
        model_codes[next][2] = right_a;
        model_codes[next][3] = right_b;
      end
      // A clip taken in the same clock as a clear is kept, so no clip event is lost.
      model_clip = (model_clip && !clip_clear) || (sampled(model_tick) && over);

      // Tick that starts
      model_tick++;
      if (model_tick == CARRIER_TICKS) begin
        model_tick = 0;
        model_carrier++;
        model_enabled = model_run(model_carrier - 1) ? model_enabled + 1 : 0;
        model_on[slot(model_carrier)] = model_run(model_carrier) &&
                                        channel_running(model_enabled, model_ramp[slot(model_carrier)]);
        model_start[slot(model_carrier)] = model_run(model_carrier) &&
                                           channel_start(model_enabled, model_ramp[slot(model_carrier)]);
        clear_slot(model_carrier + 2);
      end
      model_predict();
    end
  end

  // OUTPUT COMPARISON
  // Every output is compared with the model at every falling edge and judged once a carrier.
  logic [63:0] compared, seen_take, seen_l, seen_r, seen_off_l, seen_off_r, seen_pump, seen_clip;
  logic [63:0] model_take, model_l, model_r, model_off_l, model_off_r, model_pump, model_clip_trace;
  int          soft_miss = -1;
  logic [1:0]  soft_seen, soft_model;
  int          carriers_compared = 0;
  int          enabled_compared = 0;

  task automatic discard_carrier;
    compared = '0;
    soft_miss = -1;
  endtask

  // High spans of a carrier trace, for failure lines
  function automatic string spans(input logic [63:0] trace, input logic [63:0] mask);
    string text;
    int    start;
    text = "";
    start = -1;
    for (int tick = 0; tick <= 64; tick++) begin
      if (tick < 64 && mask[tick] && trace[tick] === 1'b1) begin
        if (start < 0) start = tick;
      end else if (start >= 0) begin
        text = {text, $sformatf(" %0d-%0d", start, tick - 1)};
        start = -1;
      end
    end
    if ($isunknown(trace & mask)) text = {text, " unknown"};
    if (text == "") return "none";
    return text.substr(1, text.len() - 1);
  endfunction

  task automatic check_trace(input string name, input logic [63:0] seen, input logic [63:0] model);
    check((seen & compared) === (model & compared),
          $sformatf("%s carrier %0d: high %s, model %s (offset %0d after %0d)", name, model_carrier,
                    spans(seen, compared), spans(model, compared), model_offset[slot(model_carrier)],
                    model_offset[slot(model_carrier - 1)]));
  endtask

  task automatic judge_carrier;
    check_trace("take", seen_take, model_take);
    check_trace("pwm_l", seen_l, model_l);
    check_trace("pwm_r", seen_r, model_r);
    check_trace("off_l", seen_off_l, model_off_l);
    check_trace("off_r", seen_off_r, model_off_r);
    check_trace("pump_clk", seen_pump, model_pump);
    check_trace("clip", seen_clip, model_clip_trace);
    check(soft_miss < 0, $sformatf("soft carrier %0d: %b at tick %0d, model %b", model_carrier, soft_seen,
                                   soft_miss, soft_model));
    if (&compared) begin
      carriers_compared++;
      if (model_run(model_carrier)) enabled_compared++;
    end
    discard_carrier();
  endtask

  always @(negedge clk) begin
    if (model_live && rst_n) begin
      compared[model_tick]         = 1'b1;
      seen_take[model_tick]        = take;
      seen_l[model_tick]           = pwm_l;
      seen_r[model_tick]           = pwm_r;
      seen_off_l[model_tick]       = off_l;
      seen_off_r[model_tick]       = off_r;
      seen_pump[model_tick]        = pump_clk;
      seen_clip[model_tick]        = clip;
      model_take[model_tick]       = expect_take;
      model_l[model_tick]          = expect_pwm_l;
      model_r[model_tick]          = expect_pwm_r;
      model_off_l[model_tick]      = expect_off_l;
      model_off_r[model_tick]      = expect_off_r;
      model_pump[model_tick]       = expect_pump;
      model_clip_trace[model_tick] = expect_clip;
      if (soft !== expect_soft && soft_miss < 0) begin
        soft_miss  = model_tick;
        soft_seen  = soft;
        soft_model = expect_soft;
      end
      if (model_tick == CARRIER_TICKS - 1) judge_carrier();
    end
  end

  // CARRIER CAPTURE
  // One carrier of every output, from take (position 0) to position 63.
  logic [63:0] level_l, level_r, level_pump;

  task automatic capture(input bit at_take = 1'b0);
    if (!at_take) wait_take();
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
    int rises, falls, first_rise, first_fall, high, width;
    string label;
    edges(level, rises, falls, first_rise, first_fall, high);
    label = $sformatf("%s (%0d,%0d) offset %0d", name, code_a, code_b, shift);
    width = fall_tick(code_b) - rise_tick(code_a);
    check(high == width, $sformatf("%s: %0d high ticks, model %0d", label, high, width));
    if (width == 0 || width == CARRIER_TICKS) begin
      check(rises == 0 && falls == 0, $sformatf("%s: %0d rises, %0d falls", label, rises, falls));
    end else begin
      check(rises == 1 && first_rise == (shift + rise_tick(code_a)) % CARRIER_TICKS,
            $sformatf("%s: %0d rises, first at %0d", label, rises, first_rise));
      check(falls == 1 && first_fall == (shift + fall_tick(code_b)) % CARRIER_TICKS,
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

  // EVERY OFFSET
  // The offsets are visited in a jumping order, so the right carrier is cut short and lengthened
  // by various amounts at the changes. Each change is made in one of the ticks 59 to 63 or 0,
  // around the sample, and three pairs follow it carrier by carrier.
  task automatic test_offsets;
    for (int step = 0; step < 32; step++) begin
      int shift, i, j;
      shift = step * 13 % 32;
      next_carrier_at(30);
      wait_position((SAMPLE_TICK - 3 + step % 6) % CARRIER_TICKS);
      offset = 5'(shift);
      for (int pair = 0; pair < 3; pair++) begin
        i = (step + pair) % 8;
        j = (step + pair + 5) % 8;
        next_carrier_at(30);
        left_a  = 6'(pair_a[i]);
        left_b  = 6'(pair_b[i]);
        right_a = 6'(pair_a[j]);
        right_b = 6'(pair_b[j]);
      end
      present(pair_a[j], pair_b[j], pair_a[i], pair_b[i]);
      capture();
      check_channel("pwm_l", level_l, 0, pair_a[j], pair_b[j]);
      check_channel("pwm_r", level_r, shift, pair_a[i], pair_b[i]);
    end
    offset = 5'd16;
    present(16, 16, 16, 16);
  endtask

  // TONE CODES
  // A code file from the modulator, one carrier a line. A line that is not four codes from 0 to 32
  // fails the bench and leaves no tone to play.
  int tone_codes[TONE_LIMIT][4];
  int tone_carriers = 0;
  int tone_offsets[5] = '{0, 1, 8, 16, 31};

  function automatic bit is_code(input string word);
    if (word.len() < 1 || word.len() > 2) return 1'b0;
    for (int index = 0; index < word.len(); index++)
      if (word[index] < "0" || word[index] > "9") return 1'b0;
    return word.atoi() <= TOP_CODE;
  endfunction

  task automatic read_tone_codes;
    string path, line, word_0, word_1, word_2, word_3, word_4;
    int file, line_number, fields;
    if (!$value$plusargs("codes:%s", path)) begin
      check(1'b0, "no tone code file given (+codes:PATH)");
      return;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      check(1'b0, $sformatf("cannot open the tone code file %s", path));
      return;
    end

    // Icarus 13 runs the end of a task again after a continue out of a loop body that declares
    // variables, so the words are declared with the task and no continue is used.
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      if (line.len() == 0 || line[0] != "#") begin
        fields = $sscanf(line, "%s %s %s %s %s", word_0, word_1, word_2, word_3, word_4);
        if (fields != 4 || !is_code(word_0) || !is_code(word_1) || !is_code(word_2) || !is_code(word_3)) begin
          check(1'b0, $sformatf("%s line %0d is not four codes from 0 to 32", path, line_number));
          tone_carriers = 0;
          $fclose(file);
          return;
        end
        if (tone_carriers == TONE_LIMIT) begin
          check(1'b0, $sformatf("%s holds more than %0d carriers", path, TONE_LIMIT));
          tone_carriers = 0;
          $fclose(file);
          return;
        end
        tone_codes[tone_carriers][0] = word_0.atoi();
        tone_codes[tone_carriers][1] = word_1.atoi();
        tone_codes[tone_carriers][2] = word_2.atoi();
        tone_codes[tone_carriers][3] = word_3.atoi();
        tone_carriers++;
      end
    end
    $fclose(file);
    check(tone_carriers >= 200, $sformatf("%s holds %0d carriers, at least 200 wanted", path, tone_carriers));
  endtask

  // Each line is presented in its own carrier at a tick before the sample that varies with the
  // line, and the model judges every carrier of both channels.
  task automatic test_tone(input int shift);
    offset = 5'(shift);
    for (int line = 0; line < tone_carriers; line++) begin
      next_carrier_at(line * 13 % SAMPLE_TICK);
      left_a  = 6'(tone_codes[line][0]);
      left_b  = 6'(tone_codes[line][1]);
      right_a = 6'(tone_codes[line][2]);
      right_b = 6'(tone_codes[line][3]);
    end
    present(16, 16, 16, 16);
  endtask

  // PUMP CLOCK AND TAKE
  task automatic test_pump;
    int rises, falls, first_rise, first_fall, high, takes;
    capture();
    edges(level_pump, rises, falls, first_rise, first_fall, high);
    check(rises == 1 && first_rise == PUMP_RISE_TICK, $sformatf("pump_clk rises at %0d", first_rise));
    check(falls == 1 && first_fall == PUMP_FALL_TICK, $sformatf("pump_clk falls at %0d", first_fall));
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

  // A clear held in the last tick before the sample meets the clip of that sample.
  task automatic clear_at_sample(input int code, input bit set_before, input string what);
    if (set_before) begin
      present(33, 16, 16, 16);
      check(clip, "clip set ahead of the clear");
      present(16, 16, 16, 16);
    end
    next_carrier_at(20);
    left_b = 6'(code);
    wait_position(SAMPLE_TICK - 1);
    clip_clear = 1'b1;
    @(negedge clk);
    clip_clear = 1'b0;
    check(clip == (code > TOP_CODE), $sformatf("%s: clip %b at tick %0d", what, clip, position));
    left_b = 6'd16;
    wait_take(2);
    check(clip == (code > TOP_CODE), $sformatf("%s: clip %b a carrier later", what, clip));
    clip_clear = 1'b1;
    @(negedge clk);
    clip_clear = 1'b0;
    check(!clip, "clip_clear clears clip");
  endtask

  task automatic test_clips;
    for (int which = 0; which < 4; which++) begin
      test_clip(which, 33);
      test_clip(which, 63);
    end
    clear_at_sample(33, 1'b0, "clip and clear in the same clock, clip clear before");
    clear_at_sample(63, 1'b1, "clip and clear in the same clock, clip set before");
    clear_at_sample(32, 1'b1, "clear at the sample of a code of 32");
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
      quiet &= off_l && off_r && !pwm_l && !pwm_r && !pump_clk && soft == 2'b00;
    end
    check(quiet, "outputs quiet while disabled");

    // Enable in mid carrier
    present(16, 16, 32, 32);
    wait_position(30);
    en = 1'b1;
    quiet = 1'b1;
    while (position != 63) begin
      @(negedge clk);
      quiet &= off_l && off_r && !pwm_l && !pwm_r && !pump_clk;
    end
    check(quiet, "enable waits for the carrier boundary");
    @(negedge clk);
    check(take && !off_l, "off_l falls with take");

    // The right channel starts with its own first whole carrier
    quiet = 1'b1;
    while (position != offset - 1) begin
      quiet &= !pwm_r && off_r;
      @(negedge clk);
    end
    quiet &= !pwm_r && off_r;
    @(negedge clk);
    check(quiet && pwm_r && !off_r, "the right channel starts at its own carrier after enable");

    // Soft steps, counted from the first enabled carrier
    for (carrier = 0; carrier < FULL + 4; carrier++) begin
      if (carrier > 0) wait_take();
      check(soft == soft_code(carrier), $sformatf("soft %b in enabled carrier %0d", soft, carrier));
    end

    // Disable in mid carrier
    wait_position(20);
    en = 1'b0;
    quiet = 1'b1;
    while (position != 63) begin
      @(negedge clk);
      quiet &= !off_l && soft == 2'b11;
    end
    check(quiet, "disable waits for the carrier boundary");
    @(negedge clk);
    check(take && off_l && !pwm_l && !pump_clk && soft == 2'b00 && !off_r, "disable at take, left first");

    // The right channel ends its own carrier
    quiet = 1'b1;
    while (position != offset - 1) begin
      quiet &= !off_r;
      @(negedge clk);
    end
    @(negedge clk);
    check(quiet && off_r && !pwm_r, "the right channel stops at its own carrier boundary");

    // Enable again restarts the sequence
    wait_position(10);
    en = 1'b1;
    wait_take();
    check(!off_l && soft == soft_code(0), "second enable starts at soft 00");
    wait_take(QUARTER);
    check(soft == soft_code(QUARTER), "second enable reaches soft 01");
  endtask

  // PVDD PRESENCE
  // A missing PVDD acts as en low at the next sample, however short it was.
  task automatic test_pvdd;
    bit quiet;
    en = 1'b1;
    wait_take(FULL + 2);
    check(!off_l && soft == 2'b11, "full size before the PVDD tests");

    // A glitch of three clocks between samples still stops the next carrier
    wait_position(20);
    pvdd_ok = 1'b0;
    repeat (3) @(negedge clk);
    pvdd_ok = 1'b1;
    quiet = 1'b1;
    while (position != 63) begin
      @(negedge clk);
      quiet &= !off_l && soft == 2'b11;
    end
    check(quiet, "a PVDD glitch acts at the carrier boundary");
    @(negedge clk);
    check(take && off_l && !pwm_l && !pump_clk && soft == 2'b00, "a PVDD glitch stops one carrier");
    wait_take();
    check(!off_l && soft == 2'b00, "after a PVDD glitch the soft count starts again");

    // PVDD missing for several carriers
    wait_position(30);
    pvdd_ok = 1'b0;
    wait_take(2);
    quiet = 1'b1;
    repeat (128) begin
      @(negedge clk);
      quiet &= off_l && off_r && !pwm_l && !pwm_r && !pump_clk && soft == 2'b00;
    end
    check(quiet, "outputs and pump quiet while PVDD is missing");

    // PVDD back in mid carrier: that carrier's sample still saw it missing, so the
    // channels and the pump start one carrier later, at soft 00.
    wait_position(10);
    pvdd_ok = 1'b1;
    wait_take();
    check(off_l && soft == 2'b00, "PVDD must be present through a whole sample window");
    wait_take();
    check(!off_l && soft == soft_code(0), "PVDD back starts at soft 00");
    for (int carrier = 1; carrier <= FULL; carrier++) begin
      wait_take();
      check(soft == soft_code(carrier), $sformatf("soft %b in carrier %0d after PVDD is back", soft, carrier));
    end
  endtask

  // EN AND PVDD AT EVERY TICK
  // A change is made at the falling edge inside a tick, so that tick is the first to hold it.
  task automatic en_change(input int tick, input bit value);
    int carriers;
    string direction;
    if (value) direction = "rising";
    else direction = "falling";
    wait_position(tick);
    en = value;
    carriers = 0;
    do begin
      wait_take();
      carriers++;
    end while (off_l == value && carriers < 4);
    check(off_l == !value && carriers == en_acts_after(tick),
          $sformatf("en %s in tick %0d acts after %0d carriers, model %0d", direction, tick, carriers,
                    en_acts_after(tick)));
  endtask

  // Off at boundaries 1 to count, as a string of bits from the first boundary on
  function automatic string boundaries(input logic [7:0] levels, input int count);
    string text;
    text = "";
    for (int boundary = 1; boundary <= count; boundary++) text = {text, levels[boundary] ? "1" : "0"};
    return text;
  endfunction

  // Each boundary after the loss is read, up to the first carrier that runs again.
  task automatic pvdd_loss(input int tick, input int clocks);
    logic [7:0] seen, expected;
    int last_tick, last;
    expected = '0;
    for (int lost = tick; lost < tick + clocks; lost++)
      expected[lost / CARRIER_TICKS + pvdd_acts_after(lost % CARRIER_TICKS)] = 1'b1;
    last_tick = tick + clocks - 1;
    last = last_tick / CARRIER_TICKS + pvdd_acts_after(last_tick % CARRIER_TICKS);
    seen = '0;

    wait_position(tick);
    pvdd_ok = 1'b0;
    fork
      begin
        repeat (clocks) @(negedge clk);
        pvdd_ok = 1'b1;
      end
      begin
        for (int boundary = 1; boundary <= last + 1; boundary++) begin
          wait_take();
          seen[boundary] = off_l;
        end
      end
    join
    check(seen === expected, $sformatf("PVDD lost for %0d clocks from tick %0d: off at boundaries %s, model %s",
                                       clocks, tick, boundaries(seen, last + 1), boundaries(expected, last + 1)));
    check(!off_l && soft == soft_code(0), $sformatf("PVDD lost for %0d clocks from tick %0d: restart at soft %b",
                                                 clocks, tick, soft));
  endtask

  task automatic test_every_tick;
    en = 1'b1;
    wait_take(2);
    for (int tick = 0; tick < CARRIER_TICKS; tick++) begin
      en_change(tick, 1'b0);
      en_change(tick, 1'b1);
    end
    for (int tick = 0; tick < CARRIER_TICKS; tick++) pvdd_loss(tick, 1);
    for (int tick = 0; tick < CARRIER_TICKS; tick++) pvdd_loss(tick, 101);
  endtask

  // MUTE RAMP
  // With ramp high the pump starts at enable and the channels READY_CARRIERS later, each at its own
  // carrier boundary with one carrier of mid code, whatever the codes. Disable stops each channel at
  // its own boundary.
  function automatic logic [63:0] mid_trace(input int shift);
    logic [63:0] trace;
    for (int p = 0; p < 64; p++) trace[p] = p >= shift && level(p - shift, MID_CODE, MID_CODE);
    return trace;
  endfunction

  task automatic test_ramp(input int shift);
    bit quiet;
    logic [63:0] right_first, left_codes;
    en = 1'b0;
    offset = 5'(shift);
    wait_take(3);
    ramp = 1'b1;
    present(29, 30, 2, 3);

    // Pump alone until ready
    wait_position(30);
    en = 1'b1;
    wait_take();
    quiet = 1'b1;
    for (int carrier = 0; carrier < READY_CARRIERS; carrier++) begin
      for (int p = 0; p < 64; p++) begin
        quiet &= off_l && !pwm_l && pump_clk == pump_level(p) && soft == soft_code(carrier);
        if (carrier > 0 || p >= shift) quiet &= off_r && !pwm_r;
        @(negedge clk);
      end
    end
    check(quiet && take, $sformatf("ramp, offset %0d: channels off and pump running for %0d carriers", shift,
                                   READY_CARRIERS));

    // First carrier at mid code, then the codes
    capture(1'b1);
    right_first = mid_trace(shift);
    check(level_l === mid_trace(0), $sformatf("ramp, offset %0d: left starts with a mid-code carrier, high %s",
                                               shift, spans(level_l, '1)));
    check((level_r & ~('1 >> (64 - shift))) === right_first,
          $sformatf("ramp, offset %0d: right starts at its boundary with a mid-code carrier, high %s", shift,
                    spans(level_r, '1)));
    capture();
    for (int p = 0; p < 64; p++) left_codes[p] = level(p, 29, 30);
    check(level_l === left_codes, $sformatf("ramp, offset %0d: the codes play from the second carrier", shift));

    // Disable
    wait_position(20);
    en = 1'b0;
    wait_take();
    check(off_l && !pwm_l && !pump_clk && (shift == 0 ? off_r : !off_r),
          $sformatf("ramp, offset %0d: left and pump stop at take", shift));
    quiet = 1'b1;
    for (int p = 1; p < 64; p++) begin
      @(negedge clk);
      quiet &= p < shift ? !off_r : off_r && !pwm_r;
    end
    check(quiet, $sformatf("ramp, offset %0d: right stops at its own boundary", shift));
    ramp = 1'b0;
    offset = 5'd16;
  endtask

  // A PVDD loss while the channels wait restarts the count.
  task automatic test_ramp_pvdd;
    int carriers;
    en = 1'b0;
    wait_take(3);
    ramp = 1'b1;
    en = 1'b1;
    wait_take(READY_CARRIERS / 2);
    wait_position(30);
    pvdd_ok = 1'b0;
    @(negedge clk);
    pvdd_ok = 1'b1;
    wait_take(2);
    carriers = 1;
    while (off_l && carriers < 2 * READY_CARRIERS) begin
      wait_take();
      carriers++;
    end
    check(carriers == READY_CARRIERS + 1, $sformatf("ramp after a PVDD loss: channels start %0d carriers on",
                                                     carriers));
    ramp = 1'b0;
  endtask

  // RESET
  // The first carrier after reset only samples en, so enable lands 64 clocks on. With ramp high the
  // pump starts there and the channels READY_CARRIERS carriers later.
  task automatic test_reset(input bit ramp_level);
    int clocks, pump_at, left_at;
    bit quiet;
    ramp = ramp_level;
    wait_position(40);
    rst_n = 1'b0;
    #1;
    check(off_l && off_r && !take && !pwm_l && !pwm_r && !pump_clk && soft == 2'b00 && !clip,
          $sformatf("asynchronous reset clears the outputs, ramp %0d", ramp_level));
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    clocks = 0;
    pump_at = -1;
    quiet = 1'b1;
    while (off_l && clocks < 64 * (READY_CARRIERS + 2)) begin
      @(negedge clk);
      clocks++;
      if (pump_clk && pump_at < 0) pump_at = clocks;
      if (off_l) quiet &= !pwm_l && !pwm_r && off_r && (clocks < 64 ? !pump_clk && !take : 1'b1);
      else quiet &= take;
    end
    left_at = ramp_level ? 64 * (READY_CARRIERS + 1) : 64;
    if (!ramp_level) pump_at = 64 + PUMP_RISE_TICK;
    check(quiet && clocks == left_at && pump_at == 64 + PUMP_RISE_TICK,
          $sformatf("ramp %0d: pump after reset at clock %0d, channels at clock %0d", ramp_level, pump_at, clocks));
    wait_take(2);
    ramp = 1'b0;
  endtask

  // MAIN
  initial begin
    $timeformat(-9, 1, " ns", 0);
    read_tone_codes();
    #0.1;
    rst_n = 1'b0;
    watch_unknown = 1'b1;
    #1;
    check(off_l && off_r && !take && !pwm_l && !pwm_r && !pump_clk && soft == 2'b00 && !clip, "reset values");
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    en = 1'b1;
    wait_take(2);
    test_edges();
    test_pump();
    test_clips();
    test_offsets();
    for (int index = 0; index < 5; index++) test_tone(tone_offsets[index]);
    test_sequence();
    test_pvdd();
    test_every_tick();
    test_ramp(16);
    test_ramp(0);
    test_ramp(31);
    test_ramp_pvdd();
    test_reset(1'b0);
    test_reset(1'b1);

    unknown_outputs = $countones(unknown_seen);
    check(unknown_outputs == 0, "no unknown output after reset");
    check(enabled_compared >= 5 * tone_carriers && carriers_compared > enabled_compared,
          $sformatf("model compared %0d carriers, %0d of them enabled", carriers_compared, enabled_compared));
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

  initial begin
    #20ms;
    $display("FAIL %t: bench timed out after %0d passed and %0d failed checks", $realtime, passed, failed);
    $stop(0);
  end

endmodule

`end_keywords
