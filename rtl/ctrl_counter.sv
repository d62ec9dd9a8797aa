// Gray-coded fdiv counter, synchronised into clk_ref and read over power-of-two windows.
module ctrl_counter (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        fdiv,
  input  logic        restart,
  input  logic [3:0]  length_log2,    // 0 to 11
  input  logic [3:0]  first_log2,     // first window after a restart
  output logic        done,
  output logic [11:0] count,
  output logic [3:0]  count_log2,     // window of the last count
  output logic        valid           // a whole window has ended since restart
);

  // FDIV DOMAIN
  // Reset straight from rst_n: only differences of the count are used, so a release close
  // to an fdiv edge costs nothing, while a reset synchroniser would lose the first edges.
  logic [11:0] fdiv_binary;
  logic [11:0] fdiv_gray;
  logic [11:0] fdiv_binary_next;

  assign fdiv_binary_next = fdiv_binary + 12'd1;

  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n) begin
      fdiv_binary <= 12'd0;
      fdiv_gray   <= 12'd0;
    end else begin
      fdiv_binary <= fdiv_binary_next;
      fdiv_gray   <= fdiv_binary_next ^ (fdiv_binary_next >> 1);
    end
  end

  // SYNCHRONISER
  // Only the Gray register feeds the first flop, so a sample taken during a transition
  // reads either the old or the new count.
  logic [11:0] gray_meta;
  logic [11:0] gray_sync;
  logic [11:0] binary;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= 12'd0;
      gray_sync <= 12'd0;
    end else begin
      gray_meta <= fdiv_gray;
      gray_sync <= gray_meta;
    end
  end

  function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
    logic [11:0] result;
    result[11] = gray[11];
    for (int i = 10; i >= 0; i--)
      result[i] = result[i+1] ^ gray[i];
    return result;
  endfunction

  assign binary = gray_to_binary(gray_sync);

  // WINDOW
  // The first snapshot waits four cycles after a restart, past the synchroniser's lag, so
  // a divider that starts or is realigned at the restart is counted over a whole window.
  logic [10:0] cycle;
  logic [11:0] start;
  logic [10:0] last;
  logic [2:0]  settle;
  logic        first;
  logic [3:0]  window_log2;

  assign window_log2 = first ? first_log2 : length_log2;
  assign last        = 11'((12'd1 << window_log2) - 12'd1);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      settle     <= 3'd0;
      cycle      <= 11'd0;
      start      <= 12'd0;
      count      <= 12'd0;
      count_log2 <= 4'd0;
      first      <= 1'b1;
      done       <= 1'b0;
      valid      <= 1'b0;
    end else if (restart) begin
      settle <= 3'd4;
      cycle  <= 11'd0;
      first  <= 1'b1;
      done   <= 1'b0;
      valid  <= 1'b0;
    end else if (settle != 3'd0) begin
      settle <= settle - 3'd1;
      start  <= binary;
    end else if (cycle == last) begin
      cycle      <= 11'd0;
      start      <= binary;
      count      <= binary - start;
      count_log2 <= window_log2;
      first      <= 1'b0;
      done       <= 1'b1;
      valid      <= 1'b1;
    end else begin
      cycle <= cycle + 11'd1;
      done  <= 1'b0;
    end
  end

endmodule
