// Unit testbench for the bang-bang filter: threshold, stale samples and hold.
`timescale 1ns/1ps
module tb_filter;

  logic       clk = 1'b0;
  logic       reset_n = 1'b0;
  logic       run = 1'b0;
  logic       hold = 1'b0;
  logic       late = 1'b0;
  logic [3:0] k = 4'd4;
  logic       move_up;
  logic       move_down;

  `include "check.svh"

  cestrel_filter dut (.*);

  always #1.25 clk = ~clk;

  // One decision into the filter; returns +1, -1 or 0 for the move it caused.
  task automatic sample(input logic value, output int move);
    late = value;
    @(posedge clk);
    #0.1;
    move = move_up ? 1 : (move_down ? -1 : 0);
    check(!(move_up && move_down), "up and down together");
  endtask

  // Samples of one value until the next move, at most a limit.
  task automatic count_to_move(input logic value, input int limit, output int count, output int move);
    count = 0;
    move = 0;
    while (move == 0 && count < limit) begin
      sample(value, move);
      count++;
    end
  endtask

  task automatic restart_filter;
    int move;
    run = 1'b0;
    sample(1'b0, move);
    run = 1'b1;
  endtask

  int kval;
  int count;
  int move;

  initial begin
    #3 reset_n = 1'b1;
    @(negedge clk);

    // IDLE FILTER MAKES NO MOVES
    run = 1'b0;
    for (int i = 0; i < 20; i++) begin
      sample(1'b1, move);
      check(move == 0, "move while run is low");
    end

    for (int n = 0; n < 4; n++) begin
      kval = (n == 0) ? 1 : (n == 1) ? 4 : (n == 2) ? 7 : 8;
      k = 4'(kval);

      // THRESHOLD UP, THEN PERIOD WITH TWO STALE SAMPLES
      restart_filter();
      count_to_move(1'b1, 40, count, move);
      check(move == 1 && count == kval, $sformatf("K=%0d first up move after %0d samples", kval, count));
      for (int m = 0; m < 3; m++) begin
        count_to_move(1'b1, 40, count, move);
        check(move == 1 && count == kval + 2, $sformatf("K=%0d up period %0d, expected %0d", kval, count, kval + 2));
      end

      // THRESHOLD DOWN
      restart_filter();
      count_to_move(1'b0, 40, count, move);
      check(move == -1 && count == kval, $sformatf("K=%0d first down move after %0d samples", kval, count));
      for (int m = 0; m < 3; m++) begin
        count_to_move(1'b0, 40, count, move);
        check(move == -1 && count == kval + 2, $sformatf("K=%0d down period %0d, expected %0d", kval, count, kval + 2));
      end

      // STALE SAMPLES ARE NOT COUNTED
      // After a down move the two stale samples say down again, then up follows.
      restart_filter();
      count_to_move(1'b0, 40, count, move);
      sample(1'b0, move);
      check(move == 0, "move during stale sample");
      sample(1'b0, move);
      check(move == 0, "move during stale sample");
      count_to_move(1'b1, 40, count, move);
      check(move == 1 && count == kval, $sformatf("K=%0d up move %0d samples after the stale window", kval, count));

      // ONE SHORT OF THE THRESHOLD
      if (kval > 1) begin
        restart_filter();
        for (int i = 0; i < kval - 1; i++) begin
          sample(1'b1, move);
          check(move == 0, $sformatf("K=%0d move below threshold", kval));
        end
        sample(1'b0, move);
        check(move == 0, "move on a reversed sample");
        count_to_move(1'b1, 40, count, move);
        check(move == 1 && count == 2, $sformatf("K=%0d up move %0d samples after one reversal, expected 2", kval, count));
      end

      // HOLD CLEARS THE SUM AND COSTS ONE MORE SAMPLE
      restart_filter();
      for (int i = 0; i < kval - 1; i++) sample(1'b1, move);
      hold = 1'b1;
      for (int i = 0; i < 5; i++) begin
        sample(1'b1, move);
        check(move == 0, "move during hold");
      end
      hold = 1'b0;
      count_to_move(1'b1, 40, count, move);
      check(move == 1 && count == kval + 1, $sformatf("K=%0d up move %0d samples after hold, expected %0d", kval, count, kval + 1));
    end

    // ALTERNATING DECISIONS NEVER MOVE FOR K ABOVE 1
    k = 4'd2;
    restart_filter();
    for (int i = 0; i < 40; i++) begin
      sample(i[0], move);
      check(move == 0, "move on alternating decisions at K=2");
    end

    report("tb_filter");
  end

endmodule
