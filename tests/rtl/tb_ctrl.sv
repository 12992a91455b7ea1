// Closed-loop testbench of cestrel_ctrl around a behavioural line and detector.
`timescale 1ns/1ps
module tb_ctrl;

  logic       ckdiv = 1'b0;
  logic       rst_n = 1'b0;
  logic       late = 1'b0;
  logic       clk_ok = 1'b1;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [7:0] coarse_sel;
  logic [7:0] bank;
  logic       fine_on;
  logic       fine_off;
  logic       fine_vfine;
  logic [3:0] dac_gray;
  logic       lock;
  logic       cal_fail;

  `include "check.svh"

  cestrel_ctrl dut (.*);

  // CLOCK
  bit clock_running = 1'b1;
  always begin
    #1.333;
    if (clock_running) ckdiv = ~ckdiv;
  end

  // Icarus miscounts $countones of an expression, so bits are counted here.
  function automatic int ones(input logic [7:0] value);
    int count = 0;
    for (int i = 0; i < 8; i++) count += int'(value[i]);
    return count;
  endfunction

  // Icarus also misreads $isunknown of a concatenation.
  function automatic bit known(input logic [32:0] value);
    for (int i = 0; i < 33; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  function automatic int from_gray(input logic [3:0] value);
    logic [3:0] result;
    result[3] = value[3];
    for (int i = 2; i >= 0; i--) result[i] = result[i+1] ^ value[i];
    return int'(result);
  endfunction

  function automatic int coarse_index(input logic [7:0] select);
    for (int i = 0; i < 8; i++) if (select[i]) return i;
    return -1;
  endfunction

  // LINE AND DETECTOR MODEL
  // One segment delays by tap + c coarse + u fine ps, where u counts the fine
  // units on (16 a bank unit). The codebuf retimes the coarse, bank and rail
  // lines on the falling edge. The detector reports the sampled level of the
  // master output, "more" in its high phase, so the wrong-sign bands below T/2
  // and above 3T/2 are modelled. Its flop takes the decision on the rising
  // edge, and the logic samples that flop one edge later.
  real tap_ps = 44.0;
  real coarse_ps = 12.0;
  real fine_ps = 0.125;
  real period_ps = 250.0;

  typedef enum {DETECT_TRUE, DETECT_LOW, DETECT_HIGH} detect_t;
  detect_t detect = DETECT_TRUE;

  logic [7:0] coarse_line = 8'h01;
  logic [7:0] bank_line = '0;
  logic       on_line = 1'b0;
  logic       off_line = 1'b0;

  always @(negedge ckdiv) begin
    coarse_line <= coarse_sel;
    bank_line   <= bank;
    on_line     <= fine_on;
    off_line    <= fine_off;
  end

  function automatic real master_ps(input int c, input real units);
    return 4.0 * (tap_ps + coarse_ps * c + fine_ps * units);
  endfunction

  function automatic int line_units;
    int units;
    units = 16 * ones(bank_line);
    if (on_line)         units += 16;
    else if (!off_line)  units += from_gray(dac_gray);
    return units;
  endfunction

  // Lock point at a number of fine units in setting c; a whole number puts it on a code.
  task automatic place_lock(input int c, input real units);
    period_ps = master_ps(c, units);
  endtask

  // A master delay exactly on the period gives a random decision, as detector noise would.
  always @(posedge ckdiv) begin
    real master, phase_ps;
    master = master_ps(coarse_index(coarse_line), real'(line_units()));
    phase_ps = master - period_ps * $floor(master / period_ps);
    case (detect)
      DETECT_LOW:  late <= 1'b0;
      DETECT_HIGH: late <= 1'b1;
      default:
        if (master == period_ps) late <= 1'($urandom_range(1, 0));
        else                     late <= (phase_ps >= 0.5 * period_ps);
    endcase
  end

  // OUTPUT CHECKS ON EVERY HALF CYCLE
  // The search and register loads write codes straight to the line, so the
  // one-bit Gray rule holds only for tracking moves.
  logic [3:0] last_gray = '0;
  bit         load_edge = 1'b0;
  always @(posedge ckdiv) load_edge = dut.line_load;
  always @(ckdiv) begin
    #0.4;
    if (rst_n) begin
      check(known({coarse_sel, bank, fine_on, fine_off, fine_vfine, dac_gray, lock, cal_fail, reg_rdata}),
            $sformatf("unknown output %b %b %b%b%b %b %b%b %b", coarse_sel, bank, fine_on, fine_off, fine_vfine, dac_gray,
                      lock, cal_fail, reg_rdata));
      check(!(on_line && off_line), "fine line on both rails");
      check(on_line || off_line || fine_vfine, "fine line not driven");
      check(ones(coarse_sel) == 1, "coarse select not one-hot");
      check(bank == ((8'd1 << ones(bank)) - 8'd1) || bank == 8'hFF, "bank not a thermometer");
      if (!load_edge) check(ones({4'h0, dac_gray ^ last_gray}) <= 1, "more than one Gray bit changed");
      check(!(lock && cal_fail), "LOCK and CAL_FAIL together");
    end
    last_gray = dac_gray;
  end

  // REGISTER MASTER
  localparam int CTRL = 1, STATUS = 2, K = 3, LOCK_COUNT = 4, COARSE_SET = 5, FINE_SET = 6, COARSE = 7, FINE = 8;
  localparam int STATE_IDLE = 0, STATE_TRACK = 1, STATE_MANUAL = 2, STATE_SCAN = 3, STATE_FINE = 4, STATE_ROOM = 5,
                 STATE_WARM = 6, STATE_FAIL = 7;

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

  function automatic int line_code;
    return 16 * ones(bank) + from_gray(dac_gray);
  endfunction

  task automatic start_trusted(input int coarse, input int fine, input int k, input int n);
    write(K, k);
    write(LOCK_COUNT, n);
    write(COARSE_SET, coarse);
    write(FINE_SET, fine);
    write(CTRL, 8'h09);
    cycles(3);
  endtask

  task automatic start_warm(input int coarse, input int fine);
    write(COARSE_SET, coarse);
    write(FINE_SET, fine);
    write(CTRL, 8'h05);
  endtask

  // STATE WATCH
  // Every loop state seen, the line loads while searching, and the search
  // steps counted from the search's own code loads.
  bit [7:0] states_seen = '0;
  int       search_loads = 0;
  int       register_loads = 0;
  always @(posedge ckdiv) begin
    states_seen[dut.state] = 1'b1;
    if (dut.search_load) search_loads++;
    if (dut.load && !dut.from_search) register_loads++;
  end

  task automatic clear_watch;
    states_seen = '0;
    search_loads = 0;
    register_loads = 0;
  endtask

  // Cycles until LOCK rises, or -1 after a limit.
  task automatic wait_lock(input int limit, output int count);
    count = 0;
    while (!lock && count < limit) begin
      @(negedge ckdiv);
      count++;
    end
    if (!lock) count = -1;
  endtask

  // Runs a number of cycles and checks that lock holds in one setting with the
  // code on the two levels around the lock point, widened by the levels left
  // behind after a drift.
  real target = 0.0;
  int  target_coarse = 0;

  task automatic aim(input int c, input real units);
    target_coarse = c;
    target = units;
    place_lock(c, units);
  endtask

  task automatic hold_lock(input int count, input string what, input int below = 0, input int above = 0);
    int low, high, code;
    bit dropped, moved;
    low = 1000;
    high = -1;
    dropped = 1'b0;
    moved = 1'b0;
    repeat (count) begin
      @(negedge ckdiv);
      code = int'(dut.fine_code);
      if (code < low)  low = code;
      if (code > high) high = code;
      if (!lock) dropped = 1'b1;
      if (int'(dut.coarse_code) != target_coarse) moved = 1'b1;
    end
    check(!dropped, $sformatf("%s: lock dropped", what));
    check(!moved, $sformatf("%s: coarse setting left %0d", what, target_coarse));
    check(real'(low) >= $ceil(target - 1.0) - below && real'(high) <= $floor(target + 1.0) + above,
          $sformatf("%s: code spread %0d to %0d about %0.1f", what, low, high, target));
  endtask

  task automatic expect_sticky(input bit expected, input string what);
    int data;
    read(STATUS, data);
    check(data[1] == expected, $sformatf("%s: sticky loss of lock %0d", what, data[1]));
  endtask

  task automatic expect_state(input int expected, input string what);
    int data;
    read(STATUS, data);
    check(data[6:4] == expected, $sformatf("%s: state %0d, expected %0d", what, data[6:4], expected));
  endtask

  task automatic expect_parked(input string what);
    check(cal_fail && !lock && coarse_sel == 8'h01 && bank == 8'h00 && dac_gray == 4'h0 && fine_vfine
          && !fine_on && !fine_off, $sformatf("%s: not parked at the lowest code with CAL_FAIL", what));
    expect_state(STATE_FAIL, what);
  endtask


  // CLOCK FLAG AROUND A CKDIV EDGE
  // CLKOK falls at an offset from a rising CKDIV edge while CKDIV runs on. A
  // flop whose next state the raw flag moves within its setup window is taken
  // as metastable, and the mode bits that differ each resolve to the old or
  // the new value, in a pattern that steps through every mix over the sweep.
  localparam int SETUP_PS = 10;
  int metastable_events = 0;

  function automatic logic [6:0] sequencer_next;
    return {dut.u_sequencer.mode_next, dut.u_sequencer.load_next, dut.u_sequencer.from_search_next,
            dut.u_sequencer.search_start_next, dut.u_sequencer.search_warm_next};
  endfunction

  task automatic drop_clock_flag(input int offset_ps, input string what);
    logic [6:0] next_old, next_new;
    logic       sticky_old, sticky_new;
    logic [2:0] mask, mixed;
    int         count;

    @(posedge ckdiv);
    #(2.666 + 0.001 * offset_ps);
    next_old = sequencer_next();
    sticky_old = dut.u_regs.clock_ok;
    clk_ok = 1'b0;
    #0.001;
    next_new = sequencer_next();
    sticky_new = dut.u_regs.clock_ok;
    check(next_old == next_new && sticky_old == sticky_new,
          $sformatf("%s, CLKOK %0d ps from the edge: raw flag moved the next sequencer state %b to %b, sticky input %b to %b",
                    what, offset_ps, next_old, next_new, sticky_old, sticky_new));
    if (next_old[6:4] != next_new[6:4] && offset_ps < 0 && offset_ps >= -SETUP_PS) begin
      mask = 3'(metastable_events);
      metastable_events++;
      mixed = (next_new[6:4] & mask) | (next_old[6:4] & ~mask);
      @(posedge ckdiv);
      #0.001 $deposit(dut.u_sequencer.mode, mixed);
    end

    // Detector gap over, the flag returns on a falling edge.
    cycles(3);
    clear_watch();
    clk_ok = 1'b1;
    count = 0;
    while (search_loads == 0 && count < 20) begin
      @(negedge ckdiv);
      count++;
    end
    check(search_loads > 0, $sformatf("%s, CLKOK %0d ps from the edge: no search %0d cycles after the flag returned",
                                      what, offset_ps, count));
    wait_lock(600, count);
    check(count > 0, $sformatf("%s, CLKOK %0d ps from the edge: no lock after the flag returned", what, offset_ps));
    check(!states_seen[STATE_IDLE], $sformatf("%s, CLKOK %0d ps from the edge: idle with ENABLE = 1", what, offset_ps));
  endtask

  // REQUEST AS THE CLOCK RETURNS
  // CKDIV stops low and CLKOK falls. When CKDIV runs again, CLKOK rises 1 ps
  // after its first rising edge, as a flag whose synchroniser resolves one edge
  // late, and CTRL is written on the given rising edge of the returned clock.
  task automatic write_on_return(input int write_edge, input int data);
    @(negedge ckdiv);
    clock_running = 1'b0;
    #5 clk_ok = 1'b0;
    #30;
    reg_addr  = 4'(CTRL);
    reg_wdata = 8'(data);
    reg_we    = (write_edge == 1);
    clear_watch();
    clock_running = 1'b1;
    @(posedge ckdiv);
    #0.001 clk_ok = 1'b1;
    for (int edge_index = 2; edge_index <= write_edge; edge_index++) begin
      @(negedge ckdiv);
      reg_we = (edge_index == write_edge);
    end
    @(negedge ckdiv);
    reg_we = 1'b0;
  endtask

  int data;
  int count;
  int code;
  int write_edge;

  initial begin
    // RESET: THE SEARCH STARTS BY ITSELF AND LOCKS
    // The lock point is in setting 2 between codes, so the run is the search
    // with no noise, then eight moves of lock detection.
    aim(2, 60.5);
    cycles(3);
    check(coarse_sel == 8'h01 && bank == 8'h00 && dac_gray == 4'h0 && fine_vfine && !fine_on && !fine_off && !lock
          && !cal_fail, "reset code is not the lowest");
    clear_watch();
    @(negedge ckdiv);
    rst_n = 1'b1;
    wait_lock(1000, count);
    check(count > 0, "no lock from reset");
    check(int'(dut.coarse_code) == 2, "lock from reset: wrong setting");
    check(states_seen == 8'b0001_1010 || states_seen == 8'b0001_1011,
          $sformatf("lock from reset: states %b", states_seen));
    $display("start-up: %0d search steps, LOCK %0d cycles after reset release", search_loads, count);
    check(count <= 26 * 8 + 64 + 8, $sformatf("lock from reset took %0d cycles", count));
    hold_lock(1000, "lock from reset");
    read(CTRL, data);
    check(data == 8'h01, $sformatf("CTRL reads %02h after reset", data));

    // TRUSTED WARM START TWO STEPS OFF, K = 4, N = 2
    aim(3, 62.5);
    start_trusted(3, 60, 4, 2);
    cycles(2);
    check(coarse_sel == 8'h08 && int'(dut.fine_code) == 60, "trusted warm start did not load");
    expect_state(STATE_TRACK, "trusted warm start");
    wait_lock(200, count);
    check(count > 0, "no lock after a warm start two steps off");
    $display("warm start two steps off: lock after %0d cycles", count);
    hold_lock(1000, "warm start");
    read(FINE, data);
    check(data >= 61 && data <= 64, $sformatf("FINE register reads %0d", data));
    read(COARSE, data);
    check(data == 3, "COARSE register does not read 3");
    expect_sticky(1'b0, "warm start");

    // TRUSTED WARM START TAKES OVER A RUNNING SEARCH
    // It is written as the whole-loop bench writes it, in the middle of a search step.
    write(CTRL, 8'h03);
    cycles(37);
    check(dut.state >= STATE_SCAN && dut.state <= STATE_ROOM, "no search before the takeover");
    write(LOCK_COUNT, 2);
    write(COARSE_SET, 3);
    write(FINE_SET, 61);
    @(negedge ckdiv);
    reg_addr  = 4'(CTRL);
    reg_wdata = 8'h09;
    reg_we    = 1'b1;
    @(negedge ckdiv);
    reg_we    = 1'b0;
    @(negedge ckdiv);
    check(coarse_sel != 8'h08 || int'(dut.fine_code) != 61, "takeover applied before the second edge");
    @(negedge ckdiv);
    check(coarse_sel == 8'h08 && int'(dut.fine_code) == 61, "trusted codes not on the line two edges after the write");
    clear_watch();
    wait_lock(200, count);
    check(count > 0 && search_loads == 0, $sformatf("takeover: lock after %0d cycles, %0d search loads", count,
                                                     search_loads));
    hold_lock(500, "takeover");

    // LOCK POINT ON A CODE WITH A NOISY DECISION
    aim(5, 90.0);
    start_trusted(5, 86, 4, 8);
    wait_lock(2000, count);
    check(count > 0, "no lock with the lock point on a code");
    $display("lock point on a code: lock after %0d cycles", count);
    hold_lock(3000, "lock point on a code");
    expect_sticky(1'b0, "lock point on a code");

    // LOCK POINT ON A BANK BOUNDARY, EVERY K
    for (int k = 1; k <= 8; k++) begin
      aim(0, 31.5);
      start_trusted(0, 27, k, 8);
      wait_lock(600, count);
      check(count > 0, $sformatf("no lock on a bank boundary at K = %0d", k));
      $display("bank boundary, K = %0d: lock after %0d cycles", k, count);
      hold_lock(1500, "bank boundary");
      expect_sticky(1'b0, "bank boundary");
    end

    // DRIFT ACROSS THE BOUNDARY BOTH WAYS
    aim(0, 31.5);
    start_trusted(0, 27, 4, 8);
    wait_lock(600, count);
    for (int step = 0; step < 8; step++) begin
      aim(0, target + 1.0);
      hold_lock(300, "drift up", 1, 0);
    end
    for (int step = 0; step < 16; step++) begin
      aim(0, target - 1.0);
      hold_lock(300, "drift down", 0, 1);
    end
    expect_sticky(1'b0, "drift across the boundary");

    // CLOCK STOPS: LOCK CLEARED WITHOUT A CLOCK EDGE, SEARCH ON ITS RETURN
    check(lock, "no lock before the clock stops");
    @(negedge ckdiv);
    clear_watch();
    clock_running = 1'b0;
    #5;
    clk_ok = 1'b0;
    #0.5;
    check(!lock, "lock not cleared while the clock is stopped");
    #30;
    aim(1, 100.5);
    clock_running = 1'b1;
    cycles(5);
    check(!lock && search_loads == 0, "search or lock before the clock detector reports the clock");
    clk_ok = 1'b1;
    cycles(5);
    expect_sticky(1'b1, "clock loss");
    wait_lock(600, count);
    check(count > 0 && search_loads > 0 && int'(dut.coarse_code) == 1,
          $sformatf("clock return: lock after %0d cycles, %0d search loads, setting %0d", count, search_loads,
                    dut.coarse_code));
    hold_lock(500, "clock return");
    write(STATUS, 8'h02);
    expect_sticky(1'b0, "after clearing");

    // CLOCK DETECTOR GLITCH WHILE THE CLOCK RUNS
    @(posedge ckdiv);
    #0.3 clk_ok = 1'b0;
    #0.2 check(!lock, "lock not cleared by a clk_ok glitch");
    clk_ok = 1'b1;
    clear_watch();
    cycles(4);
    expect_sticky(1'b1, "clk_ok glitch");
    write(STATUS, 8'h02);
    wait_lock(600, count);
    check(count > 0 && search_loads > 0, "no search and lock after a clk_ok glitch");

    // RESTART WRITE
    aim(4, 40.5);
    clear_watch();
    write(CTRL, 8'h03);
    cycles(2);
    check(!lock, "lock held through a restart");
    wait_lock(600, count);
    check(count > 0 && int'(dut.coarse_code) == 4 && states_seen[STATE_SCAN] && states_seen[STATE_FINE],
          $sformatf("restart: lock after %0d cycles in setting %0d", count, dut.coarse_code));
    hold_lock(500, "restart");
    expect_sticky(1'b0, "restart");

    // EIGHT MOVES ONE WAY BEFORE LOCK: ACQUISITION
    aim(2, 100.5);
    clear_watch();
    start_trusted(2, 20, 1, 8);
    wait_lock(1000, count);
    check(count > 0 && search_loads == 0, $sformatf("walk of 80 codes: lock after %0d cycles", count));
    hold_lock(500, "walk of 80 codes");
    expect_sticky(1'b0, "walk of 80 codes");

    // EIGHT MOVES ONE WAY AFTER LOCK: LOSS AND A NEW SEARCH
    clear_watch();
    aim(2, 120.5);
    count = 0;
    while (lock && count < 200) begin
      @(negedge ckdiv);
      count++;
    end
    check(!lock && int'(dut.fine_code) >= 108 && int'(dut.fine_code) <= 110,
          $sformatf("jump of 20 codes in lock: lock %0d at f %0d", lock, dut.fine_code));
    expect_sticky(1'b1, "jump of 20 codes in lock");
    write(STATUS, 8'h02);
    wait_lock(600, count);
    check(count > 0 && search_loads > 0, "no new search and lock after the jump");
    $display("jump of 20 codes in lock: relocked at (%0d, %0d)", dut.coarse_code, dut.fine_code);

    // RANGE END: SEARCH AGAIN AT ONCE
    // Both lock points lie outside the setting that tracking starts in.
    aim(3, 60.5);
    start_trusted(2, 136, 1, 8);
    clear_watch();
    count = 0;
    while (int'(dut.fine_code) != 143 && count < 200) begin
      @(negedge ckdiv);
      count++;
    end
    check(int'(dut.fine_code) == 143, "code did not reach the top end");
    cycles(4);
    check(states_seen[STATE_SCAN], "no search after the top end");
    wait_lock(600, count);
    check(count > 0 && int'(dut.coarse_code) == 3, $sformatf("top end: relock in setting %0d", dut.coarse_code));
    hold_lock(500, "top end");
    expect_sticky(1'b1, "top end");
    write(STATUS, 8'h02);

    aim(3, 40.5);
    start_trusted(4, 6, 1, 8);
    clear_watch();
    count = 0;
    while (int'(dut.fine_code) != 0 && count < 200) begin
      @(negedge ckdiv);
      count++;
    end
    check(int'(dut.fine_code) == 0, "code did not reach the bottom end");
    cycles(4);
    check(states_seen[STATE_SCAN], "no search after the bottom end");
    wait_lock(600, count);
    check(count > 0 && int'(dut.coarse_code) == 3, $sformatf("bottom end: relock in setting %0d", dut.coarse_code));
    hold_lock(500, "bottom end");
    expect_sticky(1'b1, "bottom end");
    write(STATUS, 8'h02);

    // CHECKED WARM START KEEPS CODES IN THE SCAN'S SETTING
    aim(2, 60.5);
    clear_watch();
    start_warm(2, 58);
    cycles(2);
    expect_state(STATE_WARM, "warm start kept");
    wait_lock(600, count);
    check(count > 0 && search_loads == 4 && !states_seen[STATE_FINE],
          $sformatf("warm start kept: lock after %0d cycles, %0d search loads", count, search_loads));
    hold_lock(300, "warm start kept");

    // CHECKED WARM START KEEPS THE SEARCH'S OWN CODES ONE SETTING ABOVE
    aim(1, 135.5);
    write(CTRL, 8'h03);
    cycles(2);
    wait_lock(600, count);
    check(count > 0 && int'(dut.coarse_code) == 2, $sformatf("room step did not move to setting 2 (%0d)",
                                                             dut.coarse_code));
    code = int'(dut.fine_code);
    clear_watch();
    start_warm(2, code);
    cycles(2);
    wait_lock(600, count);
    check(count > 0 && search_loads == 4 && !states_seen[STATE_FINE] && int'(dut.coarse_code) == 2,
          $sformatf("warm start above: lock after %0d cycles, %0d search loads", count, search_loads));
    target_coarse = 2;
    target = 135.5 - 12.0 / 0.125;
    hold_lock(300, "warm start above");

    // CHECKED WARM START REJECTS A SETTING ABOVE 3T/2
    // On a slow line at 4.0 GHz coarse 3 lies in the band above 3T/2 and reads
    // "more", so tracking would climb to 2T. The scan sends it back to setting 0.
    tap_ps = 56.0;
    coarse_ps = 18.0;
    fine_ps = 0.19;
    period_ps = 250.0;
    target_coarse = 0;
    target = (62.5 - 56.0) / 0.19;
    clear_watch();
    start_warm(3, 40);
    cycles(2);
    wait_lock(600, count);
    check(count > 0 && int'(dut.coarse_code) == 0 && states_seen[STATE_FINE],
          $sformatf("warm start at coarse 3: lock in setting %0d", dut.coarse_code));
    hold_lock(300, "warm start rejected");
    tap_ps = 44.0;
    coarse_ps = 12.0;
    fine_ps = 0.125;

    // DETECTOR STUCK AT EITHER LEVEL: CALIBRATION FAILS
    aim(2, 60.5);
    detect = DETECT_LOW;
    write(CTRL, 8'h03);
    cycles(9 * 8 + 6);
    expect_parked("detector stuck low");
    cycles(200);
    expect_parked("detector stuck low, later");
    detect = DETECT_HIGH;
    write(CTRL, 8'h03);
    cycles(2);
    check(!cal_fail, "CAL_FAIL held through a restart");
    cycles(9 * 8 + 6);
    expect_parked("detector stuck high");
    detect = DETECT_TRUE;
    write(CTRL, 8'h03);
    cycles(2);
    wait_lock(600, count);
    check(count > 0 && !cal_fail, "no lock after calibration failed and the detector recovered");

    // MANUAL CODES
    write(COARSE_SET, 6);
    write(FINE_SET, 77);
    write(CTRL, 8'h11);
    cycles(3);
    check(coarse_sel == 8'h40 && line_code() == 77, "manual code not applied");
    expect_state(STATE_MANUAL, "manual codes");
    cycles(100);
    check(line_code() == 77 && !lock, "code moved in manual mode");
    write(FINE_SET, 78);
    cycles(3);
    check(line_code() == 78, "manual code not updated");
    read(FINE, data);
    check(data == 78, $sformatf("FINE register reads %0d in manual mode", data));
    write(COARSE_SET, 1);
    cycles(3);
    check(coarse_sel == 8'h02, "manual coarse not updated");
    write(CTRL, 8'h01);
    cycles(100);
    expect_state(STATE_IDLE, "leaving manual mode");
    check(line_code() == 78 && coarse_sel == 8'h02, "leaving manual mode moved the code");

    // ENABLE LOW STOPS TRACKING, ENABLE HIGH SEARCHES AGAIN
    aim(4, 45.5);
    start_trusted(4, 40, 4, 4);
    wait_lock(600, count);
    check(count > 0, "no lock before disable");
    write(CTRL, 8'h00);
    cycles(2);
    check(!lock, "lock with ENABLE low");
    code = line_code();
    aim(4, 90.5);
    clear_watch();
    cycles(200);
    check(line_code() == code && search_loads == 0, "code moved with ENABLE low");
    write(CTRL, 8'h02);
    cycles(100);
    check(line_code() == code && search_loads == 0, "RESTART with ENABLE low started a search");
    write(CTRL, 8'h01);
    wait_lock(600, count);
    check(count > 0 && search_loads > 0, "no search after ENABLE was set again");
    hold_lock(300, "ENABLE set again");

    // CLKOK FALLING AROUND A CKDIV EDGE, SEARCHING AND TRACKING
    // Offsets from 20 ps before to 20 ps after the edge in 2 ps steps. The
    // edge's own time step is left out, because zero-delay event order would
    // decide it.
    for (int offset = -20; offset <= 20; offset += 2) begin
      if (offset == 0) continue;
      aim(4, 45.5);
      write(CTRL, 8'h03);
      cycles(30);
      drop_clock_flag(offset, "searching");
    end
    for (int offset = -20; offset <= 20; offset += 2) begin
      if (offset == 0) continue;
      aim(4, 45.5);
      start_trusted(4, 44, 4, 2);
      cycles(10);
      drop_clock_flag(offset, "tracking");
    end
    $display("clock flag around an edge: %0d metastable mode captures", metastable_events);

    // TRUSTED START WRITTEN AS THE CLOCK RETURNS
    for (int write_edge = 1; write_edge <= 6; write_edge++) begin
      aim(5, 90.5);
      start_trusted(5, 88, 4, 8);
      wait_lock(600, count);
      write(COARSE_SET, 3);
      write(FINE_SET, 60);
      aim(3, 62.5);
      write_on_return(write_edge, 8'h09);
      cycles(8);
      check(register_loads >= 1 && coarse_sel == 8'h08,
            $sformatf("trusted start on edge %0d of the returned clock: %0d register loads, setting %0d", write_edge,
                      register_loads, coarse_index(coarse_sel)));
      wait_lock(200, count);
      check(count > 0 && !states_seen[STATE_FINE],
            $sformatf("trusted start on edge %0d of the returned clock: lock after %0d cycles, fine search %0d",
                      write_edge, count, states_seen[STATE_FINE]));
    end

    // CHECKED WARM START WRITTEN AS THE CLOCK RETURNS
    write(COARSE_SET, 2);
    write(FINE_SET, 58);
    aim(2, 60.5);
    write_on_return(1, 8'h05);
    wait_lock(600, count);
    check(count > 0 && states_seen[STATE_WARM] && !states_seen[STATE_FINE],
          $sformatf("warm start on the first edge of the returned clock: lock after %0d cycles, states %b", count,
                    states_seen));

    // RESTART WRITTEN AS THE CLOCK RETURNS TO AN IDLE LOOP
    write(CTRL, 8'h11);
    cycles(3);
    write(CTRL, 8'h01);
    cycles(3);
    expect_state(STATE_IDLE, "idle before the clock stop");
    write_on_return(1, 8'h03);
    wait_lock(600, count);
    check(count > 0 && search_loads > 0,
          $sformatf("restart on the first edge of the returned clock: lock after %0d cycles, %0d search loads", count,
                    search_loads));

    // LONGEST SEARCH FROM RESET
    // The scan reaches setting 6 and the room step searches setting 7 as well.
    // With 0.11 ps fine steps both binary searches take 8 reads, so the search
    // makes 8 + 8 + 1 + 8 reads. The lock point is between codes, and K and N
    // keep their reset values.
    @(negedge ckdiv);
    rst_n = 1'b0;
    fine_ps = 0.11;
    aim(6, 135.5);
    cycles(3);
    clear_watch();
    rst_n = 1'b1;
    wait_lock(1000, count);
    check(count > 0 && search_loads == 25 && int'(dut.coarse_code) == 7,
          $sformatf("longest search: lock after %0d cycles, %0d search steps, setting %0d", count, search_loads,
                    dut.coarse_code));
    $display("longest search: %0d search steps, LOCK %0d cycles after reset release", search_loads, count);

    report("tb_ctrl");
  end

endmodule
