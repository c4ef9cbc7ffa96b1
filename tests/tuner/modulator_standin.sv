// ==============================================================================
// modulator_standin.sv  Behavioural bandpass loop driving the tuner's testbench
// ==============================================================================

// Normalised half circuit: R = 1, currents in units of I_u / 2. The resonator
// is lossy and runs exactly between clock edges (rotation of its state over
// piecewise-constant currents). The RZ current is +1.7071 v in the first half
// period after the decision and the HRZ current -0.7071 v in the second, both
// subtracted from the input, as in the top level.

`timescale 1ns / 1ps

module modulator_standin (
  input  logic       clk,
  input  logic [6:0] code,
  input  logic       dither,
  input  logic       dither_en,
  output logic       bit_out
);

  // ----------------------------------------------------------------------------
  // Settings, changed by the testbench
  // ----------------------------------------------------------------------------

  real    rc_frequency   = 3.8205e6;  // 1 / (2 pi R C_nom); best code 50
  real    tone_amplitude = 0.5;       // bitstream units, 0 dBFS = 1
  real    tone_frequency = 4.03125e6;
  real    quality        = 300.0;
  real    noise          = 1.0e-3;    // rms at the comparator, units of R I_u / 2
  real    dither_step    = 0.76;      // threshold shift, units of R I_u / 2
  integer seed           = 1;

  localparam real Pi         = 3.14159265358979;
  localparam real ClockRate  = 16.0e6;
  localparam real RzWeight   = 1.70710678;
  localparam real HrzWeight  = -0.70710678;
  localparam int  Substeps   = 8;

  real    v1, v2, time_s;
  integer decision;

  initial begin
    v1       = 0.0;
    v2       = 0.0;
    time_s   = 0.0;
    decision = 1;
    bit_out  = 1'b1;
  end

  // ----------------------------------------------------------------------------
  // Seeded Gaussian noise
  // ----------------------------------------------------------------------------

  function automatic real uniform();
    integer draw;
    draw = $random(seed);
    uniform = (draw & 32'h7fffffff) / 2147483648.0 + 1.0e-12;
  endfunction

  function automatic real gaussian();
    gaussian = $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * Pi * uniform());
  endfunction

  // ----------------------------------------------------------------------------
  // One clock period
  // ----------------------------------------------------------------------------

  real w0, angle, decay, current, shifted, rotated, input_current, step_s;
  integer k;

  // ----------------------------------------------------------------------------
  // Dither retimed on the falling edge, as in the analog top
  // ----------------------------------------------------------------------------

  logic dither_q = 1'b0, dither_en_q = 1'b0;
  real  threshold_shift;

  always @(negedge clk) begin
    dither_q    <= dither;
    dither_en_q <= dither_en;
  end

  always @(posedge clk) begin
    // current into the positive input node raises the effective v1
    threshold_shift = dither_en_q ? (dither_q ? dither_step : -dither_step) : 0.0;
    decision = (v1 + threshold_shift + noise * gaussian()) > 0.0 ? 1 : -1;
    bit_out <= decision > 0;

    w0     = 2.0 * Pi * rc_frequency / (0.70 + 0.0051 * code);
    step_s = 1.0 / ClockRate / Substeps;
    angle  = w0 * step_s;
    decay  = $exp(-angle / (2.0 * quality));
    for (k = 0; k < Substeps; k = k + 1) begin
      input_current = tone_amplitude * (2.0 / Pi) * $cos(2.0 * Pi * tone_frequency * (time_s + 0.5 * step_s));
      current = input_current - (k < Substeps / 2 ? RzWeight : HrzWeight) * decision;
      // dv1/dt = w0 (i - v2), dv2/dt = w0 v1: a rotation of (v1, v2 - i)
      shifted = v2 - current;
      rotated = decay * (v1 * $cos(angle) - shifted * $sin(angle));
      shifted = decay * (v1 * $sin(angle) + shifted * $cos(angle));
      v1      = rotated;
      v2      = shifted + current;
      time_s = time_s + step_s;
    end
  end

endmodule
