`timescale 1ns/1ps
module ctrl_reset_tb;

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

  wire [89:0] outputs = {reg_rdata, band, fine, half, prop, bias_en, dco_en, div_en, div_rstn,
                         lock, lol, cal_fail, gear};

  integer unknowns = 0;
  integer checks = 0;

  task automatic check(input string where);
    integer bad;
    bad = 0;
    for (int i = 0; i < 90; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        bad++;
    if (bad > 0)
      $display("unknown output bits %0d at %s: %b", bad, where, outputs);
    unknowns += bad;
    checks++;
  endtask

  initial begin
    // reset asserted before any clock edge
    #1 rst_n = 1'b0;
    #1;
    for (int a = 0; a < 16; a++) begin
      reg_addr = 4'(a);
      #1 check($sformatf("reset, address %0d", a));
    end

    // clock and fdiv running under reset
    repeat (8) begin
      #2 clk_ref = 1'b1; fdiv = 1'b1;
      #2 clk_ref = 1'b0; fdiv = 1'b0;
      check("reset with clocks");
    end

    // release and run a few hundred cycles with known inputs
    rst_n = 1'b1;
    reg_addr = 4'h0;
    repeat (300) begin
      #2 clk_ref = 1'b1; fdiv = 1'b1;
      #2 clk_ref = 1'b0; fdiv = 1'b0;
    end
    check("300 cycles after release");

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    if (unknowns != 0)
      $fatal(1, "unknown outputs after reset");
    $finish;
  end

endmodule
