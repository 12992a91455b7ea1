// Unit testbench for the register block: reset values, clamping, pulses and the sticky bit.
`timescale 1ns/1ps
module tb_regs;

  logic       clk = 1'b0;
  logic       reset_n = 1'b0;
  logic       clock_ok = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       lock = 1'b0;
  logic       lost = 1'b0;
  logic       cal_fail = 1'b0;
  logic [2:0] state = '0;
  logic [2:0] coarse_code = '0;
  logic [7:0] fine_code = '0;
  logic       enable;
  logic       manual;
  logic       trusted_start;
  logic       warm_start;
  logic       restart;
  logic       code_write;
  logic [2:0] coarse_set;
  logic [7:0] fine_set;
  logic [3:0] k;
  logic [4:0] lock_count;

  `include "check.svh"

  cestrel_regs dut (.*);

  always #1.25 clk = ~clk;

  task automatic write(input int address, input int data);
    @(negedge clk);
    reg_addr  = 4'(address);
    reg_wdata = 8'(data);
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  task automatic read(input int address, output int data);
    @(negedge clk);
    reg_addr = 4'(address);
    @(negedge clk);
    data = int'(reg_rdata);
  endtask

  task automatic expect_read(input int address, input int expected, input string what);
    int data;
    read(address, data);
    check(data == expected, $sformatf("%s: address %0d reads %02h, expected %02h", what, address, data, expected));
  endtask

  task automatic expect_clamp(input int address, input int written, input int expected);
    write(address, written);
    expect_read(address, expected, $sformatf("write %0d", written));
  endtask

  // Pulse widths seen on the control outputs.
  int trusted_cycles = 0;
  int warm_cycles = 0;
  int restart_cycles = 0;
  int code_cycles = 0;
  always @(posedge clk) begin
    if (trusted_start) trusted_cycles++;
    if (warm_start)    warm_cycles++;
    if (restart)       restart_cycles++;
    if (code_write)    code_cycles++;
  end

  int data;

  initial begin
    #3 reset_n = 1'b1;
    clock_ok = 1'b1;
    repeat (2) @(negedge clk);

    // RESET VALUES
    expect_read(0, 8'hCE, "identifier");
    expect_read(1, 8'h01, "reset CTRL");
    expect_read(2, 8'h00, "reset STATUS");
    expect_read(3, 4,     "reset K");
    expect_read(4, 8,     "reset LOCK_COUNT");
    expect_read(5, 0,     "reset COARSE_SET");
    expect_read(6, 0,     "reset FINE_SET");
    expect_read(7, 0,     "reset COARSE");
    expect_read(8, 0,     "reset FINE");
    for (int a = 9; a < 16; a++) expect_read(a, 0, "unused address");
    check(enable && !manual && k == 4'd4 && lock_count == 5'd8 && coarse_set == 3'd0 && fine_set == 8'd0,
          "reset control outputs");

    // K CLAMPED TO 1..8
    expect_clamp(3, 0, 1);
    expect_clamp(3, 1, 1);
    expect_clamp(3, 5, 5);
    expect_clamp(3, 8, 8);
    expect_clamp(3, 9, 8);
    expect_clamp(3, 20, 8);
    expect_clamp(3, 255, 8);
    check(k == 4'd8, "K output after clamping");

    // LOCK COUNT CLAMPED TO 2..16
    expect_clamp(4, 0, 2);
    expect_clamp(4, 1, 2);
    expect_clamp(4, 2, 2);
    expect_clamp(4, 11, 11);
    expect_clamp(4, 16, 16);
    expect_clamp(4, 17, 16);
    expect_clamp(4, 48, 16);
    expect_clamp(4, 255, 16);
    check(lock_count == 5'd16, "lock count output after clamping");

    // CODES
    expect_clamp(5, 8'hFF, 7);
    expect_clamp(5, 3, 3);
    expect_clamp(6, 143, 143);
    expect_clamp(6, 144, 143);
    expect_clamp(6, 255, 143);
    expect_clamp(6, 8'h5A, 8'h5A);
    check(coarse_set == 3'd3 && fine_set == 8'h5A, "code outputs");
    check(code_cycles == 6, $sformatf("%0d code write pulse cycles for 6 writes", code_cycles));

    // CONTROL BITS AND START PULSES
    write(1, 8'h00);
    expect_read(1, 8'h00, "ENABLE cleared");
    check(!enable && !manual, "ENABLE cleared");
    write(1, 8'h01);
    expect_read(1, 8'h01, "ENABLE");
    check(enable && !manual && trusted_cycles == 0 && warm_cycles == 0 && restart_cycles == 0, "ENABLE write");
    write(1, 8'h09);
    expect_read(1, 8'h01, "TRUSTED reads back 0");
    check(trusted_cycles == 1 && warm_cycles == 0 && restart_cycles == 0,
          $sformatf("trusted start pulse lasted %0d cycles", trusted_cycles));
    write(1, 8'h03);
    expect_read(1, 8'h01, "RESTART reads back 0");
    check(restart_cycles == 1 && warm_cycles == 0 && trusted_cycles == 1,
          $sformatf("restart pulse lasted %0d cycles", restart_cycles));
    write(1, 8'h05);
    expect_read(1, 8'h01, "WARM reads back 0");
    check(warm_cycles == 1 && restart_cycles == 1 && trusted_cycles == 1,
          $sformatf("warm start pulse lasted %0d cycles", warm_cycles));
    write(1, 8'h0F);
    @(negedge clk);
    check(warm_cycles == 2 && restart_cycles == 2 && trusted_cycles == 2, "all three start pulses in one write");
    write(2, 8'h0E);
    write(3, 8'h0E);
    @(negedge clk);
    check(warm_cycles == 2 && restart_cycles == 2 && trusted_cycles == 2, "start pulse from another address");
    write(1, 8'h11);
    expect_read(1, 8'h11, "MANUAL");
    check(manual && enable, "MANUAL write");
    write(1, 8'hE0);
    expect_read(1, 8'h00, "reserved CTRL bits");

    // STATUS INPUTS
    @(negedge clk);
    lock = 1'b1;
    cal_fail = 1'b1;
    state = 3'd5;
    coarse_code = 3'd6;
    fine_code = 8'd137;
    expect_read(2, 8'h55, "STATUS fields");
    expect_read(7, 6, "live coarse");
    expect_read(8, 137, "live fine");
    lock = 1'b0;
    cal_fail = 1'b0;
    state = 3'd0;

    // STICKY LOSS OF LOCK FROM A LOST PULSE
    @(negedge clk);
    lost = 1'b1;
    @(negedge clk);
    lost = 1'b0;
    expect_read(2, 8'h02, "sticky after a loss pulse");
    write(2, 8'h00);
    expect_read(2, 8'h02, "sticky cleared by writing 0");
    write(2, 8'h02);
    expect_read(2, 8'h00, "sticky not cleared by writing 1");

    // STICKY LOSS OF LOCK FROM THE CLOCK DETECTOR
    @(negedge clk);
    clock_ok = 1'b0;
    @(negedge clk);
    write(2, 8'h02);
    expect_read(2, 8'h02, "sticky cleared while the clock is reported lost");
    clock_ok = 1'b1;
    expect_read(2, 8'h02, "sticky after clock loss");
    write(2, 8'h02);
    expect_read(2, 8'h00, "sticky not cleared after clock loss");

    // RESET RETURNS EVERY REGISTER
    write(3, 2);
    write(4, 5);
    @(negedge clk);
    reset_n = 1'b0;
    #0.1 check(reg_rdata == 8'h00 && k == 4'd4 && lock_count == 5'd8 && enable && !manual && fine_set == 8'd0,
               "asynchronous reset");
    @(negedge clk);
    reset_n = 1'b1;
    expect_read(3, 4, "K after reset");
    expect_read(4, 8, "LOCK_COUNT after reset");

    report("tb_regs");
  end

endmodule
