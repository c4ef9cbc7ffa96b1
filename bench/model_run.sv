// ==============================================================================
// model_run.sv  Tuner and real-number modulator model with a sine source
// ==============================================================================

// Plusargs:
//   +params=FILE     model parameters (required)
//   +clocks=N        clocks to run (default 262144)
//   +seed=N          seed of the model's noise, read by the model (default 1)
//   +amplitude=V     peak differential input (default 0)
//   +frequency=HZ    input frequency (default 4.03125e6)
//   +start=CODE      tuner's code_start (default 64)
//   +hold=CODE       tuner off, code held at CODE
//   +bits=FILE       dout at each rising edge, one a line, after +skip=N clocks
//   +trace=FILE      "clock code" at clock 0 and at each code change
//   +ring=CODE       DACs off, code held, impulse in, f0 and Q from free ringing
// Results are printed as "name = value" lines.

`timescale 1ns / 1fs

module model_run;

  localparam real Pi          = 3.14159265358979;
  localparam real ClockPeriod = 62.5e-9;
  localparam int  Substeps    = 16;
  localparam real StepNs      = ClockPeriod / Substeps * 1.0e9;
  localparam real CommonMode  = 0.6;

  // ----------------------------------------------------------------------------
  // Settings
  // ----------------------------------------------------------------------------

  int    clocks = 262144, start_code = 64, hold_code = -1, ring_code = -1, skip = 0;
  real   amplitude = 0.0, frequency = 4.03125e6;
  string bits_path = "", trace_path = "";
  int    bits_file = 0, trace_file = 0;

  initial begin
    void'($value$plusargs("clocks=%d", clocks));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("start=%d", start_code));
    void'($value$plusargs("hold=%d", hold_code));
    void'($value$plusargs("ring=%d", ring_code));
    void'($value$plusargs("skip=%d", skip));
    void'($value$plusargs("bits=%s", bits_path));
    void'($value$plusargs("trace=%s", trace_path));

    if (clocks < 1 || skip < 0 || skip >= clocks)
      $fatal(1, "model_run: +clocks=%0d and +skip=%0d leave no clocks", clocks, skip);
    if (start_code < 0 || start_code > 127 || hold_code > 127 || ring_code > 127)
      $fatal(1, "model_run: a code lies outside 0 to 127");
    if (bits_path != "") begin
      bits_file = $fopen(bits_path, "w");
      if (bits_file == 0)
        $fatal(1, "model_run: cannot write %s", bits_path);
    end
    if (trace_path != "") begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0)
        $fatal(1, "model_run: cannot write %s", trace_path);
    end
  end

  // ----------------------------------------------------------------------------
  // Clock, tuner and model
  // ----------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       enable;
  logic [6:0] code_start, code, tuner_code;
  logic       settled, dither, dither_en, dout;
  real        inp = CommonMode, inn = CommonMode;

  always #(ClockPeriod * 0.5e9) clk = ~clk;

  logic tuning = 1'b0;

  assign enable     = tuning;
  assign code_start = ring_code >= 0 ? 7'(ring_code) : hold_code >= 0 ? 7'(hold_code) : 7'(start_code);
  assign code       = tuning ? tuner_code : code_start;

  notch_tuner tuner (
    .clk(clk), .rst_n(rst_n), .enable(enable), .bit_in(dout), .code_start(code_start),
    .code(tuner_code), .settled(settled), .dither(dither), .dither_en(dither_en)
  );

  ctbpsd_model #(.ClockPeriod(ClockPeriod), .Substeps(Substeps)) model (
    .clk(clk), .inp(inp), .inn(inn), .code(code), .dither(dither), .dither_en(dither_en),
    .dout(dout)
  );

  // Reset ends at the first falling edge. The tuner then takes code_start at
  // the next rising edge, with enable still low, and tunes from the one after,
  // so the model sees code_start from clock 0 on.
  initial begin
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    if (hold_code < 0 && ring_code < 0)
      #1 tuning = 1'b1;
  end

  // ----------------------------------------------------------------------------
  // Sine source
  // ----------------------------------------------------------------------------

  // Updated half a sub-step off the model's grid, so that every read of the
  // model sees one settled value.
  initial begin
    if (ring_code < 0) begin
      #(StepNs / 2.0);
      forever begin
        inp = CommonMode + 0.5 * amplitude * $sin(2.0 * Pi * frequency * $realtime * 1.0e-9);
        inn = 2.0 * CommonMode - inp;
        #(StepNs);
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Records
  // ----------------------------------------------------------------------------

  int   clock_count = 0;
  int   dither_clocks = 0;
  logic [6:0] last_code;

  always @(posedge clk) begin
    if (clock_count == 0) begin
      last_code = code;
      if (trace_file != 0)
        $fwrite(trace_file, "0 %0d\n", code);
    end else if (code != last_code) begin
      last_code = code;
      if (trace_file != 0)
        $fwrite(trace_file, "%0d %0d\n", clock_count, code);
    end
    if (bits_file != 0 && clock_count >= skip)
      $fwrite(bits_file, "%0d\n", dout);
    if (dither_en)
      dither_clocks++;
    clock_count++;

    if (clock_count == clocks && ring_code < 0) begin
      if (bits_file != 0)
        $fclose(bits_file);
      if (trace_file != 0)
        $fclose(trace_file);
      $display("clocks = %0d", clock_count);
      $display("final_code = %0d", code);
      $display("dither_clocks = %0d", dither_clocks);
      $display("headroom_mv = %.3f", model.least_headroom_v * 1.0e3);
      $finish;
    end
  end

  // ----------------------------------------------------------------------------
  // Free ringing
  // ----------------------------------------------------------------------------

  // A one-clock input pulse starts the ringing with the DACs off. v1 is read
  // every sub-step, half a step after the model updates it. Rising zero
  // crossings give the period, and a straight line through the logarithm of
  // each half cycle's peak gives the envelope's growth rate sigma, so
  // Q = -pi f0 / sigma is negative where the ringing grows.

  localparam int  RingSettle  = 16;       // clocks before the first crossing is taken
  localparam int  RingCycles  = 2000;     // rising crossings at most
  localparam real RingSpan    = 6.0;      // or until the envelope moved by e^6

  real previous_sample, before_previous, first_crossing, last_crossing, peak, peak_time;
  real first_log_peak, sum_t, sum_y, sum_tt, sum_ty, crossing, sample, f0, sigma, q, time_ns;
  int  crossings, peaks, index;

  initial begin
    if (ring_code >= 0) begin
      @(posedge clk);
      model.feedback_on = 1'b0;
      model.noise_on    = 1'b0;
      inp = CommonMode + 0.5e-6;
      inn = CommonMode - 0.5e-6;
      @(posedge clk);
      inp = CommonMode;
      inn = CommonMode;
      repeat (RingSettle) @(posedge clk);

      #(StepNs / 2.0);
      crossings       = 0;
      peaks           = 0;
      peak            = 0.0;
      peak_time       = 0.0;
      sum_t           = 0.0;
      sum_y           = 0.0;
      sum_tt          = 0.0;
      sum_ty          = 0.0;
      first_log_peak  = 0.0;
      previous_sample = model.v1;
      before_previous = previous_sample;
      index           = 0;
      forever begin
        #(StepNs);
        index++;
        sample  = model.v1;
        time_ns = index * StepNs;

        // peak of the half cycle: parabola through three samples
        if ((previous_sample < 0.0 ? -previous_sample : previous_sample)
              >= (sample < 0.0 ? -sample : sample)
            && (previous_sample < 0.0 ? -previous_sample : previous_sample)
              >= (before_previous < 0.0 ? -before_previous : before_previous)
            && (previous_sample > 0.0) == (sample > 0.0) && index > 1) begin
          real denominator, offset;
          denominator = before_previous - 2.0 * previous_sample + sample;
          offset = denominator != 0.0 ? 0.5 * (before_previous - sample) / denominator : 0.0;
          peak      = previous_sample - 0.25 * (before_previous - sample) * offset;
          peak      = peak < 0.0 ? -peak : peak;
          peak_time = time_ns - StepNs + offset * StepNs;
          if (peak > 0.0 && crossings > 0) begin
            if (peaks == 0)
              first_log_peak = $ln(peak);
            peaks++;
            sum_t  += peak_time;
            sum_y  += $ln(peak);
            sum_tt += peak_time * peak_time;
            sum_ty += peak_time * $ln(peak);
          end
        end

        // rising zero crossing, by linear interpolation
        if (previous_sample <= 0.0 && sample > 0.0) begin
          crossing = time_ns - StepNs * sample / (sample - previous_sample);
          if (crossings == 0)
            first_crossing = crossing;
          last_crossing = crossing;
          crossings++;
        end

        before_previous = previous_sample;
        previous_sample = sample;

        if (crossings >= RingCycles
            || (peaks > 64 && ($ln(peak) - first_log_peak > RingSpan
                               || first_log_peak - $ln(peak) > RingSpan)))
          break;
        if (index > RingCycles * 64 * Substeps)
          $fatal(1, "model_run: no ringing at code %0d", ring_code);
      end

      if (crossings < 16 || peaks < 32)
        $fatal(1, "model_run: only %0d crossings and %0d peaks at code %0d", crossings, peaks,
               ring_code);
      f0    = (crossings - 1) / ((last_crossing - first_crossing) * 1.0e-9);
      sigma = (peaks * sum_ty - sum_t * sum_y) / (peaks * sum_tt - sum_t * sum_t) * 1.0e9;
      q     = sigma != 0.0 ? -Pi * f0 / sigma : 1.0e12;
      $display("ring_code = %0d", ring_code);
      $display("ring_cycles = %0d", crossings - 1);
      $display("f0_hz = %.6e", f0);
      $display("q = %.2f", q);
      $finish;
    end
  end

endmodule
