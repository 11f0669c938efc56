// Self-checking bench of sl_logic around the loop model, one case a run, chosen by plusargs.
// tb/logic_bench.py builds the cases and reads the check, result and done lines.
`timescale 1ps/1fs

module logic_tb;
  localparam int DETECT_LIMIT = 256;
  localparam int SETTLE_CYCLES = 256;

  // case
  string name, kind;
  int n, watch, expected_bit, acc_start, error_sign, ramp_cycles, presc_start_arg;
  real f_ref, lock_us, max_us, offset_ps, leg_error_arg, drift0, drift1, drift2;
  real window_lo, window_hi;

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

  real period_ps, edge_ps;
  int cycles = 0;
  int max_cycles;
  int failures = 0;

  scilane_top top (.*);

  function automatic real vctrl_now();
    return top.loop.analog.vctrl_at($realtime * 1e-12);
  endfunction

  function automatic void check(input string what, input bit ok, input string detail);
    if (ok)
      $display("check %s ok", what);
    else begin
      failures++;
      $display("check %s FAIL %s", what, detail);
    end
  endfunction

  function automatic real argument_real(input string key, input real default_value);
    real value;
    if ($value$plusargs({key, "=%f"}, value)) return value;
    return default_value;
  endfunction

  function automatic int argument_int(input string key, input int default_value);
    int value;
    if ($value$plusargs({key, "=%d"}, value)) return value;
    return default_value;
  endfunction

  // reference pin, from absolute edge times so that a changed period leaves no rounding behind
  initial begin
    wait (period_ps > 0.0);
    edge_ps = period_ps;
    forever begin
      #(edge_ps - $realtime) ref_pin = 1'b1;
      #(period_ps / 2.0) ref_pin = 1'b0;
      edge_ps = edge_ps + period_ps;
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

  // power-up to lock, or to cal_fail, within limit_us
  task automatic power_up(input real limit_us, output bit reached_lock, output real lock_time_us);
    repeat (4) @(posedge ref_pin);
    @(negedge ref_pin) rst_n = 1'b1;

    // N = 12 is written once the reset synchroniser has let go, during the bias wait
    if (n == 12) begin
      repeat (3) @(posedge ref_pin);
      write_register(4'h0, 16'h0001);
    end
    fork : wait_lock
      begin
        wait (locked === 1'b1 || cal_fail === 1'b1);
        disable wait_lock;
      end
      begin
        #(limit_us * 1e6 - $realtime);
        disable wait_lock;
      end
    join
    reached_lock = locked === 1'b1;
    lock_time_us = $realtime * 1e-6;
  endtask

  // watch in lock: flags, the window and the sampler's bit
  task automatic watch_lock(input int span, output int flags, output int watched, output real v_min,
                            output real v_max, output int bit_misses);
    real v;
    flags = 0;
    watched = 0;
    bit_misses = 0;
    v_min = 1e9;
    v_max = -1e9;
    repeat (span) begin
      @(posedge ref_pin);
      if (top.control.lol_event === 1'b1) flags++;
      if (locked === 1'b1) watched++;
      v = vctrl_now();
      if (v < v_min) v_min = v;
      if (v > v_max) v_max = v;
      if (expected_bit >= 0 && watched > span - 64 && top.control.sampler_bit !== expected_bit[0])
        bit_misses++;
    end
  endtask

  // PFD error t_fb - t_ref of the last pair, positive when the reference comes first
  real ref_r_ps = 0.0;
  real phase_error_ps = 0.0;
  always @(posedge top.ref_r) ref_r_ps = $realtime;
  always @(posedge top.fb_r) begin
    phase_error_ps = $realtime - ref_r_ps;
    if (phase_error_ps > period_ps / 2.0) phase_error_ps = phase_error_ps - period_ps;
  end

  initial begin
    bit reached;
    real lock_time, v_min, v_max;
    int flags, watched, bit_misses, detect, lost, outside;
    real v;

    if (!$value$plusargs("name=%s", name)) name = "unnamed";
    if (!$value$plusargs("kind=%s", kind)) $fatal(1, "missing plusarg +kind=");
    n = argument_int("n", 16);
    f_ref = argument_real("f_ref", 250e6);
    lock_us = argument_real("lock_us", 4.0);
    max_us = argument_real("max_us", 20.0);
    watch = argument_int("watch", 256);
    expected_bit = argument_int("bit", -1);
    offset_ps = argument_real("offset_ps", 0.0);
    leg_error_arg = argument_real("leg_error", 0.0);
    presc_start_arg = argument_int("presc_start", 0);
    acc_start = argument_int("acc", 0);
    error_sign = argument_int("sign", 1);
    drift0 = argument_real("drift0", 1.0);
    drift1 = argument_real("drift1", 1.0);
    drift2 = argument_real("drift2", 1.0);
    ramp_cycles = argument_int("ramp_cycles", 0);
    window_lo = `SL_WINDOW_LO;
    window_hi = `SL_WINDOW_HI;
    if (n != 12 && n != 16) $fatal(1, "N must be 12 or 16, not %0d", n);
    if (!(f_ref > 50e6 && f_ref < 1e9)) $fatal(1, "reference %g Hz out of range", f_ref);

    leg_error = leg_error_arg;
    bbs_offset_ps = offset_ps;
    presc_start = presc_start_arg;
    drift = drift0;
    max_cycles = $rtoi(max_us * 1e-6 * f_ref) + watch + 2 * ramp_cycles + 2000;
    period_ps = 1e12 / f_ref;
    $display("case %s kind %s N %0d reference %.6f MHz", name, kind, n, f_ref * 1e-6);

    power_up(kind == "fail" ? max_us : (kind == "lock" && lock_us > 0.0 ? lock_us : max_us), reached,
             lock_time);
    $display("result band = %0d", top.band);
    $display("result icp = %0d", top.icp);
    $display("result count_vlo = %0d", top.control.count_low);
    $display("result count_vhi = %0d", top.control.count_high);
    $display("result count_vtop = %0d", top.control.count_top);

    if (kind == "fail") begin
      check("cal_fail", cal_fail === 1'b1, $sformatf("not raised by %.2f us", max_us));
      check("no_lock", locked !== 1'b1, "lock declared");
      if (cal_fail === 1'b1) $display("result fail_us = %.4f", lock_time);
      repeat (64) @(posedge ref_pin);
      check("no_lock_after", locked !== 1'b1 && cal_fail === 1'b1, "lock declared or cal_fail dropped");
    end else begin
      check("lock", reached, $sformatf("no lock by %.2f us (cal_fail %b, state %0d)", kind == "lock" ? lock_us : max_us,
                                       cal_fail, top.control.sequencer.state));
      check("no_cal_fail", cal_fail !== 1'b1, "cal_fail raised");
      if (reached) $display("result lock_us = %.4f", lock_time);
    end

    if (reached && kind == "lock") begin
      watch_lock(watch, flags, watched, v_min, v_max, bit_misses);
      $display("result locked_cycles = %0d", watched);
      $display("result false_flags = %0d", flags);
      $display("result vctrl_min = %.4f", v_min);
      $display("result vctrl_max = %.4f", v_max);
      $display("result phase_error_ps = %.2f", phase_error_ps);
      check("quiet", flags == 0, $sformatf("%0d flags in %0d locked cycles", flags, watch));
      check("window", v_min >= window_lo && v_max <= window_hi,
            $sformatf("vctrl %.4f to %.4f V outside %.4f to %.4f V", v_min, v_max, window_lo, window_hi));
      if (expected_bit >= 0)
        check("sampler_bit", bit_misses == 0,
              $sformatf("bit not %0d in %0d of the last 64 cycles", expected_bit, bit_misses));
    end

    // acc is set in half counts, and the reference moves by sign x 1 % with the loop held open
    if (reached && kind == "detect") begin
      repeat (SETTLE_CYCLES) @(posedge ref_pin);
      @(negedge ref_pin);
      force top.control.monitor.acc = 10'(acc_start);
      open_loop = 1'b1;
      period_ps = 1e12 / (f_ref * (1.0 + 0.01 * error_sign));
      #1 release top.control.monitor.acc;
      detect = 0;
      while (lol !== 1'b1 && detect < 4 * DETECT_LIMIT) begin
        @(posedge ref_pin);
        detect++;
      end
      $display("result detect_cycles = %0d", detect);
      check("detect", lol === 1'b1 && detect <= DETECT_LIMIT,
            $sformatf("%0d cycles from acc %0d, error %0d %%", detect, acc_start, error_sign));
    end

    // drift0 to drift1, then on to drift2, ramp_cycles each
    if (reached && kind == "ramp") begin
      lost = 0;
      outside = 0;
      v_min = 1e9;
      v_max = -1e9;
      repeat (SETTLE_CYCLES) @(posedge ref_pin);
      for (int k = 0; k < 2 * ramp_cycles; k++) begin
        @(posedge ref_pin);
        drift = k < ramp_cycles ? drift0 + (drift1 - drift0) * (k + 1) / ramp_cycles
                                : drift1 + (drift2 - drift1) * (k + 1 - ramp_cycles) / ramp_cycles;
        if (top.control.lol_event === 1'b1) lost++;
        v = vctrl_now();
        if (v < v_min) v_min = v;
        if (v > v_max) v_max = v;
        if (v < window_lo || v > window_hi) outside++;
        if (k == ramp_cycles - 1) $display("result vctrl_mid = %.4f", v);
      end
      $display("result vctrl_min = %.4f", v_min);
      $display("result vctrl_max = %.4f", v_max);
      $display("result outside_cycles = %0d", outside);
      $display("result lost = %0d", lost);
      $display("result locked_end = %0d", locked === 1'b1);
      check("ramp_lock", lost == 0 && locked === 1'b1, $sformatf("%0d losses of lock", lost));
      check("ramp_window", outside == 0, $sformatf("vctrl outside the window in %0d cycles", outside));
    end

    $display("result sim_us = %.4f", $realtime * 1e-6);
    $display("result checks_failed = %0d", failures);
    $display("done");
    $finish;
  end
endmodule
