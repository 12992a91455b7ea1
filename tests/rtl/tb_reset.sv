// Reset testbench: every output of cestrel_ctrl must be known from reset on.
`timescale 1ns/1ps
module tb_reset;

  logic       ckdiv = 1'b0;
  logic       rst_n;
  logic       late = 1'bx;
  logic       clk_ok;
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

  bit clock_running = 1'b0;
  always begin
    #1.25;
    if (clock_running) ckdiv = ~ckdiv;
  end

  // Every output bit, checked one by one because Icarus misreads $isunknown of a concatenation.
  logic [32:0] outputs;
  assign outputs = {reg_rdata, coarse_sel, bank, fine_on, fine_off, fine_vfine, dac_gray, lock, cal_fail};

  task automatic check_known(input string what);
    checks++;
    for (int i = 0; i < 33; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        failures++;
        $display("FAIL %0t: %s: output bit %0d is %b (%b)", $time, what, i, outputs[i], outputs);
        return;
      end
  endtask

  // The lowest code with LOCK low, and CAL_FAIL as given.
  task automatic check_reset_code(input string what, input logic failed = 1'b0);
    checks++;
    if (!(coarse_sel == 8'h01 && bank == 8'h00 && dac_gray == 4'h0 && fine_vfine === 1'b1 && fine_on === 1'b0
          && fine_off === 1'b0 && lock === 1'b0 && cal_fail === failed)) begin
      failures++;
      $display("FAIL %0t: %s: outputs %b are not the lowest code with CAL_FAIL %b", $time, what, outputs, failed);
    end
  endtask

  bit watching = 1'b0;
  always @(ckdiv) if (watching) begin
    #0.3;
    check_known("while running");
  end

  task automatic write(input int address, input int data);
    @(negedge ckdiv);
    reg_addr  = 4'(address);
    reg_wdata = 8'(data);
    reg_we    = 1'b1;
    @(negedge ckdiv);
    reg_we    = 1'b0;
  endtask

  // Gates carry an unknown LATE into the search state, where the if conditions
  // of the RTL read it as "less", so the netlist is given "less" itself.
  task automatic release_reset;
`ifdef GATE_LEVEL
    late = 1'b0;
`endif
    rst_n = 1'b1;
  endtask

  initial begin
    // RESET WITH NO CLOCK AND NO CLOCK DETECTOR
    // Every flop and input starts unknown, as at power-up, until reset is asserted.
    #0.5 rst_n = 1'b0;
    clk_ok = 1'b0;
    #0.5;
    check_known("reset, no clock");
    check_reset_code("reset, no clock");

    // CLOCK RUNS UNDER RESET, DETECTOR STILL LOW
    clock_running = 1'b1;
    watching = 1'b1;
    repeat (10) @(negedge ckdiv);
    check_reset_code("reset with the clock running");
    clk_ok = 1'b1;
    repeat (5) @(negedge ckdiv);

    // RELEASE, SEARCH WITH AN UNKNOWN DECISION
    // The search takes the detector level only through if conditions, so an
    // unknown level reads as "less", the scan is never armed and the line ends
    // parked with CAL_FAIL high.
    release_reset();
    repeat (200) @(negedge ckdiv);
    check_reset_code("search after reset with an unknown decision", 1'b1);
    for (int a = 0; a < 16; a++) begin
      reg_addr = 4'(a);
      repeat (2) @(negedge ckdiv);
    end

    // RANDOM DECISIONS AND A CLOCK STOP
    for (int i = 0; i < 3000; i++) begin
      @(posedge ckdiv);
      late <= 1'($urandom_range(1, 0));
      if (i == 1000) begin
        write(4'h1, 8'h03);
      end
      if (i == 2000) begin
        clock_running = 1'b0;
        #40 clk_ok = 1'b0;
        #20 clock_running = 1'b1;
        #5 clk_ok = 1'b1;
      end
    end
    @(negedge ckdiv);

    // RESET IN THE MIDDLE OF TRACKING
    late = 1'b1;
    write(4'h6, 8'd15);
    write(4'h1, 8'h09);
    repeat (40) @(negedge ckdiv);
    checks++;
    if (bank == 8'h00) begin
      failures++;
      $display("FAIL %0t: tracking did not cross the first bank boundary", $time);
    end
    #0.4 rst_n = 1'b0;
    #0.1 check_known("asynchronous reset while tracking");
    check_reset_code("asynchronous reset while tracking");
    late = 1'bx;
    repeat (5) @(negedge ckdiv);
    release_reset();
    repeat (200) @(negedge ckdiv);
    check_reset_code("search after the second reset", 1'b1);

    report("tb_reset");
  end

endmodule
