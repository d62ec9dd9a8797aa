// Register block of ctrl with a synchronous write port and a combinational read port.
module ctrl_regs (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,

  input  logic        lock,
  input  logic        lol,
  input  logic        cal_fail,
  input  logic        gear,
  input  logic [2:0]  state,
  input  logic [5:0]  band,
  input  logic [7:0]  integ,          // integer part and half

  output logic        mode_preset,
  output logic        go,
  output logic        lol_clear,
  output logic [5:0]  band_preset,
  output logic [7:0]  fine_preset,
  output logic [2:0]  acq_prop,
  output logic [4:0]  acq_int,
  output logic        trk_prop_en,
  output logic [4:0]  trk_int,
  output logic [8:0]  lock_window,
  output logic [7:0]  lock_threshold,
  output logic [7:0]  track_threshold,
  output logic [7:0]  run_limit,
  output logic [3:0]  search_log2,
  output logic [3:0]  check_log2,
  output logic [6:0]  band_step,
  output logic [7:0]  clamp_wait,
  output logic [7:0]  acq_timeout
);

  // ADDRESSES
  localparam logic [3:0] ADDR_CONTROL   = 4'h0;
  localparam logic [3:0] ADDR_BAND      = 4'h1;
  localparam logic [3:0] ADDR_FINE      = 4'h2;
  localparam logic [3:0] ADDR_ACQ_GAIN  = 4'h3;
  localparam logic [3:0] ADDR_TRK_GAIN  = 4'h4;
  localparam logic [3:0] ADDR_WINDOW    = 4'h5;
  localparam logic [3:0] ADDR_THRESHOLD = 4'h6;
  localparam logic [3:0] ADDR_RUN_LIMIT = 4'h7;
  localparam logic [3:0] ADDR_COUNT_LOG = 4'h8;
  localparam logic [3:0] ADDR_BAND_STEP = 4'h9;
  localparam logic [3:0] ADDR_CLAMP     = 4'hA;
  localparam logic [3:0] ADDR_TIMEOUT   = 4'hB;
  localparam logic [3:0] ADDR_STATUS    = 4'hC;
  localparam logic [3:0] ADDR_BAND_NOW  = 4'hD;
  localparam logic [3:0] ADDR_FINE_NOW  = 4'hE;
  localparam logic [3:0] ADDR_TRK_LOCK  = 4'hF;

  logic [7:0] control_q, band_q, fine_q, acq_gain_q, trk_gain_q, window_q, threshold_q;
  logic [7:0] run_limit_q, count_log_q, band_step_q, clamp_q, timeout_q, track_threshold_q;

  // WRITE PORT
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      control_q   <= 8'h00;
      band_q      <= 8'd32;
      fine_q      <= 8'd64;
      acq_gain_q  <= {3'd4, 5'd16};
      trk_gain_q  <= {2'b00, 1'b1, 5'd1};
      window_q    <= 8'd128;
      // Two cycles of latency make the steady limit cycle about 12 cycles long with two
      // sign changes, so a held loop gives W/6 changes, detector noise raises that toward
      // W/2 and a slewing loop gives almost none. W/8 sits below the limit cycle with margin.
      threshold_q <= 8'd16;
      // In the tracking gear the half-LSB code and the 1/64 LSB integral step stretch the
      // noiseless limit cycle to about 64 cycles, two sign changes, so the tracking gear
      // needs a threshold of its own.
      track_threshold_q <= 8'd2;
      run_limit_q <= 8'd16;
      count_log_q <= {4'd9, 4'd11};
      band_step_q <= 8'd34;
      clamp_q     <= 8'd128;
      timeout_q   <= 8'd64;
      go          <= 1'b0;
      lol_clear   <= 1'b0;
    end else begin
      go        <= reg_we && reg_addr == ADDR_CONTROL && reg_wdata[1];
      lol_clear <= reg_we && reg_addr == ADDR_CONTROL && reg_wdata[2];
      if (reg_we) begin
        case (reg_addr)
          ADDR_CONTROL:   control_q   <= {7'b0, reg_wdata[0]};
          ADDR_BAND:      band_q      <= {2'b0, reg_wdata[5:0]};
          ADDR_FINE:      fine_q      <= reg_wdata;
          ADDR_ACQ_GAIN:  acq_gain_q  <= reg_wdata;
          ADDR_TRK_GAIN:  trk_gain_q  <= {2'b0, reg_wdata[5:0]};
          ADDR_WINDOW:    window_q    <= reg_wdata;
          ADDR_THRESHOLD: threshold_q <= reg_wdata;
          ADDR_RUN_LIMIT: run_limit_q <= (reg_wdata != 8'd0 && reg_wdata < 8'd16) ? 8'd16 : reg_wdata;
          ADDR_COUNT_LOG: count_log_q <= reg_wdata;
          ADDR_BAND_STEP: band_step_q <= {1'b0, reg_wdata[6:0]};
          ADDR_CLAMP:     clamp_q     <= reg_wdata;
          ADDR_TIMEOUT:   timeout_q   <= reg_wdata;
          ADDR_TRK_LOCK:  track_threshold_q <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // FIELDS
  assign mode_preset    = control_q[0];
  assign band_preset    = band_q[5:0];
  assign fine_preset    = fine_q;
  assign acq_prop       = acq_gain_q[7:5];
  assign acq_int        = acq_gain_q[4:0];
  assign trk_prop_en    = trk_gain_q[5];
  assign trk_int        = trk_gain_q[4:0];
  assign lock_window    = (window_q == 8'd0) ? 9'd256 : {1'b0, window_q};
  assign lock_threshold = threshold_q;
  assign track_threshold = track_threshold_q;
  assign run_limit      = run_limit_q;
  assign check_log2     = (count_log_q[3:0] > 4'd11) ? 4'd11 : count_log_q[3:0];
  assign search_log2    = (count_log_q[7:4] > 4'd11) ? 4'd11 : count_log_q[7:4];
  assign band_step      = band_step_q[6:0];
  assign clamp_wait     = clamp_q;
  assign acq_timeout    = timeout_q;

  // READ PORT
  logic [7:0] fine_now;

  assign fine_now = {integ[0], integ[7:1]};

  always_comb begin
    case (reg_addr)
      ADDR_CONTROL:   reg_rdata = control_q;
      ADDR_BAND:      reg_rdata = band_q;
      ADDR_FINE:      reg_rdata = fine_q;
      ADDR_ACQ_GAIN:  reg_rdata = acq_gain_q;
      ADDR_TRK_GAIN:  reg_rdata = trk_gain_q;
      ADDR_WINDOW:    reg_rdata = window_q;
      ADDR_THRESHOLD: reg_rdata = threshold_q;
      ADDR_RUN_LIMIT: reg_rdata = run_limit_q;
      ADDR_COUNT_LOG: reg_rdata = count_log_q;
      ADDR_BAND_STEP: reg_rdata = band_step_q;
      ADDR_CLAMP:     reg_rdata = clamp_q;
      ADDR_TIMEOUT:   reg_rdata = timeout_q;
      ADDR_STATUS:    reg_rdata = {1'b0, state, gear, cal_fail, lol, lock};
      ADDR_BAND_NOW:  reg_rdata = {2'b0, band};
      ADDR_FINE_NOW:  reg_rdata = fine_now;
      ADDR_TRK_LOCK:  reg_rdata = track_threshold_q;
      default:        reg_rdata = 8'h00;
    endcase
  end

endmodule
