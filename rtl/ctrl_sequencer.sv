// Start-up sequencer, band search, gear shifting, band steps, lock and loss of lock.
module ctrl_sequencer (
  input  logic        clk_ref,
  input  logic        rst_n,

  input  logic        mode_preset,
  input  logic        go,
  input  logic        lol_clear,
  input  logic [5:0]  band_preset,
  input  logic [7:0]  fine_preset,    // half LSB
  input  logic [3:0]  search_log2,
  input  logic [3:0]  check_log2,
  input  logic [7:0]  clamp_wait,
  input  logic [7:0]  acq_timeout,    // units of 64 cycles, 0 disables

  input  logic        at_top,
  input  logic        at_bottom,
  input  logic        count_done,
  input  logic [11:0] count,
  input  logic [3:0]  count_log2,
  input  logic        count_valid,
  input  logic        window_done,
  input  logic        window_pass,
  input  logic        run_long,

  output logic [2:0]  state,
  output logic [5:0]  band,
  output logic        bias_en,
  output logic        dco_en,
  output logic        div_en,
  output logic        div_rstn,
  output logic        gear,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,

  output logic        filter_run,
  output logic        filter_freeze,
  output logic        filter_load,
  output logic [12:0] filter_load_value,
  output logic        filter_step_down,
  output logic        filter_step_up,
  output logic        filter_shift,
  output logic        counter_restart,
  output logic [3:0]  counter_log2,
  output logic [3:0]  counter_first_log2,
  output logic        lock_enable,
  output logic        lock_clear
);

  // STATES
  localparam logic [2:0] STARTUP = 3'd0;
  localparam logic [2:0] SETTLE  = 3'd1;
  localparam logic [2:0] MEASURE = 3'd2;
  localparam logic [2:0] ALIGN   = 3'd3;
  localparam logic [2:0] LOOP    = 3'd4;
  localparam logic [2:0] FAIL    = 3'd5;

  localparam logic [12:0] MID = 13'd2048;

  logic [7:0]  timer;
  logic [2:0]  bit_index;
  logic        reacq;                 // acquisition gains after a band step in tracking
  logic        armed;                 // loss of lock watched
  logic [1:0]  hold;                  // filter held after entering the loop
  logic [8:0]  clamp_count;           // cycles at the clamp named by clamp_top
  logic        clamp_top;
  logic [13:0] timeout;

  logic [2:0]  state_next;
  logic [7:0]  timer_next;
  logic [2:0]  bit_next;
  logic [5:0]  band_next;
  logic        bias_next, dco_next, div_next, rstn_next;
  logic        gear_next, lock_next, lol_next, fail_next, reacq_next, armed_next;
  logic [1:0]  hold_next;
  logic [8:0]  clamp_next;
  logic        clamp_top_next;
  logic [13:0] timeout_next;

  // FREQUENCY CHECKS
  logic signed [12:0] check_error;
  logic               within_one;
  logic               too_fast;
  logic               too_slow;
  logic               search_fast;

  assign check_error = $signed({1'b0, count}) - $signed(13'd1 << count_log2);
  assign within_one  = check_error >= -13'sd1 && check_error <= 13'sd1;
  assign too_fast    = check_error > 13'sd1;
  assign too_slow    = check_error < -13'sd1;
  assign search_fast = {1'b0, count} >= (13'd1 << search_log2);

  // The two decisions in the pipeline at loop entry were taken before it, while the divider
  // was still held in reset or before the presets were loaded, so the filter skips them.
  assign filter_run    = state == LOOP && hold == 2'd0;
  assign filter_freeze = state == FAIL;
  assign counter_log2  = state == LOOP ? check_log2 : search_log2;

  // The first count window after entering the loop or a band step is no longer than the
  // search window, so the gear shift and lock wait 512 cycles for it rather than 2048.
  assign counter_first_log2 = (state == LOOP && check_log2 < search_log2) ? check_log2 : search_log2;
  assign lock_enable   = state == LOOP && !reacq && hold == 2'd0;

  // NEXT STATE
  always_comb begin
    logic at_clamp, clamp_same, clamp_step, timed_out;
    logic [8:0] clamp_run;
    logic begin_search, begin_preset, begin_loop, band_up, band_down, fail;

    state_next   = state;
    timer_next   = timer;
    bit_next     = bit_index;
    band_next    = band;
    bias_next    = bias_en;
    dco_next     = dco_en;
    div_next     = div_en;
    rstn_next    = div_rstn;
    gear_next    = gear;
    lock_next    = lock;
    lol_next     = lol && !lol_clear;
    fail_next    = cal_fail;
    reacq_next   = reacq;
    armed_next   = armed;
    hold_next    = hold;
    clamp_next   = clamp_count;
    timeout_next = timeout;
    clamp_top_next = clamp_top;

    filter_load       = 1'b0;
    filter_load_value = MID;
    filter_step_down  = 1'b0;
    filter_step_up    = 1'b0;
    filter_shift      = 1'b0;
    counter_restart   = 1'b0;
    lock_clear        = 1'b0;

    begin_search = 1'b0;
    begin_preset = 1'b0;
    begin_loop   = 1'b0;
    band_up      = 1'b0;
    band_down    = 1'b0;
    fail         = 1'b0;

    at_clamp   = at_top || at_bottom;
    clamp_same = at_top ? clamp_top : !clamp_top;
    clamp_run  = (at_clamp && clamp_same) ? clamp_count : 9'd0;
    clamp_step = at_clamp && clamp_run + 9'd1 >= {1'b0, clamp_wait};
    timed_out  = !armed && !reacq && acq_timeout != 8'd0 && timeout + 14'd1 >= {acq_timeout, 6'b0};

    if (go) begin
      if (mode_preset) begin
        begin_preset = 1'b1;
      end else begin
        state_next  = STARTUP;
        timer_next  = 8'd0;
        band_next   = 6'b100000;
        bias_next   = 1'b0;
        dco_next    = 1'b0;
        div_next    = 1'b0;
        rstn_next   = 1'b1;
        gear_next   = 1'b0;
        lock_next   = 1'b0;
        fail_next   = 1'b0;
        reacq_next  = 1'b0;
        armed_next  = 1'b0;
        filter_load = 1'b1;
      end
    end else begin
      case (state)
        // bias, then DCO at 64 cycles and dividers at 128, search at 256
        STARTUP: begin
          bias_next  = 1'b1;
          dco_next   = dco_en || timer == 8'd63;
          div_next   = div_en || timer == 8'd127;
          timer_next = timer + 8'd1;
          if (timer == 8'd255)
            begin_search = 1'b1;
        end

        SETTLE: begin
          timer_next = timer + 8'd1;
          if (timer == 8'd31) begin
            state_next      = MEASURE;
            counter_restart = 1'b1;
          end
        end

        // keep the bit unless the DCO already runs slow
        MEASURE: begin
          if (count_done) begin
            band_next[bit_index] = search_fast;
            timer_next = 8'd0;
            if (bit_index == 3'd0) begin
              state_next = ALIGN;
              rstn_next  = 1'b0;
            end else begin
              bit_next                    = bit_index - 3'd1;
              band_next[bit_index - 3'd1] = 1'b1;
              state_next                  = SETTLE;
            end
          end
        end

        // divider held in reset for four cycles, released on a reference edge
        ALIGN: begin
          timer_next = timer + 8'd1;
          if (timer == 8'd3) begin
            rstn_next  = 1'b1;
            begin_loop = 1'b1;
          end
        end

        LOOP: begin
          hold_next    = hold == 2'd0 ? 2'd0 : hold - 2'd1;
          timeout_next = (!armed && !reacq) ? timeout + 14'd1 : 14'd0;

          // CLAMP COUNT
          // A band whose lock code lies beyond the fine range makes the loop slip cycles, and
          // each slip pulls the integrator off the clamp for a few hundred cycles. The count
          // therefore holds while the integrator is off the clamp and clears only on a passing
          // lock window, at the other clamp, a band step or a loop entry.
          if (at_clamp) begin
            clamp_next     = clamp_run == 9'h1FF ? clamp_run : clamp_run + 9'd1;
            clamp_top_next = at_top;
          end else if (window_done && window_pass) begin
            clamp_next = 9'd0;
          end

          // After a band step in tracking lock stays high but is not watched until a window
          // passes again, and a lock that does not come back within the timeout is lost.
          if (lock && (armed ? run_long || (count_done && !within_one) : timed_out)) begin
            lol_next   = 1'b1;
            lock_next  = 1'b0;
            armed_next = 1'b0;
            if (mode_preset)
              begin_preset = 1'b1;
            else
              begin_search = 1'b1;
          end else if (clamp_step) begin
            if (at_top) begin
              band_up = band != 6'd63;
              fail    = band == 6'd63;
            end else begin
              band_down = band != 6'd0;
              fail      = band == 6'd0;
            end
          end else if (timed_out) begin
            timeout_next = 14'd0;
            if (count_valid && too_fast) begin
              band_up = band != 6'd63;
              fail    = band == 6'd63;
            end else if (count_valid && too_slow) begin
              band_down = band != 6'd0;
              fail      = band == 6'd0;
            end
          end else if (reacq) begin
            timer_next = timer + 8'd1;
            if (timer == 8'd63) begin
              reacq_next   = 1'b0;
              gear_next    = 1'b1;
              filter_shift = 1'b1;
              lock_clear   = 1'b1;
            end
          end else if (window_done && window_pass && count_valid && within_one) begin
            if (!gear) begin
              gear_next    = 1'b1;
              filter_shift = 1'b1;
              lock_clear   = 1'b1;
              timeout_next = 14'd0;
            end else begin
              lock_next  = 1'b1;
              armed_next = 1'b1;
            end
          end
        end

        default: ;
      endcase
    end

    // ACTIONS
    if (band_up || band_down) begin
      band_next        = band_up ? band + 6'd1 : band - 6'd1;
      filter_step_down = band_up;
      filter_step_up   = band_down;
      counter_restart  = 1'b1;
      lock_clear       = 1'b1;
      clamp_next       = 9'd0;
      timeout_next     = 14'd0;
      if (gear || reacq) begin
        reacq_next = 1'b1;
        armed_next = 1'b0;
        gear_next  = 1'b0;
        timer_next = 8'd0;
      end
    end

    if (fail) begin
      state_next = FAIL;
      fail_next  = 1'b1;
      lock_next  = 1'b0;
      armed_next = 1'b0;
    end

    if (begin_search) begin
      state_next  = SETTLE;
      timer_next  = 8'd0;
      bit_next    = 3'd5;
      band_next   = 6'b100000;
      gear_next   = 1'b0;
      lock_next   = 1'b0;
      reacq_next  = 1'b0;
      armed_next  = 1'b0;
      filter_load = 1'b1;
    end

    if (begin_preset) begin
      band_next         = band_preset;
      filter_load_value = fine_preset > 8'd128 ? 13'd4096 : {fine_preset[7:0], 5'b0};
      bias_next         = 1'b1;
      dco_next          = 1'b1;
      div_next          = 1'b1;
      rstn_next         = 1'b1;
      fail_next         = 1'b0;
      lock_next         = 1'b0;
      armed_next        = 1'b0;
    end

    if (begin_preset || begin_loop) begin
      state_next      = LOOP;
      filter_load     = 1'b1;
      counter_restart = 1'b1;
      lock_clear      = 1'b1;
      gear_next       = 1'b0;
      reacq_next      = 1'b0;
      hold_next       = 2'd2;
      clamp_next      = 9'd0;
      timeout_next    = 14'd0;
      timer_next      = 8'd0;
    end
  end

  // REGISTERS
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state       <= STARTUP;
      timer       <= 8'd0;
      bit_index   <= 3'd5;
      band        <= 6'b100000;
      bias_en     <= 1'b0;
      dco_en      <= 1'b0;
      div_en      <= 1'b0;
      div_rstn    <= 1'b1;
      gear        <= 1'b0;
      lock        <= 1'b0;
      lol         <= 1'b0;
      cal_fail    <= 1'b0;
      reacq       <= 1'b0;
      armed       <= 1'b0;
      hold        <= 2'd0;
      clamp_count <= 9'd0;
      clamp_top   <= 1'b0;
      timeout     <= 14'd0;
    end else begin
      state       <= state_next;
      timer       <= timer_next;
      bit_index   <= bit_next;
      band        <= band_next;
      bias_en     <= bias_next;
      dco_en      <= dco_next;
      div_en      <= div_next;
      div_rstn    <= rstn_next;
      gear        <= gear_next;
      lock        <= lock_next;
      lol         <= lol_next;
      cal_fail    <= fail_next;
      reacq       <= reacq_next;
      armed       <= armed_next;
      hold        <= hold_next;
      clamp_count <= clamp_next;
      clamp_top   <= clamp_top_next;
      timeout     <= timeout_next;
    end
  end

endmodule
