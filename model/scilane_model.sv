// Real-number model of the Scilane loop, from the reference pin to the feedback edge at the PFD, with
// the prescaled ring and the sampler's bit that the logic reads and the controls that it drives.
// The fitted values of one corner come in scilane_params.svh, which model/run_model.py writes into
// the run folder.
`timescale 1ps/1fs

`include "scilane_params.svh"

// Tri-state phase detector. The reference edge sets UP and the feedback edge sets DN. Once both are
// high they clear together after the reset delay, and an edge that arrives while they clear is lost.
// The fitted input skew is applied as a late DN input, or as a late UP input when it is negative.
// While hold is high both flops stay reset, so the pump is off.
module sl_pfd_model (
  input  logic ref_r,
  input  logic fb_r,
  input  logic hold,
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

  always @(posedge ref_seen) if (!clear && hold !== 1'b1) up = 1'b1;
  always @(posedge fb_seen) if (!clear && hold !== 1'b1) dn = 1'b1;

  always @(posedge hold) begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge up, posedge dn)
    if (up && dn) begin
      clear = 1'b1;
      #(RESET_PS);
      up = 1'b0;
      dn = 1'b0;
      clear = 1'b0;
    end
endmodule

// Charge pump, loop filter, preset buffer and ring. They share one state (vctrl, the voltage on C1
// behind R and the ring's phase in cycles), which is advanced with no time step from one event to the
// next. Each segment between events has vctrl(u) = a + b u + c exp(-u/tau), so the phase is the exact
// integral along it of the quadratic piece of the band's tuning curve that holds its starting vctrl. A
// change of UP, DN, band, code, preset or drift, and each ring edge, starts a new segment, and the time
// of the ring's next edge is solved again.
//
// With pre low the pump's current is constant over a segment and the filter follows its exact two-pole
// solution. With pre high and PRESET_BUFFER set, the preset buffer drives both filter nodes (R is
// bypassed) toward vlo, vhi or vtop: at its full drive while the gap exceeds drive / gm, then as a
// first-order settling. With PRESET_BUFFER clear the nodes hold vctrl_preset and vc1_preset instead,
// as the loop bench's runs begin, and the model starts at the first release of pre.
//
// The ring frequency is the band's curve times drift and the band-leg factor. The band legs leave the
// bias wait with a relative error leg_error, which decays with LEG_TAU_S once fast falls. Both factors
// are taken as constant over a segment, which is never longer than a ring cycle.
module sl_analog_model #(
  parameter bit PRESET_BUFFER = 1'b1,
  parameter bit FULL_CYCLE_STEPS = 1'b0,
  parameter real PRESET_DRIVE_A = 150e-6,
  parameter real PRESET_GM_S = 3e-3,
  parameter real LEG_TAU_S = 30e-6
) (
  input  logic       pre,
  input  logic [1:0] sel,
  input  real        vlo,
  input  real        vhi,
  input  real        vtop,
  input  real        vctrl_preset,
  input  real        vc1_preset,
  input  real        ring_start_ps,
  input  logic       fast,
  input  real        leg_error,
  input  real        drift,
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

  // preset buffer into C1 and C2 with R bypassed
  localparam real SLEW = PRESET_DRIVE_A / CT;
  localparam real LINEAR_GAP = PRESET_DRIVE_A / PRESET_GM_S;
  localparam real BUFFER_TAU = CT / PRESET_GM_S;

  // pump tables at the fitted code
  localparam int POINTS = `SL_PUMP_POINTS;
  localparam real CODE = `SL_PUMP_CODE;
  localparam real PAIR_S = `SL_PUMP_PAIR_S;
  localparam real RESET_S = `SL_PFD_RESET_S;
  real pump_v [0:POINTS-1] = `SL_PUMP_V;
  real pump_up [0:POINTS-1] = `SL_PUMP_I_UP;
  real pump_dn [0:POINTS-1] = `SL_PUMP_I_DN;
  // charge of a short UP or DN pulse against the DC current, from pulses through the PFD
  localparam real SHORT_UP = `SL_PUMP_SHORT_UP;
  localparam real SHORT_DN = `SL_PUMP_SHORT_DN;
  real pump_pair [0:POINTS-1] = `SL_PUMP_Q_PAIR;
  real filter_leak [0:POINTS-1] = `SL_PUMP_I_LEAK;

  // Ring: each band's table of RING_POINTS voltages, and between them pieces f = c2 v^2 + c1 v + c0,
  // piece k through points k, k + 1 and k + 2 (model/loopcalc.py, Ring). Band b's points and pieces
  // start at b * RING_POINTS and b * RING_PIECES.
  localparam int RING_POINTS = `SL_RING_POINTS;
  localparam int RING_PIECES = RING_POINTS - 2;
  logic fitted [0:7] = `SL_RING_FITTED;
  real ring_v [0:8*RING_POINTS-1] = `SL_RING_V;
  real ring_c2 [0:8*RING_PIECES-1] = `SL_RING_C2;
  real ring_c1 [0:8*RING_PIECES-1] = `SL_RING_C1;
  real ring_c0 [0:8*RING_PIECES-1] = `SL_RING_C0;

  // state at t_state
  real t_state = 0.0;
  real vctrl = 0.0;
  real vc1 = 0.0;
  real phase = 0.0;
  real current = 0.0;
  int half = 0;
  logic running = 1'b0;
  logic ring_running = 1'b0;
  real fast_fall_s = -1.0;
  real last_rise_s = 0.0;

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
      2'b10: return scale * SHORT_UP * i_up + interpolate(LEAK_TABLE, v);
      2'b01: return -scale * SHORT_DN * i_dn + interpolate(LEAK_TABLE, v);
      2'b11: return scale * (interpolate(PAIR_TABLE, v) + (RESET_S - PAIR_S) * (i_up - i_dn)) / RESET_S
                    + interpolate(LEAK_TABLE, v);
      default: return interpolate(LEAK_TABLE, v);
    endcase
  endfunction

  function automatic real preset_level();
    case (sel)
      2'b01: return vhi;
      2'b10: return vtop;
      default: return vlo;
    endcase
  endfunction

  function automatic real leg_factor(input real t);
    if (fast !== 1'b0 || fast_fall_s < 0.0 || leg_error == 0.0) return 1.0 + leg_error;
    return 1.0 + leg_error * $exp(-(t - fast_fall_s) / LEG_TAU_S);
  endfunction

  // segment v(u) = a + b u + c exp(-u/tau) from the state at t_state, in band seg_band
  localparam int LOOP = 0, HELD = 1, BUFFER = 2;
  int seg_kind = HELD;
  real seg_a, seg_b, seg_c, seg_d_end;
  real seg_tau = TAU;
  real seg_factor = 1.0;
  real slew_end_s = -1.0;
  int seg_band = 0;
  int seg_piece = 0;

  // Index into the piece arrays of the piece that serves v in band b: the number of the band's points
  // below v less one, kept within its pieces. A segment keeps the piece of its start; once the ring
  // runs no segment is longer than a ring cycle, and neighbouring pieces meet on the table's points.
  function automatic int ring_piece(input int b, input real v);
    int below;
    below = -1;
    for (int k = 0; k < RING_POINTS; k = k + 1)
      if (ring_v[b * RING_POINTS + k] < v) below = below + 1;
    if (below < 0) below = 0;
    if (below > RING_PIECES - 1) below = RING_PIECES - 1;
    return b * RING_PIECES + below;
  endfunction

  function automatic real ring_frequency(input real v);
    return seg_factor * ((ring_c2[seg_piece] * v + ring_c1[seg_piece]) * v + ring_c0[seg_piece]);
  endfunction

  task automatic start_segment();
    real gap;
    seg_band = band;
    seg_factor = drift * leg_factor(now_s());
    if (pre !== 1'b1) begin
      seg_kind = LOOP;
      slew_end_s = -1.0;
      seg_tau = TAU;
      seg_d_end = current * R * C1 / CT;
      seg_a = (C1 * vc1 + C2 * vctrl + C1 * seg_d_end) / CT;
      seg_b = current / CT;
      seg_c = C1 * (vctrl - vc1 - seg_d_end) / CT;
    end else if (!PRESET_BUFFER) begin
      seg_kind = HELD;
      slew_end_s = -1.0;
      vctrl = vctrl_preset;
      vc1 = vc1_preset;
      seg_a = vctrl;
      seg_b = 0.0;
      seg_c = 0.0;
    end else begin
      // The slew ends where the gap falls to drive / gm. Once its end time is reached the settling
      // starts, even if rounding leaves the gap a hair wide, so the slew never restarts.
      seg_kind = BUFFER;
      vc1 = vctrl;
      gap = preset_level() - vctrl;
      if ((gap > LINEAR_GAP || gap < -LINEAR_GAP) && !(slew_end_s >= 0.0 && t_state >= slew_end_s - 1e-15)) begin
        seg_a = vctrl;
        seg_b = gap > 0.0 ? SLEW : -SLEW;
        seg_c = 0.0;
        slew_end_s = t_state + ((gap > 0.0 ? gap : -gap) - LINEAR_GAP) / SLEW;
      end else begin
        slew_end_s = -1.0;
        seg_a = preset_level();
        seg_b = 0.0;
        seg_c = -gap;
        seg_tau = BUFFER_TAU;
      end
    end
    seg_piece = ring_piece(seg_band, seg_a + seg_c);
  endtask

  // exp(-u/tau) of the segment, kept for the repeated calls at one u that each step makes
  real decay_u = -1.0;
  real decay_tau = 0.0;
  real decay_value = 1.0;

  function automatic real decay(input real u);
    if (u != decay_u || seg_tau != decay_tau) begin
      decay_u = u;
      decay_tau = seg_tau;
      decay_value = $exp(-u / seg_tau);
    end
    return decay_value;
  endfunction

  function automatic real voltage_after(input real u);
    return seg_a + seg_b * u + seg_c * decay(u);
  endfunction

  // ring cycles over u along the segment
  function automatic real cycles_after(input real u);
    real a, b, c, e, v1, v2;
    a = seg_a;
    b = seg_b;
    c = seg_c;
    e = decay(u);
    v1 = a * u + b * u * u / 2.0 + c * seg_tau * (1.0 - e);
    v2 = a * a * u + a * b * u * u + b * b * u * u * u / 3.0 + 2.0 * a * c * seg_tau * (1.0 - e)
         + c * c * seg_tau / 2.0 * (1.0 - e * e)
         + 2.0 * b * c * (seg_tau * seg_tau * (1.0 - e) - seg_tau * u * e);
    return seg_factor * (ring_c2[seg_piece] * v2 + ring_c1[seg_piece] * v1 + ring_c0[seg_piece] * u);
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
    if (ring_running) phase = phase + cycles_after(u);
    if (seg_kind == LOOP) begin
      e = decay(u);
      d0 = vctrl - vc1;
      vctrl = voltage_after(u);
      vc1 = vctrl - (seg_d_end + (d0 - seg_d_end) * e);
    end else if (seg_kind == BUFFER) begin
      vctrl = voltage_after(u);
      vc1 = vctrl;
    end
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

  task automatic new_segment();
    check_band();
    advance(now_s());
    current = pump_current(up, dn, vctrl);
    start_segment();
  endtask

  // With the buffer the filter starts from C1 at 0 V once the logic's reset has set the controls.
  // The extra picosecond lets the real inputs driven at time zero arrive first.
  initial
    if (PRESET_BUFFER) begin
      wait (pre === 1'b1 && ^{sel, band, icp} !== 1'bx);
      #1;
      t_state = now_s();
      running = 1'b1;
      new_segment();
    end

  always @(negedge pre)
    if (!PRESET_BUFFER && !running) begin
      check_band();
      t_state = now_s();
      vctrl = vctrl_preset;
      vc1 = vc1_preset;
      current = pump_current(up, dn, vctrl);
      running = 1'b1;
      start_segment();
    end

  // start of the ring's phase count
  initial begin
    wait (running);
    if (ring_start_ps > $realtime) #(ring_start_ps - $realtime);
    advance(now_s());
    phase = 0.0;
    half = 0;
    p0 = 1'b1;
    last_rise_s = now_s();
    ring_running = 1'b1;
  end

  always @(negedge fast) fast_fall_s = now_s();

  // new segment
  always @(up, dn, band, icp, pre, sel, drift, fast)
    if (running) begin
      new_segment();
      disable ring_wait;
      disable preset_wait;
    end

  // end of the buffer's slew
  always begin : preset_wait
    wait (running && slew_end_s >= 0.0);
    if (slew_end_s * 1e12 > $realtime) #(slew_end_s * 1e12 - $realtime);
    advance(now_s());
    if (slew_end_s >= 0.0) start_segment();
    disable ring_wait;
  end

  // Next edge of the ring. With FULL_CYCLE_STEPS only the rising edges are solved, and the falling
  // edge is placed half the last cycle later, which only the sampler's tap reads.
  always begin : ring_wait
    real u, rise_s;
    wait (ring_running);
    if (FULL_CYCLE_STEPS) begin
      u = time_to_cycles((half / 2 + 1) - phase);
      if (t_state + u > now_s()) #((t_state + u) * 1e12 - $realtime);
      advance(now_s());
      half = (half / 2 + 1) * 2;
      p0 = 1'b1;
      p0 <= #((now_s() - last_rise_s) * 0.5e12) 1'b0;
      last_rise_s = now_s();
    end else begin
      u = time_to_cycles((half + 1) / 2.0 - phase);
      if (t_state + u > now_s()) #((t_state + u) * 1e12 - $realtime);
      advance(now_s());
      half = half + 1;
      p0 = (half % 2 == 0);
    end
  end
endmodule

// Feedback divider and its path to the PFD. The retimer samples the divider on the spine's edge of
// phase 0, so the feedback edge follows every Nth ring edge by the spine, FBBUF and retimer delays
// whatever the divider's own delay. divrst holds the divider with its output low, and the first ring
// edge after its release starts a high half.
module sl_feedback_model (
  input  logic p0,
  input  logic divrst,
  input  int   n,
  output logic fb_r = 1'b0
);
  localparam real DELAY_PS = (`SL_DELAY_SPINE_S + `SL_DELAY_FBBUF_S + `SL_DELAY_RETIME_S) * 1e12;

  int count = -1;
  logic divided = 1'b0;

  always @(posedge divrst) begin
    count = -1;
    divided = 1'b0;
    fb_r <= #(DELAY_PS) divided;
  end

  always @(posedge p0)
    if (divrst !== 1'b1) begin
      count = (count + 1) % n;
      divided = count < n / 2;
      fb_r <= #(DELAY_PS) divided;
    end
endmodule

// Prescaler and sampler as the logic sees them. presc_q is the ring divided by 8, from the counter
// state presc_start at the ring's first edge. bbs_q is the level of the last tap (phase 0 through the
// spine and FBBUF) sampled on the reference after REFBUF, so it is 1 when the tap's edge leads the
// reference. bbs_offset_ps moves the sampling instant later, so +10 ps holds the bit at 1 in lock.
module sl_monitor_model (
  input  logic ref_pin,
  input  logic p0,
  input  int   presc_start,
  input  real  bbs_offset_ps,
  output logic presc_q = 1'b0,
  output logic bbs_q = 1'b0
);
  localparam real TAP_PS = (`SL_DELAY_SPINE_S + `SL_DELAY_FBBUF_S) * 1e12;
  localparam real REFBUF_PS = `SL_DELAY_REFBUF_S * 1e12;

  int presc_count = -1;
  logic tap = 1'b0;
  logic ref_b = 1'b0;

  always @(posedge p0) begin
    presc_count = presc_count < 0 ? presc_start % 8 : (presc_count + 1) % 8;
    presc_q = presc_count >= 4;
  end

  always @(p0) tap <= #(TAP_PS - bbs_offset_ps) p0;
  always @(ref_pin) ref_b <= #(REFBUF_PS) ref_pin;
  always @(posedge ref_b) bbs_q <= tap;
endmodule

// Loop from the reference pin to the PFD, with the controls of the logic. While pre is high the
// preset buffer drives the filter toward the level that sel picks (vlo, vhi, vtop), or, without the
// buffer, the filter holds vctrl_preset and vc1_preset. hold keeps the PFD reset and the pump off, and
// divrst holds the divider. The ring's phase is counted from ring_start_ps, and its edge there is the
// first one that the divider passes on.
module scilane_model #(
  parameter bit PRESET_BUFFER = 1'b1,
  parameter bit FULL_CYCLE_STEPS = 1'b0,
  parameter real PRESET_DRIVE_A = 150e-6,
  parameter real PRESET_GM_S = 3e-3,
  parameter real LEG_TAU_S = 30e-6
) (
  input  logic       ref_pin,
  input  logic       pre,
  input  logic [1:0] sel,
  input  logic       hold,
  input  logic       divrst,
  input  logic       fast,
  input  real        vlo,
  input  real        vhi,
  input  real        vtop,
  input  real        vctrl_preset,
  input  real        vc1_preset,
  input  real        ring_start_ps,
  input  real        leg_error,
  input  real        drift,
  input  real        bbs_offset_ps,
  input  int         presc_start,
  input  logic [2:0] band,
  input  logic [5:0] icp,
  input  int         n,
  output logic       ref_r,
  output logic       fb_r,
  output logic       p0,
  output logic       presc_q,
  output logic       bbs_q
);
  localparam real REF_PATH_PS = (`SL_DELAY_REFBUF_S + `SL_DELAY_REPLICA_S) * 1e12;

  logic up, dn;

  initial ref_r = 1'b0;
  always @(ref_pin) ref_r <= #(REF_PATH_PS) ref_pin;

  // Each rise of pre after the first release starts a new band search. The count is printed at the
  // end as a result line, which the benches that read result lines pick up.
  int searches = 0;
  logic released = 1'b0;
  always @(negedge pre) released = 1'b1;
  always @(posedge pre) if (released) searches++;
  final $display("result searches = %0d", searches);

  sl_pfd_model pfd (.ref_r, .fb_r, .hold, .up, .dn);
  sl_analog_model #(
    .PRESET_BUFFER(PRESET_BUFFER), .FULL_CYCLE_STEPS(FULL_CYCLE_STEPS), .PRESET_DRIVE_A(PRESET_DRIVE_A),
    .PRESET_GM_S(PRESET_GM_S), .LEG_TAU_S(LEG_TAU_S)
  ) analog (
    .pre, .sel, .vlo, .vhi, .vtop, .vctrl_preset, .vc1_preset, .ring_start_ps, .fast, .leg_error, .drift,
    .band, .icp, .up, .dn, .p0
  );
  sl_feedback_model feedback (.p0, .divrst, .n, .fb_r);
  sl_monitor_model monitor (.ref_pin, .p0, .presc_start, .bbs_offset_ps, .presc_q, .bbs_q);
endmodule
