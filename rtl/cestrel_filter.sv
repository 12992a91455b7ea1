// Bang-bang loop filter that turns detector decisions into single fine moves.
module cestrel_filter (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       run,        // tracking active
  input  logic       hold,       // code is changing at the next edge
  input  logic       late,       // 1 = code must rise
  input  logic [3:0] k,          // threshold, 1 to 8
  output logic       move_up,
  output logic       move_down
);

  // A move registered here reaches the code one edge later, and the detector
  // flop needs one more cycle to see it, so two samples after a move are stale.
  // Any other code step leaves one stale sample after the edge that applies it.
  localparam logic [1:0] STALE_AFTER_MOVE = 2'd2;
  localparam logic [1:0] STALE_AFTER_STEP = 2'd1;

  logic signed [4:0] sum;
  logic signed [4:0] sum_next;
  logic signed [4:0] limit;
  logic        [1:0] stale;     // samples still to be ignored

  assign sum_next = late ? sum + 5'sd1 : sum - 5'sd1;
  assign limit    = $signed({1'b0, k});

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sum       <= '0;
      stale     <= '0;
      move_up   <= 1'b0;
      move_down <= 1'b0;
    end else begin
      move_up   <= 1'b0;
      move_down <= 1'b0;

      if (!run) begin
        sum   <= '0;
        stale <= '0;
      end else if (hold) begin
        sum   <= '0;
        stale <= STALE_AFTER_STEP;
      end else if (stale != 2'd0) begin
        sum   <= '0;
        stale <= stale - 2'd1;
      end else if (sum_next >= limit) begin
        move_up <= 1'b1;
        sum     <= '0;
        stale   <= STALE_AFTER_MOVE;
      end else if (sum_next <= -limit) begin
        move_down <= 1'b1;
        sum       <= '0;
        stale     <= STALE_AFTER_MOVE;
      end else begin
        sum <= sum_next;
      end
    end

endmodule
