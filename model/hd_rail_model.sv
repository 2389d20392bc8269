// Real-number model of the PVDD supply and the pump rail VNEG that both channels share.

`timescale 1ns / 1ps

module hd_rail_model (
    input  logic clk,
    input  real  vdd,          // V, regulator output
    input  real  ripple_pp,    // V peak to peak, sine on the regulator output
    input  real  ripple_hz,
    input  real  pump_rout,    // ohm, VNEG against -PVDD at the regulator, the pump's own draw included
    input  real  i_pvdd,       // both channels' current from their PVDD pad
    input  real  i_vneg,       // both channels' current into their VNEG pad
    output real  v_pvdd_pad,
    output real  v_vneg_pad
);

  // BOARD
  localparam real TICK = 1.0 / 98.304e6;
  localparam real R_SOURCE = 50e-3;
  localparam real C_BULK = 10e-6;
  localparam real R_PIN_PVDD = 25e-3;  // double bond
  localparam real R_PIN_VNEG = 50e-3;
  localparam real C_HOLD = 2.2e-6;

  // Both start at their unloaded values.
  real    v_board = 0.0;
  real    v_hold = 0.0;
  bit     started = 1'b0;
  longint clocks = 0;

  // The pump is a source of -PVDD behind its output resistance, charging the hold capacitor. It sees
  // PVDD after the regulator's source resistance carries the channels' current; its own share of that
  // drop is part of pump_rout.
  always @(posedge clk) begin
    real v_source;
    if (!started) begin
      v_board = vdd;
      v_hold = -vdd;
      started <= 1'b1;
    end
    v_source = vdd + 0.5 * ripple_pp * $sin(6.283185307179586 * ripple_hz * TICK * real'(clocks));
    clocks++;
    v_board += TICK * ((v_source - v_board) / R_SOURCE - i_pvdd) / C_BULK;
    v_hold += TICK * ((-v_board - v_hold) / pump_rout + i_vneg) / C_HOLD;
    v_pvdd_pad <= v_board - R_PIN_PVDD * i_pvdd;
    v_vneg_pad <= v_hold + R_PIN_VNEG * i_vneg;
  end

endmodule
