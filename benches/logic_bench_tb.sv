// Logic bench: lemcas_logic around the behavioural loop

`timescale 1ns / 1ps

module logic_bench_tb;

  localparam real PERIOD = 62.5;
  localparam real PI = 3.141592653589793;

  // Search length of lemcas_calibration, then a stretch at the final code
  localparam int SEARCH = 6 * (512 + 4096);
  localparam int AFTER = 2000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_request = 1'b1;
  real x = 0.0;
  logic loop_y1;
  logic [6:0] loop_t;
  logic cal_en, dither, cal_done, y1_out;
  logic [2:0] count;
  logic signed [17:0] y;
  logic [5:0] code;

  lemcas_loop loop (
      .clk   (clk),
      .rst_n (rst_n),
      .x     (x),
      .cal_en(cal_en),
      .dither(dither),
      .y1    (loop_y1),
      .t     (loop_t)
  );

  lemcas_logic dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .cal_request(cal_request),
      .y1         (loop_y1),
      .t          (loop_t),
      .cal_en     (cal_en),
      .dither     (dither),
      .cal_done   (cal_done),
      .y1_out     (y1_out),
      .count      (count),
      .y          (y),
      .code       (code)
  );

  always #(PERIOD / 2) clk = ~clk;

  string trace_path, decision_path;
  integer trace, decisions;

  initial begin
    if (!$value$plusargs("trace=%s", trace_path) || !$value$plusargs("decisions=%s", decision_path))
      $fatal(1, "logic_bench_tb: give +trace=FILE and +decisions=FILE");
    trace = $fopen(trace_path, "w");
    decisions = $fopen(decision_path, "w");
    if (trace == 0 || decisions == 0) $fatal(1, "logic_bench_tb: cannot write %s or %s", trace_path, decision_path);

    // Release reset on a falling edge, loop and logic together
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // Record row n after edge n, row 0 at the release
    for (int edge_index = 0; edge_index <= SEARCH + AFTER; edge_index++) begin
      if (edge_index > 0) @(negedge clk);
      x = 0.5 * $sin(2.0 * PI * 187.5e3 / 16.0e6 * edge_index + 5.0 * PI / 6.0);
      $fdisplay(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", edge_index, loop_y1, loop_t, cal_en, dither,
                cal_done, y1_out, count, y, code, dut.calibration.trial);

      // The decision taken on the next edge
      if (dut.calibration.enable && dut.calibration.phase == dut.calibration.DECIDE)
        $fdisplay(decisions, "%0d %0d %0d %0d %0d", edge_index + 1, dut.calibration.trial,
                  dut.calibration.trial_total, dut.calibration.below_total, dut.calibration.keep);
    end

    $fclose(trace);
    $fclose(decisions);
    $display("logic_bench_tb: %0d edges recorded", SEARCH + AFTER);
    $finish;
  end

endmodule
