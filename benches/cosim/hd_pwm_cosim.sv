// Up to three hd_pwm generators with their master clock and code file players, for d_cosim in ngspice.

`timescale 1ns / 1fs
`begin_keywords "1800-2009"

// CODE PLAYER
// One line a carrier (left_a left_b right_a right_b), lines starting with #
// skipped. The player moves to the next line on each take and holds
// mid-scale once the file runs out. A player whose plusarg is absent holds
// mid-scale from the start, for benches that use fewer boards.
module hd_code_player #(
    parameter int BOARD = 0
) (
    input  logic       clk,
    input  logic       take,
    output logic [5:0] left_a,
    output logic [5:0] left_b,
    output logic [5:0] right_a,
    output logic [5:0] right_b
);

  string code_path;
  int    code_file = 0;
  int    carriers_played = 0;

  initial {left_a, left_b, right_a, right_b} = {6'd16, 6'd16, 6'd16, 6'd16};

  task automatic next_pair;
    string line;
    int    a, b, c, d;
    while (code_file != 0) begin
      if ($fgets(line, code_file) == 0) begin
        $display("hd_pwm_cosim: %s ends after %0d carriers, holding mid-scale", code_path, carriers_played);
        $fclose(code_file);
        code_file = 0;
        {left_a, left_b, right_a, right_b} <= {6'd16, 6'd16, 6'd16, 6'd16};
      end else if (line.len() > 1 && line[0] != "#") begin
        if ($sscanf(line, "%d %d %d %d", a, b, c, d) != 4) begin
          $display("hd_pwm_cosim: cannot read codes from line '%s'", line);
          $finish(0);
        end
        {left_a, left_b, right_a, right_b} <= {6'(a), 6'(b), 6'(c), 6'(d)};
        carriers_played++;
        return;
      end
    end
  endtask

  initial begin
    #0;
    if ($value$plusargs($sformatf("codes%0d:%%s", BOARD), code_path)) begin
      code_file = $fopen(code_path, "r");
      if (code_file == 0) begin
        $display("hd_pwm_cosim: cannot open code file %s", code_path);
        $finish(0);
      end
      next_pair();
    end
  end

  always @(posedge clk) if (take) next_pair();

endmodule

module hd_pwm_cosim #(
    parameter int SOFT_QUARTER_START = 24,
    parameter int SOFT_FULL_START    = 48
) (
    input  logic [0:2]  control,  // rst_n, en, pvdd_ok
    output logic [0:23] status    // each board: pwm_l, pwm_r, off_l, pump_clk, soft[1], soft[0], clip, take
);

  localparam real CLOCK_HALF_NS = 1.0e3 / 98.304 / 2.0;

  // CLOCK
  // The clock is made here rather than in ngspice, so the analog solver never
  // has to place a breakpoint at each of its edges.
  logic clk = 1'b0;
  always #(CLOCK_HALF_NS) clk = ~clk;

  // SETTINGS
  int         offset_value;
  logic [4:0] offset;

  initial begin
    if (!$value$plusargs("offset:%d", offset_value)) offset_value = 16;
    offset = 5'(offset_value);
    if (!$test$plusargs("codes0:")) begin
      $display("hd_pwm_cosim: no +codes0:PATH given");
      $finish(0);
    end
  end

  // GENERATORS
  // Benches that compare runs place one board for each run, because the
  // Icarus image can run only one transient in an ngspice process.
  for (genvar board = 0; board < 3; board++) begin : boards
    logic [5:0] left_a, left_b, right_a, right_b;
    logic       pwm_l, pwm_r, off_l, pump_clk, clip, take;
    logic [1:0] soft;

    hd_code_player #(.BOARD(board)) player (
        .clk(clk),
        .take(take),
        .left_a(left_a),
        .left_b(left_b),
        .right_a(right_a),
        .right_b(right_b)
    );

    hd_pwm #(
        .SOFT_QUARTER_START(SOFT_QUARTER_START),
        .SOFT_FULL_START(SOFT_FULL_START)
    ) generator (
        .clk(clk),
        .rst_n(control[0]),
        .en(control[1]),
        .ramp(1'b0),
        .pvdd_ok(control[2]),
        .offset(offset),
        .left_a(left_a),
        .left_b(left_b),
        .right_a(right_a),
        .right_b(right_b),
        .take(take),
        .pwm_l(pwm_l),
        .pwm_r(pwm_r),
        .off_l(off_l),
        .off_r(),
        .pump_clk(pump_clk),
        .soft(soft),
        .clip(clip),
        .clip_clear(1'b0)
    );

    assign status[8*board +: 8] = {pwm_l, pwm_r, off_l, pump_clk, soft, clip, take};
  end

endmodule

`end_keywords
