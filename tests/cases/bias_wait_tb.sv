// Bias wait of sl_logic after reset and after a disable and enable through CONTROL
`timescale 1ps/1ps

module bias_wait_tb;
  logic ref_logic = 1'b0, presc_q = 1'b0, rst_n = 1'b0, bbs_q = 1'b0;
  logic [3:0] reg_address = 4'h0;
  logic [15:0] reg_write_data = 16'h0;
  logic reg_write = 1'b0;
  logic [15:0] reg_read_data;
  logic en, fast, nsel, pre, hold, divrst, locked, lol, cal_fail;
  logic [2:0] band;
  logic [5:0] icp;
  logic [1:0] sel;
  time release_ps, en_rise_ps, fast_rise_ps, fast_fall_ps;

  sl_logic dut (.*);

  always #2000 ref_logic = ~ref_logic;
  always #500 presc_q = ~presc_q;

  task automatic write_control(input logic [15:0] value);
    @(negedge ref_logic);
    reg_address = 4'h0;
    reg_write_data = value;
    reg_write = 1'b1;
    @(negedge ref_logic);
    reg_write = 1'b0;
  endtask

  initial begin
    // from reset
    repeat (4) @(posedge ref_logic);
    @(negedge ref_logic) rst_n = 1'b1;
    release_ps = $time;
    if (fast !== 1'b1 || en !== 1'b1)
      $display("reset_state en %b fast %b", en, fast);
    fork : after_reset
      @(negedge fast) disable after_reset;
      #2000000 disable after_reset;
    join
    $display("reset_to_fall_ns = %0d", ($time - release_ps) / 1000);

    // disable with N = 16 kept, then enable again
    repeat (4) @(posedge ref_logic);
    write_control(16'h2);
    repeat (8) @(posedge ref_logic);
    if (fast !== 1'b0 || en !== 1'b0)
      $display("disabled_state en %b fast %b", en, fast);
    fork
      write_control(16'h3);
      begin @(posedge en) en_rise_ps = $time; end
    join
    fork : after_enable
      begin
        @(posedge fast) fast_rise_ps = $time;
        @(negedge fast) fast_fall_ps = $time;
        disable after_enable;
      end
      #2000000 disable after_enable;
    join
    $display("enable_to_fall_ns = %0d", (fast_fall_ps - en_rise_ps) / 1000);
    $display("fast_high_ns = %0d", (fast_fall_ps - fast_rise_ps) / 1000);
    $finish;
  end
endmodule
