// Gray-coded count of prescaled ring cycles, clocked by the prescaler
module sl_ring_count #(
  parameter int WIDTH = 6
) (
  input  logic             presc_clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);
  logic [WIDTH-1:0] binary, binary_next;

  assign binary_next = binary + 1'b1;

  // The Gray code leaves straight from a flop, so a sample in the reference domain is off by one
  // count at most.
  always_ff @(posedge presc_clk or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary_next;
      gray <= binary_next ^ (binary_next >> 1);
    end
endmodule
