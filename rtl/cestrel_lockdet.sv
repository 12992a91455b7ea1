// Lock and loss-of-lock detection from the recent path of the fine code.
module cestrel_lockdet (
  input  logic       clk,
  input  logic       clear_n,     // reset, or clock reported lost
  input  logic       run,
  input  logic       start,       // tracking starts from a new code
  input  logic       move_up,
  input  logic       move_down,
  input  logic [7:0] fine_code,   // before the move
  input  logic [4:0] lock_count,  // N, 2 to 16
  output logic       lock,
  output logic       lost         // one-cycle pulse
);

  localparam logic [7:0] FINE_TOP = 8'd143;

  // Entry i holds the code before the (i+1)-th latest move, relative to the
  // present code and held at +/-3, which is enough to tell a span of more than
  // three levels.
  logic signed [2:0] offset      [16];
  logic signed [2:0] offset_next [16];
  logic        [4:0] seen;         // moves since start, held at 16
  logic        [4:0] seen_next;
  logic        [3:0] run_length;   // latest moves in one direction while locked, held at 8
  logic        [3:0] run_next;
  logic              last_up;
  logic              armed;        // lock may be declared

  logic moved;
  logic steady;
  logic one_way;
  logic at_end;

  assign moved     = move_up || move_down;
  assign seen_next = (seen == 5'd16) ? seen : seen + 5'd1;

  // PATH AFTER THIS MOVE
  always_comb begin
    offset_next[0] = move_up ? -3'sd1 : 3'sd1;
    for (int i = 1; i < 16; i++) begin
      if (move_up)
        offset_next[i] = (offset[i-1] == -3'sd3) ? offset[i-1] : offset[i-1] - 3'sd1;
      else
        offset_next[i] = (offset[i-1] == 3'sd3) ? offset[i-1] : offset[i-1] + 3'sd1;
    end
  end

  // WINDOW OF THE LAST N MOVES
  always_comb begin
    logic far, up_one, up_two, down_one, down_two, reversed;

    far      = 1'b0;
    up_one   = 1'b0;
    up_two   = 1'b0;
    down_one = 1'b0;
    down_two = 1'b0;
    reversed = 1'b0;
    for (int i = 0; i < 16; i++) begin
      if (5'(i) < lock_count) begin
        case (offset_next[i])
          3'sd1:   up_one   = 1'b1;
          3'sd2:   up_two   = 1'b1;
          -3'sd1:  down_one = 1'b1;
          -3'sd2:  down_two = 1'b1;
          3'sd0:   ;
          default: far      = 1'b1;
        endcase
        if (i == 1 && offset_next[1] == 3'sd0) reversed = 1'b1;
        if (i >= 2 && offset_next[i] == offset_next[i-2]) reversed = 1'b1;
      end
    end
    steady = (seen_next >= lock_count) && reversed && !far
          && !(up_two && (down_one || down_two)) && !(down_two && up_one);
  end

  // LOSS CONDITIONS
  assign run_next = (run_length != 4'd0 && move_up == last_up)
                  ? ((run_length == 4'd8) ? run_length : run_length + 4'd1)
                  : 4'd1;
  // Before LOCK has risen a long walk from a stale warm start is normal
  // acquisition, so only moves made while locked count toward the eight.
  assign one_way  = lock && (run_next == 4'd8);
  assign at_end   = (move_up && fine_code >= FINE_TOP - 8'd1) || (move_down && fine_code <= 8'd1);

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      for (int i = 0; i < 16; i++) offset[i] <= '0;
      seen       <= '0;
      run_length <= '0;
      last_up    <= 1'b0;
      armed      <= 1'b0;
      lock       <= 1'b0;
      lost       <= 1'b0;
    end else begin
      lost <= 1'b0;

      if (!run) begin
        armed <= 1'b0;
        lock  <= 1'b0;
      end else if (start) begin
        seen       <= '0;
        run_length <= '0;
        armed      <= 1'b1;
        lock       <= 1'b0;
      end else if (moved) begin
        for (int i = 0; i < 16; i++) offset[i] <= offset_next[i];
        seen       <= seen_next;
        run_length <= lock ? run_next : 4'd0;
        last_up    <= move_up;

        // Only a new start arms the detector again after a loss, because
        // tracking from a lost code could settle on a wrong crossing.
        if (one_way || at_end) begin
          lost  <= 1'b1;
          lock  <= 1'b0;
          armed <= 1'b0;
        end else if (armed && steady) begin
          lock <= 1'b1;
        end
      end
    end

endmodule
