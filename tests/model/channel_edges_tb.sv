// Testbench that holds one channel model at a fixed duty and reports the switch node at turn-on.

`timescale 1ns / 1ps

module channel_edges_tb;

  // RAILS AND TIMING
  localparam real V_PVDD = 1.8;
  localparam real V_VNEG = -1.8;
  localparam real RISE_DELAY = 3.7e-9;
  localparam real RISE_DEAD = 1.4e-9;
  localparam real FALL_DELAY = 3.4e-9;
  localparam real FALL_DEAD = 1.5e-9;
  localparam real RON_P = 0.7;
  localparam real RON_N = 0.68;
  localparam int  CARRIERS = 2000;  // 1.3 ms, the filter settled

  real switch_pf, diode_v;
  int  high_ticks;

  logic clk = 1'b0;
  logic pwm = 1'b0;
  logic off = 1'b1;
  real  v_load, i_pvdd, i_vneg;

  hd_channel_model dut (
      .clk(clk), .pwm(pwm), .off(off), .v_pvdd(V_PVDD), .v_vneg(V_VNEG),
      .rise_delay(RISE_DELAY), .rise_dead(RISE_DEAD), .fall_delay(FALL_DELAY), .fall_dead(FALL_DEAD),
      .ron_p(RON_P), .ron_n(RON_N), .diode_v(diode_v), .switch_cap(switch_pf * 1e-12),
      .jitter(0.0), .seed(64'd1), .v_load(v_load), .i_pvdd(i_pvdd), .i_vneg(i_vneg)
  );

  always #1 clk = ~clk;

  // The model sees pwm at the next rising clock and integrates that clock's edge from the inductor
  // current that it holds now.
  real rise_current, fall_current;
  int  tick = 0;

  initial begin
    if (!$value$plusargs("switch_pf=%f", switch_pf)) $fatal(1, "+switch_pf is missing");
    if (!$value$plusargs("diode_v=%f", diode_v)) $fatal(1, "+diode_v is missing");
    if (!$value$plusargs("high_ticks=%d", high_ticks)) $fatal(1, "+high_ticks is missing");
    repeat (4) @(negedge clk);
    off = 1'b0;
    repeat (64 * CARRIERS) begin
      @(negedge clk);
      if (tick == 0) rise_current = dut.i_filter;
      if (tick == high_ticks) fall_current = dut.i_filter;
      pwm = tick < high_ticks;
      tick = (tick + 1) % 64;
    end
    repeat (64) @(negedge clk);
    $display("rise_current = %.9e", rise_current);
    $display("fall_current = %.9e", fall_current);
    $display("turn_on_high = %.9e", dut.turn_on_high);
    $display("turn_on_low = %.9e", dut.turn_on_low);
    $finish;
  end

endmodule
