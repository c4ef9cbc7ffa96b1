// ==============================================================================
// ctbpsd_model.sv  Real-number model of the analog top ctbpsd
// ==============================================================================

`timescale 1ns / 1fs

module ctbpsd_model #(
  parameter real ClockPeriod = 62.5e-9,
  parameter int  Substeps    = 16
) (
  input  logic       clk,
  input  real        inp,
  input  real        inn,
  input  logic [6:0] code,
  input  logic       dither,
  input  logic       dither_en,
  output logic       dout
);

  // Differential quantities throughout: a voltage is the p node minus the n
  // node, a current is the current into the p node minus that into the n node.
  // Each integrator is written as the inverting half circuit that the
  // differential equations describe: summing node x, capacitor voltage vc,
  // opamp output o. Its output o is v1n - v1p (v2n - v2p), so v1 = -o1.

  localparam int States  = 8;
  localparam int Inputs  = 2;
  localparam int Size    = States + Inputs;
  localparam int X1 = 0, VC1 = 1, M1 = 2, O1 = 3, X2 = 4, VC2 = 5, M2 = 6, O2 = 7;
  localparam int InputVoltage = 8, DacCurrent = 9;
  localparam real Pi = 3.14159265358979;
  localparam real StepNs = ClockPeriod / Substeps * 1.0e9;

  // ----------------------------------------------------------------------------
  // Parameters from the block simulations
  // ----------------------------------------------------------------------------

  real supply_v, output_common_v, output_low_v, output_high_v;
  real input_resistance_ohm, feedforward_resistance_ohm, feedback_resistance_ohm;
  real array_code0_f, array_switch_rc_s, array_lead_ohm, array_self0_f;
  real array_bit_f [7], array_self_bit_f [7];
  real opamp_gain [2], opamp_ft_hz [2], opamp_pole2_hz [2];
  real summing_capacitance_f [2], summing_conductance_s [2];
  real dac_rz_positive_a, dac_rz_negative_a, dac_hrz_positive_a, dac_hrz_negative_a;
  real dac_rz_start_s, dac_rz_stop_s, dac_hrz_start_s, dac_hrz_stop_s;
  real comparator_threshold_v, comparator_threshold_one_v, comparator_threshold_zero_v;
  real input_noise_v_rthz;

  real    table_value [string];
  string  parameter_file;

  function automatic real required(input string name);
    if (!table_value.exists(name))
      $fatal(1, "ctbpsd_model: parameter %s missing from %s", name, parameter_file);
    required = table_value[name];
    table_value.delete(name);
  endfunction

  // A number is an optional sign, digits with at most one point, and an
  // optional exponent: anything else on a line is garbled.
  function automatic bit is_number(input string text);
    int  index, digits;
    bit  point;
    index = 0;
    digits = 0;
    point = 1'b0;
    if (index < text.len() && (text[index] == "+" || text[index] == "-"))
      index++;
    while (index < text.len() && ((text[index] >= "0" && text[index] <= "9") || text[index] == ".")) begin
      if (text[index] == ".") begin
        if (point)
          return 1'b0;
        point = 1'b1;
      end else
        digits++;
      index++;
    end
    if (digits == 0)
      return 1'b0;
    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "+" || text[index] == "-"))
        index++;
      digits = 0;
      while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
        digits++;
        index++;
      end
      if (digits == 0)
        return 1'b0;
    end
    return index == text.len();
  endfunction

  task automatic read_parameters();
    int    file, line_number, start;
    string line, words [$];
    real   value;

    if (!$value$plusargs("params=%s", parameter_file))
      $fatal(1, "ctbpsd_model: no +params=FILE given");
    file = $fopen(parameter_file, "r");
    if (file == 0)
      $fatal(1, "ctbpsd_model: cannot open %s", parameter_file);

    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      line_number++;

      // words up to a comment
      words.delete();
      start = -1;
      for (int index = 0; index <= line.len(); index++) begin
        if (index == line.len() || line[index] == "#" || line[index] == " "
            || line[index] == "\t" || line[index] == "\n" || line[index] == "\r") begin
          if (start >= 0)
            words.push_back(line.substr(start, index - 1));
          start = -1;
          if (index < line.len() && line[index] == "#")
            break;
        end else if (start < 0)
          start = index;
      end

      if (words.size() == 0)
        continue;
      if (words.size() != 2 || !is_number(words[1]))
        $fatal(1, "ctbpsd_model: %s line %0d is not a name and a number: %s",
               parameter_file, line_number, line);
      if (table_value.exists(words[0]))
        $fatal(1, "ctbpsd_model: %s line %0d repeats %s", parameter_file, line_number, words[0]);
      void'($sscanf(words[1], "%f", value));
      table_value[words[0]] = value;
    end
    $fclose(file);

    supply_v                   = required("supply_v");
    output_common_v            = required("output_common_v");
    output_low_v               = required("output_low_v");
    output_high_v              = required("output_high_v");
    input_resistance_ohm       = required("input_resistance_ohm");
    feedforward_resistance_ohm = required("feedforward_resistance_ohm");
    feedback_resistance_ohm    = required("feedback_resistance_ohm");
    array_code0_f              = required("array_code0_f");
    for (int bit_index = 0; bit_index < 7; bit_index++)
      array_bit_f[bit_index]   = required($sformatf("array_bit%0d_f", bit_index));
    array_switch_rc_s          = required("array_switch_rc_s");
    array_lead_ohm             = required("array_lead_ohm");
    array_self0_f              = required("array_self0_f");
    for (int bit_index = 0; bit_index < 7; bit_index++)
      array_self_bit_f[bit_index] = required($sformatf("array_self_bit%0d_f", bit_index));
    for (int amp = 0; amp < 2; amp++) begin
      opamp_gain[amp]            = required($sformatf("opamp%0d_gain", amp + 1));
      opamp_ft_hz[amp]           = required($sformatf("opamp%0d_ft_hz", amp + 1));
      opamp_pole2_hz[amp]        = required($sformatf("opamp%0d_pole2_hz", amp + 1));
      summing_capacitance_f[amp] = required($sformatf("summing%0d_capacitance_f", amp + 1));
      summing_conductance_s[amp] = required($sformatf("summing%0d_conductance_s", amp + 1));
    end
    dac_rz_positive_a          = required("dac_rz_positive_a");
    dac_rz_negative_a          = required("dac_rz_negative_a");
    dac_hrz_positive_a         = required("dac_hrz_positive_a");
    dac_hrz_negative_a         = required("dac_hrz_negative_a");
    dac_rz_start_s             = required("dac_rz_start_s");
    dac_rz_stop_s              = required("dac_rz_stop_s");
    dac_hrz_start_s            = required("dac_hrz_start_s");
    dac_hrz_stop_s             = required("dac_hrz_stop_s");
    comparator_threshold_v     = required("comparator_threshold_v");
    comparator_threshold_one_v = required("comparator_threshold_one_v");
    comparator_threshold_zero_v = required("comparator_threshold_zero_v");
    input_noise_v_rthz         = required("input_noise_v_rthz");

    foreach (table_value[leftover])
      $fatal(1, "ctbpsd_model: unknown parameter %s in %s", leftover, parameter_file);

    // values the equations divide by, or that would make the loop meaningless
    if (supply_v <= 0.0 || output_high_v <= output_common_v || output_low_v >= output_common_v
        || input_resistance_ohm <= 0.0 || feedforward_resistance_ohm <= 0.0
        || feedback_resistance_ohm <= 0.0 || array_code0_f <= 0.0 || array_switch_rc_s < 0.0
        || array_lead_ohm <= 0.0 || array_self0_f < 0.0 || input_noise_v_rthz < 0.0)
      $fatal(1, "ctbpsd_model: %s holds a value out of range", parameter_file);
    for (int amp = 0; amp < 2; amp++)
      if (opamp_gain[amp] <= 1.0 || opamp_ft_hz[amp] <= 0.0 || opamp_pole2_hz[amp] <= 0.0
          || summing_capacitance_f[amp] <= 0.0 || summing_conductance_s[amp] < 0.0)
        $fatal(1, "ctbpsd_model: %s holds an opamp or summing-node value out of range",
               parameter_file);
    if (!(dac_rz_start_s >= 0.0 && dac_rz_stop_s > dac_rz_start_s && dac_hrz_start_s >= 0.0
          && dac_hrz_stop_s > dac_hrz_start_s && dac_rz_stop_s < 2.0 * ClockPeriod
          && dac_hrz_stop_s < 2.0 * ClockPeriod))
      $fatal(1, "ctbpsd_model: %s holds DAC pulse edges out of range", parameter_file);
  endtask

  // ----------------------------------------------------------------------------
  // Array capacitance and lead at a code
  // ----------------------------------------------------------------------------

  function automatic real array_capacitance(input logic [6:0] value);
    array_capacitance = array_code0_f;
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (value[bit_index])
        array_capacitance += array_bit_f[bit_index];
  endfunction

  // Every group's switch has one R_on C, so the switches act as one resistor
  // of R_on C / C(code) in series with the fixed rppd.
  function automatic real array_series_ohm(input logic [6:0] value);
    array_series_ohm = array_lead_ohm + array_switch_rc_s / array_capacitance(value);
  endfunction

  // The selected plates' parasitics and the switch junctions load the summing
  // node as well: the array's Y11 + Y12, taken as a capacitance to ground.
  function automatic real array_self_capacitance(input logic [6:0] value);
    array_self_capacitance = array_self0_f;
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (value[bit_index])
        array_self_capacitance += array_self_bit_f[bit_index];
  endfunction

  // ----------------------------------------------------------------------------
  // State equations
  // ----------------------------------------------------------------------------

  // integrator 1, with Cx1 the summing node's own capacitance plus the array's
  //   Cx1 dx1/dt = (vin - x1)/Rin + (o2 - x1)/R21 + i_dac - G1 x1 - i_c1
  //   C   dvc1/dt = i_c1,  i_c1 = (x1 - vc1 - o1)/R_series
  //   opamp A(s) = A0 / ((1 + s/wp)(1 + s/w2)), wp = wt/A0:
  //   dm1/dt = -wt x1 - wp m1,  do1/dt = w2 (m1 - o1)
  // integrator 2, fed by v1 = -o1
  //   Cx2 dx2/dt = (-o1 - x2)/R12 - G2 x2 - i_c2
  //   C   dvc2/dt = i_c2,  i_c2 = (x2 - vc2 - o2)/R_series
  //   dm2/dt = -wt x2 - wp m2,  do2/dt = w2 (m2 - o2)

  real system [Size][Size];
  real summing_total_f [2];

  task automatic build_system(input logic [6:0] value);
    real capacitance, series, wt, wp, w2, cx;
    int  x, vc, m, o;

    capacitance = array_capacitance(value);
    series      = array_series_ohm(value);
    for (int amp = 0; amp < 2; amp++)
      summing_total_f[amp] = summing_capacitance_f[amp] + array_self_capacitance(value);
    for (int row = 0; row < Size; row++) begin
      /*verilator unroll_disable*/
      for (int column = 0; column < Size; column++)
        system[row][column] = 0.0;
    end

    for (int amp = 0; amp < 2; amp++) begin
      x  = amp == 0 ? X1 : X2;
      vc = amp == 0 ? VC1 : VC2;
      m  = amp == 0 ? M1 : M2;
      o  = amp == 0 ? O1 : O2;
      cx = summing_total_f[amp];
      wt = 2.0 * Pi * opamp_ft_hz[amp];
      wp = wt / opamp_gain[amp];
      w2 = 2.0 * Pi * opamp_pole2_hz[amp];

      // capacitor branch
      system[x][x]   -= (1.0 / series + summing_conductance_s[amp]) / cx;
      system[x][vc]  += 1.0 / (series * cx);
      system[x][o]   += 1.0 / (series * cx);
      system[vc][x]  += 1.0 / (series * capacitance);
      system[vc][vc] -= 1.0 / (series * capacitance);
      system[vc][o]  -= 1.0 / (series * capacitance);

      // opamp
      system[m][x]   -= wt;
      system[m][m]   -= wp;
      system[o][m]   += w2;
      system[o][o]   -= w2;
    end

    // resistors into the summing nodes, and the DAC
    system[X1][X1]           -= (1.0 / input_resistance_ohm + 1.0 / feedback_resistance_ohm)
                                / summing_total_f[0];
    system[X1][InputVoltage] += 1.0 / (input_resistance_ohm * summing_total_f[0]);
    system[X1][O2]           += 1.0 / (feedback_resistance_ohm * summing_total_f[0]);
    system[X1][DacCurrent]   += 1.0 / summing_total_f[0];
    system[X2][X2]           -= 1.0 / (feedforward_resistance_ohm * summing_total_f[1]);
    system[X2][O1]           -= 1.0 / (feedforward_resistance_ohm * summing_total_f[1]);
  endtask

  // ----------------------------------------------------------------------------
  // Exact step over one sub-step
  // ----------------------------------------------------------------------------

  // The inputs are held over a sub-step, so exp([A B; 0 0] t) holds both the
  // state transition exp(A t) and the input matrix, the integral of
  // exp(A s) B over t. Scaling and squaring keeps the series short. The
  // summing nodes are fast (R_series Cx of tens of ps), and only an exact
  // step stays stable there at a sub-step of nanoseconds.

  real scaled [Size][Size], power_term [Size][Size], exponential [Size][Size];
  real product [Size][Size];

  task automatic multiply_into_product(input bit left_is_power, input bit right_is_scaled);
    real sum;
    for (int row = 0; row < Size; row++) begin
      /*verilator unroll_disable*/
      for (int column = 0; column < Size; column++) begin
        sum = 0.0;
        for (int inner = 0; inner < Size; inner++)
          sum += (left_is_power ? power_term[row][inner] : exponential[row][inner])
                 * (right_is_scaled ? scaled[inner][column] : exponential[inner][column]);
        product[row][column] = sum;
      end
    end
  endtask

  task automatic exponentiate(input real duration_s);
    real norm, row_sum, scale;
    int  squarings;

    norm = 0.0;
    for (int row = 0; row < Size; row++) begin
      /*verilator unroll_disable*/
      row_sum = 0.0;
      for (int column = 0; column < Size; column++)
        row_sum += (system[row][column] < 0.0 ? -system[row][column] : system[row][column]);
      norm = row_sum > norm ? row_sum : norm;
    end
    norm *= duration_s;
    if (!(norm < 1.0e30))
      $fatal(1, "ctbpsd_model: the state equations hold a value that is not finite");
    squarings = 0;
    while (norm > 0.25) begin
      norm /= 2.0;
      squarings++;
    end
    scale = duration_s / (2.0 ** squarings);

    // Taylor series, 16 terms at a norm of 0.25 or less
    for (int row = 0; row < Size; row++) begin
      /*verilator unroll_disable*/
      for (int column = 0; column < Size; column++) begin
        scaled[row][column]      = system[row][column] * scale;
        exponential[row][column] = (row == column) ? 1.0 : 0.0;
        power_term[row][column]  = (row == column) ? 1.0 : 0.0;
      end
    end
    for (int term = 1; term <= 16; term++) begin
      /*verilator unroll_disable*/
      multiply_into_product(1'b1, 1'b1);
      for (int row = 0; row < Size; row++)
        for (int column = 0; column < Size; column++) begin
          power_term[row][column]   = product[row][column] / term;
          exponential[row][column] += power_term[row][column];
        end
    end

    // exp(2 S) = exp(S)^2
    for (int pass = 0; pass < squarings; pass++) begin
      /*verilator unroll_disable*/
      multiply_into_product(1'b0, 1'b0);
      for (int row = 0; row < Size; row++)
        for (int column = 0; column < Size; column++)
          exponential[row][column] = product[row][column];
    end
  endtask

  // ----------------------------------------------------------------------------
  // DAC pulses
  // ----------------------------------------------------------------------------

  // Four pulses reach a period: RZ and HRZ of this edge's decision, and RZ and
  // HRZ of the last edge's, whose HRZ pulse runs t_d into this period. The
  // pulse edges are fixed against the clock, so the DAC term of every
  // sub-step is integrated exactly over the part of it that each pulse
  // covers, and t_d need not fall on a sub-step boundary.

  localparam int RzNow = 0, HrzNow = 1, RzBefore = 2, HrzBefore = 3;

  real step_s;
  real pulse_start_s [4], pulse_stop_s [4];

  real transition [128][States][States];
  real input_gain [128][States];
  real dac_gain [128][Substeps][4][States];
  bit  system_ready [128];

  task automatic prepare(input logic [6:0] value);
    real from_s, to_s, held [States], gain [States];

    build_system(value);
    exponentiate(step_s);
    for (int row = 0; row < States; row++) begin
      /*verilator unroll_disable*/
      for (int column = 0; column < States; column++)
        transition[value][row][column] = exponential[row][column];
      input_gain[value][row] = exponential[row][InputVoltage];
      held[row]              = exponential[row][DacCurrent];
    end

    for (int k = 0; k < Substeps; k++) begin
      /*verilator unroll_disable*/
      for (int pulse = 0; pulse < 4; pulse++) begin
        // part of the sub-step that the pulse covers, from its start
        from_s = pulse_start_s[pulse] - k * step_s;
        to_s   = pulse_stop_s[pulse] - k * step_s;
        from_s = from_s < 0.0 ? 0.0 : from_s;
        to_s   = to_s > step_s ? step_s : to_s;
        if (to_s <= from_s) begin
          for (int row = 0; row < States; row++)
            dac_gain[value][k][pulse][row] = 0.0;
        end else if (from_s <= 0.0 && to_s >= step_s) begin
          for (int row = 0; row < States; row++)
            dac_gain[value][k][pulse][row] = held[row];
        end else begin
          // held from from_s to to_s, then free to the end of the sub-step
          exponentiate(to_s - from_s);
          for (int row = 0; row < States; row++)
            gain[row] = exponential[row][DacCurrent];
          exponentiate(step_s - to_s);
          for (int row = 0; row < States; row++) begin
            dac_gain[value][k][pulse][row] = 0.0;
            for (int column = 0; column < States; column++)
              dac_gain[value][k][pulse][row] += exponential[row][column] * gain[column];
          end
        end
      end
    end
    system_ready[value] = 1'b1;
  endtask

  // ----------------------------------------------------------------------------
  // Seeded Gaussian noise
  // ----------------------------------------------------------------------------

  longint unsigned random_state;

  function automatic real uniform();
    // xorshift64*, the upper 53 bits scaled into (0, 1)
    longint unsigned scrambled;
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    scrambled = random_state * 64'h2545F4914F6CDD1D;
    uniform = (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    gaussian = $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * Pi * uniform());
  endfunction

  // ----------------------------------------------------------------------------
  // State, observed by benches
  // ----------------------------------------------------------------------------

  real state [States];
  real v1, v2;                // differential resonator outputs
  real least_headroom_v;      // nearest approach of any single-ended output to a rail
  bit  feedback_on;           // a bench may clear these after time 0
  bit  noise_on;

  real output_limit, noise_sigma, last_input;
  int  decision_now, decision_before;
  bit  started;

  initial begin
    read_parameters();

    // +seed=N, 1 when not given
    begin
      int seed;
      seed = 1;
      void'($value$plusargs("seed=%d", seed));
      random_state = 64'h9E3779B97F4A7C15 ^ (64'(seed) * 64'hD1B54A32D192ED03);
    end
    if (random_state == 0)
      random_state = 64'h1;

    step_s = ClockPeriod / Substeps;
    pulse_start_s[RzNow]     = dac_rz_start_s;
    pulse_stop_s[RzNow]      = dac_rz_stop_s;
    pulse_start_s[HrzNow]    = dac_hrz_start_s;
    pulse_stop_s[HrzNow]     = dac_hrz_stop_s;
    pulse_start_s[RzBefore]  = dac_rz_start_s - ClockPeriod;
    pulse_stop_s[RzBefore]   = dac_rz_stop_s - ClockPeriod;
    pulse_start_s[HrzBefore] = dac_hrz_start_s - ClockPeriod;
    pulse_stop_s[HrzBefore]  = dac_hrz_stop_s - ClockPeriod;
    for (int value = 0; value < 128; value++)
      system_ready[value] = 1'b0;

    // the outputs clip where either single-ended side reaches its swing limit
    output_limit = 2.0 * ((output_high_v - output_common_v) < (output_common_v - output_low_v)
                          ? (output_high_v - output_common_v) : (output_common_v - output_low_v));
    // white noise held over a sub-step: one-sided density e^2 = 2 sigma^2 h
    noise_sigma  = input_noise_v_rthz / $sqrt(2.0 * step_s);

    for (int index = 0; index < States; index++)
      state[index] = 0.0;
    v1               = 0.0;
    v2               = 0.0;
    least_headroom_v = output_common_v < supply_v - output_common_v ? output_common_v
                                                                    : supply_v - output_common_v;
    last_input       = inp - inn;
    decision_now     = 0;
    decision_before  = 0;
    started          = 1'b0;
    dout             = 1'b0;
    feedback_on      = 1'b1;
    noise_on         = 1'b1;
  end

  // ----------------------------------------------------------------------------
  // One sub-step
  // ----------------------------------------------------------------------------

  function automatic real clip(input real value, input real limit);
    clip = value > limit ? limit : (value < -limit ? -limit : value);
  endfunction

  function automatic real rz_current(input int decision);
    rz_current = decision > 0 ? dac_rz_positive_a : (decision < 0 ? dac_rz_negative_a : 0.0);
  endfunction

  function automatic real hrz_current(input int decision);
    hrz_current = decision > 0 ? dac_hrz_positive_a : (decision < 0 ? dac_hrz_negative_a : 0.0);
  endfunction

  task automatic advance(input int k);
    real input_voltage, current [4], next [States], headroom;
    logic [6:0] value;

    value = code;
    if (!system_ready[value])
      prepare(value);

    // the input is taken as the mean of its two ends of the sub-step
    input_voltage = 0.5 * (last_input + (inp - inn));
    last_input    = inp - inn;
    if (noise_on)
      input_voltage += noise_sigma * gaussian();

    current[RzNow]     = feedback_on ? rz_current(decision_now) : 0.0;
    current[HrzNow]    = feedback_on ? hrz_current(decision_now) : 0.0;
    current[RzBefore]  = feedback_on ? rz_current(decision_before) : 0.0;
    current[HrzBefore] = feedback_on ? hrz_current(decision_before) : 0.0;

    for (int row = 0; row < States; row++) begin
      next[row] = input_gain[value][row] * input_voltage;
      for (int pulse = 0; pulse < 4; pulse++)
        next[row] += dac_gain[value][k][pulse][row] * current[pulse];
      for (int column = 0; column < States; column++)
        next[row] += transition[value][row][column] * state[column];
    end

    // saturation at the measured swing
    next[M1] = clip(next[M1], output_limit);
    next[O1] = clip(next[O1], output_limit);
    next[M2] = clip(next[M2], output_limit);
    next[O2] = clip(next[O2], output_limit);
    for (int row = 0; row < States; row++)
      state[row] = next[row];

    v1 = -state[O1];
    v2 = -state[O2];
    headroom = output_common_v - 0.5 * (v1 < 0.0 ? -v1 : v1);
    if (supply_v - output_common_v - 0.5 * (v1 < 0.0 ? -v1 : v1) < headroom)
      headroom = supply_v - output_common_v - 0.5 * (v1 < 0.0 ? -v1 : v1);
    if (output_common_v - 0.5 * (v2 < 0.0 ? -v2 : v2) < headroom)
      headroom = output_common_v - 0.5 * (v2 < 0.0 ? -v2 : v2);
    if (supply_v - output_common_v - 0.5 * (v2 < 0.0 ? -v2 : v2) < headroom)
      headroom = supply_v - output_common_v - 0.5 * (v2 < 0.0 ? -v2 : v2);
    if (headroom < least_headroom_v)
      least_headroom_v = headroom;
  endtask

  // ----------------------------------------------------------------------------
  // Clock: comparator, HRZ register and sub-steps
  // ----------------------------------------------------------------------------

  // Every sub-step is exact for the state equations and the DAC pulses, so the
  // sub-steps only sample the input, the noise and the clipping. At 16 a
  // period (3.9 ns) a 4 MHz input loses 0.1 % of its amplitude, the noise is
  // white to 128 MHz, and 2^18 clocks run in about 5 s.

  // The last sub-step of a period runs at the rising edge itself, so the
  // comparator sees the state exactly at the edge. The other sub-steps are
  // timed from the edge.

  logic dither_q, dither_en_q;
  real  threshold;

  initial begin
    dither_q    = 1'b0;
    dither_en_q = 1'b0;
  end

  always @(posedge clk) begin
    if (started)
      advance(Substeps - 1);
    started = 1'b1;

    threshold = dither_en_q ? (dither_q ? comparator_threshold_one_v : comparator_threshold_zero_v)
                            : comparator_threshold_v;
    decision_before = decision_now;
    decision_now    = v1 > threshold ? 1 : -1;
  end

  // The HRZ register and dout take the decision at the falling edge, as do
  // the dither retiming flops.
  always @(negedge clk) begin
    dout        <= decision_now > 0;
    dither_q    <= dither;
    dither_en_q <= dither_en;
  end

  initial begin
    forever begin
      @(posedge clk);
      for (int k = 0; k < Substeps - 1; k++) begin
        #(StepNs);
        advance(k);
      end
    end
  end

endmodule
