// Behavioural model of both channels and the shared rail, driven by hd_pwm from a code file.

`timescale 1ns / 1ps

// The port soft of hd_pwm is a keyword from SystemVerilog 2012 on.
`begin_keywords "1800-2009"

module hd_model_top (
    input logic clk
);

  // SETTINGS
  // Every figure of the channels comes from the characterisation runs at the same corner, and the jitter
  // and its seed are the bench's input condition, so none has a default: a missing one stops the run. The
  // PVDD ripple is a test condition and defaults to none.
  real   vdd, rise_delay_ns, rise_dead_ns, fall_delay_ns, fall_dead_ns, ron_p, ron_n, diode_v, switch_pf, pump_rout;
  real   jitter_ps, ripple_mv, ripple_hz;
  int    seed, offset, skip, carriers;
  string code_path, out_path;
  bit    repeat_last;

  function automatic real need_real(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "hd_model: +%s is missing", name);
    return value;
  endfunction

  function automatic int need_int(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "hd_model: +%s is missing", name);
    return value;
  endfunction

  int codes_file, out_file;
  initial begin
    vdd = need_real("vdd");
    rise_delay_ns = need_real("rise_delay_ns");
    rise_dead_ns = need_real("rise_dead_ns");
    fall_delay_ns = need_real("fall_delay_ns");
    fall_dead_ns = need_real("fall_dead_ns");
    ron_p = need_real("ron_p");
    ron_n = need_real("ron_n");
    diode_v = need_real("diode_v");
    switch_pf = need_real("switch_pf");
    pump_rout = need_real("pump_rout");
    jitter_ps = need_real("jitter_ps");
    seed = need_int("seed");
    if (!$value$plusargs("ripple_mv=%f", ripple_mv)) ripple_mv = 0.0;
    if (!$value$plusargs("ripple_hz=%f", ripple_hz)) ripple_hz = 0.0;
    offset = need_int("offset");
    skip = need_int("skip");
    carriers = need_int("carriers");
    repeat_last = $test$plusargs("repeat");
    if (!$value$plusargs("codes=%s", code_path)) $fatal(1, "hd_model: +codes is missing");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "hd_model: +out is missing");
    if (offset < 0 || offset > 31) $fatal(1, "hd_model: +offset=%0d is outside 0 to 31", offset);
    if (skip < 0 || carriers < 1) $fatal(1, "hd_model: +skip must be at least 0 and +carriers at least 1");
    if (ron_p <= 0.0 || ron_n <= 0.0 || pump_rout <= 0.0 || vdd <= 0.0)
      $fatal(1, "hd_model: supply and resistances must be positive");
    if (rise_delay_ns < 0.0 || rise_dead_ns < 0.0 || fall_delay_ns < 0.0 || fall_dead_ns < 0.0)
      $fatal(1, "hd_model: delays and dead times must not be negative");
    if (switch_pf <= 0.0) $fatal(1, "hd_model: +switch_pf must be positive");
    if (jitter_ps < 0.0) $fatal(1, "hd_model: +jitter_ps must not be negative");
    if (ripple_mv < 0.0 || ripple_hz < 0.0 || (ripple_mv > 0.0 && ripple_hz == 0.0))
      $fatal(1, "hd_model: a PVDD ripple needs a positive +ripple_mv and +ripple_hz");
    if (ripple_mv > 0.0) $display("hd_model: PVDD ripple %.6g mVpp at %.6g Hz", ripple_mv, ripple_hz);
    codes_file = $fopen(code_path, "r");
    if (codes_file == 0) $fatal(1, "hd_model: cannot read the code file %s", code_path);
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "hd_model: cannot write %s", out_path);
    $fwrite(out_file, "# sample_rate_hz 1536000\n");
  end

  // CODES
  logic [5:0] left_a = 6'd16, left_b = 6'd16, right_a = 6'd16, right_b = 6'd16;
  int line_number = 0;

  task automatic next_codes;
    string line;
    int la, lb, ra, rb, count;
    forever begin
      if ($feof(codes_file) || $fgets(line, codes_file) == 0) begin
        if (repeat_last && line_number > 0) return;
        $fatal(1, "hd_model: the code file %s ends after %0d lines", code_path, line_number);
      end
      line_number++;
      if (line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n") continue;
      count = $sscanf(line, "%d %d %d %d", la, lb, ra, rb);
      if (count != 4 || la < 0 || lb < 0 || ra < 0 || rb < 0 || la > 63 || lb > 63 || ra > 63 || rb > 63)
        $fatal(1, "hd_model: %s line %0d is not four codes from 0 to 63", code_path, line_number);
      left_a = 6'(la);
      left_b = 6'(lb);
      right_a = 6'(ra);
      right_b = 6'(rb);
      return;
    end
  endtask

  // LOGIC
  logic rst_n = 1'b0;
  logic take, pwm_l, pwm_r, off_l, off_r, pump_clk, clip;
  logic [1:0] soft;
  int clocks = 0;

  hd_pwm logic_block (
      .clk(clk),
      .rst_n(rst_n),
      .en(1'b1),
      .ramp(1'b0),  // the records start at once; the ramp bench runs the mute ramp on transistors
      .pvdd_ok(1'b1),
      .offset(5'(offset)),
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
      .clip_clear(1'b0)
  );

  // CHANNELS AND RAIL
  real v_pvdd_pad, v_vneg_pad, v_load_l, v_load_r, i_pvdd_l, i_pvdd_r, i_vneg_l, i_vneg_r;

  hd_channel_model #(.STREAM(0)) left (
      .clk(clk), .pwm(pwm_l), .off(off_l), .v_pvdd(v_pvdd_pad), .v_vneg(v_vneg_pad),
      .rise_delay(rise_delay_ns * 1e-9), .rise_dead(rise_dead_ns * 1e-9),
      .fall_delay(fall_delay_ns * 1e-9), .fall_dead(fall_dead_ns * 1e-9),
      .ron_p(ron_p), .ron_n(ron_n), .diode_v(diode_v), .switch_cap(switch_pf * 1e-12),
      .jitter(jitter_ps * 1e-12), .seed(longint'(seed)),
      .v_load(v_load_l), .i_pvdd(i_pvdd_l), .i_vneg(i_vneg_l)
  );

  hd_channel_model #(.STREAM(1)) right (
      .clk(clk), .pwm(pwm_r), .off(off_r), .v_pvdd(v_pvdd_pad), .v_vneg(v_vneg_pad),
      .rise_delay(rise_delay_ns * 1e-9), .rise_dead(rise_dead_ns * 1e-9),
      .fall_delay(fall_delay_ns * 1e-9), .fall_dead(fall_dead_ns * 1e-9),
      .ron_p(ron_p), .ron_n(ron_n), .diode_v(diode_v), .switch_cap(switch_pf * 1e-12),
      .jitter(jitter_ps * 1e-12), .seed(longint'(seed)),
      .v_load(v_load_r), .i_pvdd(i_pvdd_r), .i_vneg(i_vneg_r)
  );

  hd_rail_model rail (
      .clk(clk), .vdd(vdd), .ripple_pp(ripple_mv * 1e-3), .ripple_hz(ripple_hz), .pump_rout(pump_rout),
      .i_pvdd(i_pvdd_l + i_pvdd_r), .i_vneg(i_vneg_l + i_vneg_r),
      .v_pvdd_pad(v_pvdd_pad), .v_vneg_pad(v_vneg_pad)
  );

  // RECORD
  // One sample a left carrier, the mean of each earpiece voltage over it, which nulls the carrier.
  int carrier = 0;
  int recorded = 0;
  real sum_l = 0.0, sum_r = 0.0;
  int ticks = 0;

  always @(posedge clk) begin
    clocks <= clocks + 1;
    if (clocks == 4) rst_n <= 1'b1;
    if (take) begin
      next_codes();
      if (carrier >= skip && ticks > 0) begin
        $fwrite(out_file, "%.9e %.9e\n", sum_l / ticks, sum_r / ticks);
        recorded++;
        if (recorded == carriers) begin
          $fclose(out_file);
          $finish;
        end
      end
      carrier <= carrier + 1;
      sum_l = 0.0;
      sum_r = 0.0;
      ticks = 0;
    end
    sum_l += v_load_l;
    sum_r += v_load_r;
    ticks++;
  end

endmodule

`end_keywords
