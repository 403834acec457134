// Reset test of lemcas_logic

`timescale 1ns / 1ps

module lemcas_logic_reset_tb;

  localparam real PERIOD = 62.5;
  localparam int CYCLES = 300;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cal_request = 1'b0;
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

  // Fixed-seed xorshift32 for the stimulus
  logic [31:0] random_state = 32'h1234_5678;

  function automatic logic [31:0] next_random();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return random_state;
  endfunction

  integer unknown = 0;
  integer checked = 0;

  // Count every output bit that is not 0 or 1
  task automatic count_unknown();
    logic [30:0] bits;
    bits = {cal_en, dither, cal_done, y1_out, count, y, code};
    for (int index = 0; index < 31; index++)
      if (bits[index] !== 1'b0 && bits[index] !== 1'b1) unknown++;
    checked++;
  endtask

  // Drive y1 and a thermometer word 3 ns after each falling edge
  task automatic run(input int cycles);
    logic [31:0] word;
    repeat (cycles) begin
      @(negedge clk);
      count_unknown();
      #3;
      word = next_random();
      y1 = word[0];
      t = 7'((8'd1 << (word[10:8] % 8)) - 1);
    end
  endtask

  // Assert reset in mid-cycle with every input driven, and release it on a falling edge
  task automatic reset_with(input logic request);
    @(negedge clk);
    #20 cal_request = request;
    #5 rst_n = 1'b0;
    repeat (3) begin
      @(negedge clk);
      count_unknown();
    end
    rst_n = 1'b1;
  endtask

  initial begin
    reset_with(1'b1);
    run(CYCLES);

    reset_with(1'b0);
    run(CYCLES);

    // Drop the request during a search, which must not restart or stop it
    reset_with(1'b1);
    run(CYCLES / 2);
    cal_request = 1'b0;
    run(CYCLES / 2);
    if (!cal_en) begin
      $display("ERROR: cal_en fell when cal_request fell during the search");
      unknown++;
    end

    $display("checked %0d falling edges", checked);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
