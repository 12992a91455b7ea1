// Unit testbench for code tracking: fine moves, bank crossings and the fine-line states.
`timescale 1ns/1ps
module tb_track;

  logic       clk = 1'b0;
  logic       reset_n = 1'b0;
  logic       load = 1'b0;
  logic [2:0] load_coarse = '0;
  logic [7:0] load_fine = '0;
  logic       move_up = 1'b0;
  logic       move_down = 1'b0;
  logic [2:0] coarse_code;
  logic [7:0] fine_code;
  logic       busy;
  logic [7:0] coarse_sel;
  logic [7:0] bank;
  logic       fine_on;
  logic       fine_off;
  logic       fine_vfine;
  logic [3:0] dac_gray;

  `include "check.svh"

  cestrel_track dut (.*);

  always #1.25 clk = ~clk;

  // Icarus miscounts $countones of an expression, so bits are counted here.
  function automatic int ones(input logic [7:0] value);
    int count = 0;
    for (int i = 0; i < 8; i++) count += int'(value[i]);
    return count;
  endfunction

  function automatic int from_gray(input logic [3:0] value);
    logic [3:0] result;
    result[3] = value[3];
    for (int i = 2; i >= 0; i--) result[i] = result[i+1] ^ value[i];
    return int'(result);
  endfunction

  // CODEBUF MODEL
  // Bank and rail lines reach the line half a cycle after the logic launches them.
  logic [7:0] bank_line = '0;
  logic       on_line = 1'b0;
  logic       off_line = 1'b0;

  always @(negedge clk) begin
    bank_line <= bank;
    on_line   <= fine_on;
    off_line  <= fine_off;
  end

  // Delay in fine steps seen by an edge, with the rail or vfine winning a shared line.
  function automatic int delay_units(input bit rail_wins);
    int units;
    units = 16 * ones(bank_line);
    if (fine_vfine && !rail_wins) units += from_gray(dac_gray);
    else if (on_line)             units += 16;
    else if (off_line)            units += 0;
    else                          units += from_gray(dac_gray);
    return units;
  endfunction

  // LINE CHECKS ON EVERY HALF CYCLE
  int  last_rail = 0;
  int  last_vfine = 0;
  logic [3:0] last_gray = '0;
  bit  checking = 1'b0;

  always @(clk) begin
    #0.5;
    if (checking) begin
      check(!(on_line && off_line), "fine line on both rails");
      check(on_line || off_line || fine_vfine, "fine line not driven");
      if (fine_vfine && on_line)  check(from_gray(dac_gray) == 15, "vfine more than one step from the on rail");
      if (fine_vfine && off_line) check(from_gray(dac_gray) <= 1, "vfine more than one step from the off rail");
      check(!(fine_on && fine_off), "fine_on and fine_off both set");
      check(ones(coarse_sel) == 1, "coarse select not one-hot");
      check(bank == ((8'd1 << ones(bank)) - 8'd1) || bank == 8'hFF, "bank not a thermometer");
      check(ones(dac_gray ^ last_gray) <= 1, $sformatf("Gray code went from %b to %b", last_gray, dac_gray));
      check(delay_units(1) - last_rail <= 1 && last_rail - delay_units(1) <= 1,
            $sformatf("delay jumped from %0d to %0d (rail wins)", last_rail, delay_units(1)));
      check(delay_units(0) - last_vfine <= 1 && last_vfine - delay_units(0) <= 1,
            $sformatf("delay jumped from %0d to %0d (vfine wins)", last_vfine, delay_units(0)));
    end
    last_rail  = delay_units(1);
    last_vfine = delay_units(0);
    last_gray  = dac_gray;
  end

  // STIMULUS
  task automatic settle;
    @(posedge clk);
    #0.2;
    while (busy) begin
      @(posedge clk);
      #0.2;
    end
    repeat (3) @(posedge clk);
    #0.2;
  endtask

  task automatic move(input bit up);
    @(negedge clk);
    move_up   = up;
    move_down = !up;
    @(negedge clk);
    move_up   = 1'b0;
    move_down = 1'b0;
    settle();
  endtask

  task automatic load_code(input int coarse, input int fine);
    checking = 1'b0;
    @(negedge clk);
    load        = 1'b1;
    load_coarse = 3'(coarse);
    load_fine   = 8'(fine);
    @(negedge clk);
    load = 1'b0;
    @(negedge clk);
    @(negedge clk);
    checking = 1'b1;
  endtask

  task automatic expect_code(input int fine, input string what);
    check(int'(fine_code) == fine, $sformatf("%s: f = %0d, expected %0d", what, fine_code, fine));
    check(ones(bank) == fine / 16, $sformatf("%s: %0d bank units, expected %0d", what, ones(bank), fine / 16));
    check(from_gray(dac_gray) == fine % 16, $sformatf("%s: d = %0d, expected %0d", what, from_gray(dac_gray), fine % 16));
    check(fine_vfine && !fine_on && !fine_off, $sformatf("%s: fine line not on vfine", what));
    check(delay_units(1) == fine, $sformatf("%s: line delay %0d units, expected %0d", what, delay_units(1), fine));
  endtask

  // Logic outputs {bank units, on, off, vfine, d} after each edge of one crossing.
  task automatic expect_state(input int units, input bit on, input bit off, input bit vfine, input int d, input string what);
    @(posedge clk);
    #0.2;
    check(ones(bank) == units && fine_on == on && fine_off == off && fine_vfine == vfine && from_gray(dac_gray) == d,
          $sformatf("%s: units %0d on %0d off %0d vfine %0d d %0d", what, ones(bank), fine_on, fine_off, fine_vfine,
                    from_gray(dac_gray)));
  endtask

  int fine;
  int moves;

  initial begin
    #3 reset_n = 1'b1;

    // RESET STATE
    @(posedge clk);
    #0.2;
    check(coarse_sel == 8'h01 && bank == 8'h00 && fine_vfine && !fine_on && !fine_off && dac_gray == 4'h0,
          "reset code is not the lowest");
    checking = 1'b1;

    // CROSSING SEQUENCE UP FROM f = 31
    load_code(2, 31);
    check(coarse_sel == 8'h04 && coarse_code == 3'd2, "coarse 2 not loaded");
    expect_code(31, "load 31");
    @(negedge clk);
    move_up = 1'b1;
    @(negedge clk);
    move_up = 1'b0;
    #1.0;
    check(busy, "busy low during an upward crossing");
    check(fine_code == 8'd32, "f not updated at the crossing move");
    // The move edge itself has already passed, so the next four edges remain.
    expect_state(1, 1'b1, 1'b0, 1'b0, 15, "up: vfine released");
    expect_state(1, 1'b1, 1'b0, 1'b0, 0,  "up: DAC at 0");
    expect_state(2, 1'b0, 1'b1, 1'b0, 0,  "up: bank unit exchanged");
    expect_state(2, 1'b0, 1'b0, 1'b1, 0,  "up: back on vfine");
    check(!busy, "busy high after an upward crossing");
    settle();
    expect_code(32, "after upward crossing");

    // CROSSING SEQUENCE DOWN FROM f = 32
    @(negedge clk);
    move_down = 1'b1;
    @(negedge clk);
    move_down = 1'b0;
    #1.0;
    check(busy && fine_off && fine_vfine, "downward crossing did not start on the off rail");
    expect_state(2, 1'b0, 1'b1, 1'b0, 0,  "down: vfine released");
    expect_state(2, 1'b0, 1'b1, 1'b0, 15, "down: DAC at 15");
    expect_state(1, 1'b1, 1'b0, 1'b0, 15, "down: bank unit exchanged");
    expect_state(1, 1'b0, 1'b0, 1'b1, 15, "down: back on vfine");
    settle();
    expect_code(31, "after downward crossing");

    // FULL SWEEP UP AND DOWN
    load_code(0, 0);
    for (fine = 1; fine <= 143; fine++) begin
      move(1'b1);
      expect_code(fine, "sweep up");
    end
    move(1'b1);
    expect_code(143, "move up at the top");
    for (fine = 142; fine >= 0; fine--) begin
      move(1'b0);
      expect_code(fine, "sweep down");
    end
    move(1'b0);
    expect_code(0, "move down at the bottom");

    // DITHER ACROSS EVERY BANK BOUNDARY
    for (int b = 1; b <= 8; b++) begin
      load_code(b - 1, 16 * b - 1);
      for (int i = 0; i < 4; i++) begin
        move(1'b1);
        expect_code(16 * b, "dither up");
        move(1'b0);
        expect_code(16 * b - 1, "dither down");
      end
    end

    // RANDOM WALK
    load_code(5, 70);
    fine = 70;
    moves = 0;
    for (int i = 0; i < 2000; i++) begin
      if ($urandom_range(1, 0) == 1) begin
        move(1'b1);
        if (fine < 143) fine++;
      end else begin
        move(1'b0);
        if (fine > 0) fine--;
      end
      expect_code(fine, "random walk");
      moves++;
    end

    // A MOVE DURING A CROSSING IS DROPPED
    load_code(0, 47);
    @(negedge clk);
    move_up = 1'b1;
    @(negedge clk);
    move_up = 1'b0;
    @(negedge clk);
    move_down = 1'b1;
    @(negedge clk);
    move_down = 1'b0;
    settle();
    expect_code(48, "move during crossing");

    // LOAD ALL CODE VALUES
    for (int c = 0; c < 8; c++) begin
      load_code(c, 143 - 17 * c);
      check(coarse_sel == (8'd1 << c) && int'(coarse_code) == c, $sformatf("coarse %0d not loaded", c));
      expect_code(143 - 17 * c, "load");
    end

    report("tb_track");
  end

endmodule
