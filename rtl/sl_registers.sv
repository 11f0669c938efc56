// Register block on a synchronous port in the reference domain.
// Writes take effect on the clock edge with write high, and read data follows the address in the same
// cycle. Writing the band register also starts a new calibration, so the counts and the pump code
// belong to the band on the pins.
module sl_registers (
  input  logic        clk,
  input  logic        rst_n,

  // port
  input  logic [3:0]  address,
  // Bits 14 to 10 belong to no register.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] write_data,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        write,
  output logic [15:0] read_data,

  // controls
  output logic        enable,
  output logic        nsel,
  output logic        recal,
  output logic        icp_force,
  output logic [5:0]  icp_force_value,
  output logic        band_force,
  output logic [2:0]  band_force_value,
  output logic [9:0]  k,
  output logic [3:0]  margin,
  output logic        lol,
  output logic        bist_start,
  output logic [2:0]  bist_select,

  // status and results
  input  logic [5:0]  icp,
  input  logic [2:0]  band,
  input  logic        locked,
  input  logic        lol_event,
  input  logic        cal_fail,
  input  logic        sampler_bit,
  input  logic [3:0]  state_code,
  input  logic [9:0]  count_low,
  input  logic [9:0]  count_high,
  input  logic [8:0]  count_top,

  // self-test results
  input  logic        bist_busy,
  input  logic        bist_done,
  input  logic        bist_held,
  input  logic        bist_flagged,
  input  logic [6:0]  bist_ones,
  input  logic [7:0]  bist_detect,
  input  logic [9:0]  bist_span,
  input  logic [2:0]  bist_band,
  input  logic [8:0]  bist_count_vlo,
  input  logic [8:0]  bist_count_vtop
);
  localparam logic [3:0] CONTROL = 4'h0, ICP = 4'h1, BAND = 4'h2, GAIN_K = 4'h3, MARGIN = 4'h4,
                         STATUS = 4'h5, COUNT_VLO = 4'h6, COUNT_VHI = 4'h7, COUNT_VTOP = 4'h8,
                         BIST_CONTROL = 4'h9, BIST_COUNT_VLO = 4'hA, BIST_COUNT_VTOP = 4'hB,
                         BIST_STATUS = 4'hC, BIST_SAMPLER = 4'hD, BIST_SPAN = 4'hE;

  // k belongs to a span counted over 64 reference cycles, although the logic counts it over 128 and
  // doubles k in the gain code. With the ring's curve at each passive pairing, 22.0 keeps the
  // calibrated bandwidth in 6 to 14 MHz over the corners, both N, R and C and the quanta (the model's
  // loop calculation on fits of the schematic blocks), held in sixteenths as 352.
  localparam logic [9:0] K_RESET = 10'd352;

  // Nine counts (281 MHz) cover the ring's drift over temperature and supply at a fixed band and vctrl.
  // With a fine range of about 2.2 band steps the lock points of every corner keep at least 11 counts
  // above vlo and 13 under vtop (doc/drift.md).
  localparam logic [3:0] MARGIN_RESET = 4'd9;

  logic write_control, write_icp, write_band, write_status, write_bist;
  logic bist_sign;

  assign write_control = write && address == CONTROL;
  assign write_icp = write && address == ICP;
  assign write_band = write && address == BAND;
  assign write_status = write && address == STATUS;
  assign write_bist = write && address == BIST_CONTROL;
  assign bist_sign = bist_ones >= 7'd32;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable <= 1'b1;
      nsel <= 1'b1;
      recal <= 1'b0;
      icp_force <= 1'b0;
      icp_force_value <= '0;
      band_force <= 1'b0;
      band_force_value <= '0;
      k <= K_RESET;
      margin <= MARGIN_RESET;
      lol <= 1'b0;
      bist_start <= 1'b0;
      bist_select <= '0;
    end else begin
      recal <= (write_control && write_data[2]) || write_band;
      bist_start <= write_bist && write_data[0];
      if (write_bist)
        bist_select <= write_data[6:4];
      if (write_control) begin
        enable <= write_data[0];
        nsel <= write_data[1];
      end
      if (write_icp) begin
        icp_force <= write_data[15];
        icp_force_value <= write_data[5:0];
      end
      if (write_band) begin
        band_force <= write_data[15];
        band_force_value <= write_data[2:0];
      end
      if (write && address == GAIN_K)
        k <= write_data[9:0];
      if (write && address == MARGIN)
        margin <= write_data[3:0];

      // Loss of lock is sticky until a one is written to its bit.
      if (lol_event)
        lol <= 1'b1;
      else if (write_status && write_data[1])
        lol <= 1'b0;
    end

  // read back
  always_comb
    case (address)
      CONTROL:    read_data = {14'b0, nsel, enable};
      ICP:        read_data = {icp_force, 9'b0, icp};
      BAND:       read_data = {band_force, 12'b0, band};
      GAIN_K:     read_data = {6'b0, k};
      MARGIN:     read_data = {12'b0, margin};
      STATUS:     read_data = {4'b0, state_code, 4'b0, sampler_bit, cal_fail, lol, locked};
      COUNT_VLO:  read_data = {6'b0, count_low};
      COUNT_VHI:  read_data = {6'b0, count_high};
      COUNT_VTOP: read_data = {7'b0, count_top};
      BIST_CONTROL: read_data = {9'b0, bist_select, 3'b0, bist_busy};
      BIST_COUNT_VLO: read_data = {7'b0, bist_count_vlo};
      BIST_COUNT_VTOP: read_data = {7'b0, bist_count_vtop};
      BIST_STATUS: read_data = {bist_detect, 4'b0, bist_sign, bist_flagged, bist_held, bist_done};
      BIST_SAMPLER: read_data = {9'b0, bist_ones};
      BIST_SPAN: read_data = {1'b0, bist_band, 2'b0, bist_span};
      default:    read_data = '0;
    endcase
endmodule
