// Logic of the doglock bang-bang PLL, clocked by the reference.
module ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        early,
  input  logic        fdiv,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,
  output logic [5:0]  band,
  output logic [63:0] fine,          // a low line switches its unit on
  output logic        half,
  output logic        prop,
  output logic        bias_en,
  output logic        dco_en,
  output logic        div_en,
  output logic        div_rstn,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic        gear
);

  // DECISION CAPTURE
  // early settles up to 1 ns after the rising edge while the clock tree still delivers
  // that edge, so it is taken on the falling edge and reaches the code two edges later.
  logic early_fall;
  logic decision;

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      early_fall <= 1'b0;
    else
      early_fall <= early;
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      decision <= 1'b0;
    else
      decision <= early_fall;
  end

  // REGISTERS
  logic        mode_preset, go, lol_clear, trk_prop_en;
  logic [5:0]  band_preset;
  logic [7:0]  fine_preset, lock_threshold, track_threshold, run_limit, clamp_wait, acq_timeout;
  logic [2:0]  acq_prop;
  logic [4:0]  acq_int, trk_int;
  logic [8:0]  lock_window;
  logic [3:0]  search_log2, check_log2;
  logic [6:0]  band_step;
  logic [2:0]  state;
  logic [12:0] integ;

  ctrl_regs u_regs (
    .clk_ref, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .lock, .lol, .cal_fail, .gear, .state, .band, .integ(integ[12:5]),
    .mode_preset, .go, .lol_clear, .band_preset, .fine_preset,
    .acq_prop, .acq_int, .trk_prop_en, .trk_int,
    .lock_window, .lock_threshold, .track_threshold, .run_limit, .search_log2, .check_log2,
    .band_step, .clamp_wait, .acq_timeout
  );

  // FDIV COUNTER
  logic        counter_restart, count_done, count_valid;
  logic [3:0]  counter_log2, counter_first_log2, count_log2;
  logic [11:0] count;

  ctrl_counter u_counter (
    .clk_ref, .rst_n, .fdiv,
    .restart(counter_restart), .length_log2(counter_log2), .first_log2(counter_first_log2),
    .done(count_done), .count, .count_log2, .valid(count_valid)
  );

  // LOOP FILTER
  logic        filter_run, filter_freeze, filter_load, filter_step_down, filter_step_up, filter_shift;
  logic [12:0] filter_load_value;
  logic        at_top, at_bottom;

  ctrl_filter u_filter (
    .clk_ref, .rst_n, .decision,
    .run(filter_run), .freeze(filter_freeze), .gear,
    .acq_prop, .acq_int, .trk_prop_en, .trk_int,
    .load(filter_load), .load_value(filter_load_value),
    .step_down(filter_step_down), .step_up(filter_step_up), .band_step,
    .shift(filter_shift),
    .integ, .fine, .half, .prop, .at_top, .at_bottom
  );

  // LOCK DETECTION
  logic lock_enable, lock_clear, window_done, window_pass, run_long;

  ctrl_lock u_lock (
    .clk_ref, .rst_n, .decision,
    .enable(lock_enable), .clear(lock_clear), .at_clamp(at_top || at_bottom),
    .window(lock_window), .threshold(gear ? track_threshold : lock_threshold), .run_limit,
    .window_done, .window_pass, .run_long
  );

  // SEQUENCER
  ctrl_sequencer u_sequencer (
    .clk_ref, .rst_n,
    .mode_preset, .go, .lol_clear, .band_preset, .fine_preset,
    .search_log2, .check_log2, .clamp_wait, .acq_timeout,
    .at_top, .at_bottom, .count_done, .count, .count_log2, .count_valid,
    .window_done, .window_pass, .run_long,
    .state, .band, .bias_en, .dco_en, .div_en, .div_rstn,
    .gear, .lock, .lol, .cal_fail,
    .filter_run, .filter_freeze, .filter_load, .filter_load_value,
    .filter_step_down, .filter_step_up, .filter_shift,
    .counter_restart, .counter_log2, .counter_first_log2, .lock_enable, .lock_clear
  );

endmodule
