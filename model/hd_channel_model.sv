// Real-number model of one power channel, its filter and its earpiece.

`timescale 1ns / 1ps

module hd_channel_model #(
    parameter int SUBSTEPS = 4  // integration steps a master clock
) (
    input  logic clk,
    input  logic pwm,         // from hd_pwm
    input  logic off,         // from hd_pwm, both output devices off
    input  real  v_pvdd,      // channel PVDD pad
    input  real  v_vneg,      // channel VNEG pad
    input  real  rise_delay,  // s, PWM rise to the NMOS gate at its threshold
    input  real  rise_dead,   // s, NMOS gate off to PMOS gate on
    input  real  fall_delay,  // s, PWM fall to the PMOS gate at its threshold
    input  real  fall_dead,   // s, PMOS gate off to NMOS gate on
    input  real  ron_p,       // ohm, PVDD pad to out pad
    input  real  ron_n,       // ohm, out pad to VNEG pad
    input  real  diode_v,     // V beyond the rail while a body diode carries the dead time
    output real  v_load,      // across the earpiece
    output real  i_pvdd,      // mean current from the PVDD pad over the last clock
    output real  i_vneg       // mean current into the VNEG pad over the last clock
);

  // BOARD
  // The filter and earpiece of the benches' board, with the output pin in series with the inductor
  localparam real TICK = 1.0 / 98.304e6;
  localparam real STEP = TICK / SUBSTEPS;
  localparam real L_FILTER = 22e-6;
  localparam real R_SERIES = 0.25 + 0.05;  // inductor DCR and output pin
  localparam real R_CORE = 4.2e3;          // across the inductor, Q = 20 at the carrier
  localparam real C_FILTER = 1e-6;
  localparam real R_ESR = 10e-3;
  localparam real R_EAR = 32.0;
  localparam real L_EAR = 20e-6;

  // SWITCH STATES
  localparam int LOW = 0;   // NMOS on
  localparam int HIGH = 1;  // PMOS on
  localparam int DEAD = 2;  // both off, a body diode or nothing conducts

  // Scheduled changes of the switch state, in seconds from the start of the current clock
  real pending_time[4];
  int  pending_state[4];
  int  pending = 0;
  int  state = DEAD;
  logic pwm_last = 1'b0;
  logic off_last = 1'b1;

  // NETWORK STATE
  real i_filter = 0.0;  // inductor current out of the switch node
  real v_cap = 0.0;
  real i_ear = 0.0;
  real v_out = 0.0;

  function automatic real node_voltage(input int mode, input real current, input real v_p, input real v_n,
                                       input real v_filter);
    if (mode == HIGH) return v_p - current * ron_p;
    if (mode == LOW) return v_n - current * ron_n;
    if (current > 0.0) return v_n - diode_v;
    if (current < 0.0) return v_p + diode_v;
    return v_filter;
  endfunction

  task automatic schedule(input real at, input int mode);
    // A later edge overrides what an earlier one still has pending after it.
    int kept = 0;
    for (int i = 0; i < pending; i++) begin
      if (pending_time[i] < at) begin
        pending_time[kept] = pending_time[i];
        pending_state[kept] = pending_state[i];
        kept++;
      end
    end
    if (kept < 4) begin
      pending_time[kept] = at;
      pending_state[kept] = mode;
      kept++;
    end
    pending = kept;
  endtask

  always @(posedge clk) begin
    real start, stop, v_switch, i_step, from_p, into_n, sum_p, sum_n;
    real time_high, time_low, time_dead, cursor;
    int  mode;

    // EDGES
    // pwm and off as read here held over the clock that ends now, so a change seen now began one
    // clock ago, at time 0 of this step.
    if (off) begin
      state = DEAD;
      pending = 0;
    end else if (off_last) begin
      schedule(pwm ? rise_delay + rise_dead : fall_delay + fall_dead, pwm ? HIGH : LOW);
    end else if (pwm && !pwm_last) begin
      schedule(rise_delay, DEAD);
      schedule(rise_delay + rise_dead, HIGH);
    end else if (!pwm && pwm_last) begin
      schedule(fall_delay, DEAD);
      schedule(fall_delay + fall_dead, LOW);
    end
    pwm_last <= pwm;
    off_last <= off;

    // INTEGRATION
    // Each step takes the switch node's mean over the step, so edges between steps keep their timing.
    sum_p = 0.0;
    sum_n = 0.0;
    for (int step = 0; step < SUBSTEPS; step++) begin
      start = step * STEP;
      stop = start + STEP;
      time_high = 0.0;
      time_low = 0.0;
      time_dead = 0.0;
      cursor = start;
      mode = state;
      while (pending > 0 && pending_time[0] < stop) begin
        if (pending_time[0] > cursor) begin
          if (mode == HIGH) time_high += pending_time[0] - cursor;
          else if (mode == LOW) time_low += pending_time[0] - cursor;
          else time_dead += pending_time[0] - cursor;
          cursor = pending_time[0];
        end
        mode = pending_state[0];
        for (int i = 1; i < pending; i++) begin
          pending_time[i-1] = pending_time[i];
          pending_state[i-1] = pending_state[i];
        end
        pending--;
      end
      if (mode == HIGH) time_high += stop - cursor;
      else if (mode == LOW) time_low += stop - cursor;
      else time_dead += stop - cursor;
      state = mode;

      v_switch = (time_high * node_voltage(HIGH, i_filter, v_pvdd, v_vneg, v_out)
                  + time_low * node_voltage(LOW, i_filter, v_pvdd, v_vneg, v_out)
                  + time_dead * node_voltage(DEAD, i_filter, v_pvdd, v_vneg, v_out)) / STEP;

      // Supply currents: the PMOS or its body diode on PVDD, the NMOS or its body diode on VNEG
      from_p = time_high * i_filter + (i_filter < 0.0 ? time_dead * i_filter : 0.0);
      into_n = -(time_low * i_filter + (i_filter > 0.0 ? time_dead * i_filter : 0.0));
      sum_p += from_p;
      sum_n += into_n;

      // Filter node between the capacitor's ESR, the core loss resistor and the earpiece
      v_out = (i_filter + v_switch / R_CORE + v_cap / R_ESR - i_ear) / (1.0 / R_CORE + 1.0 / R_ESR);
      i_step = i_filter + STEP * (v_switch - v_out - R_SERIES * i_filter) / L_FILTER;
      // With both devices off, the inductor current stops at zero instead of reversing.
      if (time_dead == STEP && ((i_filter > 0.0 && i_step < 0.0) || (i_filter < 0.0 && i_step > 0.0)))
        i_step = 0.0;
      i_filter = i_step;
      v_cap += STEP * (v_out - v_cap) / (R_ESR * C_FILTER);
      i_ear += STEP * (v_out - R_EAR * i_ear) / L_EAR;
    end

    for (int i = 0; i < pending; i++) pending_time[i] -= TICK;
    i_pvdd <= sum_p / TICK;
    i_vneg <= sum_n / TICK;
    v_load <= v_out;
  end

endmodule
