// ==============================================================================
// logic_tuner.sv  Notch tuner closed around the real-number model
// ==============================================================================

`timescale 1ns / 1ps

module logic_tuner;

  // ----------------------------------------------------------------------------
  // Settings
  // ----------------------------------------------------------------------------

  localparam real Pi            = 3.14159265358979;
  localparam real Period        = 62.5;              // ns
  localparam real ClockRate     = 16.0e6;
  localparam real Centre        = ClockRate / 4.0;
  localparam real BinOffset     = ClockRate / 128.0;
  localparam real FrequencyA    = Centre - BinOffset;
  localparam real FrequencyB    = Centre + BinOffset;
  localparam real ToneFrequency = 4.03125e6;
  localparam real ToneAmplitude = 0.25;              // V peak differential, -6 dBFS
  localparam real CommonMode    = 0.6;
  localparam real Detuning      = 0.10;
  localparam int  SourceSteps   = 8;                 // input updates a clock
  localparam int  BlockClocks   = 1024;
  localparam int  TunerBlock    = 1109;              // a block, its squaring and its decision
  localparam int  SettleLimit   = 1 << 18;
  localparam int  SettleWatch   = 1 << 16;           // clocks watched past the limit
  localparam int  HoldBlocks    = 4;

  // The tuner's floor is 2^10 on the sum of the four squared sums of a block,
  // each sum taken over the rounded 127-scale table and cut by six bits before
  // squaring. Blocks within 10% of it are not judged, because the reference
  // here does not cut the bits.
  localparam real Floor         = 1024.0;
  localparam real FloorMargin   = 1.1;
  localparam real DroppedScale  = 64.0;

  // ----------------------------------------------------------------------------
  // Tuner and model
  // ----------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       enable = 1'b0;
  logic [6:0] code_start = 7'd64;
  logic [6:0] code, model_code;
  logic       settled, dither, dither_en, dout;
  logic       tuner_bit;
  integer     code_value;

  // held code of the ringing, forced bits of the tuner
  logic       hold_code = 1'b0;
  logic [6:0] held_code = 7'd64;
  logic       force_bits = 1'b0;
  logic       forced_bit = 1'b0;

  real        inp = CommonMode;
  real        inn = CommonMode;

  always #(Period / 2.0) clk = ~clk;

  assign model_code      = hold_code ? held_code : code;
  assign tuner_bit       = force_bits ? forced_bit : dout;
  assign code_value      = int'(code);

  ctbpsd_model model (
    .clk(clk), .inp(inp), .inn(inn), .code(model_code),
    .dither(dither), .dither_en(dither_en), .dout(dout)
  );

  notch_tuner dut (
    .clk(clk), .rst_n(rst_n), .enable(enable), .bit_in(tuner_bit),
    .code_start(code_start), .code(code), .settled(settled),
    .dither(dither), .dither_en(dither_en)
  );

  // ----------------------------------------------------------------------------
  // Sources
  // ----------------------------------------------------------------------------

  real amplitude = 0.0;
  real frequency = ToneFrequency;
  real pulse     = 0.0;

  initial begin
    #(Period / SourceSteps / 2.0);
    forever begin
      inp = CommonMode + 0.5 * (pulse + amplitude * $sin(2.0 * Pi * frequency * $realtime * 1.0e-9));
      inn = 2.0 * CommonMode - inp;
      #(Period / SourceSteps);
    end
  end

  integer forced_sample = 0;

  always @(posedge clk) begin
    forced_bit    <= $cos(2.0 * Pi * FrequencyB * forced_sample / ClockRate + 0.3) > 0.0;
    forced_sample <= forced_sample + 1;
  end

  // ----------------------------------------------------------------------------
  // Reference energy of every block the tuner takes in, and its dither rule
  // ----------------------------------------------------------------------------

  real    plus_re = 0.0, plus_im = 0.0, minus_re = 0.0, minus_im = 0.0;
  real    block_reference = 0.0;
  real    window, bin_cos, bin_sin, sample_value, mixed_re, mixed_im;
  logic   block_pending = 1'b0;
  integer reference_hold = 0, expected_hold;
  logic   reference_locked = 1'b0;
  integer reference_turns = 0, reference_direction = 0, reference_code = 0;
  integer rule_blocks = 0, rule_below = 0, rule_unclear = 0, rule_misses = 0;
  integer dither_rises = 0;
  logic   dither_before = 1'b0;

  function automatic real nearest(input real value);
    nearest = value < 0.0 ? -$floor(0.5 - value) : $floor(value + 0.5);
  endfunction

  always @(posedge clk) begin
    if (!rst_n || !enable) begin
      plus_re        = 0.0;
      plus_im        = 0.0;
      minus_re       = 0.0;
      minus_im       = 0.0;
      block_pending    = 1'b0;
      reference_hold   = 0;
      reference_locked = 1'b0;
    end else if (dut.state == 2'd0) begin
      // judge the last block once its squaring is over, a clock late
      // because dither_en is registered
      if (block_pending && dut.sample == 10'd1) begin
        rule_blocks = rule_blocks + 1;
        if (block_reference < Floor / FloorMargin) begin
          expected_hold = HoldBlocks;
          rule_below    = rule_below + 1;
        end else if (block_reference > Floor * FloorMargin) begin
          expected_hold = reference_hold > 0 ? reference_hold - 1 : 0;
        end else begin
          expected_hold = int'(dut.hold);
          rule_unclear  = rule_unclear + 1;
        end
        if ((expected_hold != 0 || !reference_locked) != dither_en)
          rule_misses = rule_misses + 1;
        reference_hold = expected_hold;
        block_pending  = 1'b0;
      end

      // the bit times exp(-j pi n / 2), against exp(+-j 2 pi n / 128), with
      // the window and the bins rounded to 127 as in the tuner's table
      window       = 127.0 - nearest(127.0 * $cos(2.0 * Pi * dut.sample / BlockClocks));
      bin_cos      = nearest(127.0 * $cos(2.0 * Pi * dut.sample / 128.0));
      bin_sin      = nearest(127.0 * $sin(2.0 * Pi * dut.sample / 128.0));
      sample_value = tuner_bit ? window : -window;
      case (dut.sample[1:0])
        2'd0:    begin mixed_re =  sample_value; mixed_im = 0.0;           end
        2'd1:    begin mixed_re = 0.0;           mixed_im = -sample_value; end
        2'd2:    begin mixed_re = -sample_value; mixed_im = 0.0;           end
        default: begin mixed_re = 0.0;           mixed_im =  sample_value; end
      endcase
      plus_re  = plus_re  + mixed_re * bin_cos - mixed_im * bin_sin;
      plus_im  = plus_im  + mixed_im * bin_cos + mixed_re * bin_sin;
      minus_re = minus_re + mixed_re * bin_cos + mixed_im * bin_sin;
      minus_im = minus_im + mixed_im * bin_cos - mixed_re * bin_sin;
      if (dut.sample == 10'd1023) begin
        block_reference = (plus_re * plus_re + plus_im * plus_im
                        + minus_re * minus_re + minus_im * minus_im) / (DroppedScale * DroppedScale);
        block_pending   = 1'b1;
        plus_re         = 0.0;
        plus_im         = 0.0;
        minus_re        = 0.0;
        minus_im        = 0.0;
      end
    end

    // the dither also stays on from enable until the tuner first settles or
    // its code has turned back four times, counted here from the code itself
    if (!rst_n || !enable) begin
      reference_turns     = 0;
      reference_direction = 0;
    end else if (code_value != reference_code) begin
      if (reference_direction != 0 && (code_value > reference_code ? 1 : -1) != reference_direction)
        reference_turns = reference_turns + 1;
      reference_direction = code_value > reference_code ? 1 : -1;
    end
    reference_code = code_value;
    if (rst_n && enable && (dut.settled || reference_turns >= 4))
      reference_locked = 1'b1;
  end

  always @(negedge clk) begin
    if (dither_en && !dither_before)
      dither_rises <= dither_rises + 1;
    dither_before <= dither_en;
  end

  // ----------------------------------------------------------------------------
  // Reporting
  // ----------------------------------------------------------------------------

  integer failures = 0;

  task automatic report(input string name, input bit passed, input string detail);
    $display("case %s: %s (%s)", name, passed ? "pass" : "fail", detail);
    if (!passed)
      failures = failures + 1;
  endtask

  function automatic integer distance(input integer first, input integer second);
    distance = first > second ? first - second : second - first;
  endfunction

  function automatic string signed_step(input integer step);
    signed_step = step > 0 ? $sformatf("+%0d", step) : $sformatf("%0d", step);
  endfunction

  // ----------------------------------------------------------------------------
  // Free ringing of the model's resonator on a held code
  // ----------------------------------------------------------------------------

  // The model's DACs and noise are switched off, its state is cleared and a
  // one-clock pulse goes in. The loop's noise notch sits at the resonator's
  // f0, which the rising zero crossings of v1 give. The state is cleared
  // because a ringing left from the loop can grow into the output clip, which
  // lowers the frequency. v1 is read half a sub-step away from the model's
  // own updates. Zero means no ringing was found.

  localparam int  RingSettle  = 16;
  localparam int  RingCycles  = 64;
  localparam int  RingSamples = 32;      // reads of v1 a clock
  localparam real RingPulse   = 0.1;     // V differential

  task automatic ring_frequency(input integer held, output real found);
    real    previous, sample, crossing, first_crossing, last_crossing;
    integer crossings;
    @(negedge clk);
    hold_code         = 1'b1;
    held_code         = 7'(held);
    amplitude         = 0.0;
    model.feedback_on = 1'b0;
    model.noise_on    = 1'b0;
    for (integer index = 0; index < $size(model.state); index = index + 1)
      model.state[index] = 0.0;
    pulse = RingPulse;
    @(negedge clk);
    pulse = 0.0;
    repeat (RingSettle) @(posedge clk);

    #(Period / RingSamples / 2.0);
    previous       = model.v1;
    crossings      = 0;
    first_crossing = 0.0;
    last_crossing  = 0.0;
    for (integer n = 0; n < 8 * RingCycles * RingSamples && crossings <= RingCycles; n = n + 1) begin
      #(Period / RingSamples);
      sample = model.v1;
      if (previous < 0.0 && sample >= 0.0) begin
        crossing = $realtime - Period / RingSamples * sample / (sample - previous);
        if (crossings == 0)
          first_crossing = crossing;
        last_crossing = crossing;
        crossings     = crossings + 1;
      end
      previous = sample;
    end
    found = crossings > RingCycles ? RingCycles / ((last_crossing - first_crossing) * 1.0e-9) : 0.0;

    @(negedge clk);
    model.feedback_on = 1'b1;
    model.noise_on    = 1'b1;
  endtask

  // The code whose f0 lies nearest a target, by bisection, since f0 falls as
  // the code rises; -1 where the target lies outside the array's range
  task automatic code_for(input real target, output integer found, output real found_f0);
    integer low, high, middle;
    real    low_f0, high_f0, middle_f0;
    low  = 0;
    high = 127;
    ring_frequency(low, low_f0);
    ring_frequency(high, high_f0);
    found    = -1;
    found_f0 = 0.0;
    if (low_f0 > 0.0 && high_f0 > 0.0 && target <= low_f0 && target >= high_f0) begin
      while (high - low > 1) begin
        middle = (low + high) / 2;
        ring_frequency(middle, middle_f0);
        if (middle_f0 > target) begin
          low    = middle;
          low_f0 = middle_f0;
        end else begin
          high    = middle;
          high_f0 = middle_f0;
        end
      end
      found    = low_f0 - target < target - high_f0 ? low : high;
      found_f0 = found == low ? low_f0 : high_f0;
    end
    @(negedge clk);
    hold_code = 1'b0;
  endtask

  // ----------------------------------------------------------------------------
  // Runs of the tuner
  // ----------------------------------------------------------------------------

  // Reset, load the start code while disabled, then enable, all on falling edges
  task automatic start_tuner(input integer first_code);
    @(negedge clk);
    hold_code  = 1'b0;
    force_bits = 1'b0;
    enable     = 1'b0;
    rst_n      = 1'b0;
    code_start = 7'(first_code);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    enable = 1'b1;
  endtask

  // Settling from enable, judged on the code within one step of the best code
  // from the limit to the end of the watch. A forced first step takes a tone at
  // f_B in place of the bitstream until the code moves.
  integer first_step, settle_clocks, late_dither, final_code;

  task automatic settle_run(input integer first_code, input integer best, input bit force_first);
    integer last_outside, previous;
    start_tuner(first_code);
    force_bits   = force_first;
    first_step   = 0;
    last_outside = 0;
    late_dither  = 0;
    previous     = first_code;
    for (integer n = 1; n <= SettleLimit + SettleWatch; n = n + 1) begin
      @(negedge clk);
      if (first_step == 0 && code_value != previous) begin
        first_step = code_value > previous ? 1 : -1;
        force_bits = 1'b0;
      end
      if (force_bits && n >= 4 * TunerBlock)
        force_bits = 1'b0;
      if (distance(code_value, best) > 1)
        last_outside = n;
      if (n > SettleLimit && dither_en)
        late_dither = late_dither + 1;
    end
    settle_clocks = last_outside < SettleLimit ? last_outside : -1;
    final_code    = code_value;
  endtask

  function automatic string settle_detail(input integer best);
    if (settle_clocks >= 0)
      settle_detail = $sformatf("within one step after %0d clocks, final code %0d, best %0d",
                                settle_clocks, final_code, best);
    else
      settle_detail = $sformatf("more than one step off after %0d clocks, final code %0d, best %0d",
                                SettleLimit, final_code, best);
  endfunction

  // Tone at one bin, tuner from near an end: the code must reach that end and
  // stay there, every change one step
  task automatic saturation_run(input integer first_code, input integer end_code,
                                input real tone_at, output bit passed, output string detail);
    integer reached, left, jumps, previous;
    frequency = tone_at;
    amplitude = ToneAmplitude;
    start_tuner(first_code);
    reached  = -1;
    left     = 0;
    jumps    = 0;
    previous = first_code;
    for (integer n = 1; n <= 16 * TunerBlock; n = n + 1) begin
      @(negedge clk);
      if (distance(code_value, previous) > 1)
        jumps = jumps + 1;
      previous = code_value;
      if (code_value == end_code && reached < 0)
        reached = n;
      else if (code_value != end_code && reached >= 0)
        left = left + 1;
    end
    passed = reached >= 0 && reached <= 8 * TunerBlock && left == 0 && jumps == 0;
    if (reached >= 0)
      detail = $sformatf("from %0d, at %0d after %0d clocks, %0d clocks off it after, %0d jumps, final code %0d",
                         first_code, end_code, reached, left, jumps, code_value);
    else
      detail = $sformatf("from %0d, never at %0d, %0d jumps, final code %0d", first_code, end_code, jumps, code_value);
    frequency = ToneFrequency;
  endtask

  // Every output known, which two-state Verilator always reports; the random
  // start of every register stands in for unknowns there
  function automatic bit outputs_known();
    outputs_known = !$isunknown({code, settled, dither, dither_en});
  endfunction

  function automatic string known_word(input bit known);
    if (known)
      known_word = "known";
    else
      known_word = "unknown";
  endfunction

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  integer best, above, below, other_start, first_change, previous_code;
  real    best_f0, above_f0, below_f0;
  integer rule_start, below_start, rises_start, quiet_dither, misses_start, settle_wait;
  bit     passed, known;
  string  detail;

  initial begin
    // best code and starts from the model
    code_for(Centre, best, best_f0);
    code_for(Centre * (1.0 + Detuning), above, above_f0);
    code_for(Centre * (1.0 - Detuning), below, below_f0);
    amplitude = ToneAmplitude;
    $display("info: best code %0d by free ringing of the model, its f0 %0.1f kHz (%0.2f%% from 4 MHz)",
             best, best_f0 * 1.0e-3, 100.0 * (best_f0 / Centre - 1.0));
    $display("info: start codes %0d for +10%% and %0d for -10%%, their f0 %0.2f%% and %0.2f%% from 4 MHz",
             above, below, 100.0 * (above_f0 / Centre - 1.0), 100.0 * (below_f0 / Centre - 1.0));
    passed = best >= 0 && above >= 0 && below >= 0;
    report("starts_exist", passed, $sformatf("best %0d, +10%% start %0d, -10%% start %0d", best, above, below));
    if (!passed) begin
      $display("failures = %0d", failures);
      $finish(0);
    end

    // settling with the tone, from both starts
    settle_run(above, best, 1'b0);
    report("first_step_from_above", first_step == 1, $sformatf("step %s, expected +1", signed_step(first_step)));
    report("settles_from_above_with_tone", settle_clocks >= 0, settle_detail(best));
    report("dither_off_once_settled_with_tone", late_dither == 0,
           $sformatf("%0d clocks of dither in the %0d past the limit", late_dither, SettleWatch));

    settle_run(below, best, 1'b0);
    report("first_step_from_below", first_step == -1, $sformatf("step %s, expected -1", signed_step(first_step)));
    report("settles_from_below_with_tone", settle_clocks >= 0, settle_detail(best));

    // a wrong first decision
    settle_run(above, best, 1'b1);
    report("recovers_from_wrong_first_step", first_step == -1 && settle_clocks >= 0,
           $sformatf("first step %s, %0s", signed_step(first_step), settle_detail(best)));

    // no input, from both starts; the dither must come on at the floor
    amplitude    = 0.0;
    rule_start   = rule_blocks;
    below_start  = rule_below;
    misses_start = rule_misses;
    rises_start  = dither_rises;
    settle_run(above, best, 1'b0);
    report("settles_from_above_quiet", settle_clocks >= 0, settle_detail(best));
    report("dither_on_at_floor_quiet", dither_rises > rises_start && rule_misses == misses_start,
           $sformatf("%0d rises of dither_en, %0d of %0d blocks below the floor, %0d blocks against the rule",
                     dither_rises - rises_start, rule_below - below_start, rule_blocks - rule_start,
                     rule_misses - misses_start));

    // the tone back on at the settled code: once the tuner settles, the
    // dither must go off
    amplitude    = ToneAmplitude;
    quiet_dither = 0;
    misses_start = rule_misses;
    settle_wait  = 0;
    while (!settled && settle_wait < SettleLimit) begin
      @(negedge clk);
      settle_wait = settle_wait + 1;
    end
    for (integer n = 1; n <= 8 * TunerBlock; n = n + 1) begin
      @(negedge clk);
      if (dither_en)
        quiet_dither = quiet_dither + 1;
    end
    report("dither_off_with_tone", settled && quiet_dither == 0 && rule_misses == misses_start,
           $sformatf("settled after %0d clocks, then %0d clocks of dither in 8 blocks, %0d blocks against the rule, code %0d",
                     settle_wait, quiet_dither, rule_misses - misses_start, code));

    amplitude = 0.0;
    settle_run(below, best, 1'b0);
    report("settles_from_below_quiet", settle_clocks >= 0, settle_detail(best));
    amplitude = ToneAmplitude;

    // saturation at both ends
    saturation_run(124, 127, FrequencyA, passed, detail);
    report("saturates_at_127", passed, detail);
    saturation_run(3, 0, FrequencyB, passed, detail);
    report("saturates_at_0", passed, detail);

    // reset in the middle of a run, enable held high: the reset code at once,
    // then tuning from there
    other_start = above == 64 ? below : above;
    start_tuner(other_start);
    repeat (12 * TunerBlock) @(negedge clk);
    previous_code = code_value;
    #10 rst_n = 1'b0;
    #1 known = outputs_known();
    passed = code == 7'd64 && !settled && !dither_en;
    repeat (3) begin
      @(negedge clk);
      passed = passed && code == 7'd64;
      known  = known && outputs_known();
    end
    rst_n = 1'b1;
    first_change = 0;
    for (integer n = 1; n <= 8 * TunerBlock && first_change == 0; n = n + 1) begin
      @(negedge clk);
      known = known && outputs_known();
      if (code != 7'd64)
        first_change = code_value - 64;
    end
    report("reset_mid_run", passed && known && first_change >= -1 && first_change <= 1,
           $sformatf("code %0d before, reset code %0s, outputs %0s, first step after %s",
                     previous_code, passed ? "64" : "wrong", known_word(known), signed_step(first_change)));

    // disable in the middle of a run: the code follows code_start and holds
    repeat (8 * TunerBlock) @(negedge clk);
    previous_code = code_value;
    enable = 1'b0;
    @(negedge clk);
    passed = code == code_start && !settled && !dither_en;
    known  = outputs_known();
    for (integer n = 1; n <= 6 * TunerBlock; n = n + 1) begin
      @(negedge clk);
      passed = passed && code == code_start && !dither_en;
      known  = known && outputs_known();
    end
    code_start = 7'(best);
    @(negedge clk);
    passed = passed && code == 7'(best);
    enable = 1'b1;
    first_change = 0;
    for (integer n = 1; n <= 8 * TunerBlock && first_change == 0; n = n + 1) begin
      @(negedge clk);
      known = known && outputs_known();
      if (code_value != best)
        first_change = code_value - best;
    end
    report("disable_mid_run", passed && known && first_change >= -1 && first_change <= 1,
           $sformatf("code %0d before, %0s code_start while disabled, outputs %0s, first step after %s",
                     previous_code, passed ? "followed" : "did not follow", known_word(known),
                     signed_step(first_change)));

    // the dither rule over every block of the bench
    report("dither_follows_floor", rule_misses == 0,
           $sformatf("%0d blocks, %0d below the floor, %0d near it and not judged, %0d against the rule",
                     rule_blocks, rule_below, rule_unclear, rule_misses));

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
