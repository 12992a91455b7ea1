// Register master and monitor around cestrel_ctrl for the whole-loop ngspice bench.
`timescale 1ps/1ps
// The line outputs and the monitor leave on separate vectors because the
// Icarus shim of d_cosim hangs on any port wider than 32 bits.
module cestrel_loop_host (
  input  logic [3:0]  din,    // {rst_n, ckdiv, late, clk_ok}
  output logic [24:0] dout,   // {coarse_sel, bank, fine_on, fine_off, fine_vfine, dac_gray, lock, cal_fail}
  output logic [8:0]  mon     // {f, move toggle}
);

  logic       rst_n;
  logic       ckdiv;
  logic       late;
  logic       clk_ok;

  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;
  logic [7:0] reg_rdata;
  logic [7:0] coarse_sel;
  logic [7:0] bank;
  logic       fine_on;
  logic       fine_off;
  logic       fine_vfine;
  logic [3:0] dac_gray;
  logic       lock;
  logic       cal_fail;

  logic [7:0] fine_code;
  logic       move_toggle;

  assign {rst_n, ckdiv, late, clk_ok} = din;
  assign dout = {coarse_sel, bank, fine_on, fine_off, fine_vfine, dac_gray, lock, cal_fail};
  assign mon  = {fine_code, move_toggle};

  cestrel_ctrl u_ctrl (.*);

  // START CODES
  localparam int WRITES = 4;
  localparam int READS = 6;

  int         coarse_start;
  int         fine_start;
  logic [3:0] write_address [WRITES];
  logic [7:0] write_data    [WRITES];
  logic [3:0] read_address  [READS];

  initial begin
    if (!$value$plusargs("coarse=%d", coarse_start)) $fatal(1, "cestrel_loop_host: +coarse=N missing");
    if (!$value$plusargs("fine=%d", fine_start))     $fatal(1, "cestrel_loop_host: +fine=F missing");
    if (coarse_start < 0 || coarse_start > 7)        $fatal(1, "cestrel_loop_host: +coarse=%0d outside 0 to 7", coarse_start);
    if (fine_start < 0 || fine_start > 143)          $fatal(1, "cestrel_loop_host: +fine=%0d outside 0 to 143", fine_start);
    $display("host: trusted warm start at coarse %0d, f %0d", coarse_start, fine_start);

    // K keeps its reset value of 4 and is read back below, which saves a write cycle.
    write_address = '{4'h4, 4'h5, 4'h6, 4'h1};
    write_data    = '{8'd2, 8'(coarse_start), 8'(fine_start), 8'h09};
    read_address  = '{4'h3, 4'h4, 4'h5, 4'h6, 4'h7, 4'h8};
  end

  // REGISTER SCRIPT
  // One register is written a cycle, then read back. The script waits for
  // clk_ok, because the lock detector is held clear while it is low and a start
  // made earlier would never declare lock. Read data arrives two edges after the
  // address is launched.
  int wait_count;
  int write_index;
  int read_index;

  always @(posedge ckdiv or negedge rst_n)
    if (!rst_n) begin
      reg_addr    <= '0;
      reg_wdata   <= '0;
      reg_we      <= 1'b0;
      wait_count  <= 0;
      write_index <= 0;
      read_index  <= 0;
    end else if (wait_count < 2) begin
      if (clk_ok) wait_count <= wait_count + 1;
    end else if (write_index < WRITES) begin
      reg_addr    <= write_address[write_index];
      reg_wdata   <= write_data[write_index];
      reg_we      <= 1'b1;
      write_index <= write_index + 1;
      $display("host: %0.3f ns write address %0d = %0d", $realtime / 1000.0,
               write_address[write_index], write_data[write_index]);
    end else if (read_index < READS + 2) begin
      reg_we     <= 1'b0;
      read_index <= read_index + 1;
      if (read_index < READS) reg_addr <= read_address[read_index];
      if (read_index >= 2)
        $display("host: %0.3f ns read address %0d = %0d", $realtime / 1000.0,
                 read_address[read_index - 2], reg_rdata);
    end

  // MONITOR
  assign fine_code = u_ctrl.fine_code;

  always @(posedge ckdiv or negedge rst_n)
    if (!rst_n) move_toggle <= 1'b0;
    else if (u_ctrl.move_up || u_ctrl.move_down) move_toggle <= ~move_toggle;

  always @(posedge ckdiv) begin
    if (u_ctrl.load)
      $display("host: %0.3f ns load coarse %0d f %0d", $realtime / 1000.0, u_ctrl.coarse_set, u_ctrl.fine_set);
    if (u_ctrl.move_up || u_ctrl.move_down)
      $display("host: %0.3f ns move %0s from f %0d", $realtime / 1000.0, u_ctrl.move_up ? "up" : "down", fine_code);
  end

  always @(lock) $display("host: %0.3f ns LOCK = %b", $realtime / 1000.0, lock);

endmodule
