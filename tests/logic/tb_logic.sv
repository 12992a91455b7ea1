`timescale 1ps/1fs
// Self-checking logic testbench: the control logic closed around the real-number model, one case a run.
module tb_logic;

  import cestrel_model_params::*;

  logic       rst_n = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       lock, cal_fail, ckdiv, ckp, out0, out90, late, clk_ok;
  logic [2:0] coarse;
  logic [7:0] fine;
  real        period_ps, drift, out0_rise_ps, out90_rise_ps, quarter_ps;
  int         quarter_count, violations;

  cestrel_model model (.*);

  // REGISTER MAP
  localparam int IDENT = 0, CTRL = 1, STATUS = 2, K = 3, LOCK_COUNT = 4, COARSE_SET = 5, FINE_SET = 6,
                 COARSE = 7, FINE = 8;
  localparam int ENABLE = 8'h01, RESTART = 8'h02, WARM = 8'h04, TRUSTED = 8'h08, MANUAL = 8'h10;
  localparam int STATUS_LOCK = 0, STATUS_LOSS = 1, STATUS_CAL_FAIL = 2;

  // LIMITS
  localparam real LOCK_LIMIT_NS   = 2000.0;
  localparam real PHASE_LIMIT_PS  = 1.0;     // mean OUT90 - OUT0 against T/4
  localparam real CODE_LIMIT      = 1.5;     // fine code against the lock point
  localparam int  HOLD_CYCLES     = 200;
  localparam int  SEARCH_CYCLES   = 26 * 8 + 16;   // longest search and the start from reset
  localparam real WATCHDOG_PS     = 60.0e6;

  string case_name;
  int    checks = 0;
  int    failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s %0.1f ns: %s", case_name, $realtime / 1000.0, what);
    end
  endtask

  // REGISTER ACCESS
  task automatic write(input int address, input int data);
    @(negedge ckdiv);
    reg_addr  = 4'(address);
    reg_wdata = 8'(data);
    reg_we    = 1'b1;
    @(negedge ckdiv);
    reg_we    = 1'b0;
  endtask

  task automatic read(input int address, output int data);
    @(negedge ckdiv);
    reg_addr = 4'(address);
    @(negedge ckdiv);
    data = int'(reg_rdata);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge ckdiv);
  endtask

  // LINE
  // Lock point of the present line and period in setting c as a real fine code,
  // or -1 when the setting does not hold it.
  function automatic real lock_point(input int setting, input real period);
    real low, high, middle;
    if (model.lock_period_ps(setting, 0.0) > period || model.lock_period_ps(setting, 143.0) < period) return -1.0;
    low = 0.0;
    high = 143.0;
    for (int i = 0; i < 40; i++) begin
      middle = 0.5 * (low + high);
      if (model.lock_period_ps(setting, middle) < period) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Setting and period that put the lock point at f in the lowest setting from
  // a given one whose period stays inside the input range.
  task automatic place_lock_point(input real f, input int lowest, output int setting, output real period);
    setting = -1;
    for (int c = lowest; c < COARSE_SETTINGS && setting < 0; c++)
      if (model.lock_period_ps(c, f) >= 245.0 && model.lock_period_ps(c, f) <= 395.0) setting = c;
    if (setting < 0) $fatal(1, "%s: no setting puts the lock point at f = %0.1f", case_name, f);
    period = model.lock_period_ps(setting, f);
  endtask

  // MONITORS
  // LOCK must never be high while the master sits at two periods or more. Each
  // such stretch counts as one failure.
  bit at_two_periods = 1'b0;

  always @(negedge ckdiv)
    if (lock === 1'b1 && period_ps > 0.0 && 4.0 * model.segment_delay_ps(coarse, fine) > 1.5 * period_ps) begin
      if (!at_two_periods)
        check(1'b0, $sformatf("LOCK high with the master at %0.1f ps, period %0.1f ps",
                              4.0 * model.segment_delay_ps(coarse, fine), period_ps));
      at_two_periods = 1'b1;
    end else begin
      at_two_periods = 1'b0;
    end

  real lock_fall_ps = -1.0;
  real ckdiv_edge_ps = -1.0;
  int  lock_rises = 0;
  always @(negedge lock) lock_fall_ps = $realtime;
  always @(posedge lock) lock_rises++;
  always @(ckdiv) ckdiv_edge_ps = $realtime;

  initial begin
    #(WATCHDOG_PS);
    check(1'b0, "watchdog: case did not finish");
    finish_case();
  end

  // STEPS
  task automatic power_up(input real period);
    rst_n = 1'b0;
    model.clock_start(period);
    repeat (64) @(posedge ckp);
    @(negedge ckdiv);
    rst_n = 1'b1;
  endtask

  // Waits up to the lock limit and returns the lock time in ns, or -1.
  task automatic wait_lock(input real from_ps, output real lock_ns);
    int limit;
    limit = int'(LOCK_LIMIT_NS * 1000.0 / (8.0 * period_ps)) + 2;
    for (int i = 0; i < limit && lock !== 1'b1; i++) @(posedge ckdiv);
    lock_ns = (lock === 1'b1) ? ($realtime - from_ps) / 1000.0 : -1.0;
  endtask

  task automatic expect_lock(input real from_ps, input string what);
    real lock_ns;
    wait_lock(from_ps, lock_ns);
    check(lock_ns > 0.0 && lock_ns <= LOCK_LIMIT_NS, $sformatf("%s: no lock within %0.0f ns", what, LOCK_LIMIT_NS));
    $display("case %s: %s: lock after %0.1f ns at %0d/%0d", case_name, what, lock_ns, coarse, fine);
  endtask

  // Mean OUT90 - OUT0 over 32 edges.
  task automatic mean_quarter(output real mean);
    mean = 0.0;
    repeat (32) begin
      @(quarter_count);
      mean += quarter_ps / 32.0;
    end
  endtask

  // Lock held with the code at the lock point, OUT90 at T/4 and CAL_FAIL low.
  task automatic expect_locked(input string what, input int hold = HOLD_CYCLES);
    real point, mean;
    int  low, high, status;
    bit  dropped;

    check(lock === 1'b1, $sformatf("%s: LOCK low", what));
    point = lock_point(coarse, period_ps);
    check(point >= 0.0 && fine >= point - CODE_LIMIT && fine <= point + CODE_LIMIT,
          $sformatf("%s: code %0d/%0d, lock point %0.2f in that setting", what, coarse, fine, point));

    mean_quarter(mean);
    check(mean >= period_ps / 4.0 - PHASE_LIMIT_PS && mean <= period_ps / 4.0 + PHASE_LIMIT_PS,
          $sformatf("%s: OUT90 - OUT0 %0.2f ps, T/4 %0.2f ps", what, mean, period_ps / 4.0));

    low = 255;
    high = 0;
    dropped = 1'b0;
    repeat (hold) begin
      @(negedge ckdiv);
      if (fine < low) low = fine;
      if (fine > high) high = fine;
      if (lock !== 1'b1) dropped = 1'b1;
    end
    check(!dropped, $sformatf("%s: LOCK dropped while holding", what));
    check(high - low <= 2, $sformatf("%s: code wandered from %0d to %0d", what, low, high));
    check(cal_fail === 1'b0, $sformatf("%s: CAL_FAIL high", what));
    read(STATUS, status);
    check(status[STATUS_LOCK] && !status[STATUS_CAL_FAIL], $sformatf("%s: STATUS reads %02h", what, status));
  endtask

  task automatic expect_cal_fail(input real from_ps, input string what, input int limit_cycles = 0);
    int limit;
    int status;
    limit = (limit_cycles > 0) ? limit_cycles : int'(LOCK_LIMIT_NS * 1000.0 / (8.0 * period_ps)) + 2;
    for (int i = 0; i < limit && cal_fail !== 1'b1; i++) @(posedge ckdiv);
    check(cal_fail === 1'b1, $sformatf("%s: no CAL_FAIL within %0d CKDIV cycles", what, limit));
    if (cal_fail === 1'b1) $display("case %s: %s: CAL_FAIL after %0.1f ns", case_name, what, ($realtime - from_ps) / 1000.0);
    cycles(HOLD_CYCLES);
    check(cal_fail === 1'b1 && lock === 1'b0, $sformatf("%s: CAL_FAIL %b, LOCK %b after holding", what, cal_fail, lock));
    check(coarse == 0 && fine == 0, $sformatf("%s: line at %0d/%0d, not parked at the lowest code", what, coarse, fine));
    read(STATUS, status);
    check(status[STATUS_CAL_FAIL] && !status[STATUS_LOCK], $sformatf("%s: STATUS reads %02h", what, status));
  endtask

  task automatic trusted_start(input int setting, input int code);
    write(COARSE_SET, setting);
    write(FINE_SET, code);
    write(CTRL, ENABLE | TRUSTED);
  endtask

  task automatic clear_loss;
    write(STATUS, 1 << STATUS_LOSS);
  endtask

  task automatic expect_loss(input bit expected, input string what);
    int status;
    read(STATUS, status);
    check(status[STATUS_LOSS] == expected, $sformatf("%s: sticky loss of lock reads %0d", what, status[STATUS_LOSS]));
  endtask

  // Drift that moves the lock point of a setting from f to f + codes.
  function automatic real drift_for(input int setting, input real f, input real codes);
    return (1.0 + drift) * model.segment_delay_ps(setting, f) / model.segment_delay_ps(setting, f + codes) - 1.0;
  endfunction

  // CASES
  task automatic lock_from_reset(input real period);
    power_up(period);
    expect_lock($realtime, "lock from reset");
    expect_locked("lock from reset");
  endtask

  // The lowest code must read "less" at this corner and frequency before the
  // search is released, or the case does not test the arming rule.
  task automatic lowest_code_less(input real period);
    int more;
    rst_n = 1'b0;
    model.clock_start(period);
    repeat (64) @(posedge ckp);
    more = 0;
    repeat (16) begin
      @(posedge ckdiv);
      more += late;
    end
    check(coarse == 0 && fine == 0 && more == 0, $sformatf("lowest code %0d/%0d read more %0d of 16 times", coarse, fine, more));
    @(negedge ckdiv);
    rst_n = 1'b1;
    expect_lock($realtime, "lock from reset");
    expect_locked("lock from reset");
  endtask

  task automatic cal_fail_slow_input;
    model.set_drift(-0.1);
    power_up(400.0);
    check(model.lock_period_ps(7, 143.0) < 400.0, "the line reaches a 400 ps period, case is void");
    expect_cal_fail($realtime, "input too slow for the line");
  endtask

  task automatic cal_fail_stuck(input int level);
    model.set_detector_stuck(level);
    power_up(250.0);
    expect_cal_fail($realtime, $sformatf("detector stuck at %0d", level));
  endtask

  // A search result within one code of an end of f in coarse 7 or 0 must fail
  // after one search, because tracking from it would meet the range end on its
  // first move and search again without end.
  task automatic cal_fail_range_end(input bit top);
    int    setting;
    real   period, point;
    string what;
    setting = top ? 7 : 0;
    period = top ? 1.0e6 / 3000.0 : 250.0;
    what = top ? "lock point at the top of coarse 7" : "lock point at the bottom of coarse 0";
    point = lock_point(setting, period);
    check(top ? point >= 141.0 : (point >= 0.0 && point <= 1.0),
          $sformatf("lock point %0.2f of coarse %0d is not within one code of the end, case is void", point, setting));
    power_up(period);
    expect_cal_fail($realtime, what, SEARCH_CYCLES);
    check(lock_rises == 0, $sformatf("%s: LOCK rose %0d times", what, lock_rises));
  endtask

  // Reads inner nets of the RTL, which a netlist does not keep.
`ifndef GATE_LEVEL
  // At 3.25 GHz the ss_hot lock point lies between f = 79 and 80 of coarse 1,
  // so the dither crosses a bank boundary. RESTART is taken one edge after a
  // move from 80 to 79, and the search's first load lands on the last step of
  // that crossing, with the fine line on the on rail and the DAC at 15. The
  // load sets the DAC to 0, and half a cycle later the rail hands the line to
  // vfine while vfine is still far from its new level.
  task automatic restart_on_crossing;
    real period, point, start_ps;
    int  previous, setting;
    bit  crossed, loaded, on_rail;
    place_lock_point(79.5, 1, setting, period);
    point = lock_point(1, period);
    check(setting == 1 && point > 79.0 && point < 80.0,
          $sformatf("lock point %0.2f of coarse 1 is not between 79 and 80, case is void", point));
    power_up(period);
    expect_lock($realtime, "lock from reset");

    crossed = 1'b0;
    previous = int'(model.u_ctrl.fine_code);
    for (int i = 0; i < 2000 && !crossed; i++) begin
      @(negedge ckdiv);
      crossed = (previous == 80 && model.u_ctrl.fine_code == 8'd79);
      previous = int'(model.u_ctrl.fine_code);
    end
    check(crossed, "no move from 80 to 79 within 2000 cycles, case is void");

    start_ps = $realtime;
    reg_addr  = 4'(CTRL);
    reg_wdata = 8'(ENABLE | RESTART);
    reg_we    = 1'b1;
    @(negedge ckdiv);
    reg_we    = 1'b0;

    loaded = 1'b0;
    on_rail = 1'b0;
    for (int i = 0; i < 8 && !loaded; i++) begin
      @(posedge ckdiv);
      if (model.u_ctrl.line_load === 1'b1) begin
        loaded = 1'b1;
        on_rail = (model.on_line === 1'b1 || model.off_line === 1'b1) && model.dac_gray !== 4'b0000;
      end
    end
    check(loaded && on_rail, "the search's first load did not land with the fine line on a rail, case is void");
    expect_lock(start_ps, "relock after a restart on a bank crossing");
    expect_locked("relock after a restart on a bank crossing");
  endtask
`endif

  // A checked warm start at coarse 3 on the slow line puts the master near two
  // periods, where the detector reads "more".
  task automatic warm_wrong_coarse;
    real start_ps;
    power_up(250.0);
    expect_lock($realtime, "lock from reset");
    check(model.lock_period_ps(3, 0.0) < 500.0 && model.lock_period_ps(3, 143.0) > 500.0,
          "coarse 3 does not hold two periods, case is void");
    clear_loss();
    write(COARSE_SET, 3);
    write(FINE_SET, 100);
    start_ps = $realtime;
    write(CTRL, ENABLE | WARM);
    cycles(4);
    check(lock === 1'b0, "LOCK still high after the warm start at coarse 3");
    expect_lock(start_ps, "warm start at coarse 3");
    expect_locked("warm start at coarse 3");
  endtask

  // The search's own codes must be kept: the line shows only scan codes and
  // codes near the written ones until lock.
  task automatic warm_own_codes;
    int  setting, code, strays;
    real start_ps, lock_ns;
    power_up(250.0);
    expect_lock($realtime, "lock from reset");
    cycles(50);
    read(COARSE, setting);
    read(FINE, code);
    rst_n = 1'b0;
    cycles(4);
    rst_n = 1'b1;
    cycles(4);
    write(CTRL, 0);
    write(COARSE_SET, setting);
    write(FINE_SET, code);
    start_ps = $realtime;
    write(CTRL, ENABLE | WARM);
    strays = 0;
    for (int i = 0; i < int'(LOCK_LIMIT_NS * 1000.0 / (8.0 * period_ps)) && lock !== 1'b1; i++) begin
      @(negedge ckdiv);
      if (!(fine == 0 || fine == 143 || (coarse == setting && fine >= code - 4 && fine <= code + 4))) strays++;
    end
    lock_ns = (lock === 1'b1) ? ($realtime - start_ps) / 1000.0 : -1.0;
    check(lock_ns > 0.0, "warm start with the search's own codes: no lock");
    check(strays == 0, $sformatf("warm start with the search's own codes %0d/%0d: %0d cycles away from them", setting, code,
                                 strays));
    check(coarse == setting, $sformatf("warm start with the search's own codes %0d/%0d: locked in setting %0d", setting,
                                       code, coarse));
    $display("case %s: warm start with %0d/%0d: lock after %0.1f ns at %0d/%0d", case_name, setting, code, lock_ns,
             coarse, fine);
    expect_locked("warm start with the search's own codes");
  endtask

  // Codes 8 below the lock point must be kept, and the walk up from them must
  // not raise loss of lock before LOCK rises.
  task automatic warm_eight_off;
    int  setting, code;
    real start_ps, lock_ns;
    bit  kept;
    power_up(250.0);
    expect_lock($realtime, "lock from reset");
    cycles(50);
    read(COARSE, setting);
    read(FINE, code);
    check(code >= 8, $sformatf("lock code %0d is below 8, case is void", code));
    clear_loss();
    write(COARSE_SET, setting);
    write(FINE_SET, code - 8);
    start_ps = $realtime;
    write(CTRL, ENABLE | WARM);
    cycles(4);
    check(lock === 1'b0, "LOCK still high after the warm start 8 codes low");
    kept = 1'b0;
    for (int i = 0; i < int'(LOCK_LIMIT_NS * 1000.0 / (8.0 * period_ps)) && lock !== 1'b1; i++) begin
      @(negedge ckdiv);
      if (coarse == setting && fine == code - 8) kept = 1'b1;
    end
    lock_ns = (lock === 1'b1) ? ($realtime - start_ps) / 1000.0 : -1.0;
    check(lock_ns > 0.0, "warm start 8 codes low: no lock");
    check(kept, $sformatf("warm start 8 codes low: codes %0d/%0d never reached the line", setting, code - 8));
    $display("case %s: warm start with %0d/%0d: lock after %0.1f ns at %0d/%0d", case_name, setting, code - 8, lock_ns,
             coarse, fine);
    expect_locked("warm start 8 codes low");
    expect_loss(1'b0, "warm start 8 codes low");
  endtask

  task automatic clock_stop_restart;
    power_up(250.0);
    expect_lock($realtime, "lock at 4.0 GHz");
    expect_locked("lock at 4.0 GHz", 50);
    clear_loss();
    model.clock_stop();
    #(50000.0);
    check(lock === 1'b0 && clk_ok === 1'b0, $sformatf("clock stopped 50 ns: LOCK %b, CLKOK %b", lock, clk_ok));
    check(lock_fall_ps > ckdiv_edge_ps && lock_fall_ps <= ckdiv_edge_ps + 1000.0 * clkdet_timeout_ns + 1000.0,
          $sformatf("LOCK fell %0.1f ns after the last CKDIV edge", (lock_fall_ps - ckdiv_edge_ps) / 1000.0));
    model.clock_start(1.0e6 / 3000.0);
    @(posedge ckp);
    expect_lock($realtime, "restart at 3.0 GHz");
    expect_locked("restart at 3.0 GHz");
    expect_loss(1'b1, "restart at 3.0 GHz");
  endtask

  // Lock point half way between the last code of one bank unit and the first
  // of the next, then drifted three codes up, six down and back.
  task automatic boundary_drift;
    int  setting;
    real period, target, point;
    bit  lost_lock;
    place_lock_point(111.5, 0, setting, period);
    power_up(period);
    cycles(8);
    trusted_start(setting, 109);
    expect_lock($realtime, "trusted start below a bank boundary");
    expect_locked("lock point on a bank boundary");
    clear_loss();

    lost_lock = 1'b0;
    fork
      begin
        target = drift_for(setting, 111.5, 3.0);
        model.ramp_drift(target, 2.0e6);
        model.ramp_drift(-target, 4.0e6);
        model.ramp_drift(0.0, 2.0e6);
      end
      begin
        for (int i = 0; i < int'(8.0e6 / (8.0 * period)); i++) begin
          @(negedge ckdiv);
          point = lock_point(setting, period);
          if (lock !== 1'b1 || fine < point - 2.0 || fine > point + 2.0) lost_lock = 1'b1;
        end
      end
    join
    check(!lost_lock, "drift across a bank boundary: LOCK dropped or the code left the lock point");
    expect_loss(1'b0, "drift across a bank boundary");
    expect_locked("after drift across a bank boundary");
  endtask

  // Drift moves the lock point past an end of f. The loss must restart the
  // search and relock in another setting.
  task automatic drift_past_end(input bit top);
    int  setting;
    real period, start, lock_ns;
    start = top ? 135.0 : 8.0;
    place_lock_point(start, top ? 0 : 1, setting, period);
    power_up(period);
    cycles(8);
    trusted_start(setting, top ? 133 : 10);
    expect_lock($realtime, "trusted start near the end");
    clear_loss();
    lock_fall_ps = -1.0;
    fork
      model.ramp_drift(drift_for(setting, start, top ? 14.0 : -14.0), 1.0e6);
      begin
        for (int i = 0; i < int'(1.5e6 / (8.0 * period)) && lock === 1'b1; i++) @(posedge ckdiv);
        check(lock === 1'b0, "drift past the end: LOCK still high");
        for (int i = 0; i < int'(LOCK_LIMIT_NS * 1000.0 / (8.0 * period)) + 2 && lock !== 1'b1; i++) @(posedge ckdiv);
        lock_ns = (lock === 1'b1) ? ($realtime - lock_fall_ps) / 1000.0 : -1.0;
        check(lock_ns > 0.0 && lock_ns <= LOCK_LIMIT_NS, $sformatf("no relock within %0.0f ns of the loss", LOCK_LIMIT_NS));
        $display("case %s: relock %0.1f ns after the loss at %0d/%0d", case_name, lock_ns, coarse, fine);
      end
    join
    expect_loss(1'b1, "drift past the end");
    check(coarse != setting, $sformatf("relocked in the same setting %0d", coarse));
    expect_locked("relock after the end");
  endtask

  task automatic room_step;
    int  setting;
    real period;
    place_lock_point(125.0, 0, setting, period);
    check(setting < 7 && lock_point(setting + 1, period) > 18.0 && lock_point(setting + 1, period) < 125.0,
          "the setting above gives no more room, case is void");
    power_up(period);
    expect_lock($realtime, "lock from reset");
    check(coarse == setting + 1, $sformatf("lock point at f = 125 of setting %0d: locked in setting %0d", setting, coarse));
    expect_locked("room step");
  endtask

  task automatic register_writes;
    int data;
    real start_ps;
    power_up(250.0);
    start_ps = $realtime;
    cycles(20);
    write(K, 6);
    write(LOCK_COUNT, 10);
    write(COARSE_SET, 5);
    write(FINE_SET, 33);
    read(IDENT, data);
    check(data == 8'hCE, $sformatf("IDENT reads %02h during the search", data));
    read(STATUS, data);
    check(data[6:4] >= 3, $sformatf("STATUS.STATE reads %0d during the search", data[6:4]));
    expect_lock(start_ps, "lock with register writes during the search");
    expect_locked("register writes during the search");
    read(K, data);
    check(data == 6, $sformatf("K reads %0d", data));
    read(LOCK_COUNT, data);
    check(data == 10, $sformatf("LOCK_COUNT reads %0d", data));
    read(COARSE_SET, data);
    check(data == 5, $sformatf("COARSE_SET reads %0d", data));
    read(FINE_SET, data);
    check(data == 33, $sformatf("FINE_SET reads %0d", data));
  endtask

  // Detector noise with the lock point exactly on a code.
  task automatic noise_on_code;
    int  setting;
    real period;
    place_lock_point(60.0, 0, setting, period);
    check(sigma_ps > 0.0, "sigma_ps is 0, case is void");
    power_up(period);
    expect_lock($realtime, "lock point on a code");
    expect_locked("lock point on a code", 1000);
  endtask

`ifdef GATE_LEVEL
  // GATE-LEVEL OUTPUTS
  // Every output bit is checked on every CKDIV edge from the release of reset.
  // The codebuf retimes the bank and fine-line outputs on the falling edge, so
  // an output must settle within half a CKDIV period of the rising edge.
  logic [32:0] logic_outputs;
  int          unknown_edges = 0;
  real         edge_ps = -1.0;
  real         rise_ps = -1.0;
  real         half_period_ps = 1.0e15;
  real         settle_ps = 0.0;

  assign logic_outputs = {reg_rdata, model.coarse_sel, model.bank, model.fine_on, model.fine_off, model.fine_vfine,
                          model.dac_gray, lock, cal_fail};

  function automatic bit outputs_known;
    for (int i = 0; i < 33; i++) if (logic_outputs[i] !== 1'b0 && logic_outputs[i] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  always @(ckdiv) begin
    if (rst_n === 1'b1 && $realtime - edge_ps < half_period_ps) half_period_ps = $realtime - edge_ps;
    edge_ps = $realtime;
    if (ckdiv === 1'b1) rise_ps = $realtime;
    if (rst_n === 1'b1 && !outputs_known()) begin
      unknown_edges++;
      if (unknown_edges <= 10)
        $display("FAIL %s %0.1f ns: outputs %b unknown at a CKDIV edge", case_name, $realtime / 1000.0, logic_outputs);
    end
  end

  always @(logic_outputs)
    if (rst_n === 1'b1 && clk_ok === 1'b1 && rise_ps >= 0.0 && $realtime - rise_ps > settle_ps)
      settle_ps = $realtime - rise_ps;

  task automatic finish_gate_level;
    check(unknown_edges == 0, $sformatf("outputs unknown at %0d CKDIV edges", unknown_edges));
    check(settle_ps < half_period_ps,
          $sformatf("outputs settle %0.1f ps after CKDIV rises, half period %0.1f ps", settle_ps, half_period_ps));
    $display("case %s: %0d CKDIV edges with unknown outputs, settling %0.1f ps", case_name, unknown_edges, settle_ps);
  endtask
`endif

  // RUN
  task automatic finish_case;
    check(violations == 0, $sformatf("%0d model assertions failed", violations));
`ifdef GATE_LEVEL
    finish_gate_level();
`endif
    $display("case %s: %0d checks, %0d failures", case_name, checks, failures);
    $finish;
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_logic: +case=NAME not given");

    if (case_name == "lock_3g0_slow" || case_name == "lock_3g0_fast") lock_from_reset(1.0e6 / 3000.0);
    else if (case_name == "lock_4g0_slow" || case_name == "lock_4g0_fast" || case_name == "lock_4g0_typical")
      lock_from_reset(250.0);
    else if (case_name == "ff_cold_3g0_lowest_less") lowest_code_less(1.0e6 / 3000.0);
    else if (case_name == "cal_fail_slow_input") cal_fail_slow_input();
    else if (case_name == "cal_fail_stuck_low") cal_fail_stuck(0);
    else if (case_name == "cal_fail_stuck_high") cal_fail_stuck(1);
    else if (case_name == "cal_fail_top_3g0") cal_fail_range_end(1'b1);
    else if (case_name == "cal_fail_bottom_4g0") cal_fail_range_end(1'b0);
`ifndef GATE_LEVEL
    else if (case_name == "restart_on_crossing") restart_on_crossing();
`endif
    else if (case_name == "warm_coarse3_4g0_slow") warm_wrong_coarse();
    else if (case_name == "warm_own_codes_fast") warm_own_codes();
    else if (case_name == "warm_eight_off") warm_eight_off();
    else if (case_name == "clock_stop_restart") clock_stop_restart();
    else if (case_name == "boundary_drift") boundary_drift();
    else if (case_name == "drift_past_top") drift_past_end(1'b1);
    else if (case_name == "drift_past_bottom") drift_past_end(1'b0);
    else if (case_name == "room_step") room_step();
    else if (case_name == "register_writes") register_writes();
    else if (case_name == "noise_on_code") noise_on_code();
    else $fatal(1, "tb_logic: unknown case %s", case_name);

    finish_case();
  end

endmodule
