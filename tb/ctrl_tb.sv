`timescale 1ps/1fs
module ctrl_tb;

  // DUT
  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'b0;
  logic        fdiv = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'h0;
  logic [7:0]  reg_wdata = 8'h00;
  logic [7:0]  reg_rdata;
  logic [5:0]  band;
  logic [63:0] fine;
  logic        half, prop, bias_en, dco_en, div_en, div_rstn, lock, lol, cal_fail, gear;

  ctrl dut (.*);

  // MODEL
  // The DCO is a linear table of the code lines, the divider a phase accumulator with a
  // fixed delay, and the detector samples fdiv at each reference edge. As on the flipped MOS
  // units, a high fine, half or prop line raises the frequency. f0 is the frequency at band 0
  // with every unit off, which is every fine, half and prop line high (65 LSB above all on).
  localparam real TREF_PS  = 8000.0;
  localparam real TARGET   = 4.0e9;
  localparam real KBAND    = 8.5e6;
  localparam real KFINE    = 0.25e6;
  localparam real DELAY_PS = 60.0;      // divider delay after realignment
  // 4.0 GHz sits at band 31 and fine code 36.3 LSB
  localparam real F0_NOMINAL = TARGET + 31.0 * KBAND + 36.3 * KFINE;

  real    f0 = F0_NOMINAL;
  real    theta = 5.3;                  // divider phase in DCO cycles, modulo 32
  real    freq = 0.0;                   // DCO frequency of the last period
  real    phase_error = 0.0;            // fdiv rising edge minus clk_ref rising edge, ps
  real    noise_ps = 0.0;
  integer seed = 7;
  bit     running = 1'b0;
  bit     model_drives_early = 1'b1;
  bit     model_drives_fdiv = 1'b1;
  bit     phase_request = 1'b0;
  real    phase_request_ps = 0.0;
  integer cycle = 0;                   // reference edges the model has handled
  integer ref_edges = 0;

  always @(posedge clk_ref)
    ref_edges++;

  initial begin
    void'($value$plusargs("noise_ps=%f", noise_ps));
    forever begin
      #(TREF_PS / 2.0) clk_ref = 1'b1;
      #(TREF_PS / 2.0) clk_ref = 1'b0;
    end
  end

  function automatic real dco_frequency();
    return f0 - KBAND * band - KFINE * 65.0 + KFINE * ($countones(fine) + 0.5 * half + 0.5 * prop);
  endfunction

  always @(posedge clk_ref) begin : model
    real    phi, f, theta_end, crossing, noise;
    integer m;
    cycle++;

    // detector
    if (phase_request && freq > 0.0) begin
      theta = 32.0 - phase_request_ps * 1.0e-12 * freq;
      phase_request = 1'b0;
    end
    phi = theta - 32.0 * $floor(theta / 32.0);
    if (running) begin
      phase_error = (phi < 16.0) ? -phi / freq * 1.0e12 : (32.0 - phi) / freq * 1.0e12;
      noise = (noise_ps > 0.0) ? noise_ps * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
      if (model_drives_early)
        early <= #300 (phase_error + noise < 0.0);
    end else if (model_drives_early) begin
      early <= #300 fdiv;
    end

    // codes registered at this edge
    // The edges of fdiv are scheduled rather than waited for, so the model never misses the
    // next reference edge when an fdiv edge falls within a femtosecond of it.
    #0.001;
    f = (bias_en && dco_en) ? dco_frequency() : 0.0;
    freq = f;
    if (f <= 0.0 || !div_en || !div_rstn) begin
      running = 1'b0;
      // the divider resets with fdiv high, so it falls after 16 cycles and rises after 32
      if (!div_rstn) begin
        if (model_drives_fdiv)
          fdiv = 1'b1;
        if (f > 0.0)
          theta = 32.0 - f * DELAY_PS * 1.0e-12;
      end
    end else begin
      running = 1'b1;
      theta_end = theta + f * TREF_PS * 1.0e-12;
      m = $rtoi($floor(theta / 16.0)) + 1;
      while (16.0 * m < theta_end) begin
        crossing = (16.0 * m - theta) / f * 1.0e12;
        if (model_drives_fdiv)
          fdiv <= #(crossing > 0.001 ? crossing - 0.001 : 0.0) (m % 2 == 0);
        m++;
      end
      theta = theta_end - 32.0 * $floor(theta_end / 32.0);
    end
  end

  // FDIV FROM THE BENCH
  // The open-loop cases count an fdiv of exact period, so a count window reads a known error.
  bit  bench_fdiv = 1'b0;
  real fdiv_period_ps = TREF_PS;

  always begin
    wait (bench_fdiv);
    #(fdiv_period_ps / 2.0);
    if (bench_fdiv)
      fdiv = !fdiv;
  end

  // CHECKS
  localparam bit PARK_STATUS = 1'b0;
  wire [2:0] ctrl_state = dut.state;
  `include "tb/ctrl_checks.svh"

  task automatic check_edges(input string name);
    @(negedge clk_ref);
    check(ref_edges == cycle, $sformatf("%s: %0d reference edges, the model handled %0d", name, ref_edges, cycle));
  endtask

  // STIMULUS
  task automatic reset_dut(input real start_theta);
    @(negedge clk_ref);
    rst_n = 1'b0;
    fdiv = 1'b0;
    theta = start_theta;
    freq = 0.0;
    running = 1'b0;
    repeat (2) @(negedge clk_ref);
    rst_n = 1'b1;
  endtask

  // run limit writes and the cycles from the start of a run to lol, -1 for none
  logic [7:0] run_writes [4] = '{8'd16, 8'd17, 8'd4, 8'd0};
  integer     run_lol [4]    = '{258, 274, 258, -1};

  // edges from a loop entry until the first count window has ended, at the reset windows
  localparam integer FIRST_COUNT = 518;

  // tracking statistics over a number of cycles in lock
  task automatic track(input integer cycles, input string name);
    real    peak_high, peak_low;
    integer changes, lost;
    logic   last;
    peak_high = -1.0e9;
    peak_low = 1.0e9;
    changes = 0;
    lost = 0;
    last = early;
    repeat (cycles) begin
      @(posedge clk_ref);
      #1;
      if (phase_error > peak_high) peak_high = phase_error;
      if (phase_error < peak_low) peak_low = phase_error;
      if (!lock || lol) lost++;
      #500;
      if (early != last) changes++;
      last = early;
    end
    $display("%s: phase error %0.2f to %0.2f ps (%0.2f ps peak to peak), %0.3f sign changes a cycle",
             name, peak_low, peak_high, peak_high - peak_low, changes / real'(cycles));
    check(peak_high <= 10.0 && peak_low >= -10.0, $sformatf("%s: phase error beyond 10 ps", name));
    check(lost == 0, $sformatf("%s: lock dropped in %0d cycles", name, lost));
  endtask

  // CASES
  task automatic case_preset(input logic [7:0] window, input logic [7:0] threshold,
                             input logic [7:0] track_threshold, input logic [7:0] count_log,
                             input integer limit, input string name);
    integer to_shift, to_lock, start;
    start_case(name);
    f0 = F0_NOMINAL;
    reset_dut(5.3);
    write_reg(4'h1, 8'd31);
    write_reg(4'h2, 8'd72);
    write_reg(4'h5, window);
    write_reg(4'h6, threshold);
    write_reg(4'hF, track_threshold);
    write_reg(4'h8, count_log);
    write_reg(4'h0, 8'h03);
    @(posedge clk_ref);
    #1;
    check(gear == 1'b0 && dco_en && div_rstn && band == 6'd31, "preset start in the acquisition gear");
    phase_request_ps = 100.0;
    phase_request = 1'b1;
    start = cycle;
    wait_for(limit, to_shift, GEAR_HIGH);
    check(to_shift > 0 && !lock, "gear shift before lock");
    wait_for(limit, to_lock, LOCK_HIGH);
    check(to_lock > 0 && gear, "lock in the tracking gear");
    $display("%s: gear shift after %0d cycles, lock %0d cycles later, %0d cycles in all",
             name, to_shift, to_lock, cycle - start);
    if (to_lock > 0)
      track(2000, name);
  endtask

  task automatic case_cold_start();
    integer t, to_lock, start, first_dco, first_div, search_band;
    start_case("cold start");
    f0 = F0_NOMINAL;
    reset_dut(5.3);
    start = cycle;
    first_dco = -1;
    first_div = -1;
    for (int i = 0; i < 300; i++) begin
      @(posedge clk_ref);
      #1;
      if (dco_en && first_dco < 0) first_dco = cycle - start;
      if (div_en && first_div < 0) first_div = cycle - start;
      if (i == 0) check(bias_en && !dco_en && !div_en, "bias first");
    end
    check(first_dco > 1 && first_div > first_dco && first_div < 256, "DCO then divider enables");
    wait_for(5000, t, ALIGN_LOW);
    search_band = band;
    $display("cold start: band %0d after search, %0d cycles from reset", search_band, cycle - start);
    check(search_band == 31, $sformatf("search result %0d", search_band));
    check(!lock && !gear, "acquisition after search");
    repeat (4) @(posedge clk_ref);
    #1 check(div_rstn, "divider released after four cycles");
    wait_for(12500 - (cycle - start), to_lock, LOCK_HIGH);
    $display("cold start: lock at %0.2f us from reset release, band %0d, fine %0d",
             (cycle - start) * TREF_PS / 1.0e6, band, units_on());
    check(to_lock > 0 && (cycle - start) * TREF_PS <= 41.0e6, "lock within the planned 41 us");
    check(band == 6'd31, "locked on band 31");
    if (to_lock > 0)
      track(2000, "cold start");
  endtask

  task automatic case_loss_of_lock();
    integer t, start;
    start_case("loss of lock");
    // 3 MHz jump at the DCO, 12 fine LSB, too fast for the tracking gear
    f0 = F0_NOMINAL - 3.0e6;
    start = cycle;
    wait_for(2000, t, LOL_HIGH);
    check(t > 0 && !lock, "loss of lock after a 3 MHz jump");
    $display("loss of lock: lol after %0d cycles", t);
    wait_for(12500, t, LOCK_HIGH);
    check(t > 0 && lol, "relock with lol held");
    $display("loss of lock: relock %0d cycles after lol, band %0d, fine %0d", t, band, units_on());
    write_reg(4'h0, 8'h04);
    @(posedge clk_ref);
    #1 check(!lol && lock, "lol cleared by a write");
    f0 = F0_NOMINAL;
  endtask

  // A frequency error far beyond the run limit's reach: lol comes from the count check.
  task automatic case_large_jump();
    integer t;
    start_case("loss of lock after a large frequency step");
    f0 = F0_NOMINAL;
    reset_dut(5.3);
    wait_for(12500, t, LOCK_HIGH);
    check(t > 0, "large step: lock before the step");
    // 40 MHz at the DCO, 160 fine LSB, as after a pause of the reference
    f0 = F0_NOMINAL + 40.0e6;
    wait_for(3000, t, LOL_HIGH);
    check(t > 0 && !lock, "large step: loss of lock within 3000 cycles");
    $display("large step: lol after %0d cycles", t);
    wait_for(12500, t, LOCK_HIGH);
    check(t > 0, "large step: relock after a new band search");
    $display("large step: relock %0d cycles after lol, band %0d", t, band);
    write_reg(4'h0, 8'h04);
    f0 = F0_NOMINAL;
  endtask

  // A slow drift walks the fine code to its clamp in the tracking gear, and the band step
  // register is 5 LSB short of the model's real step, as at the extreme corners.
  task automatic case_tracking_band_step();
    integer t, lost;
    logic [5:0] first_band;
    start_case("band step in the tracking gear");
    f0 = F0_NOMINAL;
    reset_dut(5.3);
    write_reg(4'h9, 8'd29);
    wait_for(12500, t, LOCK_HIGH);
    check(t > 0 && gear, "tracking band step: lock before the drift");
    first_band = band;
    lost = 0;
    // 12 MHz over 40000 cycles (0.3 ms), slow enough for the tracking gear to follow
    for (int i = 0; i < 40000 && band == first_band; i++) begin
      f0 = f0 + 12.0e6 / 40000.0;
      @(posedge clk_ref);
      if (!lock || lol) lost++;
    end
    check(band != first_band, "tracking band step: the band stepped");
    repeat (2000) begin
      @(posedge clk_ref);
      if (!lock || lol) lost++;
    end
    check(lost == 0, $sformatf("tracking band step: lock dropped for %0d cycles", lost));
    $display("tracking band step: band %0d to %0d, lock lost for %0d cycles", first_band, band, lost);
    write_reg(4'h9, 8'd34);
    f0 = F0_NOMINAL;
  endtask

  task automatic case_outside(input real new_f0, input logic [5:0] end_band, input string name);
    integer t;
    logic [63:0] held_fine;
    logic [5:0] held_band;
    start_case(name);
    f0 = new_f0;
    reset_dut(11.0);
    wait_for(12500, t, FAIL_HIGH);
    check(t > 0, $sformatf("%s: cal_fail within 100 us", name));
    $display("%s: cal_fail after %0d cycles at band %0d", name, t, band);
    check(band == end_band, $sformatf("%s: stopped at band %0d", name, band));
    held_fine = fine;
    held_band = band;
    repeat (500) begin
      @(posedge clk_ref);
      #1 check(!lock && cal_fail && fine == held_fine && band == held_band,
               $sformatf("%s: codes held and lock low after cal_fail", name));
    end
    f0 = F0_NOMINAL;
  endtask

  task automatic case_band_step();
    integer t;
    start_case("band step at saturation");
    f0 = F0_NOMINAL;
    reset_dut(5.3);
    // band 30 needs 70.3 LSB, beyond the fine range
    start_preset(6'd30, 8'd100);
    phase_request_ps = 100.0;
    phase_request = 1'b1;
    wait_for(5000, t, LOCK_HIGH);
    check(t > 0, "lock after the band step");
    check(band == 6'd31 && !cal_fail, $sformatf("stepped to band 31, band %0d", band));
    $display("band step: lock after %0d cycles on band %0d, fine %0d", t, band, units_on());
  endtask

  task automatic case_latency();
    logic [12:0] integ_then;
    start_case("decision latency");
    f0 = F0_NOMINAL;
    reset_dut(5.3);
    write_reg(4'h0, 8'h03);
    model_drives_early = 1'b0;
    early = 1'b0;
    repeat (4) @(posedge clk_ref);
    #1 integ_then = dut.integ;
    // early rises after edge n, the code moves at edge n+2
    #300 early = 1'b1;
    @(posedge clk_ref);
    #1 check(dut.integ < integ_then, "code still falling one edge after the decision");
    integ_then = dut.integ;
    @(posedge clk_ref);
    #1 check(dut.integ == integ_then + 13'd16 && units_on() == dut.integ[12:6] + 4,
             "code raised two edges after the decision");
    model_drives_early = 1'b1;
  endtask

  task automatic check_run_limit(input logic [7:0] value);
    logic [7:0] data;
    write_reg(4'h7, value);
    read_reg(4'h7, data);
    check(data == (value != 8'd0 && value < 8'd16 ? 8'd16 : value),
          $sformatf("run limit %0d read back as %0d", value, data));
  endtask

  task automatic case_registers();
    logic [7:0] data;
    start_case("register access");
    reset_dut(5.3);
    check_reset_values("");
    write_registers();
    check_read_back("");
    // run limit writes under 16 units read back as the floor
    foreach (run_writes[k])
      check_run_limit(run_writes[k]);
    check_run_limit(8'd15);
    check_run_limit(8'd1);

    // status is read only and shows the current band
    write_reg(4'hC, 8'hFF);
    write_reg(4'hD, 8'hFF);
    expect_reg(4'hC, 8'h0F, 8'h00, "status after writes");
    read_reg(4'hD, data);
    check(data == {2'b0, band}, $sformatf("band read back: %h", data));
    expect_reg(4'hF, 8'hFF, 8'h02, "reset value of the tracking lock threshold");
    write_reg(4'hF, 8'h07);
    expect_reg(4'hF, 8'hFF, 8'h07, "read back of the tracking lock threshold");
    check_go("");
  endtask

  // OPEN LOOP
  // The bench drives early itself and predicts the integrator and the codes at every edge.
  integer ref_integ;
  integer ref_preset;
  integer ref_history [16];
  bit     ref_decision;                 // set after the last edge, applied at the next
  bit     ref_valid;                    // false for the decisions the filter skips at entry
  integer ref_skip;
  integer ref_acq_int, ref_acq_prop, ref_trk_int, ref_band_step;
  bit     ref_trk_prop;
  integer ref_at_top;                   // edges in a row with the integrator at the top clamp
  integer ref_at_bottom;

  function automatic integer clamp_integ(input integer value);
    return value < 0 ? 0 : (value > 4096 ? 4096 : value);
  endfunction

  function automatic integer history_mean();
    integer sum;
    sum = 0;
    for (int i = 0; i < 16; i++)
      sum += ref_history[i];
    return (sum + 8) >> 4;
  endfunction

  task automatic fill_history(input integer value);
    for (int i = 0; i < 16; i++)
      ref_history[i] = value;
  endtask

  // reset for an open-loop case with its lock window and threshold
  task automatic reset_open(input logic [7:0] window, input logic [7:0] threshold);
    f0 = F0_NOMINAL;
    reset_dut(5.3);
    write_reg(4'h5, window);
    write_reg(4'h6, threshold);
  endtask

  // Preset start with the bench's early and fdiv. The caller writes its registers first.
  task automatic open_start(input logic [5:0] start_band, input logic [7:0] halves,
                            input real count_error);
    #1234 bench_fdiv = 1'b1;
    model_drives_early = 1'b0;
    model_drives_fdiv = 1'b0;
    early = 1'b0;
    fdiv_period_ps = TREF_PS * 32.0 / (32.0 + count_error);
    start_preset(start_band, halves);
    @(posedge clk_ref);
    #1;
    ref_preset = halves > 8'd128 ? 4096 : 32 * halves;
    ref_integ = ref_preset;
    fill_history(ref_integ);
    ref_valid = 1'b0;
    ref_skip = 1;
    ref_acq_int = 16;
    ref_acq_prop = 4;
    ref_trk_int = 1;
    ref_trk_prop = 1'b1;
    ref_band_step = 34;
    ref_at_top = 0;
    ref_at_bottom = 0;
    check(dut.state == 3'd4 && band == start_band && dut.integ == ref_integ,
          "open loop: preset loaded on the edge after go");
  endtask

  task automatic open_end();
    bench_fdiv = 1'b0;
    model_drives_fdiv = 1'b1;
    model_drives_early = 1'b1;
  endtask

  // One reference cycle: early set after this edge, an optional register write on the next
  // edge, and every code checked after that edge.
  task automatic step_write(input bit decision, input bit we, input logic [3:0] address,
                            input logic [7:0] data);
    bit         applied, valid, gear_before, lol_before;
    logic [5:0] band_before;
    integer     gain, code, expect_prop;
    #299;
    early = decision;
    reg_we = we;
    reg_addr = address;
    reg_wdata = data;
    gear_before = gear;
    band_before = band;
    lol_before = lol;
    @(posedge clk_ref);
    #1;
    reg_we = 1'b0;
    applied = ref_decision;
    valid = ref_valid;
    ref_decision = decision;
    ref_valid = ref_skip == 0;
    if (ref_skip > 0)
      ref_skip--;

    // a loss of lock restarts from the presets in preset mode
    if (lol && !lol_before) begin
      ref_integ = ref_preset;
      fill_history(ref_integ);
      ref_valid = 1'b0;
      ref_skip = 1;
    end else if (band != band_before) begin
      ref_integ = clamp_integ(band > band_before ? ref_integ - 64 * ref_band_step
                                                 : ref_integ + 64 * ref_band_step);
      fill_history(ref_integ);
    end else if (gear && !gear_before) begin
      ref_integ = history_mean();
      fill_history(ref_integ);
    end else if (valid) begin
      gain = gear_before ? ref_trk_int : ref_acq_int;
      ref_integ = clamp_integ(applied ? ref_integ + gain : ref_integ - gain);
      for (int i = 15; i > 0; i--)
        ref_history[i] = ref_history[i-1];
      ref_history[0] = ref_integ;
    end

    code = ref_integ >> 6;
    if (valid && !gear_before)
      code = applied ? code + ref_acq_prop : code - ref_acq_prop;
    code = code < 0 ? 0 : (code > 64 ? 64 : code);
    expect_prop = valid && gear_before && ref_trk_prop && applied;
    ref_at_top = ref_integ == 4096 ? ref_at_top + 1 : 0;
    ref_at_bottom = ref_integ == 0 ? ref_at_bottom + 1 : 0;

    check(dut.integ == ref_integ, $sformatf("open loop: integrator %0d, expected %0d", dut.integ, ref_integ));
    check(units_on() == code, $sformatf("open loop: thermometer %0d, expected %0d", units_on(), code));
    check(half == !ref_integ[5], $sformatf("open loop: half line %b with the integrator at %0d", half, ref_integ));
    check(prop == !expect_prop, $sformatf("open loop: prop line %b, expected %b", prop, !expect_prop));

    if (we && address == 4'h3) begin
      ref_acq_prop = data[7:5];
      ref_acq_int = data[4:0];
    end
    if (we && address == 4'h4) begin
      ref_trk_prop = data[5];
      ref_trk_int = data[4:0];
    end
    if (we && address == 4'h9)
      ref_band_step = data[6:0];
  endtask

  task automatic step(input bit decision);
    step_write(decision, 1'b0, 4'h0, 8'h00);
  endtask

  // pattern of period 2 * length with equal runs of each decision
  task automatic steps(input integer count, input integer length, input bit first);
    for (int i = 0; i < count; i++)
      step(((i / length) % 2 == 0) ? first : !first);
  endtask

  // steps of a pattern until a status bit rises, or -1 after the limit
  task automatic pattern_until(input integer limit, input integer length, input bit first,
                               input integer what, output integer cycles);
    cycles = -1;
    for (int i = 0; i < limit; i++) begin
      step(((i / length) % 2 == 0) ? first : !first);
      if (status_holds(what)) begin
        cycles = i + 1;
        return;
      end
    end
  endtask

  task automatic steps_until(input integer limit, input integer length, input integer what,
                             output integer cycles);
    pattern_until(limit, length, 1'b1, what, cycles);
  endtask

  task automatic hold_until(input integer limit, input bit decision, input integer what,
                            output integer cycles);
    pattern_until(limit, limit, decision, what, cycles);
  endtask

  // Acquisition steps and offsets, the gain fields, the gear shift after the first count
  // window with its averaging, and the tracking steps with half and prop.
  task automatic case_filter();
    integer t;
    start_case("filter codes in both gears");
    reset_open(8'd16, 8'd4);
    open_start(6'd31, 8'd72, 0.0);
    check(ref_skip == 1 && dut.integ == 13'd2304, "filter: integrator at the preset");
    steps(2, 1, 1'b1);
    check(dut.integ == 13'd2304, "filter: decisions taken before the loop are skipped");
    steps(40, 20, 1'b1);
    step_write(1'b0, 1'b1, 4'h3, 8'h45);
    steps(24, 12, 1'b1);
    step_write(1'b1, 1'b1, 4'h3, 8'h90);
    check(!gear, "filter: no gear shift with one sign change a window");
    t = -1;
    // balanced, so the integrator stays off the clamps, and never at the mean of 16 cycles
    for (int i = 0; i < 700 && t < 0; i++) begin
      step(8'b0001_0111 >> (i % 8));
      if (gear)
        t = i + 69;
    end
    $display("filter: gear shift %0d cycles after the loop entry", t);
    check(t >= FIRST_COUNT && t <= FIRST_COUNT + 16,
          $sformatf("filter: gear shift %0d cycles after entry, the first count window ends after %0d", t, FIRST_COUNT));
    steps(40, 40, 1'b1);
    step_write(1'b0, 1'b1, 4'h4, 8'h03);
    steps(40, 40, 1'b0);
    step_write(1'b1, 1'b1, 4'h4, 8'h21);
    steps(8, 2, 1'b1);
    open_end();
  endtask

  // Runs of equal decisions against the run limit, its floor and its off value.
  task automatic case_run_limit();
    integer t;
    start_case("run limit");
    reset_open(8'd16, 8'd4);
    open_start(6'd31, 8'd72, 0.0);
    foreach (run_writes[k]) begin
      step_write(1'b0, 1'b1, 4'h7, run_writes[k]);
      steps_until(700, 2, GEAR_HIGH, t);
      check(t > 0, "run limit: gear shift");
      steps_until(200, 2, LOCK_HIGH, t);
      check(t > 0, "run limit: lock");
      step(1'b0);
      hold_until(700, 1'b1, LOL_HIGH, t);
      $display("run limit: register %0d, lol %0d cycles after the run started", run_writes[k], t);
      check(t == run_lol[k], $sformatf("run limit: register %0d gave lol after %0d cycles, expected %0d",
                                       run_writes[k], t, run_lol[k]));
      if (t < 0)
        step_write(1'b0, 1'b1, 4'h0, 8'h03);
      else
        step_write(1'b0, 1'b1, 4'h0, 8'h05);
    end
    open_end();
  endtask

  // The count window must be within one of its length for the gear shift and lock, and a
  // window off by two drops lock.
  task automatic case_count_check();
    integer t;
    start_case("count tolerance");
    reset_open(8'd64, 8'd8);
    write_reg(4'h8, 8'h95);
    open_start(6'd31, 8'd72, -2.0);
    steps_until(300, 2, GEAR_HIGH, t);
    check(t < 0, "count: no gear shift with the count two slow");
    fdiv_period_ps = TREF_PS * 32.0 / 35.0;
    steps_until(300, 2, GEAR_HIGH, t);
    check(t < 0, "count: no gear shift with the count three fast");
    fdiv_period_ps = TREF_PS * 32.0 / 33.0;
    steps_until(200, 2, GEAR_HIGH, t);
    check(t > 0, "count: gear shift with the count one fast");
    steps_until(300, 2, LOCK_HIGH, t);
    check(t > 0, "count: lock with the count one fast");
    steps_until(300, 2, LOL_HIGH, t);
    check(t < 0, "count: lock held with the count one fast");
    fdiv_period_ps = TREF_PS * 32.0 / 34.0;
    steps_until(80, 2, LOL_HIGH, t);
    check(t > 0, "count: loss of lock with the count two fast");
    $display("count: lol %0d cycles after the count went two fast", t);
    open_end();
  endtask

  // A window with the integrator at a clamp fails however many sign changes it holds.
  task automatic case_clamp_window();
    integer t;
    start_case("lock window at the clamp");
    reset_open(8'd16, 8'd4);
    write_reg(4'hA, 8'd255);
    open_start(6'd31, 8'd128, 0.0);
    steps_until(700, 4, GEAR_HIGH, t);
    check(t < 0, "clamp: no gear shift with the integrator touching the top clamp");
    steps(8, 8, 1'b0);
    steps_until(100, 4, GEAR_HIGH, t);
    check(t > 0, "clamp: gear shift with the same pattern 2 LSB below the clamp");
    open_end();
  endtask

  // Band steps at both clamps after the clamp wait, with the register's jump.
  task automatic case_open_band_step();
    integer at_clamp;
    start_case("band step jump");
    f0 = F0_NOMINAL;
    reset_dut(5.3);
    write_reg(4'hA, 8'd8);
    open_start(6'd31, 8'd124, 0.0);
    at_clamp = -1;
    for (int i = 0; i < 40 && band == 6'd31; i++) begin
      at_clamp = ref_at_top;
      step(1'b1);
    end
    check(band == 6'd32 && at_clamp == 8, $sformatf("band step: band %0d after %0d cycles at the top", band, at_clamp));
    step_write(1'b0, 1'b1, 4'h9, 8'd20);
    for (int i = 0; i < 200 && band == 6'd32; i++) begin
      at_clamp = ref_at_bottom;
      step(1'b0);
    end
    check(band == 6'd31 && at_clamp == 8, $sformatf("band step: band %0d after %0d cycles at the bottom", band, at_clamp));
    check(dut.integ == 13'd1280, "band step: integrator moved up by the written step");
    open_end();
  endtask

  // cycles with the integrator seen at each clamp, while the band stays
  integer top_seen, bottom_seen;

  task automatic slip_step(input bit decision);
    logic [5:0] band_then;
    band_then = band;
    step(decision);
    if (band == band_then && ref_integ == 4096)
      top_seen++;
    if (band == band_then && ref_integ == 0)
      bottom_seen++;
  endtask

  task automatic slip_steps(input integer count, input bit decision);
    repeat (count)
      slip_step(decision);
  endtask

  // decisions toward the top clamp until the integrator has been seen there times in all,
  // or until the band moves
  task automatic press_top(input integer times);
    logic [5:0] band_then;
    band_then = band;
    while (top_seen < times && band == band_then)
      slip_step(1'b1);
  endtask

  // three stays at the top clamp, 128 cycles there in all, with excursions between
  task automatic stays_at_top();
    top_seen = 0;
    press_top(50);
    slip_steps(100, 1'b0);
    press_top(100);
    slip_steps(100, 1'b0);
    press_top(128);
  endtask

  // The band holds through 128 cycles seen at the top clamp and steps up on the next one.
  task automatic check_top_step(input logic [5:0] band_code, input string held, input string stepped);
    check(band == band_code && top_seen == 128,
          $sformatf("clamp slips: band %0d after %0d cycles at the top clamp %s", band, top_seen, held));
    step(1'b1);
    check(band == band_code + 6'd1, $sformatf("clamp slips: band %0d %s", band, stepped));
  endtask

  // Clamp stays of a slipping loop, cut short by excursions of 100 cycles. The clamp count
  // holds across them, restarts after a passing lock window and at the other clamp, and the
  // band steps on the 128th cycle at one clamp. fdiv runs 34 periods to 32 of the reference,
  // so no count is within one of its window and no window shifts the gear. The timeout is off.
  task automatic case_clamp_slips();
    start_case("band step under cycle slips");
    reset_open(8'd16, 8'd4);
    write_reg(4'hB, 8'd0);
    open_start(6'd31, 8'd124, 2.0);

    // held across excursions
    stays_at_top();
    check_top_step(6'd31, "in three stays", "on the 128th cycle at the top clamp");

    // cleared by a passing window
    top_seen = 0;
    press_top(100);
    slip_steps(100, 1'b0);
    steps(48, 1, 1'b1);
    stays_at_top();
    check_top_step(6'd32, "since a passing window", "after a passing window and 128 more cycles");

    // restarted at the other clamp
    top_seen = 0;
    bottom_seen = 0;
    press_top(100);
    while (bottom_seen < 5 && band == 6'd33)
      slip_step(1'b0);
    top_seen = 0;
    press_top(128);
    check(bottom_seen >= 5 && bottom_seen < 10,
          $sformatf("clamp slips: %0d cycles at the bottom clamp, not 5 to 9", bottom_seen));
    check_top_step(6'd33, "since the bottom one", "after the bottom clamp and 128 cycles at the top");
    open_end();
  endtask

  // After a band step in tracking lock stays high and is not watched until a window passes
  // again. With a short timeout a lock that does not come back is lost.
  task automatic case_tracking_rearm(input bit relock, input string name);
    logic [7:0] timeout;
    integer t, lost;
    start_case(name);
    timeout = relock ? 8'd64 : 8'd2;
    reset_open(8'd16, 8'd4);
    write_reg(4'hA, 8'd8);
    write_reg(4'hB, timeout);
    open_start(6'd31, 8'd126, 0.0);
    steps_until(700, 2, GEAR_HIGH, t);
    steps_until(200, 2, LOCK_HIGH, t);
    check(t > 0 && band == 6'd31, $sformatf("%s: lock before the band step", name));
    step(1'b0);
    for (int i = 0; i < 200 && gear; i++)
      step(1'b1);
    check(band == 6'd32 && lock && !lol, $sformatf("%s: band step in tracking with lock held", name));
    hold_until(100, 1'b1, GEAR_HIGH, t);
    check(t == 64, $sformatf("%s: acquisition gains for %0d cycles after the band step", name, t));
    if (relock) begin
      lost = 0;
      repeat (300) begin
        step(1'b1);
        if (!lock || lol)
          lost++;
      end
      check(lost == 0, $sformatf("%s: lock dropped for %0d cycles before it was declared again", name, lost));
      steps(300, 2, 1'b1);
      step(1'b0);
      hold_until(400, 1'b1, LOL_HIGH, t);
      check(t == run_lol[0], $sformatf("%s: lol %0d cycles into a run after lock came back", name, t));
    end else begin
      hold_until(400, 1'b1, LOL_HIGH, t);
      check(t == 64 * timeout, $sformatf("%s: lol %0d cycles after the gear shift", name, t));
    end
    open_end();
  endtask

  // The search ends on the last band that does not count slow at fine code 32.
  task automatic case_search(input integer target_band, input real target_fine, input integer expect_band);
    integer t;
    start_case($sformatf("band search, 4.0 GHz at band %0d fine %0.1f", target_band, target_fine));
    f0 = TARGET + target_band * KBAND + target_fine * KFINE;
    reset_dut(5.3);
    wait_for(5000, t, ALIGN_LOW);
    check(t > 0 && band == expect_band, $sformatf("search: band %0d, expected %0d", band, expect_band));
    f0 = F0_NOMINAL;
  endtask

  initial begin
    if (selected("preset"))
      case_preset(8'd128, 8'd16, 8'd2, 8'h9B, 20000, "preset, default windows");
    if (selected("short"))
      case_preset(8'd32, 8'd4, 8'd1, 8'h05, 2000, "preset, transistor-run windows");
    if (selected("latency"))
      case_latency();
    if (selected("filter"))
      case_filter();
    if (selected("run"))
      case_run_limit();
    if (selected("count"))
      case_count_check();
    if (selected("clamp"))
      case_clamp_window();
    if (selected("jump"))
      case_open_band_step();
    if (selected("slips"))
      case_clamp_slips();
    if (selected("rearm")) begin
      case_tracking_rearm(1'b1, "band step in tracking, lock declared again");
      case_tracking_rearm(1'b0, "band step in tracking, lock not restored");
    end
    if (selected("search")) begin
      case_search(20, 33.0, 20);
      case_search(45, 0.5, 44);
    end
    if (selected("cold")) begin
      case_cold_start();
      case_loss_of_lock();
    end
    if (selected("large"))
      case_large_jump();
    if (selected("drift"))
      case_tracking_band_step();
    if (selected("above"))
      case_outside(F0_NOMINAL - 330.0e6, 6'd0, "reference above every band");
    if (selected("below"))
      case_outside(F0_NOMINAL + 330.0e6, 6'd63, "reference below every band");
    if (selected("step"))
      case_band_step();
    if (selected("registers"))
      case_registers();
    check_edges("end of the bench");
    print_summary();
    if (failures != 0)
      $fatal(1, "ctrl_tb failed");
    $finish;
  end

endmodule
