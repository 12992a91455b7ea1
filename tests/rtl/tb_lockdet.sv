// Unit testbench for lock and loss-of-lock detection against a reference of the move path.
`timescale 1ns/1ps
module tb_lockdet;

  logic       clk = 1'b0;
  logic       clear_n = 1'b0;
  logic       run = 1'b0;
  logic       start = 1'b0;
  logic       move_up = 1'b0;
  logic       move_down = 1'b0;
  logic [7:0] fine_code = 8'd70;
  logic [4:0] lock_count = 5'd8;
  logic       lock;
  logic       lost;

  `include "check.svh"

  cestrel_lockdet dut (.*);

  always #1.25 clk = ~clk;

  // REFERENCE
  int  path[$];          // walk position after each move, latest first
  int  directions[$];    // +1 or -1, latest first
  bit  model_armed;
  bit  model_lock;
  int  model_run;        // moves in one direction made while locked
  int  fine;
  int  one_way_losses = 0;

  function automatic bit model_steady(input int n);
    int highest, lowest;
    bit reversed;
    if (directions.size() < n) return 1'b0;
    highest = path[0];
    lowest  = path[0];
    reversed = 1'b0;
    for (int j = 1; j <= n; j++) begin
      if (path[j] > highest) highest = path[j];
      if (path[j] < lowest)  lowest  = path[j];
    end
    for (int j = 0; j + 2 <= n; j++) if (path[j] == path[j+2]) reversed = 1'b1;
    return (highest - lowest <= 2) && reversed;
  endfunction

  // STIMULUS
  task automatic begin_tracking(input int from, input int n);
    @(negedge clk);
    lock_count = 5'(n);
    fine = from;
    fine_code = 8'(from);
    run = 1'b1;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    path = {0};
    directions = {};
    model_armed = 1'b1;
    model_lock = 1'b0;
    model_run = 0;
    check(!lock, "lock set at start");
  endtask

  // One move, checked against the reference; returns the lost pulse.
  task automatic step(input int direction, output bit lost_seen);
    bit at_end;
    bit expect_lost;
    at_end = (direction > 0 && fine >= 142) || (direction < 0 && fine <= 1);
    if (!model_lock)                                           model_run = 0;
    else if (model_run > 0 && direction == directions[0])      model_run++;
    else                                                       model_run = 1;
    path.push_front(path[0] + direction);
    directions.push_front(direction);
    expect_lost = (model_run >= 8) || at_end;
    if (model_run >= 8) one_way_losses++;
    if (expect_lost) begin
      model_lock = 1'b0;
      model_armed = 1'b0;
    end else if (model_armed && model_steady(int'(lock_count))) begin
      model_lock = 1'b1;
    end

    @(negedge clk);
    move_up   = (direction > 0);
    move_down = (direction < 0);
    @(negedge clk);
    move_up   = 1'b0;
    move_down = 1'b0;
    lost_seen = lost;
    check(lost == expect_lost, $sformatf("lost %0d, expected %0d (f %0d, N %0d)", lost, expect_lost, fine, lock_count));
    check(lock == model_lock, $sformatf("lock %0d, expected %0d after %0d moves (N %0d)", lock, model_lock, directions.size(), lock_count));
    fine = fine + direction;
    if (fine < 0) fine = 0;
    if (fine > 143) fine = 143;
    fine_code = 8'(fine);
    @(negedge clk);
    check(!lost, "lost longer than one cycle");
    repeat ($urandom_range(2, 0)) @(negedge clk);
  endtask

  // Moves from a pattern string of '+' and '-'; returns the move count at the first lock, or 0.
  task automatic pattern(input string moves, output int first_lock, output int lost_count);
    bit lost_seen;
    first_lock = 0;
    lost_count = 0;
    for (int i = 0; i < moves.len(); i++) begin
      step(moves[i] == "+" ? 1 : -1, lost_seen);
      if (lock && first_lock == 0) first_lock = i + 1;
      if (lost_seen) lost_count++;
    end
  endtask

  int first_lock;
  int lost_count;
  bit lost_seen;
  int direction;
  int random_locks = 0;
  int random_losses = 0;
  int burst;
  int burst_direction;

  initial begin
    #3 clear_n = 1'b1;

    // DITHER LOCKS AFTER EXACTLY N MOVES
    begin_tracking(70, 8);
    pattern("+-+-+-+-+-+-", first_lock, lost_count);
    check(first_lock == 8 && lost_count == 0, $sformatf("alternating N=8: lock at move %0d", first_lock));

    // LOCK POINT ON A CODE: PAIRED MOVES
    begin_tracking(70, 8);
    pattern("++--++--++--", first_lock, lost_count);
    check(first_lock == 8 && lost_count == 0, $sformatf("paired N=8: lock at move %0d", first_lock));

    begin_tracking(70, 8);
    pattern("+--++--++--+", first_lock, lost_count);
    check(first_lock == 8 && lost_count == 0, $sformatf("paired, shifted N=8: lock at move %0d", first_lock));

    // ENDS OF THE LOCK COUNT RANGE
    begin_tracking(70, 2);
    pattern("++-+-", first_lock, lost_count);
    check(first_lock == 3, $sformatf("N=2: lock at move %0d, expected 3", first_lock));

    begin_tracking(70, 16);
    pattern("+-+-+-+-+-+-+-+-+-+-", first_lock, lost_count);
    check(first_lock == 16, $sformatf("N=16: lock at move %0d, expected 16", first_lock));

    // SPAN OF FOUR LEVELS NEVER LOCKS
    begin_tracking(70, 6);
    pattern("+++---+++---+++---+++---", first_lock, lost_count);
    check(first_lock == 0 && lost_count == 0, $sformatf("span of four levels: lock at move %0d", first_lock));

    begin_tracking(70, 8);
    pattern("++-++-++-++-++-", first_lock, lost_count);
    check(first_lock == 0, $sformatf("drifting dither: lock at move %0d", first_lock));

    // RAMP BEFORE LOCK IS ACQUISITION
    begin_tracking(40, 2);
    pattern("++++++++++++", first_lock, lost_count);
    check(first_lock == 0 && lost_count == 0, $sformatf("ramp up before lock: %0d loss pulses", lost_count));
    begin_tracking(100, 2);
    pattern("--------------------", first_lock, lost_count);
    check(first_lock == 0 && lost_count == 0, $sformatf("ramp down before lock: %0d loss pulses", lost_count));

    // RAMP AFTER LOCK: LOSS AT THE EIGHTH MOVE
    begin_tracking(70, 2);
    pattern("+-", first_lock, lost_count);
    check(lock, "no lock before the ramp");
    pattern("+++++++", first_lock, lost_count);
    check(lock && lost_count == 0, "loss before the eighth move up in lock");
    step(1, lost_seen);
    check(lost_seen && !lock, "no loss after eight moves up in lock");
    pattern("++++++++++", first_lock, lost_count);
    check(!lock && lost_count == 0, "ramp after a loss made another loss");

    // LOSS CLEARS LOCK, WHICH WAITS FOR A NEW START
    begin_tracking(70, 2);
    pattern("+-+-", first_lock, lost_count);
    check(lock, "no lock before the ramp");
    pattern("--------", first_lock, lost_count);
    check(!lock && lost_count == 1, $sformatf("lock survived eight moves down, %0d loss pulses", lost_count));
    pattern("+-+-+-+-+-", first_lock, lost_count);
    check(first_lock == 0, "lock declared again without a start");
    begin_tracking(fine, 2);
    pattern("+-+-", first_lock, lost_count);
    check(first_lock == 2, "lock not declared after a new start");

    // CODE REACHING EITHER END
    begin_tracking(3, 2);
    pattern("-+-", first_lock, lost_count);
    check(lock && lost_count == 0, "no lock near the bottom");
    pattern("-", first_lock, lost_count);
    check(lost_count == 0 && fine == 1, "loss before f reached 0");
    pattern("-", first_lock, lost_count);
    check(lost_count == 1 && !lock, "no loss at f = 0");
    begin_tracking(140, 2);
    pattern("+-+", first_lock, lost_count);
    check(lock && lost_count == 0 && fine == 141, "no lock near the top");
    pattern("+", first_lock, lost_count);
    check(lost_count == 0 && fine == 142, "loss before f reached 143");
    pattern("+", first_lock, lost_count);
    check(lost_count == 1 && !lock, "no loss at f = 143");

    // RUN LOW CLEARS LOCK
    begin_tracking(70, 2);
    pattern("+-+-", first_lock, lost_count);
    @(negedge clk);
    run = 1'b0;
    @(negedge clk);
    check(!lock, "lock with run low");
    run = 1'b1;
    model_armed = 1'b0;
    model_lock = 1'b0;
    model_run = 0;
    pattern("+-+-", first_lock, lost_count);
    check(first_lock == 0, "lock declared after run low without a start");

    // ASYNCHRONOUS CLEAR WITHOUT A CLOCK EDGE
    begin_tracking(70, 2);
    pattern("+-+-", first_lock, lost_count);
    check(lock, "no lock before the clear");
    @(posedge clk);
    #0.3 clear_n = 1'b0;
    #0.1 check(!lock, "lock not cleared asynchronously");
    #0.5 clear_n = 1'b1;
    model_armed = 1'b0;
    model_lock = 1'b0;
    model_run = 0;
    pattern("+-+-+-+-", first_lock, lost_count);
    check(first_lock == 0, "lock declared after the clear without a start");

    // RANDOM PATHS AGAINST THE REFERENCE
    // Mostly a dither about a slowly moving point, with runs of one sign now and then.
    for (int trial = 0; trial < 300; trial++) begin
      begin_tracking($urandom_range(140, 3), $urandom_range(16, 2));
      burst = 0;
      for (int i = 0; i < 60; i++) begin
        if (burst > 0) begin
          burst--;
        end else if ($urandom_range(11, 0) == 0) begin
          burst = $urandom_range(10, 3);
          burst_direction = ($urandom_range(1, 0) == 1) ? 1 : -1;
        end
        if (burst > 0) direction = burst_direction;
        else if (directions.size() > 0 && $urandom_range(3, 0) != 0) direction = -directions[0];
        else direction = ($urandom_range(1, 0) == 1) ? 1 : -1;
        step(direction, lost_seen);
        if (lost_seen) random_losses++;
        if (lock) random_locks++;
      end
    end
    $display("random paths: %0d moves in lock, %0d loss pulses, %0d runs of eight in lock", random_locks,
             random_losses, one_way_losses);
    check(random_locks > 1000 && random_losses > 100 && one_way_losses > 20,
          "random paths did not reach lock, loss and runs of eight in lock");

    report("tb_lockdet");
  end

endmodule
