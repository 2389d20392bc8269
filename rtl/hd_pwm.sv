// Asymmetric PWM generator for the two headphone channels and the charge pump clock.

`timescale 1ns / 1ps

// The port soft is a keyword from SystemVerilog 2012 on.
`begin_keywords "1800-2009"

module hd_pwm #(
    parameter int SOFT_QUARTER_START = 24,  // carriers at 1/16 size, must not exceed SOFT_FULL_START
    parameter int SOFT_FULL_START    = 48,  // carriers from enable to full size
    parameter int READY_CARRIERS     = 80   // carriers from enable to the channels' start with ramp high
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       ramp,     // mute ramp, tied high in normal use
    input  logic       pvdd_ok,  // from hd_pdet, asynchronous: PVDD is up
    input  logic [4:0] offset,
    input  logic [5:0] left_a,
    input  logic [5:0] left_b,
    input  logic [5:0] right_a,
    input  logic [5:0] right_b,
    output logic       take,
    output logic       pwm_l,
    output logic       pwm_r,
    output logic       off_l,
    output logic       off_r,
    output logic       pump_clk,
    output logic [1:0] soft,
    output logic       clip,
    input  logic       clip_clear
);

  localparam logic [5:0] MID_CODE = 6'd16;
  localparam int COUNT_TOP = SOFT_FULL_START > READY_CARRIERS ? SOFT_FULL_START : READY_CARRIERS + 1;
  localparam int COUNT_BITS = $clog2(COUNT_TOP + 1);

  // CARRIER COMPARE
  // The first half of a carrier is high once position + rise_code reaches 32,
  // the second half while position - 32 is below fall_code.
  function automatic logic carrier_high(input logic [5:0] position, input logic [5:0] rise_code,
                                        input logic [5:0] fall_code);
    if (!position[5]) return rise_code > {1'b0, ~position[4:0]};
    return fall_code > {1'b0, position[4:0]};
  endfunction

  // STATE
  logic [5:0] tick;              // left carrier position
  logic [5:0] tick_r;            // right carrier position
  logic [5:0] hold_left_a, hold_left_b, hold_right_a, hold_right_b;
  logic [5:0] use_left_a, use_left_b, use_right_a, use_right_b;
  logic [4:0] hold_offset;
  logic       hold_en;
  logic       hold_ramp;
  logic [1:0] pvdd_sync;         // synchroniser for pvdd_ok
  logic       pvdd_lost;         // PVDD was seen missing since the last sample
  logic       run;               // pump enabled
  logic       run_l;             // left channel switching
  logic       run_r;             // right channel switching, changes at its own carrier boundary
  logic       start_l;           // first carrier of the left channel after a mute ramp
  logic [COUNT_BITS-1:0] carriers;

  // NEXT TICK DECODE
  // Every output is a flop fed from state alone, so the pairs, en and offset
  // are sampled at tick 62 and the working pairs are loaded one tick ahead.
  logic [5:0] tick_next, tick_r_next, right_start, right_load_tick;
  logic       sample, left_load, right_load, boundary, right_boundary;
  logic       run_next, run_l_next, run_r_next, start_l_next, over;
  logic       ready, first_ahead, right_first;

  assign tick_next       = tick + 6'd1;
  assign right_start     = {1'b0, hold_offset};
  assign right_load_tick = right_start - 6'd1;

  assign sample         = tick_next == 6'd62;
  assign left_load      = tick_next == 6'd63;
  assign boundary       = tick_next == 6'd0;
  assign right_boundary = tick_next == right_start;
  assign right_load     = tick_next == right_load_tick;

  assign tick_r_next = right_boundary ? 6'd0 : tick_r + 6'd1;
  assign run_next    = boundary ? hold_en : run;

  // MUTE RAMP
  // With ramp high the channels stay off for READY_CARRIERS after enable while VNEG settles, and each
  // starts at its own carrier boundary with one carrier of mid code. A mid-code carrier starts half-way
  // through its low phase, where the steady inductor current passes its mean, so the filter starts in
  // its steady state. Each channel also stops at its own boundary, the same point of its carrier.
  assign ready        = !hold_ramp || carriers >= COUNT_BITS'(READY_CARRIERS);
  assign first_ahead  = hold_en && hold_ramp && carriers == COUNT_BITS'(READY_CARRIERS);
  assign run_l_next   = boundary ? hold_en && ready : run_l;
  assign start_l_next = boundary ? first_ahead : start_l;
  assign run_r_next   = right_boundary ? run_l_next : run_r;

  // With offset 0 the right pair is loaded at tick 63, before the left boundary has set start_l.
  assign right_first = right_load_tick == 6'd63 ? first_ahead : start_l;

  assign over = (left_a > 6'd32) || (left_b > 6'd32) || (right_a > 6'd32) || (right_b > 6'd32);

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick         <= 6'd0;
      tick_r       <= 6'd0;
      hold_left_a  <= 6'd0;
      hold_left_b  <= 6'd0;
      hold_right_a <= 6'd0;
      hold_right_b <= 6'd0;
      use_left_a   <= 6'd0;
      use_left_b   <= 6'd0;
      use_right_a  <= 6'd0;
      use_right_b  <= 6'd0;
      hold_offset  <= 5'd0;
      hold_en      <= 1'b0;
      hold_ramp    <= 1'b0;
      // Taken as present through reset: the synchroniser shows the real pin two clocks on, long
      // before the first sample.
      pvdd_sync    <= 2'b11;
      pvdd_lost    <= 1'b0;
      run          <= 1'b0;
      run_l        <= 1'b0;
      run_r        <= 1'b0;
      start_l      <= 1'b0;
      carriers     <= '0;
      take         <= 1'b0;
      pwm_l        <= 1'b0;
      pwm_r        <= 1'b0;
      off_l        <= 1'b1;
      off_r        <= 1'b1;
      pump_clk     <= 1'b0;
      soft         <= 2'b00;
      clip         <= 1'b0;
    end else begin
      tick    <= tick_next;
      tick_r  <= tick_r_next;
      run     <= run_next;
      run_l   <= run_l_next;
      run_r   <= run_r_next;
      start_l <= start_l_next;
      take    <= boundary;

      // PVDD PRESENCE
      // A missing PVDD counts as en low at the next sample, however short it was, so the pump and
      // the channels stop and the soft count starts again when PVDD is back.
      pvdd_sync <= {pvdd_sync[0], pvdd_ok};
      pvdd_lost <= !sample && (pvdd_lost || !pvdd_sync[1]);

      // INPUT SAMPLE
      // A code above 32 compares exactly like 32, so codes are held as they
      // come and only the clip flag records them.
      if (sample) begin
        hold_left_a  <= left_a;
        hold_left_b  <= left_b;
        hold_right_a <= right_a;
        hold_right_b <= right_b;
        hold_offset  <= offset;
        hold_en      <= en && pvdd_sync[1] && !pvdd_lost;
        hold_ramp    <= ramp;
      end

      // WORKING PAIRS
      if (left_load) begin
        use_left_a <= first_ahead ? MID_CODE : hold_left_a;
        use_left_b <= first_ahead ? MID_CODE : hold_left_b;
      end
      if (right_load) begin
        use_right_a <= right_first ? MID_CODE : hold_right_a;
        use_right_b <= right_first ? MID_CODE : hold_right_b;
      end

      // OUTPUTS
      off_l    <= !run_l_next;
      off_r    <= !run_r_next;
      pwm_l    <= run_l_next && carrier_high(tick_next, use_left_a, use_left_b);
      pwm_r    <= run_r_next && carrier_high(tick_r_next, use_right_a, use_right_b);
      pump_clk <= run_next && (tick_next >= 6'd8) && (tick_next < 6'd40);

      // A new clip wins over a clear in the same clock, so no event is lost.
      clip <= (clip && !clip_clear) || (sample && over);

      // SOFT START
      if (boundary) begin
        if (!hold_en) begin
          carriers <= '0;
          soft     <= 2'b00;
        end else begin
          if (carriers != COUNT_BITS'(COUNT_TOP)) carriers <= carriers + 1'b1;
          if (carriers < COUNT_BITS'(SOFT_QUARTER_START)) soft <= 2'b00;
          else if (carriers < COUNT_BITS'(SOFT_FULL_START)) soft <= 2'b01;
          else soft <= 2'b11;
        end
      end
    end
  end

endmodule

`end_keywords
