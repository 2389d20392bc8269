// Edge equations of the hd_pwm carriers for the logic testbench.

`timescale 1ns / 1ps

package hd_pwm_edges;

  // CARRIER
  localparam int CARRIER_TICKS  = 64;
  localparam int HALF_TICKS     = 32;
  localparam int TOP_CODE       = 32;
  localparam int PUMP_RISE_TICK = 8;
  localparam int PUMP_FALL_TICK = 40;

  // SAMPLING
  localparam int SAMPLE_TICK      = 62;  // the clock edge that starts this tick takes the inputs
  localparam int PVDD_SYNC_CLOCKS = 2;

  // SOFT START AND MUTE RAMP
  localparam int SOFT_QUARTER_START = 24;
  localparam int SOFT_FULL_START    = 48;
  localparam int READY_CARRIERS     = 80;
  localparam int MID_CODE           = 16;

  // CODES AND EDGES
  function automatic int clipped(input int code);
    return code > TOP_CODE ? TOP_CODE : code;
  endfunction

  function automatic int rise_tick(input int code_a);
    return HALF_TICKS - clipped(code_a);
  endfunction

  function automatic int fall_tick(input int code_b);
    return HALF_TICKS + clipped(code_b);
  endfunction

  function automatic bit level(input int position, input int code_a, input int code_b);
    return position >= rise_tick(code_a) && position < fall_tick(code_b);
  endfunction

  // RIGHT CARRIER
  // The right carrier of a sample starts offset ticks into the left one. Until then the right
  // channel runs on in its previous carrier, counted from the previous offset modulo a carrier,
  // so an offset raised at a sample lets the previous pulse start again.
  function automatic bit right_started(input int tick, input int offset);
    return tick >= offset;
  endfunction

  function automatic int right_position(input int tick, input int offset);
    return (tick - offset + CARRIER_TICKS) % CARRIER_TICKS;
  endfunction

  // The right channel starts and stops at its own carrier boundary, each carrier following the left
  // carrier in which it starts.
  function automatic bit right_running(input int tick, input int offset, input bit running,
                                       input bit running_before);
    return right_started(tick, offset) ? running : running_before;
  endfunction

  // PUMP CLOCK
  function automatic bit pump_level(input int tick);
    return tick >= PUMP_RISE_TICK && tick < PUMP_FALL_TICK;
  endfunction

  // SOFT START
  function automatic logic [1:0] soft_code(input int enabled_carrier);
    if (enabled_carrier < SOFT_QUARTER_START) return 2'b00;
    if (enabled_carrier < SOFT_FULL_START) return 2'b01;
    return 2'b11;
  endfunction

  // With ramp high a channel switches from enabled carrier READY_CARRIERS on, and plays the pair
  // (MID_CODE, MID_CODE) in that first carrier whatever its codes.
  function automatic bit channel_running(input int enabled_carrier, input bit ramp);
    return !ramp || enabled_carrier >= READY_CARRIERS;
  endfunction

  function automatic bit channel_start(input int enabled_carrier, input bit ramp);
    return ramp && enabled_carrier == READY_CARRIERS;
  endfunction

  function automatic int played_code(input int code, input bit start);
    return start ? MID_CODE : code;
  endfunction

  // ENABLE AND PVDD
  // A change is placed in the tick in which its new value is first present. It acts at the start
  // of the next carrier or of the one after, with en, offset and the codes taken together.
  function automatic bit sampled(input int tick);
    return tick == SAMPLE_TICK - 1;
  endfunction

  function automatic int en_acts_after(input int tick);
    return tick < SAMPLE_TICK ? 1 : 2;
  endfunction

  // Every tick of a PVDD loss counts once it is through the synchroniser, however short the loss.
  function automatic int pvdd_acts_after(input int tick);
    return tick + PVDD_SYNC_CLOCKS < SAMPLE_TICK ? 1 : 2;
  endfunction

endpackage
