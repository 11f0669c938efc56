// Pump code from the gain span: icp = round(2 x N x k / span), clamped to 1 to 63.
// The span is counted over 128 cycles while k belongs to a 64-cycle span, hence the factor of 2. With
// k in sixteenths of a count the division is (N x k + 4 x span) / (8 x span), whose floor is exactly
// the rounded code. It runs as a restoring division over seven cycles, one quotient bit a cycle after a
// test for the clamp.
module sl_gain_code (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       n16,
  input  logic [9:0] k,
  input  logic [9:0] span,
  output logic       done,
  output logic [5:0] code
);
  logic [14:0] numerator;
  logic [12:0] denominator;
  logic [18:0] remainder;
  logic [2:0]  bit_index;
  logic        busy;
  logic [18:0] trial;
  logic [5:0]  quotient;

  // N x k in sixteenths, with half the divisor added for rounding
  assign numerator = (n16 ? {1'b0, k, 4'b0} : {2'b0, k, 3'b0} + {3'b0, k, 2'b0})
                     + {3'b0, span, 2'b0};
  assign denominator = {span, 3'b0};
  assign trial = {6'b0, denominator} << bit_index;
  assign code = quotient == 6'd0 ? 6'd1 : quotient;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0;
      done <= 1'b0;
      bit_index <= '0;
      remainder <= '0;
      quotient <= 6'd37;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= {4'b0, numerator};
        if ({4'b0, numerator} >= {denominator, 6'b0}) begin
          quotient <= 6'd63;
          done <= 1'b1;
        end else begin
          quotient <= '0;
          bit_index <= 3'd5;
          busy <= 1'b1;
        end
      end else if (busy) begin
        if (remainder >= trial) begin
          remainder <= remainder - trial;
          quotient[bit_index] <= 1'b1;
        end
        if (bit_index == 3'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else
          bit_index <= bit_index - 3'd1;
      end
    end
endmodule
