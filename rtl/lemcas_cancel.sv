// LEMCAS stage cancellation

`timescale 1ns / 1ps

// y is Y in units of 1/7168 of the reference, exact. The worst case
// |yq| = 7168 + 4096 * 21 = 93184 needs 18 bits signed, two more than the
// 16 first planned for this output.
//
// y1 and t are registered on the rising edge of clk that follows their strobe.
// Y of that sample appears on y after the next rising edge, one clock later,
// and count follows the registered t at once.
module lemcas_cancel (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               y1,
    input  logic        [ 6:0] t,
    input  logic        [ 5:0] code,
    output logic        [ 2:0] count,
    output logic signed [17:0] y
);

  logic y1_now, y1_last;
  logic [6:0] t_now;
  logic signed [5:0] u_last, u_before;

  logic signed [5:0] u;
  logic signed [2:0] y1_term;
  logic signed [17:0] yq;

  // Count the thermometer ones
  always_comb begin
    count = '0;
    for (int bit_index = 0; bit_index < 7; bit_index++) count = count + 3'(t_now[bit_index]);
  end

  // Form u = 7 Y1[n-1] + 2 (2 k[n] - 7)
  always_comb begin
    y1_term = y1_last ? 3'sd1 : -3'sd1;
    u = 6'(7 * y1_term) + 6'(4 * $signed({1'b0, count})) - 6'sd14;
  end

  // Apply N(z) with c = code / 1024
  always_comb begin
    yq = 18'(18'sd7168 * y1_term)
       + 18'(18'sd1024 * u)
       - 18'($signed(19'd2048 - 19'(code)) * u_last)
       + 18'($signed(19'd1024 - 19'(code)) * u_before);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      y1_now   <= 1'b0;
      t_now    <= '0;
      y1_last  <= 1'b0;
      u_last   <= '0;
      u_before <= '0;
      y        <= '0;
    end else begin
      y1_now   <= y1;
      t_now    <= t;
      y1_last  <= y1_now;
      u_last   <= u;
      u_before <= u_last;
      y        <= yq;
    end
  end

endmodule
