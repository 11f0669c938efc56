// Calibration and monitor logic of the receive-clock PLL.
// It runs the start-up sequence, band search and gain calibration from counts of the prescaled ring,
// releases the loop, and then watches it with a phase accumulator that declares lock and reports its
// loss. Two clocks are used: the reference (ref_logic) for everything but the ring count, which runs
// on the prescaler's output (presc_q) and crosses in Gray code. A self-test started from the registers
// counts every band at vlo and vtop, calibrates, reads the sampler in lock and forces a loss of lock.
module sl_logic (
  input  logic        ref_logic,
  input  logic        presc_q,
  input  logic        rst_n,
  input  logic        bbs_q,

  // register port
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  input  logic        reg_write,
  output logic [15:0] reg_read_data,

  // analog controls
  output logic        en,
  output logic        fast,
  output logic [2:0]  band,
  output logic        nsel,
  output logic [5:0]  icp,
  output logic        pre,
  output logic [1:0]  sel,
  output logic        hold,
  output logic        divrst,

  // status
  output logic        locked,
  output logic        lol,
  output logic        cal_fail
);
  localparam int DELTA_WIDTH = 6;

  logic ref_rst_n, ring_rst_n;
  logic [DELTA_WIDTH-1:0] gray, delta;
  logic sampler_bit;
  logic recal, icp_force, band_force, n16, monitor_run, monitor_locked, monitor_lost, lol_event;
  logic [5:0] icp_force_value, icp_cal;
  logic [2:0] band_force_value, band_cal;
  logic [9:0] k;
  logic [3:0] margin, state_code;
  logic [9:0] count_low, count_high;
  logic [8:0] count_top;
  logic bist_start, sweeping, sweep_done, band_move;
  logic [3:0] sweep_index;
  logic [8:0] count;
  logic [2:0] bist_select;
  logic bist_busy, bist_done, bist_held, bist_flagged;
  logic [6:0] bist_ones;
  logic [7:0] bist_detect;
  logic [8:0] bist_count_vlo, bist_count_vtop;
  logic [9:0] bist_span;
  logic [2:0] bist_band;

  // resets
  sl_reset_sync ref_reset (.clk(ref_logic), .rst_n, .rst_n_sync(ref_rst_n));
  sl_reset_sync ring_reset (.clk(presc_q), .rst_n, .rst_n_sync(ring_rst_n));

  // ring count and its crossing
  sl_ring_count #(.WIDTH(DELTA_WIDTH)) ring_count (.presc_clk(presc_q), .rst_n(ring_rst_n), .gray);
  sl_ring_sample #(.WIDTH(DELTA_WIDTH)) ring_sample (
    .clk(ref_logic), .rst_n(ref_rst_n), .gray, .delta
  );

  // sampler's bit, metastable at lock by design
  sl_sync sampler_sync (.clk(ref_logic), .rst_n(ref_rst_n), .d(bbs_q), .q(sampler_bit));

  sl_monitor #(.DELTA_WIDTH(DELTA_WIDTH)) monitor (
    .clk(ref_logic), .rst_n(ref_rst_n), .run(monitor_run), .n16, .delta,
    .locked(monitor_locked), .lost(monitor_lost)
  );

  sl_sequencer #(.DELTA_WIDTH(DELTA_WIDTH)) sequencer (
    .clk(ref_logic), .rst_n(ref_rst_n), .enable(en), .nsel, .recal, .bist_start, .band_force,
    .band_force_value, .k, .margin, .delta, .monitor_locked, .monitor_lost, .monitor_run, .n16,
    .fast, .pre, .hold, .divrst, .sel, .band(band_cal), .icp(icp_cal), .sweeping, .sweep_done,
    .sweep_index, .count, .count_low, .count_high, .count_top, .cal_fail, .locked, .lol_event,
    .state_code
  );

  // The self-test keeps the span and band of its own lock, because its loss of lock starts a new
  // calibration.
  sl_bist bist (
    .clk(ref_logic), .rst_n(ref_rst_n), .enable(en), .sweeping, .sweep_done, .sweep_index, .count,
    .count_low, .count_high, .band(band_cal), .locked, .cal_fail, .lol_event, .sampler_bit,
    .band_move, .select(bist_select), .busy(bist_busy), .done(bist_done), .held(bist_held),
    .flagged(bist_flagged), .ones(bist_ones), .detect(bist_detect), .span(bist_span),
    .span_band(bist_band), .count_vlo(bist_count_vlo), .count_vtop(bist_count_vtop)
  );

  sl_registers registers (
    .clk(ref_logic), .rst_n(ref_rst_n), .address(reg_address), .write_data(reg_write_data),
    .write(reg_write), .read_data(reg_read_data), .enable(en), .nsel, .recal, .icp_force,
    .icp_force_value, .band_force, .band_force_value, .k, .margin, .lol, .icp, .band, .locked,
    .lol_event, .cal_fail, .sampler_bit, .state_code, .count_low, .count_high, .count_top,
    .bist_start, .bist_select, .bist_busy, .bist_done, .bist_held, .bist_flagged, .bist_ones,
    .bist_detect, .bist_span, .bist_band, .bist_count_vlo, .bist_count_vtop
  );

  // Overrides. The self-test moves the band four steps, beyond what the loop can follow.
  assign icp = icp_force ? icp_force_value : icp_cal;
  assign band = band_force ? band_force_value : band_cal ^ {band_move, 2'b0};
endmodule
