  // CHECKS
  integer failures = 0;
  integer cases = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      if (failures <= 40)
        $display("FAIL at %0.3f us: %s", $realtime / 1.0e6, what);
    end
  endtask

  task automatic start_case(input string name);
    $display("case %s", name);
    cases++;
  endtask

  // +case=NAME runs one case alone
  function automatic bit selected(input string name);
    string only;
    if (!$value$plusargs("case=%s", only))
      only = "all";
    return only == "all" || only == name;
  endfunction

  task automatic print_summary();
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
  endtask

  // FINE CODE FROM THE LINES
  // ctrl drives a unit's line low to switch it on, so the code is the count of low lines.
  function automatic integer units_on();
    return 64 - $countones(fine);
  endfunction

  // thermometer shape of the fine code
  always @(negedge clk_ref)
    if (rst_n && ~fine !== (64'hFFFF_FFFF_FFFF_FFFF >> (64 - units_on())) && units_on() != 0)
      check(1'b0, $sformatf("fine code not a thermometer: lines %h", fine));

  // REGISTER ACCESS
  // The including bench declares PARK_STATUS. When it is set, reg_addr returns to the status
  // register after every access.
  task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk_ref);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk_ref);
    reg_we = 1'b0;
    if (PARK_STATUS)
      reg_addr = 4'hC;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
    reg_addr = address;
    #1 data = reg_rdata;
    if (PARK_STATUS)
      reg_addr = 4'hC;
  endtask

  task automatic expect_reg(input logic [3:0] address, input logic [7:0] mask,
                            input logic [7:0] expected, input string what);
    logic [7:0] data;
    read_reg(address, data);
    check((data & mask) == expected, $sformatf("%s: %h", what, data));
  endtask

  task automatic start_preset(input logic [5:0] band_code, input logic [7:0] halves);
    write_reg(4'h1, {2'b0, band_code});
    write_reg(4'h2, halves);
    write_reg(4'h0, 8'h03);
  endtask

  // STATUS WAITS
  // The including bench wires ctrl_state to the sequencer state of its ctrl instance.
  localparam integer GEAR_HIGH = 0, LOCK_HIGH = 1, FAIL_HIGH = 2, LOL_HIGH = 3, ALIGN_LOW = 4,
                     LOOP_STATE = 5;

  function automatic bit status_holds(input integer what);
    return (what == GEAR_HIGH && gear) || (what == LOCK_HIGH && lock) ||
           (what == FAIL_HIGH && cal_fail) || (what == LOL_HIGH && lol) ||
           (what == ALIGN_LOW && !div_rstn) || (what == LOOP_STATE && ctrl_state == 3'd4);
  endfunction

  // cycles until the condition holds, or -1 after the limit
  task automatic wait_for(input integer limit, output integer cycles, input integer what);
    cycles = -1;
    for (int i = 0; i < limit; i++) begin
      @(posedge clk_ref);
      #1;
      if (status_holds(what)) begin
        cycles = i + 1;
        return;
      end
    end
  endtask

  // REGISTER CASE
  localparam logic [95:0] REGISTER_WRITES =
    {8'h33, 8'h40, 8'hFF, 8'h59, 8'h10, 8'h08, 8'h20, 8'hFF, 8'h5A, 8'hA5, 8'hFF, 8'h01};
  localparam logic [95:0] REGISTER_MASKS =
    {8'hFF, 8'hFF, 8'h7F, 8'hFF, 8'hFF, 8'hFF, 8'hFF, 8'h3F, 8'hFF, 8'hFF, 8'h3F, 8'h01};
  localparam logic [95:0] REGISTER_DEFAULTS =
    {8'h40, 8'h80, 8'h22, 8'h9B, 8'h10, 8'h10, 8'h80, 8'h21, 8'h90, 8'h40, 8'h20, 8'h00};

  task automatic check_reset_values(input string prefix);
    logic [7:0] data;
    for (int a = 0; a < 12; a++) begin
      read_reg(4'(a), data);
      check(data == REGISTER_DEFAULTS[8*a +: 8], $sformatf("%sreset value of register %0d: %h", prefix, a, data));
    end
  endtask

  task automatic write_registers();
    for (int a = 1; a < 12; a++)
      write_reg(4'(a), REGISTER_WRITES[8*a +: 8]);
  endtask

  task automatic check_read_back(input string prefix);
    logic [7:0] data;
    for (int a = 1; a < 12; a++) begin
      read_reg(4'(a), data);
      check(data == (REGISTER_WRITES[8*a +: 8] & REGISTER_MASKS[8*a +: 8]),
            $sformatf("%sread back register %0d: %h", prefix, a, data));
    end
  endtask

  // control keeps the mode only
  task automatic check_go(input string prefix);
    write_reg(4'h0, 8'h07);
    repeat (2) @(posedge clk_ref);
    expect_reg(4'h0, 8'hFF, 8'h01, {prefix, "control read back"});
    expect_reg(4'hC, 8'h70, 8'h40, {prefix, "go in preset mode enters the loop"});
  endtask
