// Real-number model of one power channel, its filter and its earpiece.

`timescale 1ns / 1ps

module hd_channel_model #(
    parameter int SUBSTEPS = 4,  // integration steps a master clock
    parameter int STREAM = 0     // jitter stream, one a channel
) (
    input  logic   clk,
    input  logic   pwm,         // from hd_pwm
    input  logic   off,         // from hd_pwm, both output devices off
    input  real    v_pvdd,      // channel PVDD pad
    input  real    v_vneg,      // channel VNEG pad
    input  real    rise_delay,  // s, PWM rise to the NMOS gate at its threshold
    input  real    rise_dead,   // s, NMOS gate off to PMOS gate on
    input  real    fall_delay,  // s, PWM fall to the PMOS gate at its threshold
    input  real    fall_dead,   // s, PMOS gate off to NMOS gate on
    input  real    ron_p,       // ohm, PVDD pad to out pad
    input  real    ron_n,       // ohm, out pad to VNEG pad
    input  real    diode_v,     // V beyond the rail while a body diode conducts
    input  real    switch_cap,  // F, out pad with both devices off
    input  real    jitter,      // s rms, added to the time of every PWM edge
    input  longint seed,        // of the jitter streams
    output real    v_load,      // across the earpiece
    output real    i_pvdd,      // mean current from the PVDD pad over the last clock
    output real    i_vneg       // mean current into the VNEG pad over the last clock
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
  localparam int DEAD = 2;  // both off, the node slews with the inductor current or a body diode holds it

  // Scheduled changes of the switch state, in seconds from the start of the current clock
  real pending_time[4];
  int  pending_state[4];
  int  pending = 0;
  int  state = DEAD;
  logic pwm_last = 1'b0;
  logic off_last = 1'b1;

  // NETWORK STATE
  real v_node = 0.0;    // switch node, carried across steps and clocks
  real i_filter = 0.0;  // inductor current out of the switch node
  real v_cap = 0.0;
  real i_ear = 0.0;
  real v_out = 0.0;

  // The node as each device last turned on, read by the testbenches
  real turn_on_high = 0.0;
  real turn_on_low = 0.0;

  // JITTER
  // xorshift64* seeded through splitmix64, then Box-Muller
  longint unsigned noise_state = 64'd0;
  bit seeded = 1'b0;

  function automatic longint unsigned splitmix(input longint unsigned value);
    value += 64'h9E3779B97F4A7C15;
    value = (value ^ (value >> 30)) * 64'hBF58476D1CE4E5B9;
    value = (value ^ (value >> 27)) * 64'h94D049BB133111EB;
    return value ^ (value >> 31);
  endfunction

  function automatic real uniform();  // in (0, 1]
    noise_state ^= noise_state >> 12;
    noise_state ^= noise_state << 25;
    noise_state ^= noise_state >> 27;
    return (real'((noise_state * 64'h2545F4914F6CDD1D) >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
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

  // SWITCH NODE
  // One interval in which the mode and the inductor current hold. It adds the node's integral (V s) to
  // area and the supply charges (A s) to from_p and into_n, and leaves v_node at the interval's end.
  task automatic hold(input int mode, input real span, input real v_p, input real v_n, inout real area,
                      inout real from_p, inout real into_n);
    real v_on, slope, low, high, limit, reach;
    if (mode == HIGH || mode == LOW) begin
      // The node's capacitance charges through the device from its rail.
      v_on = mode == HIGH ? v_p - i_filter * ron_p : v_n - i_filter * ron_n;
      if (mode == HIGH) from_p += switch_cap * (v_on - v_node) + span * i_filter;
      else into_n += switch_cap * (v_node - v_on) - span * i_filter;
      area += span * v_on;
      v_node = v_on;
      return;
    end

    // Both off: switch_cap dv/dt = -i_filter until a body diode clamps the node.
    low = v_n - diode_v;
    high = v_p + diode_v;
    if (v_node < low) v_node = low;
    if (v_node > high) v_node = high;
    slope = -i_filter / switch_cap;
    limit = slope > 0.0 ? high : low;
    reach = slope == 0.0 ? span : (limit - v_node) / slope;
    if (reach >= span) begin
      area += span * (v_node + 0.5 * slope * span);
      v_node += slope * span;
    end else begin
      area += reach * 0.5 * (v_node + limit) + (span - reach) * limit;
      if (limit == high) from_p += (span - reach) * i_filter;
      else into_n -= (span - reach) * i_filter;
      v_node = limit;
    end
  endtask

  always @(posedge clk) begin
    real start, stop, v_switch, area, from_p, into_n, sum_p, sum_n, cursor, shift;
    int  mode;

    if (!seeded) begin
      noise_state = splitmix(splitmix(seed) + longint'(STREAM));
      if (noise_state == 64'd0) noise_state = 64'h9E3779B97F4A7C15;
      seeded = 1'b1;
    end

    // EDGES
    // pwm and off as read here held over the clock that ends now, so a change seen now began one
    // clock ago, at time 0 of this step. Every edge moves by its own draw of the jitter.
    if (off) begin
      state = DEAD;
      pending = 0;
    end else if (off_last) begin
      shift = jitter * gaussian();
      schedule(pwm ? rise_delay + rise_dead + shift : fall_delay + fall_dead + shift, pwm ? HIGH : LOW);
    end else if (pwm && !pwm_last) begin
      shift = jitter * gaussian();
      schedule(rise_delay + shift, DEAD);
      schedule(rise_delay + rise_dead + shift, HIGH);
    end else if (!pwm && pwm_last) begin
      shift = jitter * gaussian();
      schedule(fall_delay + shift, DEAD);
      schedule(fall_delay + fall_dead + shift, LOW);
    end
    pwm_last <= pwm;
    off_last <= off;

    // INTEGRATION
    // Each step takes the switch node's exact mean over the step, with the inductor current held at its
    // value at the start of the step, so edges between steps keep their timing.
    sum_p = 0.0;
    sum_n = 0.0;
    for (int step = 0; step < SUBSTEPS; step++) begin
      start = step * STEP;
      stop = start + STEP;
      area = 0.0;
      from_p = 0.0;
      into_n = 0.0;
      cursor = start;
      mode = state;
      while (pending > 0 && pending_time[0] < stop) begin
        if (pending_time[0] > cursor) begin
          hold(mode, pending_time[0] - cursor, v_pvdd, v_vneg, area, from_p, into_n);
          cursor = pending_time[0];
        end
        if (pending_state[0] == HIGH && mode != HIGH) turn_on_high = v_node;
        if (pending_state[0] == LOW && mode != LOW) turn_on_low = v_node;
        mode = pending_state[0];
        for (int i = 1; i < pending; i++) begin
          pending_time[i-1] = pending_time[i];
          pending_state[i-1] = pending_state[i];
        end
        pending--;
      end
      hold(mode, stop - cursor, v_pvdd, v_vneg, area, from_p, into_n);
      state = mode;
      v_switch = area / STEP;
      sum_p += from_p;
      sum_n += into_n;

      // Filter node between the capacitor's ESR, the core loss resistor and the earpiece
      v_out = (i_filter + v_switch / R_CORE + v_cap / R_ESR - i_ear) / (1.0 / R_CORE + 1.0 / R_ESR);
      i_filter += STEP * (v_switch - v_out - R_SERIES * i_filter) / L_FILTER;
      v_cap += STEP * (v_out - v_cap) / (R_ESR * C_FILTER);
      i_ear += STEP * (v_out - R_EAR * i_ear) / L_EAR;
    end

    for (int i = 0; i < pending; i++) pending_time[i] -= TICK;
    i_pvdd <= sum_p / TICK;
    i_vneg <= sum_n / TICK;
    v_load <= v_out;
  end

endmodule
