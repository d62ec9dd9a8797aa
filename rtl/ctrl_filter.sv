// Proportional-integral loop filter with two gears, driving the DCO fine code.
module ctrl_filter (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        decision,      // early of two edges back
  input  logic        run,
  input  logic        freeze,
  input  logic        gear,          // 0 acquisition, 1 tracking
  input  logic [2:0]  acq_prop,
  input  logic [4:0]  acq_int,
  input  logic        trk_prop_en,
  input  logic [4:0]  trk_int,
  input  logic        load,
  input  logic [12:0] load_value,
  input  logic        step_down,
  input  logic        step_up,
  input  logic [6:0]  band_step,
  input  logic        shift,
  output logic [12:0] integ,         // fine LSB with 6 fractional bits
  output logic [63:0] fine,          // line low switches a unit on
  output logic        half,
  output logic        prop,
  output logic        at_top,
  output logic        at_bottom
);

  localparam logic [12:0] TOP = 13'd4096;
  localparam logic [12:0] MID = 13'd2048;

  function automatic logic [12:0] clamp(input logic signed [15:0] value);
    if (value < 16'sd0)
      return 13'd0;
    else if (value > $signed({3'b0, TOP}))
      return TOP;
    else
      return 13'(value);
  endfunction

  logic [12:0] history [16];
  logic [16:0] history_sum;
  logic [12:0] mean;
  logic [12:0] integ_next;
  logic [6:0]  count_next;
  logic        prop_next;
  logic        half_next;
  logic        reload;

  assign mean      = 13'((history_sum + 17'd8) >> 4);
  assign at_top    = integ == TOP;
  assign at_bottom = integ == 13'd0;
  assign reload    = load || shift || step_up || step_down;

  // INTEGRATOR
  always_comb begin
    logic signed [15:0] gain;
    logic signed [15:0] jump;
    gain = $signed({11'b0, gear ? trk_int : acq_int});
    jump = $signed({3'b0, band_step, 6'b0});
    if (load)
      integ_next = load_value;
    else if (shift)
      integ_next = mean;
    else if (step_down)
      integ_next = clamp($signed({3'b0, integ}) - jump);
    else if (step_up)
      integ_next = clamp($signed({3'b0, integ}) + jump);
    else if (run)
      integ_next = clamp(decision ? $signed({3'b0, integ}) + gain : $signed({3'b0, integ}) - gain);
    else
      integ_next = integ;
  end

  // CODE
  always_comb begin
    logic signed [8:0] offset;
    logic signed [8:0] sum;
    offset = $signed({6'b0, acq_prop});
    sum = $signed({2'b0, 7'(integ_next >> 6)});
    if (run && !gear)
      sum = decision ? sum + offset : sum - offset;
    if (sum < 9'sd0)
      count_next = 7'd0;
    else if (sum > 9'sd64)
      count_next = 7'd64;
    else
      count_next = 7'(sum);
    prop_next = run && gear && trk_prop_en && decision;
  end

  assign half_next = integ_next[5];

  // OUTPUT REGISTERS
  // A fine, half or prop unit is at its large capacitance while its line is low, so every line
  // is registered as the complement of its bit. A larger integrator still lowers the frequency.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      integ <= MID;
      fine  <= {32'hFFFF_FFFF, 32'h0};
      half  <= 1'b1;
      prop  <= 1'b1;
    end else if (!freeze) begin
      integ <= integ_next;
      for (int i = 0; i < 64; i++)
        fine[i] <= !(7'(i) < count_next);
      half  <= !half_next;
      prop  <= !prop_next;
    end
  end

  // MEAN OF THE LAST 16 CYCLES
  // Every jump of the integrator refills the history with the new value, so the mean
  // never mixes values from either side of a band step.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 16; i++)
        history[i] <= MID;
      history_sum <= 17'(MID) << 4;
    end else if (!freeze) begin
      if (reload) begin
        for (int i = 0; i < 16; i++)
          history[i] <= integ_next;
        history_sum <= 17'(integ_next) << 4;
      end else if (run) begin
        history[0] <= integ_next;
        for (int i = 1; i < 16; i++)
          history[i] <= history[i-1];
        history_sum <= history_sum + 17'(integ_next) - 17'(history[15]);
      end
    end
  end

endmodule
