// Phase accumulator, lock detect and loss of lock.
// Every reference cycle the accumulator adds the prescaled ring cycles counted in it less N/8, in
// half counts so that N = 12 (1.5 a cycle) stays exact. While acquiring, lock is declared after 64
// cycles in a row with |acc| <= 1, and acc is cleared and the run restarted whenever |acc| exceeds 1.
// acc is cleared again at lock, and once locked |acc| >= 2.5 counts reports a loss of lock.
module sl_monitor #(
  parameter int DELTA_WIDTH = 6
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   run,
  input  logic                   n16,
  input  logic [DELTA_WIDTH-1:0] delta,
  output logic                   locked,
  output logic                   lost
);
  logic signed [9:0] acc, acc_next, step;
  logic [9:0] magnitude;
  logic [5:0] good_cycles;

  // step and the running sum in half counts
  assign step = $signed({{(9 - DELTA_WIDTH){1'b0}}, delta, 1'b0}) - (n16 ? 10'sd4 : 10'sd3);
  assign acc_next = acc + step;
  assign magnitude = acc_next[9] ? -acc_next : acc_next;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc <= '0;
      good_cycles <= '0;
      locked <= 1'b0;
      lost <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (!run) begin
        acc <= '0;
        good_cycles <= '0;
        locked <= 1'b0;
      end else if (!locked) begin
        if (magnitude > 10'd2) begin
          acc <= '0;
          good_cycles <= '0;
        end else if (good_cycles == 6'd63) begin
          acc <= '0;
          good_cycles <= '0;
          locked <= 1'b1;
        end else begin
          acc <= acc_next;
          good_cycles <= good_cycles + 6'd1;
        end
      // Flag at 2.5 counts, not 3: at N = 12 a 1 % error slips 0.015 counts a cycle, and from
      // acc at one count on the far side 3 counts would take 267 cycles.
      end else if (magnitude >= 10'd5) begin
        acc <= '0;
        locked <= 1'b0;
        lost <= 1'b1;
      end else
        acc <= acc_next;
    end
endmodule
