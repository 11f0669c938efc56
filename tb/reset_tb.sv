// Reset test of sl_logic: every output must be known a few cycles after reset
`timescale 1ps/1ps

module reset_tb;
  logic ref_logic = 1'b0, presc_q = 1'b0, rst_n = 1'b0, bbs_q = 1'b0;
  logic [3:0] reg_address = 4'h0;
  logic [15:0] reg_write_data = 16'h0;
  logic reg_write = 1'b0;
  logic [15:0] reg_read_data;
  logic en, fast, nsel, pre, hold, divrst, locked, lol, cal_fail;
  logic [2:0] band;
  logic [5:0] icp;
  logic [1:0] sel;
  int unknown = 0;
  bit read_unknown = 1'b0;

  sl_logic dut (.*);

  // 250 MHz reference, prescaled ring at the 1 GHz it is timed for
  always #2000 ref_logic = ~ref_logic;
  always #500 presc_q = ~presc_q;

  task automatic check(input string name, input logic [15:0] value);
    if ($isunknown(value)) begin
      unknown++;
      $display("unknown output %s: %b", name, value);
    end
  endtask

  initial begin
    repeat (10) @(posedge ref_logic);
    @(negedge ref_logic) rst_n = 1'b1;
    repeat (8) @(posedge ref_logic);

    // read data at every address, counted as one output
    for (int address = 0; address < 16; address++) begin
      @(negedge ref_logic) reg_address = address[3:0];
      #1000;
      if ($isunknown(reg_read_data)) begin
        read_unknown = 1'b1;
        $display("unknown read data at address %0d: %b", address, reg_read_data);
      end
    end
    if (read_unknown)
      unknown++;

    check("en", {15'b0, en});
    check("fast", {15'b0, fast});
    check("band", {13'b0, band});
    check("nsel", {15'b0, nsel});
    check("icp", {10'b0, icp});
    check("pre", {15'b0, pre});
    check("sel", {14'b0, sel});
    check("hold", {15'b0, hold});
    check("divrst", {15'b0, divrst});
    check("locked", {15'b0, locked});
    check("lol", {15'b0, lol});
    check("cal_fail", {15'b0, cal_fail});

    $display("logic.x_outputs = %0d", unknown);
    $finish;
  end
endmodule
