// Real-number model of the Scilane loop, from the reference pin to the feedback edge at the PFD.
// The fitted values of one corner come in scilane_params.svh, which model/run_model.py writes into
// the run folder.
`timescale 1ps/1fs

`include "scilane_params.svh"

// Tri-state phase detector. The reference edge sets UP and the feedback edge sets DN. Once both are
// high they clear together after the reset delay, and an edge that arrives while they clear is lost.
// The fitted input skew is applied as a late DN input, or as a late UP input when it is negative.
module sl_pfd_model (
  input  logic ref_r,
  input  logic fb_r,
  output logic up = 1'b0,
  output logic dn = 1'b0
);
  localparam real RESET_PS = `SL_PFD_RESET_S * 1e12;
  localparam real SKEW_PS = `SL_PFD_SKEW_S * 1e12;
  localparam real UP_LATE_PS = SKEW_PS < 0.0 ? -SKEW_PS : 0.0;
  localparam real DN_LATE_PS = SKEW_PS > 0.0 ? SKEW_PS : 0.0;

  logic ref_seen = 1'b0;
  logic fb_seen = 1'b0;
  logic clear = 1'b0;

  always @(ref_r) ref_seen <= #(UP_LATE_PS) ref_r;
  always @(fb_r) fb_seen <= #(DN_LATE_PS) fb_r;

  always @(posedge ref_seen) if (!clear) up = 1'b1;
  always @(posedge fb_seen) if (!clear) dn = 1'b1;

  always @(posedge up, posedge dn)
    if (up && dn) begin
      clear = 1'b1;
      #(RESET_PS);
      up = 1'b0;
      dn = 1'b0;
      clear = 1'b0;
    end
endmodule

// Charge pump, loop filter and ring. They share one state (vctrl, the voltage on C1 behind R and the
// ring's phase in cycles), which is advanced with no time step from one event to the next. Between
// events the pump current is constant, so the filter follows its exact two-pole solution and the phase
// is the exact integral of the band's quadratic tuning curve along it. A change of UP, DN, band or
// code starts a new segment, and the time of the ring's next half cycle is solved again.
module sl_analog_model (
  input  logic       pre,
  input  real        vctrl_preset,
  input  real        vc1_preset,
  input  real        ring_start_ps,
  input  logic [2:0] band,
  input  logic [5:0] icp,
  input  logic       up,
  input  logic       dn,
  output logic       p0 = 1'b0
);
  // filter
  localparam real R = `SL_FILTER_R;
  localparam real C1 = `SL_FILTER_C1;
  localparam real C2 = `SL_FILTER_C2;
  localparam real CT = C1 + C2;
  localparam real TAU = R * C1 * C2 / CT;

  // pump tables at the fitted code
  localparam int POINTS = `SL_PUMP_POINTS;
  localparam real CODE = `SL_PUMP_CODE;
  localparam real PAIR_S = `SL_PUMP_PAIR_S;
  localparam real RESET_S = `SL_PFD_RESET_S;
  real pump_v [0:POINTS-1] = `SL_PUMP_V;
  real pump_up [0:POINTS-1] = `SL_PUMP_I_UP;
  real pump_dn [0:POINTS-1] = `SL_PUMP_I_DN;
  real pump_pair [0:POINTS-1] = `SL_PUMP_Q_PAIR;
  real filter_leak [0:POINTS-1] = `SL_PUMP_I_LEAK;

  // ring, f = c2 v^2 + c1 v + c0 in each band
  logic fitted [0:7] = `SL_RING_FITTED;
  real ring_c2 [0:7] = `SL_RING_C2;
  real ring_c1 [0:7] = `SL_RING_C1;
  real ring_c0 [0:7] = `SL_RING_C0;

  // state at t_state
  real t_state = 0.0;
  real vctrl = 0.0;
  real vc1 = 0.0;
  real phase = 0.0;
  real current = 0.0;
  int half = 0;
  logic running = 1'b0;
  logic ring_running = 1'b0;

  function automatic real now_s();
    return $realtime * 1e-12;
  endfunction

  localparam int UP_TABLE = 0, DN_TABLE = 1, PAIR_TABLE = 2, LEAK_TABLE = 3;

  function automatic real table_point(input int which, input int k);
    case (which)
      UP_TABLE: return pump_up[k];
      DN_TABLE: return pump_dn[k];
      PAIR_TABLE: return pump_pair[k];
      default: return filter_leak[k];
    endcase
  endfunction

  // linear between points, flat beyond the ends
  function automatic real interpolate(input int which, input real v);
    int k;
    real share;
    if (v <= pump_v[0]) return table_point(which, 0);
    if (v >= pump_v[POINTS-1]) return table_point(which, POINTS - 1);
    k = 0;
    while (pump_v[k+1] < v) k = k + 1;
    share = (v - pump_v[k]) / (pump_v[k+1] - pump_v[k]);
    return table_point(which, k) + share * (table_point(which, k + 1) - table_point(which, k));
  endfunction

  // The pair's charge was fitted for a 60 ps pair, so an overlap of another length adds the
  // DC mismatch over the difference.
  function automatic real pump_current(input logic up_on, input logic dn_on, input real v);
    real scale, i_up, i_dn;
    scale = icp / CODE;
    i_up = interpolate(UP_TABLE, v);
    i_dn = interpolate(DN_TABLE, v);
    // the filter's leakage flows whether the pump is on or not
    case ({up_on, dn_on})
      2'b10: return scale * i_up + interpolate(LEAK_TABLE, v);
      2'b01: return -scale * i_dn + interpolate(LEAK_TABLE, v);
      2'b11: return scale * (interpolate(PAIR_TABLE, v) + (RESET_S - PAIR_S) * (i_up - i_dn)) / RESET_S
                    + interpolate(LEAK_TABLE, v);
      default: return interpolate(LEAK_TABLE, v);
    endcase
  endfunction

  // segment v(u) = a + b u + c exp(-u/TAU) from the state at t_state, in band seg_band
  real seg_a, seg_b, seg_c, seg_d_end;
  int seg_band = 0;

  function automatic real ring_frequency(input real v);
    return (ring_c2[seg_band] * v + ring_c1[seg_band]) * v + ring_c0[seg_band];
  endfunction

  task automatic start_segment();
    seg_band = band;
    seg_d_end = current * R * C1 / CT;
    seg_a = (C1 * vc1 + C2 * vctrl + C1 * seg_d_end) / CT;
    seg_b = current / CT;
    seg_c = C1 * (vctrl - vc1 - seg_d_end) / CT;
  endtask

  function automatic real voltage_after(input real u);
    return seg_a + seg_b * u + seg_c * $exp(-u / TAU);
  endfunction

  // ring cycles over u along the segment
  function automatic real cycles_after(input real u);
    real a, b, c, e, v1, v2;
    a = seg_a;
    b = seg_b;
    c = seg_c;
    e = $exp(-u / TAU);
    v1 = a * u + b * u * u / 2.0 + c * TAU * (1.0 - e);
    v2 = a * a * u + a * b * u * u + b * b * u * u * u / 3.0 + 2.0 * a * c * TAU * (1.0 - e)
         + c * c * TAU / 2.0 * (1.0 - e * e) + 2.0 * b * c * (TAU * TAU * (1.0 - e) - TAU * u * e);
    return ring_c2[seg_band] * v2 + ring_c1[seg_band] * v1 + ring_c0[seg_band] * u;
  endfunction

  // Newton on the phase, which rises monotonically while the ring runs
  function automatic real time_to_cycles(input real cycles);
    real u, f, step;
    if (cycles <= 0.0) return 0.0;
    f = ring_frequency(vctrl);
    if (f <= 0.0) $fatal(1, "ring stopped: band %0d at %.4f V gives %.3g Hz", seg_band, vctrl, f);
    u = cycles / f;
    for (int k = 0; k < 40; k = k + 1) begin
      f = ring_frequency(voltage_after(u));
      if (f <= 0.0) $fatal(1, "ring stopped: band %0d at %.4f V gives %.3g Hz", seg_band, voltage_after(u), f);
      step = (cycles_after(u) - cycles) / f;
      u = u - step;
      if (u < 0.0) u = 0.0;
      if (step < 1e-19 && step > -1e-19) return u;
    end
    $fatal(1, "ring edge not found after %.3g cycles", cycles);
  endfunction

  task automatic advance(input real t);
    real u, e, d0;
    u = t - t_state;
    if (u <= 0.0) return;
    e = $exp(-u / TAU);
    d0 = vctrl - vc1;
    if (ring_running) phase = phase + cycles_after(u);
    vctrl = voltage_after(u);
    vc1 = vctrl - (seg_d_end + (d0 - seg_d_end) * e);
    t_state = t;
    start_segment();
  endtask

  function real vctrl_at(input real t);
    if (!running) return vctrl_preset;
    return voltage_after(t - t_state);
  endfunction

  function automatic void check_band();
    if (!fitted[band]) $fatal(1, "band %0d has no fitted tuning curve", band);
  endfunction

  // release of the preset
  always @(negedge pre) begin
    check_band();
    t_state = now_s();
    vctrl = vctrl_preset;
    vc1 = vc1_preset;
    current = pump_current(up, dn, vctrl);
    start_segment();
    running = 1'b1;
  end

  // start of the ring's phase count
  initial begin
    wait (running);
    #(ring_start_ps - $realtime);
    advance(now_s());
    phase = 0.0;
    half = 0;
    p0 = 1'b1;
    ring_running = 1'b1;
  end

  // new segment
  always @(up, dn, band, icp)
    if (running) begin
      check_band();
      advance(now_s());
      current = pump_current(up, dn, vctrl);
      start_segment();
      disable ring_wait;
    end

  // next half cycle of the ring
  always begin : ring_wait
    real u;
    wait (ring_running);
    u = time_to_cycles((half + 1) / 2.0 - phase);
    if (t_state + u > now_s()) #((t_state + u) * 1e12 - $realtime);
    advance(now_s());
    half = half + 1;
    p0 = (half % 2 == 0);
  end
endmodule

// Feedback divider and its path to the PFD. The retimer samples the divider on the spine's edge of
// phase 0, so the feedback edge follows every Nth ring edge by the spine, FBBUF and retimer delays
// whatever the divider's own delay.
module sl_feedback_model (
  input  logic p0,
  input  int   n,
  output logic fb_r = 1'b0
);
  localparam real DELAY_PS = (`SL_DELAY_SPINE_S + `SL_DELAY_FBBUF_S + `SL_DELAY_RETIME_S) * 1e12;

  int count = -1;
  logic divided = 1'b0;

  always @(posedge p0) begin
    count = (count + 1) % n;
    divided = count < n / 2;
    fb_r <= #(DELAY_PS) divided;
  end
endmodule

// Loop from the reference pin to the PFD. While pre is high the filter holds vctrl_preset and
// vc1_preset. The ring's phase is counted from ring_start_ps, and its edge there is the first one
// that the divider passes on.
module scilane_model (
  input  logic       ref_pin,
  input  logic       pre,
  input  real        vctrl_preset,
  input  real        vc1_preset,
  input  real        ring_start_ps,
  input  logic [2:0] band,
  input  logic [5:0] icp,
  input  int         n,
  output logic       ref_r,
  output logic       fb_r,
  output logic       p0
);
  localparam real REF_PATH_PS = (`SL_DELAY_REFBUF_S + `SL_DELAY_REPLICA_S) * 1e12;

  logic up, dn;

  initial ref_r = 1'b0;
  always @(ref_pin) ref_r <= #(REF_PATH_PS) ref_pin;

  sl_pfd_model pfd (.ref_r, .fb_r, .up, .dn);
  sl_analog_model analog (.pre, .vctrl_preset, .vc1_preset, .ring_start_ps, .band, .icp, .up, .dn, .p0);
  sl_feedback_model feedback (.p0, .n, .fb_r);
endmodule
