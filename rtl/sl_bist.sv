// Self-test results and the steps that follow the sequencer's band sweep.
// The sweep's counts are stored by band and level. Once the calibration that follows has declared
// lock, its band and gain span are kept (the span in 128-cycle counts, as the gain code takes it), the
// sampler's bit is summed over 64 cycles, and then the band is moved four steps to check that the
// monitor flags the loss of lock. The band move ends at the flag or after 255 cycles.
module sl_bist (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,

  // sequencer and monitor
  input  logic       sweeping,
  input  logic       sweep_done,
  input  logic [3:0] sweep_index,
  input  logic [8:0] count,
  input  logic [9:0] count_low,
  input  logic [9:0] count_high,
  input  logic [2:0] band,
  input  logic       locked,
  input  logic       cal_fail,
  input  logic       lol_event,
  input  logic       sampler_bit,
  output logic       band_move,

  // results
  input  logic [2:0] select,
  output logic       busy,
  output logic       done,
  output logic       held,
  output logic       flagged,
  output logic [6:0] ones,
  output logic [7:0] detect,
  output logic [9:0] span,
  output logic [2:0] span_band,
  output logic [8:0] count_vlo,
  output logic [8:0] count_vtop
);
  typedef enum logic [2:0] {IDLE, SWEEP, CALIBRATE, SETTLE, SAMPLE, MOVE, DONE} phase_t;

  // Lock is declared while the phase still settles, so the sampler is read from 192 cycles after it.
  localparam logic [7:0] SETTLE_CYCLES = 8'd192, SAMPLE_CYCLES = 8'd64;

  phase_t phase;
  logic [7:0] timer;
  logic [8:0] counts [16];

  assign busy = phase != IDLE && phase != DONE;
  assign done = phase == DONE;
  assign count_vlo = counts[{1'b0, select}];
  assign count_vtop = counts[{1'b1, select}];

  // count table
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      for (int index = 0; index < 16; index++)
        counts[index] <= '0;
    else if (sweep_done)
      counts[sweep_index] <= count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      timer <= '0;
      held <= 1'b0;
      flagged <= 1'b0;
      ones <= '0;
      detect <= '0;
      span <= '0;
      span_band <= '0;
      band_move <= 1'b0;
    end else if (!enable) begin
      phase <= IDLE;
      band_move <= 1'b0;
    end else if (sweeping && phase != SWEEP) begin
      phase <= SWEEP;
      held <= 1'b0;
      flagged <= 1'b0;
      ones <= '0;
      detect <= '0;
      band_move <= 1'b0;
    end else
      case (phase)
        SWEEP:
          if (!sweeping)
            phase <= CALIBRATE;

        CALIBRATE:
          if (locked) begin
            phase <= SETTLE;
            span <= count_high - count_low;
            span_band <= band;
            timer <= SETTLE_CYCLES - 8'd1;
          end else if (cal_fail || lol_event)
            phase <= DONE;

        // sampler's bit in lock
        SETTLE:
          if (!locked)
            phase <= DONE;
          else if (timer == 8'd0) begin
            phase <= SAMPLE;
            timer <= SAMPLE_CYCLES - 8'd1;
          end else
            timer <= timer - 8'd1;

        SAMPLE:
          if (!locked)
            phase <= DONE;
          else begin
            ones <= ones + {6'b0, sampler_bit};
            if (timer == 8'd0) begin
              phase <= MOVE;
              held <= 1'b1;
              band_move <= 1'b1;
            end else
              timer <= timer - 8'd1;
          end

        // forced loss of lock
        MOVE:
          if (lol_event || detect == 8'd255) begin
            phase <= DONE;
            flagged <= lol_event;
            band_move <= 1'b0;
          end else
            detect <= detect + 8'd1;

        default: ;
      endcase
endmodule
