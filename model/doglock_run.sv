`timescale 1ps/1fs
// Runs one case of the doglock model and writes a line a reference cycle to its log.
module doglock_run;

  logic        rst_n = 1'b1;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'h0;
  logic [7:0]  reg_wdata = 8'h00;
  logic [7:0]  reg_rdata;
  logic        clk_ref, early, fdiv;
  logic [5:0]  band;
  logic [63:0] fine;
  logic        half, prop, bias_en, dco_en, div_en, div_rstn, lock, lol, cal_fail, gear;

  doglock_model u_model (.*);

  // CASE
  string  log_path, writes_path, mode;
  integer cycles, hold, log_file, progress, preset_band, preset_halves, entries;
  real    release_ps;
  logic [15:0] writes [0:255];

  initial begin
    if (!$value$plusargs("log=%s", log_path))
      log_path = "model_log.txt";
    if (!$value$plusargs("cycles=%d", cycles))
      cycles = 20000;
    if (!$value$plusargs("hold=%d", hold))
      hold = 0;
    if (!$value$plusargs("progress=%d", progress))
      progress = 2048;
    // release between two reference edges, clear of both
    if (!$value$plusargs("release_ps=%f", release_ps))
      release_ps = 20100.0;
    foreach (writes[i]) writes[i] = 16'hFF00;
    if ($value$plusargs("writes=%s", writes_path))
      $readmemh(writes_path, writes);

    // a preset start appends the presets and the go after the file's writes
    if (!$value$plusargs("mode=%s", mode))
      mode = "normal";
    if (mode == "preset") begin
      if (!$value$plusargs("preset_band=%d", preset_band) || !$value$plusargs("preset_halves=%d", preset_halves))
        $fatal(1, "doglock_run: +mode=preset needs +preset_band and +preset_halves");
      entries = 0;
      while (entries < 253 && writes[entries][15:8] != 8'hFF)
        entries++;
      writes[entries]     = {8'h01, 8'(preset_band)};
      writes[entries + 1] = {8'h02, 8'(preset_halves)};
      writes[entries + 2] = {8'h00, 8'h03};
      writes[entries + 3] = 16'hFF00;
    end else if (mode != "normal")
      $fatal(1, "doglock_run: unknown mode %s", mode);
    log_file = $fopen(log_path, "w");
    if (log_file == 0)
      $fatal(1, "doglock_run: cannot open %s", log_path);
  end

  // RESET AND WRITES
  // Writes go in on falling edges of clk_ref, one a cycle, from the first falling edge after
  // reset release. The control write with go must be the last.
  integer applied = 0;

  // The flops of the fdiv domain see only the falling edge of rst_n, so reset falls at 1 ps
  // rather than starting low.
  initial begin
    #1 rst_n = 1'b0;
    #(release_ps - 1.0) rst_n = 1'b1;
    $fdisplay(log_file, "# release_ps %0.3f", release_ps);
    for (int i = 0; i < 256; i++) begin
      if ($isunknown(writes[i]))
        $fatal(1, "doglock_run: %s has an unreadable word at entry %0d", writes_path, i);
      if (writes[i][15:8] == 8'hFF)
        break;
      if (writes[i][15:8] > 8'h0F)
        $fatal(1, "doglock_run: %s entry %0d has address %h", writes_path, i, writes[i][15:8]);
      @(negedge clk_ref);
      reg_we = 1'b1;
      reg_addr = writes[i][11:8];
      reg_wdata = writes[i][7:0];
      applied++;
    end
    @(negedge clk_ref);
    reg_we = 1'b0;
    reg_addr = 4'hC;
    $fdisplay(log_file, "# writes %0d", applied);
  end

  // LOG
  // The log gives ctrl's fine code, not its lines: a unit is on while its line is low.
  integer run_cycle = 0;
  integer held = 0;
  integer lock_cycle = -1;
  wire [6:0] units_on = 7'd64 - 7'($countones(fine));

  initial
    $fdisplay(log_file, "# cycle time_ps early error_ps noise_ps deviation_ps deviation_peak_ps frequency_hz integ thermometer half prop gear lock lol cal_fail band state");

  always @(u_model.updated) begin
    if (rst_n) begin
      run_cycle++;
      if (u_model.error_valid)
        $fdisplay(log_file, "%0d %0.3f %b %0.5f %0.5f %0.5f %0.5f %0.1f %0d %0d %b %b %b %b %b %b %0d %0d",
                  run_cycle, u_model.edge_s * 1.0e12, u_model.decision, u_model.error_s * 1.0e12,
                  u_model.noise_s * 1.0e12, u_model.deviation_s * 1.0e12,
                  u_model.deviation_peak_s * 1.0e12, u_model.frequency_hz, u_model.u_ctrl.integ,
                  units_on, !half, !prop, gear, lock, lol, cal_fail, band, u_model.u_ctrl.state);
      else
        $fdisplay(log_file, "%0d %0.3f %b nan nan %0.5f %0.5f %0.1f %0d %0d %b %b %b %b %b %b %0d %0d",
                  run_cycle, u_model.edge_s * 1.0e12, u_model.decision,
                  u_model.deviation_s * 1.0e12, u_model.deviation_peak_s * 1.0e12,
                  u_model.frequency_hz, u_model.u_ctrl.integ,
                  units_on, !half, !prop, gear, lock, lol, cal_fail, band, u_model.u_ctrl.state);

      if (lock && lock_cycle < 0)
        lock_cycle = run_cycle;
      held = (lock && gear) ? held + 1 : 0;

      if (run_cycle % progress == 0)
        $display("doglock_run: cycle %0d, %0.2f us, state %0d, gear %0d, lock %0d, band %0d, fine %0d",
                 run_cycle, u_model.edge_s * 1.0e6, u_model.u_ctrl.state, gear, lock, band,
                 units_on);

      if ((hold > 0 && held >= hold) || run_cycle >= cycles) begin
        $fdisplay(log_file, "# end cycle %0d lock_cycle %0d cal_fail %0d", run_cycle, lock_cycle, cal_fail);
        $fclose(log_file);
        $display("doglock_run: end at cycle %0d, lock from cycle %0d", run_cycle, lock_cycle);
        $finish;
      end
    end
  end

endmodule
