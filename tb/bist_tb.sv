// Self-test of sl_logic around the loop model, started and read through the register port.
`timescale 1ps/1fs

module bist_tb;
  localparam int POWER_UP_LIMIT = 5000;
  localparam int BIST_LIMIT = 5000;
  localparam logic [3:0] CONTROL = 4'h0, BIST_CONTROL = 4'h9, BIST_COUNT_VLO = 4'hA,
                         BIST_COUNT_VTOP = 4'hB, BIST_STATUS = 4'hC, BIST_SAMPLER = 4'hD,
                         BIST_SPAN = 4'hE;

  // case
  string name;
  int n;
  real f_ref, offset_ps;

  // bench side of the top
  logic ref_pin = 1'b0;
  logic rst_n = 1'b0;
  logic [3:0] reg_address = 4'h0;
  logic [15:0] reg_write_data = 16'h0;
  logic reg_write = 1'b0;
  logic [15:0] reg_read_data;
  logic open_loop = 1'b0;
  real leg_error = 0.0;
  real drift = 1.0;
  real bbs_offset_ps = 0.0;
  int presc_start = 0;
  logic locked, lol, cal_fail;

  real period_ps;
  int cycles = 0;
  int max_cycles;

  scilane_top top (.*);

  initial begin
    wait (period_ps > 0.0);
    forever begin
      #(period_ps / 2.0) ref_pin = 1'b1;
      #(period_ps / 2.0) ref_pin = 1'b0;
    end
  end

  // The bound is counted in reference cycles, so a hung case ends the same on every machine.
  always @(posedge ref_pin) begin
    cycles++;
    if (cycles > max_cycles) begin
      $display("timeout after %0d reference cycles", cycles);
      $finish;
    end
  end

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_pin);
    reg_address = address;
    reg_write_data = data;
    reg_write = 1'b1;
    @(negedge ref_pin);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge ref_pin);
    reg_address = address;
    #1 data = reg_read_data;
  endtask

  initial begin
    logic [15:0] value, status;
    int start_cycle;

    if (!$value$plusargs("name=%s", name)) name = "unnamed";
    if (!$value$plusargs("n=%d", n)) n = 16;
    if (!$value$plusargs("f_ref=%f", f_ref)) f_ref = 250e6;
    if (!$value$plusargs("offset_ps=%f", offset_ps)) offset_ps = 0.0;
    if (n != 12 && n != 16) $fatal(1, "N must be 12 or 16, not %0d", n);
    if (!(f_ref > 50e6 && f_ref < 1e9)) $fatal(1, "reference %g Hz out of range", f_ref);
    bbs_offset_ps = offset_ps;
    max_cycles = POWER_UP_LIMIT + BIST_LIMIT + 200;
    period_ps = 1e12 / f_ref;
    $display("case %s N %0d reference %.6f MHz sampler offset %.1f ps", name, n, f_ref * 1e-6, offset_ps);

    // power-up, then the self-test once the first calibration has ended or its time is up
    repeat (4) @(posedge ref_pin);
    @(negedge ref_pin) rst_n = 1'b1;
    repeat (3) @(posedge ref_pin);
    if (n == 12) write_register(CONTROL, 16'h0001);
    while (locked !== 1'b1 && cal_fail !== 1'b1 && cycles < POWER_UP_LIMIT) @(posedge ref_pin);
    $display("result power_up_lock = %0d", locked === 1'b1);
    write_register(BIST_CONTROL, 16'h0001);
    start_cycle = cycles;
    do read_register(BIST_STATUS, status);
    while (status[0] !== 1'b1 && cycles - start_cycle < BIST_LIMIT);
    $display("result finished = %0d", status[0] === 1'b1);
    $display("result bist_us = %.4f", (cycles - start_cycle) * period_ps * 1e-6);

    // results
    for (int band = 0; band < 8; band++) begin
      write_register(BIST_CONTROL, 16'(band << 4));
      read_register(BIST_COUNT_VLO, value);
      $display("result count_vlo_%0d = %0d", band, value[8:0]);
      read_register(BIST_COUNT_VTOP, value);
      $display("result count_vtop_%0d = %0d", band, value[8:0]);
    end
    // BIST_SPAN holds the span counted over 128 cycles, and the bench judges it in 64-cycle counts.
    read_register(BIST_SPAN, value);
    $display("result span = %.1f", value[9:0] / 2.0);
    $display("result band = %0d", value[14:12]);
    $display("result held = %0d", status[1]);
    $display("result flagged = %0d", status[2]);
    $display("result sign = %0d", status[3]);
    $display("result detect_cycles = %0d", status[15:8]);
    read_register(BIST_SAMPLER, value);
    $display("result ones = %0d", value[6:0]);
    $display("done");
    $finish;
  end
endmodule
