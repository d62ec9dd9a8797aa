// Sign-change, clamp and run counters of the early decisions for lock and loss of lock.
module ctrl_lock (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       decision,
  input  logic       enable,
  input  logic       clear,
  input  logic       at_clamp,
  input  logic [8:0] window,
  input  logic [7:0] threshold,
  input  logic [7:0] run_limit,       // units of 16 cycles, 0 disables
  output logic       window_done,
  output logic       window_pass,
  output logic       run_long
);

  logic        previous;
  logic [8:0]  cycle;
  logic [8:0]  changes;
  logic        clean;                 // integrator off both clamps so far
  logic [11:0] run;

  logic        change;
  logic [8:0]  changes_next;
  logic        clean_next;

  assign change       = decision != previous;
  assign changes_next = changes + 9'(change);
  assign clean_next   = clean && !at_clamp;
  assign run_long     = run_limit != 8'd0 && run >= {run_limit, 4'b0};

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      previous    <= 1'b0;
      cycle       <= 9'd0;
      changes     <= 9'd0;
      clean       <= 1'b1;
      run         <= 12'd0;
      window_done <= 1'b0;
      window_pass <= 1'b0;
    end else begin
      previous    <= decision;
      window_done <= 1'b0;

      if (!enable || clear) begin
        cycle   <= 9'd0;
        changes <= 9'd0;
        clean   <= 1'b1;
        run     <= 12'd0;
      end else begin
        if (cycle + 9'd1 == window) begin
          window_done <= 1'b1;
          window_pass <= changes_next >= {1'b0, threshold} && clean_next;
          cycle   <= 9'd0;
          changes <= 9'd0;
          clean   <= 1'b1;
        end else begin
          cycle   <= cycle + 9'd1;
          changes <= changes_next;
          clean   <= clean_next;
        end

        if (change)
          run <= 12'd1;
        else if (run != 12'hFFF)
          run <= run + 12'd1;
      end
    end
  end

endmodule
