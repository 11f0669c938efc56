// Runs scilane_model from a preset state with a given error at the PFD and prints every reference
// edge at the PFD with vctrl there and half a period later, and every feedback edge, for
// model/run_model.py.
`timescale 1ps/1fs

`include "scilane_params.svh"

module model_run;
  localparam real T_REF_PS = 1e12 / `SL_F_REF;
  localparam real RELEASE_PS = 100.0;
  localparam real REF_PATH_PS = (`SL_DELAY_REFBUF_S + `SL_DELAY_REPLICA_S) * 1e12;
  localparam real FEEDBACK_PATH_PS = (`SL_DELAY_SPINE_S + `SL_DELAY_FBBUF_S + `SL_DELAY_RETIME_S) * 1e12;

  logic ref_pin = 1'b0;
  logic pre = 1'b1;
  real vctrl_preset, vc1_preset, ring_start_ps;
  logic [2:0] band;
  logic [5:0] icp;
  int n;
  logic ref_r, fb_r, p0;

  real error_s, step, first_fb_ps, edge_ps, period_ps;
  int cycles, step_cycle, band_arg, icp_arg;

  // The filter holds the start state until the release, with the PFD, the divider and the sampler
  // free and no drift.
  scilane_model #(.PRESET_BUFFER(1'b0)) model (
    .ref_pin, .pre, .sel(2'b00), .hold(1'b0), .divrst(1'b0), .fast(1'b0), .vlo(0.0), .vhi(0.0), .vtop(0.0),
    .vctrl_preset, .vc1_preset, .ring_start_ps, .leg_error(0.0), .drift(1.0), .bbs_offset_ps(0.0),
    .presc_start(0), .band, .icp, .n, .ref_r, .fb_r, .p0, .presc_q(), .bbs_q()
  );

  function automatic void need(input bit found, input string name);
    if (!found) $fatal(1, "missing plusarg +%s=", name);
  endfunction

  // start state
  initial begin
    need($value$plusargs("band=%d", band_arg), "band");
    need($value$plusargs("icp=%d", icp_arg), "icp");
    need($value$plusargs("n=%d", n), "n");
    need($value$plusargs("vctrl=%f", vctrl_preset), "vctrl");
    need($value$plusargs("vc1=%f", vc1_preset), "vc1");
    need($value$plusargs("error=%f", error_s), "error");
    need($value$plusargs("cycles=%d", cycles), "cycles");
    need($value$plusargs("step=%f", step), "step");
    need($value$plusargs("step_cycle=%d", step_cycle), "step_cycle");
    band = band_arg;
    icp = icp_arg;

    // The first feedback edge reaches the PFD 0.4 Tref after the release, as in the loop bench.
    first_fb_ps = RELEASE_PS + 0.4 * T_REF_PS;
    ring_start_ps = first_fb_ps - FEEDBACK_PATH_PS;
    edge_ps = first_fb_ps - error_s * 1e12 - REF_PATH_PS;
    if (ring_start_ps <= RELEASE_PS || edge_ps <= RELEASE_PS)
      $fatal(1, "start error %.3g s or the feedback path does not fit before the first edge", error_s);

    #(RELEASE_PS) pre = 1'b0;
  end

  // reference pin, with the period changed from step_cycle on
  initial begin
    #(RELEASE_PS);
    for (int k = 0; k < cycles; k = k + 1) begin
      period_ps = k < step_cycle ? T_REF_PS : T_REF_PS / (1.0 + step);
      #(edge_ps - $realtime) ref_pin = 1'b1;
      #(period_ps / 2.0) ref_pin = 1'b0;
      edge_ps = edge_ps + period_ps;
    end
    #(edge_ps - $realtime + REF_PATH_PS + 1.0);
    $finish;
  end

  always @(posedge ref_r) $display("ref %.6f %.9f", $realtime, model.analog.vctrl_at($realtime * 1e-12));
  always @(posedge fb_r) $display("fb %.6f", $realtime);

  // Half a period after each reference edge the pump's pulses are over, so the loop bench compares
  // vctrl there, where a few ps of edge timing move it least.
  always @(posedge ref_r) #(T_REF_PS / 2.0) $display("mid %.6f %.9f", $realtime,
                                                     model.analog.vctrl_at($realtime * 1e-12));
endmodule
