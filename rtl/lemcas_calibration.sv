// LEMCAS calibration search

`timescale 1ns / 1ps

// SETTLE covers the start of the shorted loop and the lowpass tail after each
// change of trial code. Three sections of pole 7/8 fall below 2^-30 of a step
// within about 250 cycles, and 512 leaves the same again for the loop.
module lemcas_calibration #(
    parameter int SETTLE  = 512,
    parameter int SAMPLES = 4096
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       y1,
    input  logic [6:0] t,
    output logic       last,
    output logic [5:0] result
);

  // Filter state: y in units of 1/7168 scaled by 2^FRACTION. |y| <= 93184 < 2^17,
  // so 17 bits plus sign plus the fraction. A first-order section with DC gain 1
  // and a nonnegative impulse response never leaves the input range by more
  // than its rounding.
  localparam int FRACTION = 4;
  localparam int STATE = 18 + FRACTION;

  // Section pole 1 - 2^-SHIFT, three sections: about -15 dB at 500 kHz and
  // -46 dB at 2 MHz against the third-order rise of the stage-2 error
  localparam int SHIFT = 3;

  // Squarer input: with the input shorted the settled lowpass output stays
  // within about 20 LSB of y, so it is clamped to +-128 LSB, 12 bits with the
  // fraction. A square then needs 23 bits and 4096 of them 35.
  localparam int WORD = 12;
  localparam int SQUARE = 2 * WORD - 1;
  localparam int POWER = SQUARE + $clog2(SAMPLES);

  // Cycle within a step: settle, accumulate, and decide on the last
  localparam int PHASE = $clog2(SETTLE + SAMPLES);
  localparam logic [PHASE-1:0] DECIDE = PHASE'(SETTLE + SAMPLES - 1);
  localparam logic [PHASE-1:0] START = PHASE'(SETTLE);

  logic [PHASE-1:0] phase;
  logic [5:0] probe, trial, kept;
  logic signed [17:0] y_trial, y_below;
  logic signed [STATE-1:0] trial_state[3], below_state[3];
  logic signed [WORD-1:0] trial_word, below_word;
  logic [SQUARE-1:0] trial_square, below_square;
  logic [POWER-1:0] trial_power, below_power, trial_total, below_total;
  logic keep;

  // Run the trial code and the one below it
  lemcas_cancel trial_cancel (
      .clk  (clk),
      .rst_n(rst_n),
      .y1   (y1),
      .t    (t),
      .code (trial),
      .count(),
      .y    (y_trial)
  );

  lemcas_cancel below_cancel (
      .clk  (clk),
      .rst_n(rst_n),
      .y1   (y1),
      .t    (t),
      .code (trial - 6'd1),
      .count(),
      .y    (y_below)
  );

  // Lowpass both outputs. Each step is rounded, not floored, because a floored
  // step leaves a DC offset of about 0.2 LSB a section that adds the same power
  // to both copies and pulls their ratio towards 1.
  function automatic logic signed [STATE-1:0] section(input logic signed [STATE-1:0] state,
                                                      input logic signed [STATE-1:0] drive);
    logic signed [STATE:0] step;
    step = (STATE + 1)'(drive) - (STATE + 1)'(state) + (STATE + 1)'(2 ** (SHIFT - 1));
    return state + STATE'(step >>> SHIFT);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int index = 0; index < 3; index++) begin
        trial_state[index] <= '0;
        below_state[index] <= '0;
      end
    end else begin
      trial_state[0] <= section(trial_state[0], STATE'(y_trial) <<< FRACTION);
      below_state[0] <= section(below_state[0], STATE'(y_below) <<< FRACTION);
      for (int index = 1; index < 3; index++) begin
        trial_state[index] <= section(trial_state[index], trial_state[index-1]);
        below_state[index] <= section(below_state[index], below_state[index-1]);
      end
    end
  end

  // Clamp and square
  function automatic logic signed [WORD-1:0] clamp(input logic signed [STATE-1:0] value);
    if (value > STATE'(2 ** (WORD - 1) - 1)) return WORD'(2 ** (WORD - 1) - 1);
    if (value < -STATE'(2 ** (WORD - 1))) return WORD'(-(2 ** (WORD - 1)));
    return WORD'(value);
  endfunction

  always_comb begin
    trial_word = clamp(trial_state[2]);
    below_word = clamp(below_state[2]);
    trial_square = SQUARE'(trial_word * trial_word);
    below_square = SQUARE'(below_word * below_word);
    trial_total = trial_power + POWER'(trial_square);
    below_total = below_power + POWER'(below_square);
  end

  // Keep the bit when the trial code leaves less power
  assign keep = trial_total < below_total;
  assign kept = keep ? trial : trial & ~probe;
  assign last = enable && phase == DECIDE && probe[0];
  assign result = kept;

  // Step through the bits, MSB first
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= '0;
      probe <= 6'b100000;
      trial <= 6'b100000;
      trial_power <= '0;
      below_power <= '0;
    end else if (!enable) begin
      phase <= '0;
      probe <= 6'b100000;
      trial <= 6'b100000;
      trial_power <= '0;
      below_power <= '0;
    end else if (phase == DECIDE) begin
      phase <= '0;
      probe <= probe >> 1;
      trial <= kept | (probe >> 1);
      trial_power <= '0;
      below_power <= '0;
    end else begin
      phase <= phase + 1'b1;
      if (phase >= START) begin
        trial_power <= trial_total;
        below_power <= below_total;
      end
    end
  end

endmodule
