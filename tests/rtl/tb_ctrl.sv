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

  // LINE AND DETECTOR MODEL
  // The codebuf retimes bank and rail lines on the falling edge. The detector
  // flop takes the latest decision on the rising edge, and the logic samples
  // that flop one edge later.
  logic [7:0] bank_line = '0;
  logic       on_line = 1'b0;
  logic       off_line = 1'b0;
  real        target = 10.5;

  always @(negedge ckdiv) begin
    bank_line <= bank;
    on_line   <= fine_on;
    off_line  <= fine_off;
  end

  function automatic int delay_units;
    int units;
    units = 16 * ones(bank_line);
    if (on_line)         units += 16;
    else if (!off_line)  units += from_gray(dac_gray);
    return units;
  endfunction

  // A code exactly on the target gives a random decision, as detector noise would.
  always @(posedge ckdiv)
    if (real'(delay_units()) == target) late <= 1'($urandom_range(1, 0));
    else                                late <= (real'(delay_units()) < target);

  // OUTPUT CHECKS ON EVERY HALF CYCLE
  logic [3:0] last_gray = '0;
  bit         load_edge = 1'b0;
  always @(posedge ckdiv) load_edge = dut.load;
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
      check(!cal_fail, "CAL_FAIL set");
    end
    last_gray = dac_gray;
  end

  // REGISTER MASTER
  localparam int CTRL = 1, STATUS = 2, K = 3, LOCK_COUNT = 4, COARSE_SET = 5, FINE_SET = 6, COARSE = 7, FINE = 8;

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

  // Cycles until LOCK rises, or -1 after a limit.
  task automatic wait_lock(input int limit, output int count);
    count = 0;
    while (!lock && count < limit) begin
      @(negedge ckdiv);
      count++;
    end
    if (!lock) count = -1;
  endtask

  // Runs a number of cycles and checks that lock holds with the code on the two
  // levels around the target, widened by the levels left behind after a drift.
  task automatic hold_lock(input int count, input string what, input int below = 0, input int above = 0);
    int low, high, code;
    bit dropped;
    low = 1000;
    high = -1;
    dropped = 1'b0;
    repeat (count) begin
      @(negedge ckdiv);
      code = int'(dut.fine_code);
      if (code < low)  low = code;
      if (code > high) high = code;
      if (!lock) dropped = 1'b1;
    end
    check(!dropped, $sformatf("%s: lock dropped", what));
    check(real'(low) >= $ceil(target - 1.0) - below && real'(high) <= $floor(target + 1.0) + above,
          $sformatf("%s: code spread %0d to %0d about %0.1f", what, low, high, target));
  endtask

  task automatic expect_sticky(input bit expected, input string what);
    int data;
    read(STATUS, data);
    check(data[1] == expected, $sformatf("%s: sticky loss of lock %0d", what, data[1]));
  endtask

  int data;
  int count;
  int code;

  initial begin
    // RESET AND IDLE ON THE LOWEST CODE
    cycles(3);
    rst_n = 1'b1;
    cycles(4);
    check(coarse_sel == 8'h01 && bank == 8'h00 && dac_gray == 4'h0 && fine_vfine && !fine_on && !fine_off && !lock,
          "reset code is not the lowest");
    cycles(50);
    check(line_code() == 0, "code moved while idle");

    // START REQUESTS THAT ARE NOT BUILT LEAVE THE CODE WHERE IT IS
    write(CTRL, 8'h01);
    cycles(50);
    write(CTRL, 8'h03);
    cycles(50);
    write(CTRL, 8'h05);
    cycles(50);
    read(STATUS, data);
    check(data[6:4] == 3'd0 && line_code() == 0 && coarse_sel == 8'h01, "enable, restart or warm start moved the code");

    // TRUSTED WARM START TWO STEPS OFF, K = 4, N = 2
    target = 62.5;
    start_trusted(3, 60, 4, 2);
    cycles(2);
    check(coarse_sel == 8'h08 && int'(dut.fine_code) == 60, "trusted warm start did not load");
    read(STATUS, data);
    check(data[6:4] == 3'd1, "state is not tracking");
    wait_lock(200, count);
    check(count > 0, "no lock after a warm start two steps off");
    $display("warm start two steps off: lock after %0d cycles", count);
    hold_lock(1000, "warm start");
    read(FINE, data);
    check(data >= 61 && data <= 64, $sformatf("FINE register reads %0d", data));
    read(COARSE, data);
    check(data == 3, "COARSE register does not read 3");
    expect_sticky(1'b0, "warm start");

    // LOCK POINT ON A CODE WITH A NOISY DECISION
    target = 90.0;
    start_trusted(5, 86, 4, 8);
    wait_lock(2000, count);
    check(count > 0, "no lock with the lock point on a code");
    $display("lock point on a code: lock after %0d cycles", count);
    hold_lock(3000, "lock point on a code");
    expect_sticky(1'b0, "lock point on a code");

    // LOCK POINT ON A BANK BOUNDARY, EVERY K
    for (int k = 1; k <= 8; k++) begin
      target = 31.5;
      start_trusted(0, 27, k, 8);
      wait_lock(600, count);
      check(count > 0, $sformatf("no lock on a bank boundary at K = %0d", k));
      $display("bank boundary, K = %0d: lock after %0d cycles", k, count);
      hold_lock(1500, "bank boundary");
      expect_sticky(1'b0, "bank boundary");
    end

    // DRIFT ACROSS THE BOUNDARY BOTH WAYS
    target = 31.5;
    start_trusted(0, 27, 4, 8);
    wait_lock(600, count);
    for (int step = 0; step < 8; step++) begin
      target = target + 1.0;
      hold_lock(300, "drift up", 1, 0);
    end
    for (int step = 0; step < 16; step++) begin
      target = target - 1.0;
      hold_lock(300, "drift down", 0, 1);
    end
    expect_sticky(1'b0, "drift across the boundary");

    // CLOCK STOPS: LOCK CLEARED WITHOUT A CLOCK EDGE
    check(lock, "no lock before the clock stops");
    @(negedge ckdiv);
    clock_running = 1'b0;
    #5;
    clk_ok = 1'b0;
    #0.5;
    check(!lock, "lock not cleared while the clock is stopped");
    #30;
    clock_running = 1'b1;
    cycles(5);
    clk_ok = 1'b1;
    cycles(5);
    expect_sticky(1'b1, "clock loss");
    cycles(500);
    check(!lock, "lock declared again without a new start");
    write(STATUS, 8'h02);
    expect_sticky(1'b0, "after clearing");
    start_trusted(0, 29, 4, 8);
    wait_lock(600, count);
    check(count > 0, "no lock after a new start");

    // CLOCK DETECTOR GLITCH WHILE THE CLOCK RUNS
    @(posedge ckdiv);
    #0.3 clk_ok = 1'b0;
    #0.2 check(!lock, "lock not cleared by a clk_ok glitch");
    clk_ok = 1'b1;
    cycles(2);
    expect_sticky(1'b1, "clk_ok glitch");
    write(STATUS, 8'h02);

    // EIGHT MOVES ONE WAY
    target = 100.5;
    start_trusted(2, 20, 1, 8);
    count = 0;
    while (int'(dut.fine_code) < 40 && count < 400) begin
      @(negedge ckdiv);
      count++;
      check(!lock, "lock during a ramp");
    end
    expect_sticky(1'b1, "ramp");
    cycles(1000);
    check(!lock, "lock after a loss without a new start");
    write(STATUS, 8'h02);

    // CODE AT THE TOP END
    target = 200.0;
    start_trusted(7, 138, 1, 2);
    cycles(200);
    check(int'(dut.fine_code) == 143 && line_code() == 143, "code did not stop at 143");
    expect_sticky(1'b1, "code at the top end");
    check(!lock, "lock at the top end");
    write(STATUS, 8'h02);

    // CODE AT THE BOTTOM END
    target = -5.0;
    start_trusted(7, 5, 1, 2);
    cycles(200);
    check(int'(dut.fine_code) == 0 && line_code() == 0, "code did not stop at 0");
    expect_sticky(1'b1, "code at the bottom end");
    write(STATUS, 8'h02);

    // MANUAL CODES
    target = 140.5;
    write(COARSE_SET, 6);
    write(FINE_SET, 77);
    write(CTRL, 8'h11);
    cycles(3);
    check(coarse_sel == 8'h40 && line_code() == 77, "manual code not applied");
    read(STATUS, data);
    check(data[6:4] == 3'd2, "state is not manual");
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
    read(STATUS, data);
    check(data[6:4] == 3'd0 && line_code() == 78 && coarse_sel == 8'h02, "leaving manual mode moved the code");

    // ENABLE LOW STOPS TRACKING
    target = 45.5;
    start_trusted(4, 40, 4, 4);
    wait_lock(600, count);
    check(count > 0, "no lock before disable");
    write(CTRL, 8'h00);
    cycles(2);
    check(!lock, "lock with ENABLE low");
    code = line_code();
    target = 90.5;
    cycles(200);
    check(line_code() == code, "code moved with ENABLE low");

    report("tb_ctrl");
  end

endmodule
