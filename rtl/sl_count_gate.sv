// Frequency count of the prescaled ring over 64 reference cycles, or over 128 for the gain span.
// A start pulse loads the settle time and the length. The gate waits for the ring to settle and for the
// crossing's latency, adds the successive deltas and pulses done with the sum on count.
module sl_count_gate #(
  parameter int DELTA_WIDTH = 6
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic                   long_count,
  input  logic [4:0]             settle,
  input  logic [DELTA_WIDTH-1:0] delta,
  output logic                   done,
  output logic [9:0]             count
);
  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

  phase_t phase;
  logic [6:0] timer;
  logic counting_long;
  logic [9:0] limit;
  logic [10:0] sum_next;

  assign sum_next = {1'b0, count} + {{(11 - DELTA_WIDTH){1'b0}}, delta};

  // A 64-cycle count saturates at 511, because its readers keep nine bits.
  assign limit = counting_long ? 10'd1023 : 10'd511;

  // A delta reaches this gate three edges after the ring interval it covers, so the wait is the
  // settle time plus one, and the first delta added covers the interval that begins settle cycles
  // after the change.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      timer <= '0;
      counting_long <= 1'b0;
      count <= '0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        phase <= SETTLE;
        counting_long <= long_count;
        timer <= {2'b0, settle} + 7'd1;
      end else
        case (phase)
          SETTLE:
            if (timer == 7'd0) begin
              phase <= COUNT;
              timer <= counting_long ? 7'd127 : 7'd63;
              count <= '0;
            end else
              timer <= timer - 7'd1;
          COUNT: begin
            count <= sum_next > {1'b0, limit} ? limit : sum_next[9:0];
            if (timer == 7'd0) begin
              phase <= IDLE;
              done <= 1'b1;
            end else
              timer <= timer - 7'd1;
          end
          default: ;
        endcase
    end
endmodule
