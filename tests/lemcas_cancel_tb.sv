// Stream testbench for lemcas_cancel

`timescale 1ns / 1ps

module lemcas_cancel_tb;

  localparam real PERIOD = 62.5;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic y1 = 1'b0;
  logic [6:0] t = '0;
  logic [5:0] code = '0;
  logic [2:0] count;
  logic signed [17:0] y;

  lemcas_cancel dut (.*);

  // Rise at T/2 and fall at T, as the bench clock does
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
  integer stimulus, results, fields, y1_value, t_value, code_value, edges, errors;

  task automatic check_known(input string where);
    if ($isunknown(count) || $isunknown(y)) begin
      $display("ERROR: unknown output %s at %0t ns: count=%b y=%b", where, $time, count, y);
      errors++;
    end
  endtask

  initial begin
    errors = 0;
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("output=%s", output_path)) begin
      $display("ERROR: give +stimulus=FILE and +output=FILE");
      $fatal(1);
    end
    if (!$value$plusargs("code=%d", code_value)) code_value = 0;
    code = code_value[5:0];

    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) begin
      $display("ERROR: cannot open %s", stimulus_path);
      $fatal(1);
    end
    results = $fopen(output_path, "w");

    // Assert reset in the first cycle, away from the clock edge
    #2 rst_n = 1'b0;
    #5 check_known("in reset");
    #(PERIOD - 7) rst_n = 1'b1;

    // Change the inputs 3 ns after each falling edge, as the strobe does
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
      #10 check_known("after a clock edge");
      $fdisplay(results, "%0d %0d", count, y);
      edges++;
      @(negedge clk);
    end

    // Flush the last sample through the output register
    @(posedge clk);
    #10 check_known("after the last edge");
    $fdisplay(results, "%0d %0d", count, y);
    $fclose(results);

    if (errors != 0) $fatal(1, "%0d unknown outputs", errors);
    $display("PASS: %0d samples", edges);
    $finish;
  end

endmodule
