// Ring cycles per reference cycle, from the synchronised Gray count
module sl_ring_sample #(
  parameter int WIDTH = 6
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] delta
);
  logic [WIDTH-1:0] gray_sync, binary, binary_last;

  sl_sync #(.WIDTH(WIDTH)) sync (.clk, .rst_n, .d(gray), .q(gray_sync));

  // Gray to binary
  always_comb begin
    binary = gray_sync;
    for (int i = 1; i < WIDTH; i++)
      binary = binary ^ (gray_sync >> i);
  end

  // difference of successive samples, modulo the counter
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      binary_last <= '0;
      delta <= '0;
    end else begin
      binary_last <= binary;
      delta <= binary - binary_last;
    end
endmodule
