// LEMCAS logic top

`timescale 1ns / 1ps

// lemcas_cancel and both search copies register y1 and t on the same edge,
// so y keeps the latency of lemcas_cancel and the search sees the samples
// that y is made of. cal_request is read on the first edge after reset only.
module lemcas_logic (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               cal_request,
    input  logic               y1,
    input  logic        [6:0]  t,
    output logic               cal_en,
    output logic               dither,
    output logic               cal_done,
    output logic               y1_out,
    output logic        [2:0]  count,
    output logic signed [17:0] y,
    output logic        [5:0]  code
);

  // Dither source: x^16 + x^14 + x^13 + x^11 + 1, maximal length (65535)
  localparam logic [15:0] SEED = 16'hACE1;

  logic started, search_last;
  logic cal_en_next;
  logic [15:0] lfsr, lfsr_next;
  logic [5:0] search_result;

  // Hold cal_en from the first edge until the last decision
  assign cal_en_next = started ? cal_en && !search_last : cal_request;
  assign lfsr_next = cal_en_next ? {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]} : lfsr;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started  <= 1'b0;
      cal_en   <= 1'b0;
      cal_done <= 1'b0;
      code     <= '0;
      lfsr     <= SEED;
      dither   <= 1'b0;
      y1_out   <= 1'b0;
    end else begin
      started  <= 1'b1;
      cal_en   <= cal_en_next;
      cal_done <= started ? cal_done || search_last : !cal_request;
      if (search_last) code <= search_result;
      lfsr     <= lfsr_next;
      dither   <= cal_en_next && lfsr_next[0];
      y1_out   <= y1;
    end
  end

  lemcas_cancel cancel (
      .clk  (clk),
      .rst_n(rst_n),
      .y1   (y1),
      .t    (t),
      .code (code),
      .count(count),
      .y    (y)
  );

  lemcas_calibration calibration (
      .clk   (clk),
      .rst_n (rst_n),
      .enable(cal_en),
      .y1    (y1),
      .t     (t),
      .last  (search_last),
      .result(search_result)
  );

endmodule
