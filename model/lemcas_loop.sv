// LEMCAS behavioural loop

`timescale 1ns / 1ps

module lemcas_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  real        x,
    input  logic       cal_en,
    input  logic       dither,
    output logic       y1,
    output logic [6:0] t
);

  localparam real REFERENCE_V = 0.4;
  localparam int SECTIONS = 9;

  // Parameters, ideal unless a file is given
  real gain_db[3];
  real ratio[3][2];
  real gm[3];
  real load[3];
  real feedback[3];
  real slew_current[3];
  real phase_time;
  real latch_offset;
  real threshold[7];
  real white_rms;
  real flicker_rms;
  longint unsigned seed;

  // Derived coefficients
  real pole[3];
  real weight[3][2];
  real tau[3];
  real slew_rate[3];
  real knee[3];
  real section_pole[SECTIONS];
  real section_drive[SECTIONS];

  // Loop state
  real v1_start, v2_start, v3_start;
  real v1, v2, v3;
  real last_y1, last_y2;
  real flicker_state[SECTIONS];
  longint unsigned random_state;
  logic spare_valid;
  real spare_gaussian;

  // Parameter names of the file
  localparam int NAMES = 32;
  string names[NAMES] = '{
      "int1_gain_db", "int1_ratio", "int1_gm", "int1_load", "int1_feedback", "int1_slew_current",
      "int2_gain_db", "int2_ratio", "int2_dac_ratio", "int2_gm", "int2_load", "int2_feedback",
      "int2_slew_current",
      "int3_gain_db", "int3_ratio_y1", "int3_ratio_flash", "int3_gm", "int3_load", "int3_feedback",
      "int3_slew_current",
      "phase_time", "latch_offset",
      "flash_threshold_0", "flash_threshold_1", "flash_threshold_2", "flash_threshold_3",
      "flash_threshold_4", "flash_threshold_5", "flash_threshold_6",
      "noise_white_rms", "noise_flicker_rms", "noise_seed"
  };

  function automatic void set_ideal();
    for (int i = 0; i < 3; i++) begin
      gain_db[i] = 400.0;
      gm[i] = 1.0e3;
      load[i] = 1.0e-12;
      feedback[i] = 1.0;
      slew_current[i] = 1.0e3;
    end
    ratio[0][0] = 0.25;
    ratio[0][1] = 0.0;
    ratio[1][0] = 1.0;
    ratio[1][1] = 0.5;
    ratio[2][0] = 0.5;
    ratio[2][1] = 0.5;
    phase_time = 24.0e-9;
    latch_offset = 0.0;
    for (int k = 0; k < 7; k++) threshold[k] = (k - 3) / 7.0;
    white_rms = 0.0;
    flicker_rms = 0.0;
    seed = 64'd1;
  endfunction

  function automatic void store(string name, real value);
    case (name)
      "int1_gain_db": gain_db[0] = value;
      "int1_ratio": ratio[0][0] = value;
      "int1_gm": gm[0] = value;
      "int1_load": load[0] = value;
      "int1_feedback": feedback[0] = value;
      "int1_slew_current": slew_current[0] = value;
      "int2_gain_db": gain_db[1] = value;
      "int2_ratio": ratio[1][0] = value;
      "int2_dac_ratio": ratio[1][1] = value;
      "int2_gm": gm[1] = value;
      "int2_load": load[1] = value;
      "int2_feedback": feedback[1] = value;
      "int2_slew_current": slew_current[1] = value;
      "int3_gain_db": gain_db[2] = value;
      "int3_ratio_y1": ratio[2][0] = value;
      "int3_ratio_flash": ratio[2][1] = value;
      "int3_gm": gm[2] = value;
      "int3_load": load[2] = value;
      "int3_feedback": feedback[2] = value;
      "int3_slew_current": slew_current[2] = value;
      "phase_time": phase_time = value;
      "latch_offset": latch_offset = value;
      "flash_threshold_0": threshold[0] = value;
      "flash_threshold_1": threshold[1] = value;
      "flash_threshold_2": threshold[2] = value;
      "flash_threshold_3": threshold[3] = value;
      "flash_threshold_4": threshold[4] = value;
      "flash_threshold_5": threshold[5] = value;
      "flash_threshold_6": threshold[6] = value;
      "noise_white_rms": white_rms = value;
      "noise_flicker_rms": flicker_rms = value;
      "noise_seed": seed = longint'(value);
      default: $fatal(1, "lemcas_loop: unknown parameter %s", name);
    endcase
  endfunction

  // Split a line at blanks, dropping everything from # on
  function automatic void split_words(string line, ref string words[$]);
    string word;
    byte character;
    words.delete();
    word = "";
    for (int i = 0; i < line.len(); i++) begin
      character = line[i];
      if (character == "#") break;
      if (character == " " || character == "\t" || character == "\n" || character == "\r") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else word = {word, string'(character)};
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

  // Accept a decimal number with an optional exponent, nothing else
  function automatic bit is_number(string word);
    int i, digits, exponent_digits;
    i = 0;
    digits = 0;
    exponent_digits = 0;
    if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
    while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin i++; digits++; end
    if (i < word.len() && word[i] == ".") begin
      i++;
      while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
      i++;
      if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
      while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin i++; exponent_digits++; end
      if (exponent_digits == 0) return 1'b0;
    end
    return i == word.len();
  endfunction

  // Read "name value" lines; blank lines and comments from # on are skipped
  function automatic void read_parameters(string path);
    int file, line_number;
    string line;
    string words[$];
    real value;
    int seen[string];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lemcas_loop: cannot open the parameter file %s", path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      split_words(line, words);
      if (words.size() == 0) continue;
      if (words.size() != 2 || !is_number(words[1]) || $sscanf(words[1], "%g", value) != 1)
        $fatal(1, "lemcas_loop: %s line %0d is not a name and a number: %s", path, line_number, line);
      if (seen.exists(words[0])) $fatal(1, "lemcas_loop: %s sets %s twice", path, words[0]);
      seen[words[0]] = 1;
      store(words[0], value);
    end
    $fclose(file);

    foreach (names[i])
      if (!seen.exists(names[i])) $fatal(1, "lemcas_loop: %s has no value for %s", path, names[i]);
  endfunction

  // Check that every value can be used
  function automatic void check_parameters();
    for (int i = 0; i < 3; i++) begin
      if (!(gain_db[i] > 0.0)) $fatal(1, "lemcas_loop: int%0d gain must be positive in dB", i + 1);
      if (!(gm[i] > 0.0 && load[i] > 0.0 && slew_current[i] > 0.0))
        $fatal(1, "lemcas_loop: int%0d gm, load and slew current must be positive", i + 1);
      if (!(feedback[i] > 0.0 && feedback[i] <= 1.0))
        $fatal(1, "lemcas_loop: int%0d feedback factor must lie in (0, 1]", i + 1);
    end
    if (!(phase_time > 0.0)) $fatal(1, "lemcas_loop: phase_time must be positive");
    if (!(white_rms >= 0.0 && flicker_rms >= 0.0)) $fatal(1, "lemcas_loop: noise must not be negative");
    for (int k = 1; k < 7; k++)
      if (!(threshold[k] > threshold[k-1])) $fatal(1, "lemcas_loop: flash thresholds must rise");
  endfunction

  // Each integrator follows the charge balance of a switched-capacitor integrator
  // whose amplifier has DC gain A, with branch ratios r_j = Cs_j / Cf and S their sum:
  //   v[n] = ((1 + 1/A) v[n-1] + sum_j r_j u_j) / (1 + (1 + S)/A)
  // so the pole is (1 + 1/A) / (1 + (1 + S)/A), about 1 - S/A.
  function automatic void derive();
    real gain, total, denominator;

    for (int i = 0; i < 3; i++) begin
      gain = 10.0 ** (gain_db[i] / 20.0);
      total = ratio[i][0] + ratio[i][1];
      denominator = 1.0 + (1.0 + total) / gain;
      pole[i] = (1.0 + 1.0 / gain) / denominator;
      weight[i][0] = ratio[i][0] / denominator;
      weight[i][1] = ratio[i][1] / denominator;
      tau[i] = load[i] / (gm[i] * feedback[i]);
      slew_rate[i] = 2.0 * slew_current[i] / load[i] / REFERENCE_V;
      knee[i] = slew_rate[i] * tau[i];
    end

    // Flicker as equal-variance first-order sections, two a decade from 1 kHz
    for (int k = 0; k < SECTIONS; k++) begin
      section_pole[k] = $exp(-2.0 * 3.141592653589793 * 1.0e3 * 10.0 ** (k / 2.0) / 16.0e6);
      section_drive[k] = flicker_rms * $sqrt((1.0 - section_pole[k] ** 2) / SECTIONS);
    end
  endfunction

  // Draw a uniform number in (0, 1) by xorshift64*
  function automatic real uniform();
    longint unsigned word;
    random_state = random_state ^ (random_state >> 12);
    random_state = random_state ^ (random_state << 25);
    random_state = random_state ^ (random_state >> 27);
    word = random_state * 64'h2545F4914F6CDD1D;
    return (real'(word >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Draw a unit Gaussian by Box-Muller, keeping the second value
  function automatic real gaussian();
    real radius, angle;
    if (spare_valid) begin
      spare_valid = 1'b0;
      return spare_gaussian;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * 3.141592653589793 * uniform();
    spare_gaussian = radius * $sin(angle);
    spare_valid = 1'b1;
    return radius * $cos(angle);
  endfunction

  // Input-referred noise of this sample
  function automatic real noise_sample();
    real total;
    total = 0.0;
    if (white_rms > 0.0) total = white_rms * gaussian();
    if (flicker_rms > 0.0)
      for (int k = 0; k < SECTIONS; k++) begin
        flicker_state[k] = section_pole[k] * flicker_state[k] + section_drive[k] * gaussian();
        total = total + flicker_state[k];
      end
    return total;
  endfunction

  // Error left by the integrating phase on a step: a slew at 2 I / C_load until
  // the remaining step is 2 I / (gm beta), then a linear settling with
  // tau = C_load / (gm beta) over the rest of the phase time
  function automatic real settling_error(int i, real step);
    real size, slewing;
    size = step < 0.0 ? -step : step;
    if (size <= knee[i]) return step * $exp(-phase_time / tau[i]);
    slewing = (size - knee[i]) / slew_rate[i];
    if (slewing >= phase_time) return (step < 0.0 ? -1.0 : 1.0) * (size - slew_rate[i] * phase_time);
    return (step < 0.0 ? -1.0 : 1.0) * knee[i] * $exp(-(phase_time - slewing) / tau[i]);
  endfunction

  function automatic void reset_state();
    v1 = v1_start;
    v2 = v2_start;
    v3 = v3_start;
    last_y1 = 0.0;
    last_y2 = 0.0;
    for (int k = 0; k < SECTIONS; k++) flicker_state[k] = 0.0;
    random_state = seed == 0 ? 64'h9E3779B97F4A7C15 : seed;
    spare_valid = 1'b0;
  endfunction

  initial begin
    string path;
    longint seed_override;
    set_ideal();
    if ($value$plusargs("params=%s", path)) read_parameters(path);
    if ($value$plusargs("noise_seed=%d", seed_override)) seed = longint'(seed_override);
    check_parameters();
    derive();
    v1_start = 0.0;
    v2_start = 0.0;
    v3_start = 0.0;
    void'($value$plusargs("v1_start=%f", v1_start));
    void'($value$plusargs("v2_start=%f", v2_start));
    void'($value$plusargs("v3_start=%f", v3_start));
    reset_state();
  end

  // Both quantizers strobe after the integrating phase, so y1 and t change on the
  // rising edge, in reference units throughout (1.0 = 0.4 V differential)
  always @(posedge clk or negedge rst_n) begin
    real input1, target1, target2, target3, threshold1;
    int k;

    if (!rst_n) begin
      reset_state();
      y1 <= 1'b0;
      t <= '0;
    end else begin
      // Sample the input, or the short during calibration
      input1 = (cal_en ? 0.0 : x) + noise_sample();

      // Integrate, all three from the state of the last cycle
      target1 = pole[0] * v1 + weight[0][0] * (input1 - last_y1);
      target2 = pole[1] * v2 + weight[1][0] * v1 - weight[1][1] * last_y1;
      target3 = pole[2] * v3 + weight[2][0] * (v2 - last_y1) + weight[2][1] * (v2 - last_y2);

      // Take off what the phase leaves unsettled
      v1 = target1 - settling_error(0, target1 - v1);
      v2 = target2 - settling_error(1, target2 - v2);
      v3 = target3 - settling_error(2, target3 - v3);

      // Strobe the latch, dithered while calibrating
      threshold1 = latch_offset;
      if (cal_en) threshold1 = threshold1 + (dither ? 1.0 / 7.0 : -1.0 / 7.0);
      last_y1 = v2 > threshold1 ? 1.0 : -1.0;

      // Strobe the flash
      k = 0;
      for (int j = 0; j < 7; j++) if (v3 > threshold[j]) k++;
      last_y2 = (2 * k - 7) / 7.0;

      y1 <= v2 > threshold1;
      for (int j = 0; j < 7; j++) t[j] <= v3 > threshold[j];
    end
  end

endmodule
