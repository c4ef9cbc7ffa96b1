// ==============================================================================
// notch_tuner.sv  Direct background notch tuning of the resonator
// ==============================================================================

module notch_tuner (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       bit_in,
  input  logic [6:0] code_start,
  output logic [6:0] code,
  output logic       settled,
  output logic       dither,
  output logic       dither_en
);

  `include "cosine_table.svh"

  // ----------------------------------------------------------------------------
  // Sizes
  // ----------------------------------------------------------------------------

  localparam int BlockBits   = 10;   // 1024 clocks a block
  localparam int SumBits     = 25;   // 512 terms of at most 254 x 127
  localparam int Dropped     = 6;    // bits dropped before squaring
  localparam int RootBits    = SumBits + 1 - Dropped;
  localparam int EnergyBits  = 48;
  localparam int MaxLogM     = 5;    // M from 1 to 32 blocks
  localparam int DeadShift   = 2;    // no step while 4 |nA - nB| <= nA + nB
  localparam int FloorBits   = 10;   // quiet block: nA + nB below 2^10; the model's noisiest idle block holds 10k
  localparam int HoldBlocks  = 4;    // blocks of dither after a quiet block
  localparam logic [15:0] DitherSeed = 16'hACE1;

  typedef enum logic [1:0] {Accumulate, Square, Decide} state_t;

  // ----------------------------------------------------------------------------
  // Signed cosine of a 1024-point phase
  // ----------------------------------------------------------------------------

  function automatic logic signed [7:0] cosine(input logic [9:0] phase);
    logic [7:0] index;
    logic [6:0] magnitude;
    index = phase[7:0];
    case (phase[9:8])
      2'd0: magnitude = quarter_cosine({1'b0, index});
      2'd1: magnitude = quarter_cosine(9'd256 - {1'b0, index});
      2'd2: magnitude = quarter_cosine({1'b0, index});
      default: magnitude = quarter_cosine(9'd256 - {1'b0, index});
    endcase
    if (phase[9:8] == 2'd1 || phase[9:8] == 2'd2)
      cosine = -$signed({1'b0, magnitude});
    else
      cosine = $signed({1'b0, magnitude});
  endfunction

  // ----------------------------------------------------------------------------
  // Quadrature mixing by fs/4 and the two bins at +-fs/128
  // ----------------------------------------------------------------------------

  // x = bit x exp(-j pi n / 2): I takes 1, 0, -1, 0 and Q takes 0, -1, 0, 1.
  // The bins at +fs/128 (f_B) and -fs/128 (f_A) then need four sums:
  //   sum_ic = sum w I cos, sum_qs = sum w Q sin, sum_qc = sum w Q cos,
  //   sum_is = sum w I sin
  //   X_B = (sum_ic + sum_qs) + j (sum_qc - sum_is)
  //   X_A = (sum_ic - sum_qs) + j (sum_qc + sum_is)

  state_t                      state;
  logic [BlockBits-1:0]        sample;
  logic signed [SumBits-1:0]   sum_ic, sum_qs, sum_qc, sum_is;

  logic [7:0]                  window;
  logic signed [7:0]           cos_term, sin_term;
  logic signed [16:0]          window_cos, window_sin;
  logic                        negate;
  logic signed [SumBits-1:0]   cos_sum, sin_sum;

  always_comb begin
    window     = 8'd127 - 8'(cosine(sample));
    cos_term   = cosine({sample[6:0], 3'b000});
    sin_term   = cosine({sample[6:0], 3'b000} - 10'd256);
    window_cos = $signed({1'b0, window}) * cos_term;
    window_sin = $signed({1'b0, window}) * sin_term;
    // I = +bit at n = 0 mod 4 and -bit at n = 2; Q = -bit at n = 1 and +bit at n = 3
    negate = bit_in ^ (sample[1:0] == 2'd0 || sample[1:0] == 2'd3);

    // even samples carry I, odd ones Q
    cos_sum = sample[0] ? sum_qc : sum_ic;
    sin_sum = sample[0] ? sum_qs : sum_is;
    cos_sum = negate ? cos_sum - SumBits'(window_cos) : cos_sum + SumBits'(window_cos);
    sin_sum = negate ? sin_sum - SumBits'(window_sin) : sin_sum + SumBits'(window_sin);
  end

  // ----------------------------------------------------------------------------
  // Serial squaring at the block end
  // ----------------------------------------------------------------------------

  // The energies are kept as their difference nA - nB and their total.

  logic [RootBits-1:0]           root, multiplier;
  logic [2*RootBits-1:0]         multiplicand;
  logic [1:0]                    root_select;
  logic                          root_loaded;
  logic [4:0]                    root_bit;
  logic signed [EnergyBits-1:0]  energy_difference;
  logic [EnergyBits-1:0]         energy_total;

  function automatic logic [RootBits-1:0] magnitude_of(input logic signed [SumBits:0] value);
    logic signed [SumBits:0] absolute;
    absolute = value < 0 ? -value : value;
    magnitude_of = absolute[SumBits:Dropped];
  endfunction

  // re_A = ic - qs, im_A = qc + is, re_B = ic + qs, im_B = qc - is
  logic signed [SumBits:0] left, right, combined;

  always_comb begin
    left     = root_select[0] ? {sum_qc[SumBits-1], sum_qc} : {sum_ic[SumBits-1], sum_ic};
    right    = root_select[0] ? {sum_is[SumBits-1], sum_is} : {sum_qs[SumBits-1], sum_qs};
    combined = (root_select == 2'd0 || root_select == 2'd3) ? left - right : left + right;
    root     = magnitude_of(combined);
  end

  // ----------------------------------------------------------------------------
  // Step decision
  // ----------------------------------------------------------------------------

  logic [2:0]              log_m;
  logic [5:0]              blocks;
  logic                    last_up, have_last;
  logic                    same_count;
  logic                    quiet_count;
  logic                    primed;          // a block above the floor has been dropped since enable
  logic [FloorBits:0]      block_energy, block_energy_next;
  logic signed [FloorBits+1:0] block_difference, block_difference_next;
  logic [EnergyBits-1:0]   partial, total_next;
  logic signed [EnergyBits-1:0] difference_next;
  logic                    block_below_floor;
  logic [2:0]              hold;
  logic [EnergyBits-1:0]   difference_magnitude;
  logic                    outside, want_up;

  always_comb begin
    difference_magnitude = energy_difference < 0 ? EnergyBits'(-energy_difference) : EnergyBits'(energy_difference);
    outside = {difference_magnitude, DeadShift'(0)} > {DeadShift'(0), energy_total};
    // More noise at f_A than at f_B puts the notch above 4 MHz: more capacitance
    want_up = energy_difference > 0;

    partial         = multiplier[0] ? EnergyBits'(multiplicand) : '0;
    total_next      = energy_total + partial;
    difference_next = root_select[1] ? energy_difference - partial : energy_difference + partial;

    // This block's nA + nB, saturated at the floor, and its nA - nB, which is
    // exact whenever the block stays below the floor
    block_energy_next = block_energy;
    if (!block_energy[FloorBits])
      block_energy_next = (partial >> FloorBits) != 0 ? {1'b1, FloorBits'(0)}
                                                      : block_energy + (FloorBits+1)'(partial);
    block_difference_next = root_select[1] ? block_difference - (FloorBits+2)'(partial)
                                           : block_difference + (FloorBits+2)'(partial);
    block_below_floor = !block_energy_next[FloorBits];
  end

  // ----------------------------------------------------------------------------
  // Quiet-channel dither
  // ----------------------------------------------------------------------------

  // A quiet or weak input locks the loop into a pattern with no energy at
  // either bin. A block below the floor, dithered or not, is left out of the
  // M blocks of a decision and turns the dither on for the next HoldBlocks
  // blocks. The LFSR runs from reset whether the dither is on or not.

  logic [15:0] lfsr;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lfsr <= DitherSeed;
    else
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
  end

  assign dither = lfsr[15];

  // An idle loop far from the notch can also run in a busy pattern whose
  // tones, well above the floor, set the two bins in place of its shaped
  // noise. The dither therefore stays on from enable until the tuner first
  // settles, or until the code has turned back ReversalsToLock times, which a
  // code that hops between the two codes either side of the notch does; only
  // the floor turns it on after that.
  localparam int ReversalsToLock = 4;
  logic       locked;
  logic [2:0] reversals;   // turns of the code's direction since enable, saturated
  logic       hopping;

  assign hopping = reversals >= 3'(ReversalsToLock);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked    <= 1'b0;
      dither_en <= 1'b0;
    end else begin
      locked    <= enable && (locked || settled || hopping);
      dither_en <= enable && (hold != 3'd0 || !(locked || settled || hopping));
    end
  end

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  // Estimator and step history back to their start
  task automatic clear();
    state             <= Accumulate;
    sample            <= '0;
    sum_ic            <= '0;
    sum_qs            <= '0;
    sum_qc            <= '0;
    sum_is            <= '0;
    root_select       <= '0;
    root_loaded       <= 1'b0;
    root_bit          <= '0;
    multiplier        <= '0;
    multiplicand      <= '0;
    energy_difference <= '0;
    energy_total      <= '0;
    blocks            <= '0;
    log_m             <= '0;
    last_up           <= 1'b0;
    have_last         <= 1'b0;
    same_count        <= 1'b0;
    quiet_count       <= 1'b0;
    settled           <= 1'b0;
    primed            <= 1'b0;
    reversals         <= '0;
    block_energy      <= '0;
    block_difference  <= '0;
    hold              <= '0;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clear();
      code <= 7'd64;
    end else if (!enable) begin
      clear();
      code <= code_start;
    end else begin
      case (state)
        Accumulate: begin
          if (sample[0] == 1'b0) begin
            sum_ic <= cos_sum;
            sum_is <= sin_sum;
          end else begin
            sum_qc <= cos_sum;
            sum_qs <= sin_sum;
          end
          sample <= sample + 1'b1;
          if (&sample) begin
            state       <= Square;
            root_select <= '0;
            root_loaded <= 1'b0;
          end
        end

        Square: begin
          if (!root_loaded) begin
            multiplicand <= (2*RootBits)'(root);
            multiplier   <= root;
            root_loaded  <= 1'b1;
            root_bit     <= '0;
          end else begin
            // one partial product a clock
            block_energy      <= block_energy_next;
            block_difference  <= block_difference_next;
            energy_total      <= total_next;
            energy_difference <= difference_next;
            multiplicand      <= multiplicand << 1;
            multiplier        <= multiplier >> 1;
            root_bit          <= root_bit + 1'b1;
            if (root_bit == 5'(RootBits - 1)) begin
              root_loaded <= 1'b0;
              root_select <= root_select + 1'b1;
              if (root_select == 2'd3) begin
                sum_ic           <= '0;
                sum_qs           <= '0;
                sum_qc           <= '0;
                sum_is           <= '0;
                block_energy     <= '0;
                block_difference <= '0;
                if (block_below_floor) begin
                  // take the block back out and dither the next ones
                  energy_total      <= total_next - EnergyBits'(block_energy_next);
                  energy_difference <= difference_next - EnergyBits'(block_difference_next);
                  hold              <= 3'(HoldBlocks);
                  state             <= Accumulate;
                end else begin
                  if (hold != 3'd0)
                    hold <= hold - 1'b1;
                  primed <= 1'b1;
                  if (!primed) begin
                    // the first block after enable holds the ringing of
                    // the modulator's state at its new notch: drop it
                    energy_total      <= '0;
                    energy_difference <= '0;
                    state             <= Accumulate;
                  end else if (blocks + 1'b1 >= (6'd1 << log_m)) begin
                    state  <= Decide;
                    blocks <= '0;
                  end else begin
                    state  <= Accumulate;
                    blocks <= blocks + 1'b1;
                  end
                end
              end
            end
          end
        end

        default: begin
          state             <= Accumulate;
          energy_difference <= '0;
          energy_total      <= '0;
          if (outside && !(want_up && code == 7'd127) && !(!want_up && code == 7'd0)) begin
            code        <= want_up ? code + 1'b1 : code - 1'b1;
            settled     <= 1'b0;
            quiet_count <= 1'b0;
            have_last   <= 1'b1;
            last_up     <= want_up;
            if (have_last && last_up != want_up) begin
              // a reversal: look longer
              if (!hopping)
                reversals <= reversals + 1'b1;
              if (log_m != 3'(MaxLogM))
                log_m <= log_m + 1'b1;
              same_count <= 1'b0;
            end else if (same_count) begin
              // two steps one way: look shorter
              if (log_m != 3'd0)
                log_m <= log_m - 1'b1;
              same_count <= 1'b0;
            end else begin
              same_count <= 1'b1;
            end
          end else begin
            quiet_count <= 1'b1;
            settled     <= quiet_count;
          end
        end
      endcase
    end
  end

endmodule
