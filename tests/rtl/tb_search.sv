// Unit testbench for the lock-point search against a behavioural line and detector.
`timescale 1ns/1ps
module tb_search;

  logic       clk = 1'b0;
  logic       reset_n = 1'b0;
  logic       start = 1'b0;
  logic       warm = 1'b0;
  logic       cancel = 1'b0;
  logic [2:0] warm_coarse = '0;
  logic [7:0] warm_fine = '0;
  logic       late = 1'b0;
  logic       load;
  logic [2:0] coarse;
  logic [7:0] fine;
  logic [1:0] phase;
  logic       done;
  logic       fail;

  `include "check.svh"

  cestrel_search dut (.*);

  always #1.25 clk = ~clk;

  // LINE MODEL
  // One segment delays by tap + c coarse + f fine ps, and the master holds four.
  real tap_ps = 44.0;
  real coarse_ps = 12.0;
  real fine_ps = 0.125;
  real period_ps = 250.0;

  task automatic use_line(input real tap, input real coarse_step, input real fine_step);
    tap_ps = tap;
    coarse_ps = coarse_step;
    fine_ps = fine_step;
  endtask

  function automatic real master_ps(input int c, input int f);
    return 4.0 * (tap_ps + coarse_ps * c + fine_ps * f);
  endfunction

  // Period that puts the lock point halfway between f - 1 and f of setting c.
  function automatic real period_between(input int c, input int f);
    return 4.0 * (tap_ps + coarse_ps * c + fine_ps * (f - 0.5));
  endfunction

  // Sampled level of ckd with a 50% duty cycle: "more" when the master
  // output is in its high phase, so wrong-sign bands below T/2 and above 3T/2
  // are part of the model.
  function automatic bit truth(input int c, input int f);
    real phase_ps;
    phase_ps = master_ps(c, f) - period_ps * $floor(master_ps(c, f) / period_ps);
    return phase_ps >= 0.5 * period_ps;
  endfunction

  // DETECTOR MODEL
  // The model applies the code one edge after load, like the tracking block,
  // and the detector flop adds one edge. In the stress mode every sample taken
  // before the fifth edge after the issue reads wrong, and one sample a step
  // inside the window can be flipped as well.
  typedef enum {DETECT_TRUE, DETECT_LOW, DETECT_HIGH, DETECT_PATTERN, DETECT_FIRST_MORE} detect_t;

  detect_t    detect = DETECT_TRUE;
  bit         stale_wrong = 1'b0;
  bit         flip_one = 1'b0;
  logic [3:0] pattern = 4'b0000;   // window samples, first in bit 3
  bit         stale_level = 1'b0;
  int         pattern_reads = 1000;  // reads that take the pattern, later ones the line

  int applied_coarse = 0;
  int applied_fine = 0;
  int previous_coarse = 0;
  int previous_fine = 0;
  int age = 100;
  int reads = 0;

  always @(posedge clk) begin
    if (load) begin
      previous_coarse = applied_coarse;
      previous_fine = applied_fine;
      applied_coarse = int'(coarse);
      applied_fine = int'(fine);
      age = 1;
      reads++;
    end else begin
      age++;
    end
  end

  always @(negedge clk) begin
    int sample_edge;
    bit level;
    sample_edge = age + 1;
    level = (sample_edge >= 3) ? truth(applied_coarse, applied_fine) : truth(previous_coarse, previous_fine);
    if (stale_wrong && sample_edge < 5) level = !truth(applied_coarse, applied_fine);
    if (flip_one && sample_edge >= 5 && sample_edge <= 8 && (sample_edge - 5) == reads % 4) level = !level;
    case (detect)
      DETECT_LOW:        late = 1'b0;
      DETECT_HIGH:       late = 1'b1;
      DETECT_PATTERN:
        if (reads > pattern_reads)                  late = level;
        else if (sample_edge >= 5 && sample_edge <= 8) late = pattern[8 - sample_edge];
        else                                        late = stale_level;
      DETECT_FIRST_MORE: late = (reads <= 1);
      default:           late = level;
    endcase
  end

  // REFERENCE
  // The result is taken by brute force over every fine code, and the step
  // count by bisection over the same ideal decisions.
  function automatic int lowest_less(input int c);
    for (int f = 0; f <= 143; f++) if (!truth(c, f)) return f;
    return 143;
  endfunction

  function automatic int bisection_steps(input int c);
    int low, high, middle, steps;
    low = 0;
    high = 143;
    steps = 0;
    while (low != high) begin
      middle = (low + high) / 2;
      if (truth(c, middle)) low = middle + 1;
      else high = middle;
      steps++;
    end
    return steps;
  endfunction

  function automatic int room(input int f);
    return (f < 143 - f) ? f : 143 - f;
  endfunction

  int  expected_coarse;
  int  expected_fine;
  bit  expected_fail;
  int  expected_steps;
  int  scan_choice;
  int  scan_steps;
  bit  room_read;
  bit  room_taken;

  task automatic reference(input bit first_less = 1'b0);
    bit armed;
    int f1, f2;
    armed = truth(0, 0) && !first_less;
    scan_steps = 1;
    scan_choice = -1;
    for (int c = 0; c < 8; c++) begin
      scan_steps++;
      if (!truth(c, 143) && armed) begin
        scan_choice = c;
        break;
      end
      if (truth(c, 143)) armed = 1'b1;
    end

    room_read = 1'b0;
    room_taken = 1'b0;
    expected_steps = scan_steps;
    if (scan_choice < 0) begin
      expected_fail = 1'b1;
      expected_coarse = 0;
      expected_fine = 0;
      return;
    end
    f1 = lowest_less(scan_choice);
    expected_steps += bisection_steps(scan_choice);
    expected_fail = (f1 == 0);
    expected_coarse = expected_fail ? 0 : scan_choice;
    expected_fine = expected_fail ? 0 : f1;
    if (!expected_fail && f1 > 107 && scan_choice < 7) begin
      room_read = 1'b1;
      expected_steps++;
      if (truth(scan_choice + 1, 0)) begin
        f2 = lowest_less(scan_choice + 1);
        expected_steps += bisection_steps(scan_choice + 1);
        if (room(f2) > room(f1)) begin
          room_taken = 1'b1;
          expected_coarse = scan_choice + 1;
          expected_fine = f2;
        end
      end
    end
    if (!expected_fail && (expected_coarse == 0 || expected_coarse == 7) && room(expected_fine) <= 1) begin
      expected_fail = 1'b1;
      expected_coarse = 0;
      expected_fine = 0;
    end
  endtask

  // ONE SEARCH
  int  result_coarse;
  int  result_fine;
  bit  result_fail;
  int  result_cycles;
  int  result_reads;
  bit  [3:0] phases_seen;

  task automatic search(input bit warm_start = 1'b0, input int start_coarse = 0, input int start_fine = 0);
    @(negedge clk);
    warm = warm_start;
    warm_coarse = 3'(start_coarse);
    warm_fine = 8'(start_fine);
    start = 1'b1;
    reads = 0;
    phases_seen = '0;
    @(negedge clk);
    start = 1'b0;
    result_cycles = 0;
    while (!done && !fail && result_cycles < 400) begin
      phases_seen[phase] = 1'b1;
      @(negedge clk);
      result_cycles++;
    end
    check(done || fail, "search did not end");
    check(!(done && fail), "done and fail together");
    result_coarse = int'(coarse);
    result_fine = int'(fine);
    result_fail = fail;
    result_reads = reads;
    @(negedge clk);
    check(!done && !fail, "end pulse longer than one cycle");
  endtask

  // Runs a full search and checks result, step count and timing against the reference.
  task automatic expect_reference(input string what);
    reference();
    search();
    check(result_fail == expected_fail,
          $sformatf("%s: fail %0d, expected %0d", what, result_fail, expected_fail));
    check(result_coarse == expected_coarse && result_fine == expected_fine,
          $sformatf("%s: result (%0d, %0d), expected (%0d, %0d)", what, result_coarse, result_fine,
                    expected_coarse, expected_fine));
    check(result_reads == expected_steps && result_cycles == 8 * expected_steps,
          $sformatf("%s: %0d reads in %0d cycles, expected %0d steps", what, result_reads, result_cycles,
                    expected_steps));
  endtask

  int sweeps;
  int rooms_read;
  int rooms_taken;
  int bands;
  int first_cycles;

  initial begin
    #3 reset_n = 1'b1;
    repeat (2) @(negedge clk);
    check(!load && !done && !fail && coarse == 3'd0 && fine == 8'd0, "outputs after reset");

    // LOCK POINT INSIDE A SETTING
    use_line(44.0, 12.0, 0.125);
    period_ps = period_between(2, 60);
    expect_reference("inside setting 2");
    check(result_coarse == 2 && result_fine == 60 && !room_read, "inside setting 2: not (2, 60) without a room read");
    check(phases_seen == 4'b0011, $sformatf("inside setting 2: phases %b", phases_seen));

    use_line(56.0, 18.0, 0.19);
    period_ps = period_between(0, 35);
    expect_reference("inside setting 0");
    check(result_coarse == 0 && result_fine == 35, "inside setting 0: not (0, 35)");

    // TOP QUARTER: ROOM STEP KEEPS THE LOWER SETTING
    use_line(44.0, 12.0, 0.125);
    period_ps = period_between(1, 112);
    expect_reference("room step, lower kept");
    check(room_read && !room_taken && result_coarse == 1 && result_fine == 112,
          $sformatf("room step, lower kept: (%0d, %0d)", result_coarse, result_fine));
    check(phases_seen == 4'b0111, $sformatf("room step: phases %b", phases_seen));

    // TOP QUARTER: ROOM STEP MOVES TO THE SETTING ABOVE
    period_ps = period_between(1, 135);
    expect_reference("room step, upper taken");
    check(room_taken && result_coarse == 2 && result_fine == 39,
          $sformatf("room step, upper taken: (%0d, %0d)", result_coarse, result_fine));

    // TOP QUARTER: SETTING ABOVE READS LESS AT F = 0
    use_line(44.0, 12.0, 0.1);
    period_ps = period_between(1, 112);
    expect_reference("room step, upper reads less");
    check(room_read && !room_taken && result_coarse == 1 && result_fine == 112,
          $sformatf("room step, upper reads less: (%0d, %0d) in %0d reads", result_coarse, result_fine, result_reads));

    // TOP QUARTER OF THE HIGHEST SETTING HAS NO ROOM STEP
    use_line(20.0, 8.0, 0.1);
    period_ps = period_between(7, 120);
    expect_reference("top quarter of setting 7");
    check(!room_read && result_coarse == 7 && result_fine == 120, "top quarter of setting 7");

    // RESULT WITHIN ONE CODE OF AN END OF F IN SETTING 7 OR 0
    // The first move from there meets the range end, so tracking would
    // restart the search without end. Calibration fails instead.
    use_line(20.0, 8.0, 0.1);
    for (int f = 141; f <= 143; f++) begin
      period_ps = period_between(7, f);
      expect_reference($sformatf("top of setting 7, f = %0d", f));
      check(result_fail == (f >= 142) && (result_fail || (result_coarse == 7 && result_fine == f)),
            $sformatf("top of setting 7, f = %0d: fail %0d at (%0d, %0d)", f, result_fail, result_coarse, result_fine));
    end
    use_line(56.0, 18.0, 0.19);
    for (int f = 1; f <= 2; f++) begin
      period_ps = period_between(0, f);
      expect_reference($sformatf("bottom of setting 0, f = %0d", f));
      check(result_fail == (f == 1) && (result_fail || (result_coarse == 0 && result_fine == f)),
            $sformatf("bottom of setting 0, f = %0d: fail %0d at (%0d, %0d)", f, result_fail, result_coarse, result_fine));
    end

    // A coarse step longer than the fine range leaves the top of setting 0
    // below the bottom of setting 1, and the room step keeps setting 0.
    use_line(44.0, 30.0, 0.125);
    for (int f = 141; f <= 142; f++) begin
      period_ps = period_between(0, f);
      expect_reference($sformatf("top of setting 0, f = %0d", f));
      check(room_read && result_fail == (f == 142) && (result_fail || (result_coarse == 0 && result_fine == f)),
            $sformatf("top of setting 0, f = %0d: fail %0d at (%0d, %0d)", f, result_fail, result_coarse, result_fine));
    end

    // WRONG-SIGN BAND AT THE LOWEST CODE BEFORE ARMING
    // At 3.0 GHz on a fast line both (0, 0) and (0, 143) lie below T/2 and read "less".
    use_line(28.0, 8.0, 0.085);
    period_ps = 1000.0 / 3.0;
    check(!truth(0, 0) && !truth(0, 143) && truth(1, 143), "band case does not start in the band");
    expect_reference("wrong-sign band");
    check(result_coarse == 6 && !result_fail, $sformatf("wrong-sign band: (%0d, %0d)", result_coarse, result_fine));

    // DETECTOR STUCK AT EITHER LEVEL
    detect = DETECT_LOW;
    search();
    check(result_fail && result_coarse == 0 && result_fine == 0 && result_reads == 9 && result_cycles == 72,
          $sformatf("stuck low: fail %0d at (%0d, %0d) after %0d reads", result_fail, result_coarse, result_fine,
                    result_reads));
    detect = DETECT_HIGH;
    search();
    check(result_fail && result_coarse == 0 && result_fine == 0 && result_reads == 9,
          $sformatf("stuck high: fail %0d after %0d reads", result_fail, result_reads));

    // CHOSEN SETTING READS LESS AT F = 0
    detect = DETECT_FIRST_MORE;
    search();
    check(result_fail && result_coarse == 0 && result_fine == 0 && result_reads == 2 + 8,
          $sformatf("f = 0 reads less: fail %0d after %0d reads", result_fail, result_reads));

    // MAJORITY OF FOUR, A TIE READS LESS
    // Every window gives the same samples, and the level outside the window
    // would swing a wrongly placed sample to the other answer.
    detect = DETECT_PATTERN;
    for (int p = 0; p < 16; p++) begin
      int ones;
      pattern = 4'(p);
      ones = int'(pattern[0]) + int'(pattern[1]) + int'(pattern[2]) + int'(pattern[3]);
      stale_level = (ones <= 2);
      search();
      // All "less" never arms, all "more" never finds a top that reads "less".
      check(result_fail && result_reads == 9, $sformatf("pattern %b: fail %0d after %0d reads", pattern,
                                                         result_fail, result_reads));
    end

    // The first read alone takes the pattern, on a line whose lock point is in
    // setting 0. Read as "less", it leaves the scan unarmed until the band
    // above 3T/2, which shows in the result.
    use_line(56.0, 18.0, 0.19);
    period_ps = period_between(0, 35);
    pattern_reads = 1;
    for (int p = 0; p < 16; p++) begin
      int ones;
      pattern = 4'(p);
      ones = int'(pattern[0]) + int'(pattern[1]) + int'(pattern[2]) + int'(pattern[3]);
      stale_level = (ones <= 2);
      reference(ones <= 2);
      search();
      check(result_fail == expected_fail && result_coarse == expected_coarse && result_fine == expected_fine,
            $sformatf("first read %b: (%0d, %0d), expected (%0d, %0d)", pattern, result_coarse, result_fine,
                      expected_coarse, expected_fine));
      if (ones >= 3) check(result_coarse == 0, $sformatf("first read %b: setting 0 not chosen", pattern));
      else           check(result_coarse != 0, $sformatf("first read %b: setting 0 chosen", pattern));
    end
    pattern_reads = 1000;
    detect = DETECT_TRUE;

    // LATE AND NOISY SAMPLES
    // Samples before the fifth edge read wrong and one window sample a step is
    // flipped, which must leave every result unchanged.
    stale_wrong = 1'b1;
    flip_one = 1'b1;
    period_ps = period_between(3, 77);
    expect_reference("stale and flipped samples, setting 3");
    period_ps = period_between(1, 135);
    expect_reference("stale and flipped samples, room step");
    stale_wrong = 1'b0;
    flip_one = 1'b0;

    // CHECKED WARM START: CODES KEPT
    period_ps = period_between(2, 60);
    reference();
    search(1'b1, 2, 58);
    check(!result_fail && result_coarse == 2 && result_fine == 58 && result_reads == scan_steps,
          $sformatf("warm start kept: (%0d, %0d) after %0d reads", result_coarse, result_fine, result_reads));
    check(phases_seen == 4'b1000, $sformatf("warm start kept: phases %b", phases_seen));

    // CHECKED WARM START: SETTING ABOVE READS MORE AT F = 0
    period_ps = period_between(1, 135);
    reference();
    check(truth(2, 0), "warm start above: setting 2 does not read more at f = 0");
    search(1'b1, 2, 41);
    check(result_coarse == 2 && result_fine == 41 && result_reads == scan_steps + 1,
          $sformatf("warm start above kept: (%0d, %0d) after %0d reads", result_coarse, result_fine, result_reads));

    // CHECKED WARM START: SETTING ABOVE READS LESS AT F = 0
    use_line(44.0, 12.0, 0.1);
    period_ps = period_between(1, 112);
    reference();
    search(1'b1, 2, 5);
    check(result_coarse == expected_coarse && result_fine == expected_fine && result_reads == expected_steps + 1,
          $sformatf("warm start above rejected: (%0d, %0d) after %0d reads", result_coarse, result_fine,
                    result_reads));
    check(phases_seen == 4'b1110, $sformatf("warm start above rejected: phases %b", phases_seen));

    // CHECKED WARM START: WRONG SETTING REJECTED
    // At 4.0 GHz a slow line at coarse 3 reads "more" in the band above 3T/2,
    // so tracking from there would climb to 2T.
    use_line(56.0, 18.0, 0.19);
    period_ps = 250.0;
    check(truth(3, 40), "2T case: coarse 3 does not read more");
    reference();
    search(1'b1, 3, 40);
    check(result_coarse == expected_coarse && result_fine == expected_fine && result_reads == expected_steps,
          $sformatf("warm start rejected: (%0d, %0d) after %0d reads, expected (%0d, %0d)", result_coarse,
                    result_fine, result_reads, expected_coarse, expected_fine));
    check(result_coarse == 0, "warm start rejected: not back in setting 0");

    // CANCEL AND START AGAIN
    use_line(44.0, 12.0, 0.125);
    period_ps = period_between(2, 60);
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (30) @(negedge clk);
    cancel = 1'b1;
    @(negedge clk);
    cancel = 1'b0;
    reads = 0;
    repeat (100) begin
      @(negedge clk);
      check(!load && !done && !fail, "output after cancel");
    end
    check(reads == 0, "code issued after cancel");
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (20) @(negedge clk);
    expect_reference("start during a search");

    // SWEEP OF THE INPUT PERIOD ON FOUR LINES
    sweeps = 0;
    rooms_read = 0;
    rooms_taken = 0;
    bands = 0;
    for (int line = 0; line < 4; line++) begin
      case (line)
        0: use_line(56.0, 18.0, 0.19);
        1: use_line(44.0, 12.0, 0.125);
        2: use_line(35.0, 8.0, 0.085);
        default: use_line(28.0, 8.0, 0.085);
      endcase
      for (int i = 0; i <= 60; i++) begin
        period_ps = 250.0 + i * (1000.0 / 3.0 - 250.0) / 60.0;
        expect_reference($sformatf("line %0d, T = %0.2f ps", line, period_ps));
        check(!result_fail, $sformatf("line %0d, T = %0.2f ps: calibration failed", line, period_ps));
        check(master_ps(result_coarse, result_fine) >= period_ps
              && master_ps(result_coarse, result_fine) < period_ps + 4.0 * fine_ps + 1e-9
              && result_fine > 0 && truth(result_coarse, result_fine - 1),
              $sformatf("line %0d, T = %0.2f ps: (%0d, %0d) is not the crossing at T", line, period_ps,
                        result_coarse, result_fine));
        sweeps++;
        if (room_read) rooms_read++;
        if (room_taken) rooms_taken++;
        if (!truth(0, 0)) bands++;
      end
    end
    check(rooms_read > 0 && rooms_taken > 0 && bands > 0,
          $sformatf("sweep misses a branch: %0d room reads, %0d taken, %0d band starts", rooms_read, rooms_taken,
                    bands));
    $display("sweep: %0d searches, %0d room reads, %0d taken, %0d starts in the wrong-sign band",
             sweeps, rooms_read, rooms_taken, bands);

    report("tb_search");
  end

endmodule
