`timescale 1ps/1ps
// din, MSB first:  din[3] fdiv, din[2] early, din[1] clk_ref, din[0] rst_n
// dout, MSB first: dout[79:16] fine[63:0], dout[15:10] band[5:0], dout[9] half, dout[8] prop,
//                  dout[7] div_rstn, dout[6] bias_en, dout[5] dco_en, dout[4] div_en,
//                  dout[3] lock, dout[2] lol, dout[1] cal_fail, dout[0] gear
//
// The Icarus shim of d_cosim holds at most 32 bits a port, so dout leaves as three ports in
// order. The deck lists the 80 output nodes from dout[79] to dout[0] exactly as for one vector.
module ctrl_cosim (
  input  logic [3:0]   din,
  output logic [79:48] dout_high,
  output logic [47:16] dout_middle,
  output logic [15:0]  dout_low,
  output logic         done           // lock held in the tracking gear for HOLD_CYCLES edges
);

  localparam int HOLD_CYCLES = 34;

  logic        rst_n, clk_ref, early, fdiv;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'h0;
  logic [7:0]  reg_wdata = 8'h00;
  logic [7:0]  reg_rdata;
  logic [5:0]  band;
  logic [63:0] fine;
  logic        half, prop, bias_en, dco_en, div_en, div_rstn, lock, lol, cal_fail, gear;

  assign {fdiv, early, clk_ref, rst_n} = din;
  assign {dout_high, dout_middle, dout_low} =
    {fine, band, half, prop, div_rstn, bias_en, dco_en, div_en, lock, lol, cal_fail, gear};

  // RESET
  // The shim sets din before the processes wait on it, so ctrl gets its own falling edge
  // of reset at 1 ps and follows rst_n from then on.
  logic ctrl_rst_n = 1'b1;

  initial begin
    #1 ctrl_rst_n = 1'b0;
    #1 ctrl_rst_n = rst_n;
    forever @(rst_n) ctrl_rst_n = rst_n;
  end

  // CLOCK
  // The register writes run on a 2 ps clock of their own, so they end before the enable lines
  // can move. In reset ctrl drives every enable low, and a 2.7 ns dip stopped the bias, which
  // then took 20 ns to restart. The clock is handed to clk_ref while both are low.
  logic fast_clk = 1'b0;
  logic use_ref = 1'b0;
  logic ctrl_clk;

  assign ctrl_clk = use_ref ? clk_ref : fast_clk;

  ctrl u_ctrl (
    .clk_ref(ctrl_clk), .rst_n(ctrl_rst_n), .early, .fdiv,
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .band, .fine, .half, .prop, .bias_en, .dco_en, .div_en, .div_rstn,
    .lock, .lol, .cal_fail, .gear
  );

  // REGISTER WRITES
  // regwrites.hex: one word a line, {address padded to 8 bits, data}, ended by address FF
  logic [15:0] writes [0:255];
  integer      log_file;
  integer      hex_file;

  initial begin
    log_file = $fopen("ctrl_log.txt", "w");
    $fdisplay(log_file, "# time_ps early integ integ_lsb thermometer half prop gear lock lol band state fdiv_count");
  end

  // Once Icarus has finished, d_cosim runs on with the outputs frozen. A fault is therefore
  // logged and raises done before $fatal, so the deck stops and the log reader fails the run.
  task automatic fail(input string message);
    $fdisplay(log_file, "# error: %s", message);
    $fflush(log_file);
    done = 1'b1;
    #1 $fatal(1, "ctrl_cosim: %s", message);
  endtask

  always @(posedge clk_ref)
    if (!use_ref && $time > 2)
      fail($sformatf("clk_ref rose at %0d ps before the register writes ended", $time));

  task automatic fast_cycle();
    #1 fast_clk = 1'b1;
    #1 fast_clk = 1'b0;
  endtask

  always @(posedge ctrl_rst_n) begin : register_writes
    integer applied;
    logic   ended;
    // No wait for clk_ref to fall here: clk_ref starts high, and waiting held every enable low
    // until the first reference edge. A switch to the idle fast clock gives only a falling edge.
    use_ref = 1'b0;
    applied = 0;
    ended = 1'b0;

    hex_file = $fopen("regwrites.hex", "r");
    if (hex_file == 0)
      fail("regwrites.hex is missing");
    $fclose(hex_file);
    for (int i = 0; i < 256; i++)
      writes[i] = 16'hxxxx;
    $readmemh("regwrites.hex", writes);

    for (int i = 0; i < 256 && !ended; i++) begin
      if ($isunknown(writes[i]))
        fail($sformatf("regwrites.hex entry %0d is unreadable, or the FF end entry is missing", i));
      else if (writes[i][15:8] == 8'hFF)
        ended = 1'b1;
      else if (writes[i][15:8] > 8'h0F)
        fail($sformatf("regwrites.hex entry %0d has address %h", i, writes[i][15:8]));
      else begin
        reg_we = 1'b1;
        reg_addr = writes[i][11:8];
        reg_wdata = writes[i][7:0];
        fast_cycle();
        applied++;
      end
    end
    if (!ended)
      fail("regwrites.hex has no FF end entry");
    reg_we = 1'b0;

    // One more edge lets a go strobe written last load the presets.
    fast_cycle();

    wait (!clk_ref);
    use_ref = 1'b1;
    $display("ctrl_cosim: %0d register writes applied, clock handed to clk_ref at %0d ps", applied, $time);
    $fdisplay(log_file, "# %0d register writes applied, clock handed to clk_ref at %0d ps", applied, $time);
    $fflush(log_file);
  end

  // END OF RUN
  // The deck stops its transient on done, so the run lasts as long as the loop needs.
  integer held = 0;
  initial done = 1'b0;

  always @(posedge clk_ref)
    if (use_ref) begin
      held = (lock && gear) ? held + 1 : 0;
      done = held >= HOLD_CYCLES;
    end

  // LOG
  // early is the decision taken on the falling edge before this rising edge. The log gives
  // ctrl's fine code rather than its lines, which are low for a unit that is on.
  always @(posedge clk_ref) begin
    if (use_ref) begin
      #1;
      if (u_ctrl.count_done)
        $fdisplay(log_file, "%0d %b %0d %0.6f %0d %b %b %b %b %b %0d %0d %0d", $time, u_ctrl.decision,
                  u_ctrl.integ, u_ctrl.integ / 64.0, 7'd64 - 7'($countones(fine)), !half, !prop, gear, lock, lol,
                  band, u_ctrl.state, u_ctrl.count);
      else
        $fdisplay(log_file, "%0d %b %0d %0.6f %0d %b %b %b %b %b %0d %0d -", $time, u_ctrl.decision,
                  u_ctrl.integ, u_ctrl.integ / 64.0, 7'd64 - 7'($countones(fine)), !half, !prop, gear, lock, lol,
                  band, u_ctrl.state);
      $fflush(log_file);
    end
  end

endmodule
