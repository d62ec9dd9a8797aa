`timescale 1ps/1fs
module logic_tb;

  logic        rst_n = 1'b1;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'hC;
  logic [7:0]  reg_wdata = 8'h00;
  logic [7:0]  reg_rdata;
  logic        clk_ref, early, fdiv;
  logic [5:0]  band;
  logic [63:0] fine;
  logic        half, prop, bias_en, dco_en, div_en, div_rstn, lock, lol, cal_fail, gear;

  doglock_model u_model (.*);

  localparam real TREF_PS = 8000.0;
  localparam integer LIMIT_CYCLES = 12500;      // 100 us, the specification's lock time

  // CHECKS
  localparam bit PARK_STATUS = 1'b1;    // reg_addr rests on the status register
  wire [2:0] ctrl_state = u_model.u_ctrl.state;
  `include "tb/ctrl_checks.svh"

  integer cycles_run = 0;

  // progress
  always @(posedge clk_ref) begin
    cycles_run++;
    if (cycles_run % 8192 == 0)
      $display("logic_tb: cycle %0d, %0.1f us, state %0d, band %0d, fine %0d, lock %b",
               cycles_run, $realtime / 1.0e6, u_model.u_ctrl.state, band, units_on(), lock);
  end

  // STIMULUS
  task automatic reset_ctrl();
    @(negedge clk_ref);
    rst_n = 1'b0;
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
  endtask

  // the model's table and detector back at the stand-in values
  task automatic restore_model();
    u_model.dco_offset_hz = 0.0;
    u_model.early_delay_s = 0.3e-9;
  endtask

  // Lock held with the detector error bounded and the two-cycle latency exact: in the tracking
  // gear each edge moves the integrator by the gain, signed by the decision of two edges back.
  task automatic hold_lock(input integer cycles, input string name);
    integer lost, wrong_step, previous_integ, step;
    real    peak_high, peak_low;
    bit     decisions [2];
    lost = 0;
    wrong_step = 0;
    peak_high = -1.0e9;
    peak_low = 1.0e9;
    @(posedge clk_ref);
    #1 decisions[1] = u_model.decision;
    @(posedge clk_ref);
    #1 decisions[0] = u_model.decision;
    previous_integ = u_model.u_ctrl.integ;
    repeat (cycles) begin
      @(posedge clk_ref);
      #1;
      if (!lock || lol || !gear)
        lost++;
      if (u_model.error_valid) begin
        if (u_model.error_s * 1.0e12 > peak_high) peak_high = u_model.error_s * 1.0e12;
        if (u_model.error_s * 1.0e12 < peak_low) peak_low = u_model.error_s * 1.0e12;
      end
      step = u_model.u_ctrl.integ - previous_integ;
      if (step != (decisions[1] ? 1 : -1))
        wrong_step++;
      previous_integ = u_model.u_ctrl.integ;
      decisions[1] = decisions[0];
      decisions[0] = u_model.decision;
    end
    $display("%s: detector error %0.2f to %0.2f ps over %0d cycles in lock", name, peak_low, peak_high, cycles);
    check(lost == 0, $sformatf("%s: lock, gear or lol wrong for %0d cycles", name, lost));
    check(wrong_step == 0, $sformatf("%s: %0d integrator steps not set by the decision of two edges back", name, wrong_step));
    check(peak_high < 20.0 && peak_low > -20.0, $sformatf("%s: detector error beyond 20 ps in lock", name));
  endtask

  // Cold start from reset release: the enables in order, a search, lock within 100 us.
  task automatic cold_start(input string name, output integer lock_cycles);
    integer t, start, first_dco, first_div;
    reset_ctrl();
    start = cycles_run;
    first_dco = -1;
    first_div = -1;
    lock_cycles = -1;
    for (int i = 0; i < LIMIT_CYCLES && lock_cycles < 0; i++) begin
      @(posedge clk_ref);
      #1;
      if (i == 0)
        check(bias_en && !dco_en && !div_en, $sformatf("%s: bias first", name));
      if (dco_en && first_dco < 0) first_dco = i + 1;
      if (div_en && first_div < 0) first_div = i + 1;
      check(!cal_fail, $sformatf("%s: cal_fail", name));
      if (lock)
        lock_cycles = i + 1;
    end
    check(first_dco == 64 && first_div == 128, $sformatf("%s: dco_en after %0d cycles, div_en after %0d", name, first_dco, first_div));
    check(lock_cycles > 0 && gear, $sformatf("%s: lock in the tracking gear within 100 us", name));
    $display("%s: lock %0.2f us after reset release, band %0d, fine %0d", name,
             lock_cycles * TREF_PS / 1.0e6, band, units_on());
  endtask

  // CASES
  task automatic case_cold_start();
    integer t;
    start_case("cold start");
    restore_model();
    cold_start("cold start", t);
    check(band == 6'd37, $sformatf("cold start: locked on band %0d, the table holds 4.0 GHz in band 37", band));
    if (t > 0)
      hold_lock(2000, "cold start");
  endtask

  // FINE-CODE POLARITY
  // From a preset at the lock point the loop must lock on its band, and a DCO made 0.5 MHz fast
  // must be met by about 1.9 LSB more units on. A sign reversed anywhere between the integrator
  // and the DCO table sends the integrator to a clamp instead, and lock never comes.
  task automatic mean_integrator(input integer cycles, output real mean);
    mean = 0.0;
    repeat (cycles) begin
      @(posedge clk_ref);
      #1 mean += u_model.u_ctrl.integ / 64.0;
    end
    mean /= cycles;
  endtask

  task automatic case_polarity();
    integer t;
    real    settled, stepped;
    start_case("fine-code polarity");
    restore_model();
    reset_ctrl();
    start_preset(6'd37, 8'd51);
    wait_for(5000, t, LOCK_HIGH);
    check(t > 0 && band == 6'd37, $sformatf("polarity: lock on band %0d from the lock point", band));
    $display("polarity: lock after %0d cycles, band %0d, fine %0d", t, band, units_on());
    if (t > 0) begin
      hold_lock(500, "polarity");
      mean_integrator(256, settled);
      u_model.dco_offset_hz = 0.5e6;
      repeat (2000) @(posedge clk_ref);
      mean_integrator(256, stepped);
      $display("polarity: integrator %0.2f LSB before and %0.2f LSB after a 0.5 MHz step up", settled, stepped);
      check(lock && stepped - settled > 1.2 && stepped - settled < 2.6,
            $sformatf("polarity: integrator moved %0.2f LSB for a 0.5 MHz step up", stepped - settled));
    end
    restore_model();
  endtask

  // A 3 MHz step at the DCO outruns the tracking gear and ends in a run of equal decisions;
  // a 40 MHz step is caught by the count window. Each relock runs a new search.
  task automatic case_loss_of_lock();
    integer t;
    start_case("loss of lock and relock");
    check(lock && !lol, "loss of lock: locked at the start");
    u_model.dco_offset_hz = -3.0e6;
    wait_for(2000, t, LOL_HIGH);
    check(t > 0 && !lock, "loss of lock: lol after a 3 MHz step");
    $display("loss of lock: lol %0d cycles after a 3 MHz step", t);
    wait_for(LIMIT_CYCLES, t, LOCK_HIGH);
    check(t > 0 && lol, "loss of lock: relock with lol held");
    $display("loss of lock: relock %0d cycles after lol, band %0d, fine %0d", t, band, units_on());
    write_reg(4'h0, 8'h04);
    @(posedge clk_ref);
    #1 check(!lol && lock, "loss of lock: lol cleared by a write");
    if (t > 0)
      hold_lock(500, "relock after 3 MHz");
    u_model.dco_offset_hz = 40.0e6;
    wait_for(3000, t, LOL_HIGH);
    check(t > 0 && !lock, "loss of lock: lol after a 40 MHz step");
    $display("loss of lock: lol %0d cycles after a 40 MHz step", t);
    wait_for(LIMIT_CYCLES, t, LOCK_HIGH);
    check(t > 0, "loss of lock: relock after a 40 MHz step");
    $display("loss of lock: relock %0d cycles after lol, band %0d, fine %0d", t, band, units_on());
    write_reg(4'h0, 8'h04);
    if (t > 0)
      hold_lock(500, "relock after 40 MHz");
    restore_model();
  endtask

  // The DCO stays beyond the reference at every code: the search and the clamp steps run into
  // the end band, where cal_fail holds every code with lock low.
  task automatic case_outside(input real offset_hz, input logic [5:0] end_band, input string name);
    integer t, locked;
    logic [63:0] held_fine;
    logic [5:0]  held_band;
    logic        held_half;
    start_case(name);
    restore_model();
    u_model.dco_offset_hz = offset_hz;
    reset_ctrl();
    locked = 0;
    t = -1;
    for (int i = 0; i < LIMIT_CYCLES && t < 0; i++) begin
      @(posedge clk_ref);
      #1;
      if (lock) locked++;
      if (cal_fail) t = i + 1;
    end
    check(t > 0 && locked == 0, $sformatf("%s: cal_fail within 100 us with no lock before it", name));
    check(band == end_band, $sformatf("%s: stopped at band %0d", name, band));
    $display("%s: cal_fail after %0d cycles at band %0d", name, t, band);
    held_fine = fine;
    held_band = band;
    held_half = half;
    repeat (500) begin
      @(posedge clk_ref);
      #1 check(!lock && cal_fail && fine == held_fine && band == held_band && half == held_half && prop,
               $sformatf("%s: codes held and lock low after cal_fail", name));
    end
    restore_model();
  endtask

  // cycles until lock, or -1 after the limit, and the band steps on the way
  task automatic run_to_lock(input logic [5:0] start_band, output integer cycles,
                             output integer first_step, output integer steps, output integer down_steps);
    logic [5:0] last_band;
    first_step = -1;
    steps = 0;
    down_steps = 0;
    last_band = start_band;
    cycles = -1;
    for (int i = 0; i < LIMIT_CYCLES && cycles < 0; i++) begin
      @(posedge clk_ref);
      #1;
      if (band != last_band) begin
        if (first_step < 0) first_step = i + 1;
        if (band < last_band) down_steps++;
        steps++;
        last_band = band;
      end
      if (lock) cycles = i + 1;
    end
  endtask

  // A preset band whose lock code lies beyond the fine range: the integrator saturates, the
  // band steps once, and the loop locks on the next band.
  task automatic case_saturation();
    integer t, first_step, steps, down_steps;
    start_case("fine-code saturation");
    restore_model();
    u_model.place_lock_point(37, 28.0, 1.0, 1.0);   // 36 fine units on, half and prop off
    reset_ctrl();
    start_preset(6'd36, 8'd64);
    run_to_lock(6'd36, t, first_step, steps, down_steps);
    check(t > 0 && band == 6'd37 && steps == 1 && !cal_fail,
          $sformatf("saturation: lock on band %0d after %0d band steps", band, steps));
    $display("saturation: lock after %0d cycles on band %0d, fine %0d, %0d band steps", t, band, units_on(), steps);
    if (t > 0)
      hold_lock(500, "saturation");
    restore_model();
  endtask

  // The stand-in table puts band 35 about 5 MHz fast at the top clamp, so the loop slips a
  // cycle every few hundred cycles and each slip pulls the integrator off the clamp. Over
  // start errors across the whole reference period the band must still step from the clamp,
  // before the acquisition timeout, and only upward to bands 36 (lock code 57 LSB) and 37.
  task automatic case_saturation_slips();
    integer t, first_step, steps, down_steps, worst;
    start_case("fine-code saturation under cycle slips");
    worst = 0;
    for (int k = -4; k < 4; k++) begin
      restore_model();
      reset_ctrl();
      u_model.start_error_s = k * 1.0e-9;
      start_preset(6'd35, 8'd64);
      run_to_lock(6'd35, t, first_step, steps, down_steps);
      $display("saturation, start error %0d ns: first band step after %0d cycles, lock after %0d on band %0d, %0d band steps",
               k, first_step, t, band, steps);
      check(first_step > 0 && first_step < 4096,
            $sformatf("saturation at %0d ns: first band step after %0d cycles, not from the clamp", k, first_step));
      check(t > 0 && (band == 6'd36 || band == 6'd37) && down_steps == 0 && !cal_fail,
            $sformatf("saturation at %0d ns: lock on band %0d with %0d steps down", k, band, down_steps));
      if (t > worst) worst = t;
      if (t > 0)
        hold_lock(500, $sformatf("saturation at %0d ns", k));
    end
    $display("saturation under cycle slips: worst lock after %0d cycles", worst);
    u_model.start_error_s = 0.0;
    restore_model();
  endtask

  task automatic case_registers();
    logic [7:0] data;
    start_case("register access");
    restore_model();
    reset_ctrl();
    check_reset_values("registers: ");
    expect_reg(4'hF, 8'hFF, 8'h02, "registers: reset value of the tracking lock threshold");
    write_registers();
    write_reg(4'hF, 8'h07);
    check_read_back("registers: ");
    expect_reg(4'hF, 8'hFF, 8'h07, "registers: read back of the tracking lock threshold");
    write_reg(4'h7, 8'h05);
    read_reg(4'h7, data);
    check(data == 8'h10, $sformatf("registers: a run limit under 256 cycles reads back %h", data));
    write_reg(4'hC, 8'hFF);
    write_reg(4'hD, 8'hFF);
    write_reg(4'hE, 8'hFF);
    expect_reg(4'hC, 8'h0F, 8'h00, "registers: status after writes");
    read_reg(4'hD, data);
    check(data == {2'b0, band}, $sformatf("registers: band read back: %h", data));
    read_reg(4'hE, data);
    check(data == {!half, 7'(units_on())}, $sformatf("registers: fine read back: %h", data));
    check_go("registers: ");
  endtask

  // Reset asserted between edges in the acquisition gear: every output at its reset value at
  // once, then a whole cold start from the new release.
  task automatic case_reset_in_acquisition();
    integer t;
    start_case("reset in mid-acquisition");
    restore_model();
    reset_ctrl();
    wait_for(LIMIT_CYCLES, t, LOOP_STATE);
    repeat (20) @(posedge clk_ref);
    check(t > 0 && !gear && !lock, "reset in acquisition: in the loop's acquisition gear");
    #3300 rst_n = 1'b0;
    #1 check(band == 6'd32 && fine == {32'hFFFF_FFFF, 32'h0} && half && prop &&
             !bias_en && !dco_en && !div_en && div_rstn && !lock && !lol && !cal_fail && !gear,
             "reset in acquisition: outputs at their reset values at once");
    repeat (3) @(negedge clk_ref);
    check(!bias_en && band == 6'd32, "reset in acquisition: held in reset across edges");
    rst_n = 1'b1;
    cold_start("reset in acquisition", t);
    reset_ctrl();
  endtask

  // early settling at the ends of its window after clk_ref, from a preset start at the lock point
  task automatic case_early_delay(input real delay_s);
    integer t;
    string  name;
    name = $sformatf("early at %0.2f ns", delay_s * 1.0e9);
    start_case(name);
    restore_model();
    u_model.early_delay_s = delay_s;
    reset_ctrl();
    start_preset(6'd37, 8'd51);
    wait_for(5000, t, LOCK_HIGH);
    check(t > 0, $sformatf("%s: lock from a preset start", name));
    $display("%s: lock after %0d cycles, band %0d, fine %0d", name, t, band, units_on());
    if (t > 0)
      hold_lock(1000, name);
    restore_model();
  endtask

  initial begin
    wait (u_model.params_loaded);
    if (selected("cold")) begin
      case_cold_start();
      case_loss_of_lock();
    end
    if (selected("polarity"))
      case_polarity();
    if (selected("above"))
      case_outside(-610.0e6, 6'd0, "reference above every band");
    if (selected("below"))
      case_outside(484.0e6, 6'd63, "reference below every band");
    if (selected("saturation"))
      case_saturation();
    if (selected("slips"))
      case_saturation_slips();
    if (selected("registers"))
      case_registers();
    if (selected("reset"))
      case_reset_in_acquisition();
    if (selected("early")) begin
      case_early_delay(0.05e-9);
      case_early_delay(1.0e-9);
    end
    $display("cycles = %0d", cycles_run);
    print_summary();
    $finish;
  end

endmodule
