// Start-up sequencer with band search, band choice and gain calibration.
// From reset the loop is held with the filter preset and the divider in reset while the bias settles.
// A binary search at vlo then picks the highest band whose count lies a count below the target, the
// reach is checked at vtop, and a band whose lock point sits within the margin of vlo is traded for the
// band below when that one reaches the target with the same margin. These counts cover 64 reference
// cycles. The chosen band is then counted over 128 cycles at vlo and at vhi, and that span sets the
// pump code. The loop is released from the preset nearest the lock point and a loss of lock, a new N
// or a recalibration request starts again from the search. The self-test first sweeps every band at
// vlo and then at vtop, and then calibrates as usual.
module sl_sequencer #(
  parameter int DELTA_WIDTH = 6
) (
  input  logic                   clk,
  input  logic                   rst_n,

  // registers
  input  logic                   enable,
  input  logic                   nsel,
  input  logic                   recal,
  input  logic                   bist_start,
  input  logic                   band_force,
  input  logic [2:0]             band_force_value,
  input  logic [9:0]             k,
  input  logic [3:0]             margin,

  // ring count and monitor
  input  logic [DELTA_WIDTH-1:0] delta,
  input  logic                   monitor_locked,
  input  logic                   monitor_lost,
  output logic                   monitor_run,
  output logic                   n16,

  // analog controls
  output logic                   fast,
  output logic                   pre,
  output logic                   hold,
  output logic                   divrst,
  output logic [1:0]             sel,
  output logic [2:0]             band,
  output logic [5:0]             icp,

  // results
  output logic                   sweeping,
  output logic                   sweep_done,
  output logic [3:0]             sweep_index,
  output logic [8:0]             count,
  output logic [9:0]             count_low,
  output logic [9:0]             count_high,
  output logic [8:0]             count_top,
  output logic                   cal_fail,
  output logic                   locked,
  output logic                   lol_event,
  output logic [3:0]             state_code
);
  typedef enum logic [3:0] {
    OFF, BIAS, TRIAL, LOW, REACH, BELOW_TOP, GAIN_LOW, GAIN_HIGH, CODE, RETURN, RELEASE, ACQUIRE,
    LOCKED, FAIL, SWEEP
  } state_t;

  localparam logic [1:0] VLO = 2'b00, VHI = 2'b01, VTOP = 2'b10;
  localparam logic [4:0] SETTLE_BAND = 5'd8, SETTLE_PRESET = 5'd24;
  localparam logic [11:0] BIAS_WAIT = 12'd64, HOLD_DELAY = 12'd2;

  // An acquisition that has not met the lock rule after 4096 cycles (16 us) counts as a loss of
  // lock, so a part released in a band that cannot hold the reference does not wait forever.
  localparam logic [11:0] ACQUIRE_LIMIT = 12'd4095;

  state_t state;
  logic [11:0] timer;
  logic [2:0] kept, kept_next;
  logic kept_any, hit;
  logic [1:0] bit_index;
  logic gate_start, gate_long, gate_done, code_start, code_done;
  logic [4:0] gate_settle;
  logic [9:0] gate_count, span;
  logic [8:0] target, search_low;
  logic timeout, sweep_end, restart;

  assign state_code = state;
  assign locked = state == LOCKED;
  assign target = n16 ? 9'd128 : 9'd96;
  assign count = gate_count[8:0];
  assign span = count_high - count_low;
  assign hit = count < target;
  assign kept_next = hit ? band : kept;
  assign sweeping = state == SWEEP;
  assign sweep_done = sweeping && gate_done;
  assign sweep_index = {sel[1], band};
  assign sweep_end = sweep_done && sel == VTOP && band == 3'd7;

  // events that start again from the search
  assign timeout = state == ACQUIRE && timer == 12'd0 && !monitor_locked;
  assign restart = (state == BIAS && timer == 12'd0)
                   || (state != OFF && state != BIAS && (nsel != n16 || recal))
                   || timeout || (state == LOCKED && monitor_lost) || sweep_end;

  sl_count_gate #(.DELTA_WIDTH(DELTA_WIDTH)) gate (
    .clk, .rst_n, .start(gate_start), .long_count(gate_long), .settle(gate_settle), .delta,
    .done(gate_done), .count(gate_count)
  );

  sl_gain_code gain (
    .clk, .rst_n, .start(code_start), .n16, .k, .span, .done(code_done), .code(icp)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= BIAS;
      timer <= BIAS_WAIT - 12'd1;
      n16 <= 1'b1;
      fast <= 1'b1;
      pre <= 1'b1;
      hold <= 1'b1;
      divrst <= 1'b1;
      sel <= VLO;
      band <= '0;
      kept <= '0;
      kept_any <= 1'b0;
      bit_index <= '0;
      gate_start <= 1'b0;
      gate_long <= 1'b0;
      gate_settle <= '0;
      code_start <= 1'b0;
      search_low <= '0;
      count_low <= '0;
      count_high <= '0;
      count_top <= '0;
      cal_fail <= 1'b0;
      monitor_run <= 1'b0;
      lol_event <= 1'b0;
    end else begin
      gate_start <= 1'b0;
      gate_long <= 1'b0;
      code_start <= 1'b0;
      lol_event <= timeout || (state == LOCKED && monitor_lost);

      if (!enable) begin
        state <= OFF;
        fast <= 1'b0;
        pre <= 1'b1;
        hold <= 1'b1;
        divrst <= 1'b1;
        sel <= VLO;
        monitor_run <= 1'b0;
        cal_fail <= 1'b0;
      end else if (bist_start && state != OFF && state != BIAS) begin
        state <= SWEEP;
        n16 <= nsel;
        fast <= 1'b0;
        pre <= 1'b1;
        hold <= 1'b1;
        divrst <= 1'b1;
        sel <= VLO;
        band <= '0;
        gate_start <= 1'b1;
        gate_settle <= SETTLE_PRESET;
        cal_fail <= 1'b0;
        monitor_run <= 1'b0;
      end else if (restart) begin
        // The preset needs its longer settle unless it has been at vlo since the bias wait.
        if (band_force)
          state <= LOW;
        else
          state <= TRIAL;
        n16 <= nsel;
        fast <= 1'b0;
        pre <= 1'b1;
        hold <= 1'b1;
        divrst <= 1'b1;
        sel <= VLO;
        band <= band_force ? band_force_value : 3'b100;
        kept <= '0;
        kept_any <= 1'b0;
        bit_index <= 2'd2;
        gate_start <= 1'b1;
        gate_settle <= state == BIAS ? SETTLE_BAND : SETTLE_PRESET;
        cal_fail <= 1'b0;
        monitor_run <= 1'b0;
      end else
        case (state)
          OFF: begin
            state <= BIAS;
            timer <= BIAS_WAIT - 12'd1;
            fast <= 1'b1;
          end

          BIAS:
            timer <= timer - 12'd1;

          // self-test sweep, every band at vlo and then at vtop
          SWEEP:
            if (gate_done) begin
              gate_start <= 1'b1;
              if (band != 3'd7) begin
                band <= band + 3'd1;
                gate_settle <= SETTLE_BAND;
              end else begin
                band <= '0;
                sel <= VTOP;
                gate_settle <= SETTLE_PRESET;
              end
            end

          // band search at vlo, one bit a trial from the top
          TRIAL:
            if (gate_done) begin
              if (hit) begin
                kept <= band;
                kept_any <= 1'b1;
                search_low <= count;
              end
              gate_start <= 1'b1;
              if (bit_index != 2'd0) begin
                bit_index <= bit_index - 2'd1;
                band <= kept_next | (3'b001 << (bit_index - 2'd1));
                gate_settle <= SETTLE_BAND;
              end else if (hit || kept_any) begin
                state <= REACH;
                band <= kept_next;
                sel <= VTOP;
                gate_settle <= SETTLE_PRESET;
              end else begin
                state <= LOW;
                band <= '0;
                gate_settle <= SETTLE_BAND;
              end
            end

          // band 0 or a forced band, counted at vlo
          LOW:
            if (gate_done) begin
              search_low <= count;
              if (!hit) begin
                state <= FAIL;
                cal_fail <= 1'b1;
                sel <= VLO;
              end else begin
                state <= REACH;
                sel <= VTOP;
                gate_start <= 1'b1;
                gate_settle <= SETTLE_PRESET;
              end
            end

          // reach at vtop, then the band choice
          REACH:
            if (gate_done) begin
              count_top <= count;
              if (count <= target) begin
                state <= FAIL;
                cal_fail <= 1'b1;
                sel <= VLO;
              end else if (!band_force && band != 3'd0 && margin != 4'd0
                           && target - search_low <= {5'b0, margin}) begin
                state <= BELOW_TOP;
                band <= band - 3'd1;
                gate_start <= 1'b1;
                gate_settle <= SETTLE_BAND;
              end else begin
                state <= GAIN_LOW;
                sel <= VLO;
                gate_start <= 1'b1;
                gate_long <= 1'b1;
                gate_settle <= SETTLE_PRESET;
              end
            end

          // band below at vtop, kept when it reaches the target with the margin
          BELOW_TOP:
            if (gate_done) begin
              state <= GAIN_LOW;
              sel <= VLO;
              gate_start <= 1'b1;
              gate_long <= 1'b1;
              gate_settle <= SETTLE_PRESET;
              if (count >= target + {5'b0, margin})
                count_top <= count;
              else
                band <= band + 3'd1;
            end

          // gain span from vlo to vhi, 128 cycles at each end
          GAIN_LOW:
            if (gate_done) begin
              state <= GAIN_HIGH;
              count_low <= gate_count;
              sel <= VHI;
              gate_start <= 1'b1;
              gate_long <= 1'b1;
              gate_settle <= SETTLE_PRESET;
            end

          GAIN_HIGH:
            if (gate_done) begin
              count_high <= gate_count;
              if (gate_count <= count_low) begin
                state <= FAIL;
                cal_fail <= 1'b1;
                sel <= VLO;
              end else begin
                state <= CODE;
                code_start <= 1'b1;
              end
            end

          // Release from the preset nearest the lock point. The span's counts are twice as long as the
          // target's, so their sum is held against four targets.
          CODE:
            if (code_done) begin
              if ({target, 2'b0} <= {1'b0, count_low} + {1'b0, count_high}) begin
                state <= RETURN;
                sel <= VLO;
                timer <= {7'b0, SETTLE_PRESET} - 12'd1;
              end else begin
                state <= RELEASE;
                pre <= 1'b0;
                divrst <= 1'b0;
                timer <= HOLD_DELAY - 12'd1;
              end
            end

          RETURN:
            if (timer == 12'd0) begin
              state <= RELEASE;
              pre <= 1'b0;
              divrst <= 1'b0;
              timer <= HOLD_DELAY - 12'd1;
            end else
              timer <= timer - 12'd1;

          RELEASE:
            if (timer == 12'd0) begin
              state <= ACQUIRE;
              hold <= 1'b0;
              monitor_run <= 1'b1;
              timer <= ACQUIRE_LIMIT;
            end else
              timer <= timer - 12'd1;

          ACQUIRE:
            if (monitor_locked)
              state <= LOCKED;
            else
              timer <= timer - 12'd1;

          default: ;
        endcase
    end
endmodule
