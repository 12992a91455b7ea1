// Unit testbench for the loop sequencer: start requests, their priority and the search hand-over.
`timescale 1ns/1ps
module tb_sequencer;

  logic       clk = 1'b0;
  logic       reset_n = 1'b0;
  logic       clock_ok = 1'b0;
  logic       enable = 1'b1;
  logic       manual = 1'b0;
  logic       trusted_start = 1'b0;
  logic       warm_start = 1'b0;
  logic       restart = 1'b0;
  logic       code_write = 1'b0;
  logic       lost = 1'b0;
  logic       search_done = 1'b0;
  logic       search_fail = 1'b0;
  logic [1:0] search_phase = '0;
  logic [2:0] state;
  logic       search_start;
  logic       search_warm;
  logic       search_cancel;
  logic       load;
  logic       from_search;
  logic       run;
  logic       start;
  logic       cal_fail;

  `include "check.svh"

  cestrel_sequencer dut (.*);

  always #1.25 clk = ~clk;

  localparam int STATE_IDLE = 0, STATE_TRACK = 1, STATE_MANUAL = 2, STATE_SCAN = 3, STATE_WARM = 6, STATE_FAIL = 7;

  // Pulses seen since the last clear.
  int starts = 0;
  int warm_starts = 0;
  int loads = 0;
  int search_loads = 0;
  int tracking_starts = 0;
  always @(posedge clk) begin
    if (search_start && !search_warm) starts++;
    if (search_start && search_warm)  warm_starts++;
    if (load && !from_search)         loads++;
    if (load && from_search)          search_loads++;
    if (start)                        tracking_starts++;
  end

  task automatic clear_counts;
    starts = 0;
    warm_starts = 0;
    loads = 0;
    search_loads = 0;
    tracking_starts = 0;
  endtask

  // One-cycle request, then a settling cycle.
  typedef enum {TRUSTED, WARM, RESTART, CODE_WRITE, LOST} request_t;

  task automatic pulse(input request_t request);
    @(negedge clk);
    case (request)
      TRUSTED:    trusted_start = 1'b1;
      WARM:       warm_start = 1'b1;
      RESTART:    restart = 1'b1;
      CODE_WRITE: code_write = 1'b1;
      default:    lost = 1'b1;
    endcase
    @(negedge clk);
    trusted_start = 1'b0;
    warm_start = 1'b0;
    restart = 1'b0;
    code_write = 1'b0;
    lost = 1'b0;
    @(negedge clk);
  endtask

  task automatic expect_counts(input int full, input int warm, input int register_loads, input int result_loads,
                               input string what);
    check(starts == full && warm_starts == warm && loads == register_loads && search_loads == result_loads,
          $sformatf("%s: %0d searches, %0d warm checks, %0d register loads, %0d result loads", what, starts,
                    warm_starts, loads, search_loads));
    clear_counts();
  endtask

  task automatic finish_search(input bit failed);
    @(negedge clk);
    if (failed) search_fail = 1'b1;
    else        search_done = 1'b1;
    @(negedge clk);
    search_fail = 1'b0;
    search_done = 1'b0;
    @(negedge clk);
  endtask

  initial begin
    // RESET: WAIT FOR THE CLOCK, THEN SEARCH
    #3 reset_n = 1'b1;
    repeat (10) @(negedge clk);
    check(state == STATE_SCAN && search_cancel && !run && !cal_fail && starts == 0, "reset without a clock");
    clock_ok = 1'b1;
    repeat (3) @(negedge clk);
    check(!search_cancel && !run, "no search once the clock is reported");
    expect_counts(1, 0, 0, 0, "start from reset");

    // SEARCH PHASES MAP TO STATES 3 TO 6
    for (int phase = 0; phase < 4; phase++) begin
      search_phase = 2'(phase);
      #0.1 check(state == 3'(STATE_SCAN + phase), $sformatf("phase %0d shows state %0d", phase, state));
    end
    search_phase = '0;

    // RESULT LOADED, TRACKING STARTS
    finish_search(1'b0);
    check(state == STATE_TRACK && run && search_cancel && tracking_starts == 1, "no tracking after the search");
    expect_counts(0, 0, 0, 1, "search result");

    // LOSS WHILE TRACKING STARTS A SEARCH AT ONCE
    pulse(LOST);
    check(state == STATE_SCAN && !run, "no search after a loss");
    expect_counts(1, 0, 0, 0, "loss while tracking");
    pulse(LOST);
    expect_counts(0, 0, 0, 0, "loss while searching");

    // CALIBRATION FAILS
    finish_search(1'b1);
    check(state == STATE_FAIL && cal_fail && !run, "no failed state");
    expect_counts(0, 0, 0, 1, "failed search parks the line");
    pulse(LOST);
    check(cal_fail, "loss left the failed state");

    // RESTART CLEARS THE FAILURE
    pulse(RESTART);
    check(!cal_fail && state == STATE_SCAN, "restart did not leave the failed state");
    expect_counts(1, 0, 0, 0, "restart");

    // TRUSTED WARM START TAKES OVER A SEARCH
    pulse(TRUSTED);
    check(state == STATE_TRACK && run && search_cancel && tracking_starts == 1, "trusted warm start did not take over");
    expect_counts(0, 0, 1, 0, "trusted warm start");
    finish_search(1'b0);
    expect_counts(0, 0, 0, 0, "late search result after a takeover");

    // CHECKED WARM START
    pulse(WARM);
    check(state == STATE_SCAN && !run, "no warm check");
    expect_counts(0, 1, 0, 0, "warm start");

    // PRIORITY WHEN REQUESTS MEET
    @(negedge clk);
    trusted_start = 1'b1;
    warm_start = 1'b1;
    restart = 1'b1;
    @(negedge clk);
    trusted_start = 1'b0;
    warm_start = 1'b0;
    restart = 1'b0;
    @(negedge clk);
    expect_counts(0, 0, 1, 0, "trusted, warm and restart together");
    @(negedge clk);
    warm_start = 1'b1;
    restart = 1'b1;
    @(negedge clk);
    warm_start = 1'b0;
    restart = 1'b0;
    @(negedge clk);
    expect_counts(0, 1, 0, 0, "warm and restart together");

    // CLOCK STOP HOLDS EVERY REQUEST UNTIL THE CLOCK RETURNS
    finish_search(1'b0);
    clear_counts();
    @(negedge clk);
    clock_ok = 1'b0;
    @(negedge clk);
    check(!run && search_cancel && state == STATE_SCAN, "tracking through a clock stop");
    pulse(TRUSTED);
    pulse(RESTART);
    pulse(WARM);
    expect_counts(0, 0, 0, 0, "requests while the clock is reported lost");
    clock_ok = 1'b1;
    repeat (2) @(negedge clk);
    check(state == STATE_TRACK && run, "held trusted warm start not taken when the clock returned");
    expect_counts(0, 0, 1, 0, "clock return with three requests held");
    repeat (3) @(negedge clk);
    clock_ok = 1'b0;
    pulse(WARM);
    repeat (4) @(negedge clk);
    clock_ok = 1'b1;
    repeat (2) @(negedge clk);
    expect_counts(0, 1, 0, 0, "clock return with a warm start held");
    repeat (3) @(negedge clk);
    clock_ok = 1'b0;
    pulse(RESTART);
    clock_ok = 1'b1;
    repeat (2) @(negedge clk);
    expect_counts(1, 0, 0, 0, "clock return with a restart held");

    // A START TAKEN JUST BEFORE THE LOSS SHOWS IS TAKEN AGAIN
    // The synchroniser can show the clock for up to three edges after it was
    // lost, so a start taken in that time is held again.
    for (int gap = 2; gap <= 5; gap++) begin
      repeat (3) @(negedge clk);
      pulse(TRUSTED);
      expect_counts(0, 0, 1, 0, $sformatf("trusted warm start %0d edges before the loss shows", gap));
      repeat (gap - 2) @(negedge clk);
      clock_ok = 1'b0;
      repeat (4) @(negedge clk);
      clock_ok = 1'b1;
      repeat (2) @(negedge clk);
      if (gap <= 3) expect_counts(0, 0, 1, 0, $sformatf("loss shown %0d edges after a trusted warm start", gap));
      else          expect_counts(1, 0, 0, 0, $sformatf("loss shown %0d edges after a trusted warm start", gap));
    end

    // MANUAL CODES WIN OVER THE CLOCK AND EVERY START
    manual = 1'b1;
    repeat (2) @(negedge clk);
    check(state == STATE_MANUAL && search_cancel && !run, "no manual state");
    expect_counts(0, 0, 1, 0, "entering manual codes");
    pulse(CODE_WRITE);
    expect_counts(0, 0, 1, 0, "code write in manual mode");
    clock_ok = 1'b0;
    repeat (3) @(negedge clk);
    clock_ok = 1'b1;
    pulse(RESTART);
    pulse(TRUSTED);
    check(state == STATE_MANUAL, "manual mode left by a request");
    expect_counts(0, 0, 0, 0, "requests in manual mode");
    manual = 1'b0;
    repeat (2) @(negedge clk);
    check(state == STATE_IDLE, "leaving manual codes is not idle");
    clock_ok = 1'b0;
    repeat (3) @(negedge clk);
    clock_ok = 1'b1;
    repeat (3) @(negedge clk);
    check(state == STATE_IDLE, "clock return left the idle state");
    pulse(RESTART);
    expect_counts(1, 0, 0, 0, "restart from idle");

    // ENABLE LOW STOPS EVERYTHING, ENABLE HIGH SEARCHES AGAIN
    finish_search(1'b1);
    check(cal_fail, "no failure before disable");
    @(negedge clk);
    enable = 1'b0;
    repeat (2) @(negedge clk);
    check(state == STATE_IDLE && !cal_fail && search_cancel && !run, "ENABLE low is not idle");
    clear_counts();
    pulse(RESTART);
    pulse(WARM);
    pulse(TRUSTED);
    clock_ok = 1'b0;
    repeat (3) @(negedge clk);
    clock_ok = 1'b1;
    repeat (3) @(negedge clk);
    expect_counts(0, 0, 0, 0, "requests with ENABLE low");
    enable = 1'b1;
    repeat (2) @(negedge clk);
    expect_counts(1, 0, 0, 0, "ENABLE set again");

    // ENABLE SET WHILE THE CLOCK IS REPORTED LOST
    @(negedge clk);
    enable = 1'b0;
    repeat (2) @(negedge clk);
    clock_ok = 1'b0;
    enable = 1'b1;
    repeat (4) @(negedge clk);
    check(state == STATE_SCAN, "ENABLE set during a clock stop was lost");
    clock_ok = 1'b1;
    repeat (3) @(negedge clk);
    expect_counts(1, 0, 0, 0, "ENABLE set during a clock stop");

    // ILLEGAL MODE CODES GO TO WAIT
    for (int code = 6; code <= 7; code++) begin
      clear_counts();
      @(negedge clk);
      $deposit(dut.mode, 3'(code));
      repeat (2) @(negedge clk);
      check(state == STATE_SCAN && !run && !cal_fail, $sformatf("mode code %0d: state %0d", code, state));
      expect_counts(1, 0, 0, 0, $sformatf("mode code %0d", code));
      @(negedge clk);
      clock_ok = 1'b0;
      $deposit(dut.mode, 3'(code));
      repeat (3) @(negedge clk);
      check(state == STATE_SCAN && search_cancel && !run, $sformatf("mode code %0d without a clock: state %0d", code,
                                                                    state));
      clock_ok = 1'b1;
      repeat (2) @(negedge clk);
      expect_counts(1, 0, 0, 0, $sformatf("mode code %0d, clock return", code));
    end

    report("tb_sequencer");
  end

endmodule
