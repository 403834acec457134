// Stream testbench for lemcas_logic

`timescale 1ns / 1ps

module lemcas_logic_tb;

  localparam real PERIOD = 62.5;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cal_request = 1'b1;
  logic y1 = 1'b0;
  logic [6:0] t = '0;
  logic cal_en, dither, cal_done, y1_out;
  logic [2:0] count;
  logic signed [17:0] y;
  logic [5:0] code;

  lemcas_logic dut (.*);

  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  string stimulus_path, output_path;
  integer stimulus, results, fields, y1_value, t_value, request, edges;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("output=%s", output_path)) begin
      $display("ERROR: give +stimulus=FILE and +output=FILE");
      $fatal(1);
    end
    if (!$value$plusargs("request=%d", request)) request = 1;
    cal_request = request[0];

    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) begin
      $display("ERROR: cannot open %s", stimulus_path);
      $fatal(1);
    end
    results = $fopen(output_path, "w");

    // Reset in the first cycle, away from the clock edge
    #2 rst_n = 1'b0;
    #(PERIOD - 2) rst_n = 1'b1;

    // Record every output and each decision after each edge
    edges = 0;
    while (!$feof(stimulus)) begin
      fields = $fscanf(stimulus, "%d %d\n", y1_value, t_value);
      if (fields != 2) begin
        $display("ERROR: stimulus line %0d is not two numbers", edges + 1);
        $fatal(1);
      end
      #3;
      y1 = y1_value[0];
      t = t_value[6:0];
      @(posedge clk);
      #10;
      if ($isunknown({cal_en, dither, cal_done, y1_out, count, code}) || $isunknown(y)) begin
        $display("ERROR: unknown output after edge %0d", edges + 1);
        $fatal(1);
      end
      $fdisplay(results, "%0d %0d %0d %0d %0d %0d %0d %0d %0d", cal_en, dither, cal_done, y1_out, count, y, code,
                dut.calibration.trial, dut.calibration.phase);
      edges++;
      @(negedge clk);
    end
    $fclose(results);
    $display("PASS: %0d samples", edges);
    $finish;
  end

endmodule
