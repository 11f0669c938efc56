// The calibration logic closed around the loop model from power-up, with C1 at 0 V.
// The reference pin also clocks the logic. open_loop holds the PFD beside the logic's own hold, so a
// bench can stop the loop from following the reference.
`timescale 1ps/1fs

`include "scilane_params.svh"

module scilane_top (
  input  logic        ref_pin,
  input  logic        rst_n,

  // register port
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  input  logic        reg_write,
  output logic [15:0] reg_read_data,

  // bench controls
  input  logic        open_loop,
  input  real         leg_error,
  input  real         drift,
  input  real         bbs_offset_ps,
  input  int          presc_start,

  // status
  output logic        locked,
  output logic        lol,
  output logic        cal_fail
);
  logic en, fast, nsel, pre, hold, divrst, presc_q, bbs_q, ref_r, fb_r, p0;
  logic [2:0] band;
  logic [5:0] icp;
  logic [1:0] sel;

  sl_logic control (
    .ref_logic(ref_pin), .presc_q, .rst_n, .bbs_q, .reg_address, .reg_write_data, .reg_write,
    .reg_read_data, .en, .fast, .band, .nsel, .icp, .pre, .sel, .hold, .divrst, .locked, .lol, .cal_fail
  );

  scilane_model #(
    .FULL_CYCLE_STEPS(1'b1), .PRESET_DRIVE_A(`SL_PRESET_DRIVE_A), .PRESET_GM_S(`SL_PRESET_GM_S), .LEG_TAU_S(`SL_LEG_TAU_S)
  ) loop (
    .ref_pin, .pre, .sel, .hold(hold || open_loop), .divrst, .fast, .vlo(`SL_BIAS_VLO),
    .vhi(`SL_BIAS_VHI), .vtop(`SL_BIAS_VTOP), .vctrl_preset(0.0), .vc1_preset(0.0), .ring_start_ps(0.0),
    .leg_error, .drift, .bbs_offset_ps, .presc_start, .band, .icp, .n(nsel ? 16 : 12), .ref_r, .fb_r,
    .p0, .presc_q, .bbs_q
  );
endmodule
