// ==============================================================================
// tb_notch_tuner.sv  Self-checking testbench of the notch tuner
// ==============================================================================

`timescale 1ns / 1ps

module tb_notch_tuner;

  localparam real Pi          = 3.14159265358979;
  localparam real ClockRate   = 16.0e6;
  localparam real FrequencyA  = ClockRate / 4.0 - ClockRate / 128.0;
  localparam real FrequencyB  = ClockRate / 4.0 + ClockRate / 128.0;
  localparam int  SettleLimit = 262144;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       enable = 1'b0;
  logic [6:0] code_start = 7'd64;
  logic [6:0] code;
  logic       settled, dither, dither_en;
  logic       loop_bit, tone_bit, use_tone, use_constant;

  always #31.25 clk = ~clk;

  modulator_standin loop (
    .clk(clk), .code(code), .dither(dither), .dither_en(dither_en), .bit_out(loop_bit)
  );

  notch_tuner dut (
    .clk(clk), .rst_n(rst_n), .enable(enable), .bit_in(use_constant ? 1'b1 : use_tone ? tone_bit : loop_bit),
    .code_start(code_start), .code(code), .settled(settled),
    .dither(dither), .dither_en(dither_en)
  );

  // ----------------------------------------------------------------------------
  // Synthetic tone, sign of a cosine
  // ----------------------------------------------------------------------------

  real    tone_frequency = FrequencyA;
  integer tone_sample = 0;

  always @(posedge clk) begin
    tone_bit    <= $cos(2.0 * Pi * tone_frequency * tone_sample / ClockRate + 0.3) > 0.0;
    tone_sample <= tone_sample + 1;
  end

  // ----------------------------------------------------------------------------
  // Helpers
  // ----------------------------------------------------------------------------

  integer failures = 0;

  task automatic report(input string name, input bit passed, input string detail);
    $display("case %s: %s (%s)", name, passed ? "pass" : "fail", detail);
    if (!passed)
      failures = failures + 1;
  endtask

  task automatic start(input logic [6:0] first_code, input bit tone);
    rst_n        = 1'b0;
    enable       = 1'b0;
    use_tone     = tone;
    use_constant = 1'b0;
    code_start = first_code;
    loop.v1    = 0.0;
    loop.v2    = 0.0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    enable = 1'b1;
  endtask

  function automatic integer code_for(input real frequency);
    code_for = $rtoi((loop.rc_frequency / frequency - 0.70) / 0.0051 + 0.5);
  endfunction

  function automatic integer best_code();
    real error, best_error;
    best_error = 1.0e9;
    best_code  = 0;
    for (integer c = 0; c < 128; c = c + 1) begin
      error = loop.rc_frequency / (0.70 + 0.0051 * c) - 4.0e6;
      error = error < 0.0 ? -error : error;
      if (error < best_error) begin
        best_error = error;
        best_code  = c;
      end
    end
  endfunction

  // The first code change after enable: +1, -1, or 0 if none within the limit
  task automatic first_step(output integer step, input integer limit);
    logic [6:0] previous;
    previous = code;
    step   = 0;
    for (integer n = 0; n < limit && step == 0; n = n + 1) begin
      @(posedge clk);
      #1;
      if (code != previous)
        step = code > previous ? 1 : -1;
    end
  endtask

  // Clocks until the code stays within one step of best, or -1, and the
  // clocks of dither in the last quarter of the run
  integer dithered;

  task automatic settle(output integer clocks, input integer best);
    integer last_outside, distance;
    last_outside = 0;
    dithered     = 0;
    for (integer n = 1; n <= SettleLimit; n = n + 1) begin
      @(posedge clk);
      #1;
      distance = code > best ? code - best : best - code;
      if (distance > 1)
        last_outside = n;
      if (n > SettleLimit - SettleLimit / 4 && dither_en)
        dithered = dithered + 1;
    end
    clocks = last_outside < SettleLimit ? last_outside : -1;
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  integer best, step, clocks, above, below;

  initial begin
    best  = best_code();
    above = code_for(1.10 * 4.0e6);
    below = code_for(0.90 * 4.0e6);
    $display("info: best code %0d, +10%% start code %0d, -10%% start code %0d", best, above, below);

    // first step from both starts
    start(above, 1'b0);
    first_step(step, 4 * 1104);
    report("first_step_from_above", step == 1, $sformatf("step %0d, expected +1", step));

    start(below, 1'b0);
    first_step(step, 4 * 1104);
    report("first_step_from_below", step == -1, $sformatf("step %0d, expected -1", step));

    // quadrature estimator, a tone at one bin only, in both orders
    tone_frequency = FrequencyA;
    start(7'd64, 1'b1);
    first_step(step, 4 * 1104);
    report("tone_at_a_steps_up", step == 1, $sformatf("step %0d", step));
    tone_frequency = FrequencyB;
    first_step(step, 8 * 1104);
    report("then_tone_at_b_steps_down", step == -1, $sformatf("step %0d", step));

    tone_frequency = FrequencyB;
    start(7'd64, 1'b1);
    first_step(step, 4 * 1104);
    report("tone_at_b_steps_down", step == -1, $sformatf("step %0d", step));
    tone_frequency = FrequencyA;
    first_step(step, 8 * 1104);
    report("then_tone_at_a_steps_up", step == 1, $sformatf("step %0d", step));

    // saturation at both ends of the code
    tone_frequency = FrequencyA;
    start(7'd127, 1'b1);
    repeat (6 * 1104) @(posedge clk);
    report("holds_at_127", code == 7'd127, $sformatf("code %0d", code));

    tone_frequency = FrequencyB;
    start(7'd0, 1'b1);
    repeat (6 * 1104) @(posedge clk);
    report("holds_at_0", code == 7'd0, $sformatf("code %0d", code));

    // settling from both starts
    start(above, 1'b0);
    settle(clocks, best);
    report("settles_from_above", clocks >= 0, $sformatf("%0d clocks, final code %0d", clocks, code));
    report("dither_off_once_settled_with_tone", dithered == 0,
           $sformatf("%0d clocks of dither in the last %0d", dithered, SettleLimit / 4));

    start(below, 1'b0);
    settle(clocks, best);
    report("settles_from_below", clocks >= 0, $sformatf("%0d clocks, final code %0d", clocks, code));

    // a wrong first decision, forced by a tone at f_B during the first block
    tone_frequency = FrequencyB;
    start(above, 1'b1);
    first_step(step, 4 * 1104);
    use_tone = 1'b0;
    settle(clocks, best);
    report("settles_after_wrong_first_step", step == -1 && clocks >= 0,
           $sformatf("first step %0d, %0d clocks, final code %0d", step, clocks, code));

    // a bitstream with no energy at either bin: dither on, and no step
    start(above, 1'b0);
    use_constant = 1'b1;
    first_step(step, 16 * 1104);
    report("below_floor_takes_no_step", step == 0 && code == above,
           $sformatf("step %0d, code %0d", step, code));
    report("dither_on_below_floor", dither_en === 1'b1, $sformatf("dither_en %b", dither_en));

    // dither off again once the loop's blocks are above the floor: the dither
    // stays on until the tuner first settles, then only the floor turns it on
    use_constant = 1'b0;
    use_tone     = 1'b0;
    for (integer n = 0; n < SettleLimit && !settled; n = n + 1)
      @(posedge clk);
    repeat (6 * 1104) @(posedge clk);
    report("dither_off_above_floor", settled === 1'b1 && dither_en === 1'b0,
           $sformatf("settled %b, dither_en %b", settled, dither_en));

    // a quiet channel from rest, from both starts
    loop.tone_amplitude = 0.0;
    start(above, 1'b0);
    settle(clocks, best);
    report("settles_from_above_quiet_input", clocks >= 0, $sformatf("%0d clocks, final code %0d", clocks, code));

    start(below, 1'b0);
    settle(clocks, best);
    report("settles_from_below_quiet_input", clocks >= 0, $sformatf("%0d clocks, final code %0d", clocks, code));

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
