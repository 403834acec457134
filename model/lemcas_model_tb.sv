// LEMCAS model testbench

`timescale 1ns / 1ps

// Sample n of the stimulus is the input of the n-th loop cycle after the code is
// final, so a calibration that runs first does not shift the sine. Each
// dump row holds y1, count, Y and code of one sample, aligned across the two
// register stages of the logic, and the integrator outputs v1 to v3 that the
// quantizers read.
module lemcas_model_tb;

  localparam real PI = 3.141592653589793;
  localparam real SAMPLE_RATE = 16.0e6;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_request = 1'b0;
  real x;

  logic y1;
  logic [6:0] t;
  logic cal_en, dither, cal_done, y1_out;
  logic [2:0] count;
  logic signed [17:0] y;
  logic [5:0] code;

  // Stimulus settings
  int cycles = 288;
  int limit = 200000;
  real amplitude = 0.5;
  real frequency = 187.5e3;
  real phase = 5.0 * PI / 6.0;
  logic shorted = 1'b0;
  string dump_path = "model.txt";

  int sample = 0;
  int dump_file;
  int rows = 0;
  logic edge_valid = 1'b0;
  logic valid_pipe[3] = '{1'b0, 1'b0, 1'b0};
  logic y1_pipe[3];
  logic [2:0] count_pipe[3];
  real v1_pipe[3], v2_pipe[3], v3_pipe[3];

  lemcas_loop loop (
      .clk(clk), .rst_n(rst_n), .x(x), .cal_en(cal_en), .dither(dither), .y1(y1), .t(t)
  );

  lemcas_logic logic_top (
      .clk(clk), .rst_n(rst_n), .cal_request(cal_request), .y1(y1), .t(t),
      .cal_en(cal_en), .dither(dither), .cal_done(cal_done), .y1_out(y1_out),
      .count(count), .y(y), .code(code)
  );

  function automatic int ones(logic [6:0] word);
    int total = 0;
    for (int j = 0; j < 7; j++) total += int'(word[j]);
    return total;
  endfunction

  // Drive the input of the coming cycle
  always_comb begin
    if (shorted) x = 0.0;
    else x = amplitude * $sin(2.0 * PI * frequency * sample / SAMPLE_RATE + phase);
  end

  always #31.25 clk = ~clk;

  // Start the stimulus once the code is final, or at once without a calibration. The first edge
  // out of reset comes before cal_en rises, so cal_done must gate the count as well.
  logic stimulus_on;
  assign stimulus_on = rst_n && !cal_en && (cal_done || !cal_request);

  // Count the stimulus samples
  always @(posedge clk) begin
    edge_valid <= stimulus_on && sample < cycles;
    if (stimulus_on) sample <= sample + 1;
  end

  // Hold each decision for the two edges that Y takes
  always @(negedge clk) begin
    for (int stage = 2; stage > 0; stage--) begin
      valid_pipe[stage] = valid_pipe[stage-1];
      y1_pipe[stage] = y1_pipe[stage-1];
      count_pipe[stage] = count_pipe[stage-1];
      v1_pipe[stage] = v1_pipe[stage-1];
      v2_pipe[stage] = v2_pipe[stage-1];
      v3_pipe[stage] = v3_pipe[stage-1];
    end
    valid_pipe[0] = edge_valid;
    y1_pipe[0] = y1;
    v1_pipe[0] = loop.v1;
    v2_pipe[0] = loop.v2;
    v3_pipe[0] = loop.v3;
    count_pipe[0] = 3'(ones(t));
    if (valid_pipe[2]) begin
      $fdisplay(dump_file, "%0d %0d %0d %0d %.17g %.17g %.17g", y1_pipe[2], count_pipe[2], y, code,
                v1_pipe[2], v2_pipe[2], v3_pipe[2]);
      rows++;
    end
  end

  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("limit=%d", limit));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("dump=%s", dump_path));
    shorted = $test$plusargs("shorted");
    cal_request = $test$plusargs("calibrate");
    if (cycles < 1) $fatal(1, "lemcas_model_tb: cycles must be positive");

    dump_file = $fopen(dump_path, "w");
    if (dump_file == 0) $fatal(1, "lemcas_model_tb: cannot write %s", dump_path);

    // Release reset away from the clock edges
    #40 rst_n = 1'b1;

    // Wait for the rows, or stop at the cycle limit
    for (int edge_count = 0; edge_count < limit && rows < cycles; edge_count++) @(posedge clk);
    #20;
    $fclose(dump_file);
    if (rows < cycles) $fatal(1, "lemcas_model_tb: only %0d of %0d rows within %0d cycles", rows, cycles, limit);
    $display("lemcas_model_tb: %0d rows, final code %0d", rows, code);
    $finish;
  end

endmodule
