// Register master and monitor around cestrel_ctrl for the whole-loop ngspice bench.
`timescale 1ps/1ps
// The line outputs and the monitor leave on separate vectors because the
// Icarus shim of d_cosim hangs on any port wider than 32 bits.
module cestrel_loop_host (
  input  logic [3:0]  din,    // {rst_n, ckdiv, late, clk_ok}
  output logic [24:0] dout,   // {coarse_sel, bank, fine_on, fine_off, fine_vfine, dac_gray, lock, cal_fail}
  output logic [9:0]  mon     // {f, move toggle, done}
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
  logic       done;

  assign {rst_n, ckdiv, late, clk_ok} = din;
  assign dout = {coarse_sel, bank, fine_on, fine_off, fine_vfine, dac_gray, lock, cal_fail};
  assign mon  = {fine_code, move_toggle, done};

  cestrel_ctrl u_ctrl (.*);

  // START CODES
  localparam int WRITES = 4;
  localparam int CTRL_WRITE = 1;   // index of the trusted start

  int         coarse_start;
  int         fine_start;
  logic [3:0] write_address [WRITES];
  logic [7:0] write_data    [WRITES];

  initial begin
    if (!$value$plusargs("coarse=%d", coarse_start)) $fatal(1, "cestrel_loop_host: +coarse=N missing");
    if (!$value$plusargs("fine=%d", fine_start))     $fatal(1, "cestrel_loop_host: +fine=F missing");
    if (coarse_start < 0 || coarse_start > 7)        $fatal(1, "cestrel_loop_host: +coarse=%0d outside 0 to 7", coarse_start);
    if (fine_start < 0 || fine_start > 143)          $fatal(1, "cestrel_loop_host: +fine=%0d outside 0 to 143", fine_start);
    $display("host: trusted warm start at coarse %0d, f %0d", coarse_start, fine_start);

    // K keeps its reset value of 4. The trusted start goes in before the fine
    // code, because the codes are loaded two cycles after the start is written
    // and the fine code lands one cycle before that. The lock count follows,
    // because the first move comes several cycles later.
    write_address = '{4'h5, 4'h1, 4'h6, 4'h4};
    write_data    = '{8'(coarse_start), 8'h09, 8'(fine_start), 8'd2};
  end

  // REGISTER SCRIPT
  // One register is written a cycle. The first write is launched on the edge
  // that releases the internal reset. The trusted start waits for clk_ok,
  // because the lock detector is held clear while it is low and a start made
  // earlier would never declare lock.
  int edges_after_reset;
  int write_index;

  always @(posedge ckdiv or negedge rst_n)
    if (!rst_n) begin
      reg_addr          <= '0;
      reg_wdata         <= '0;
      reg_we            <= 1'b0;
      edges_after_reset <= 0;
      write_index       <= 0;
    end else begin
      reg_we <= 1'b0;
      if (edges_after_reset < 2) edges_after_reset <= edges_after_reset + 1;
      if (edges_after_reset >= 1 && write_index < WRITES && (write_index != CTRL_WRITE || clk_ok)) begin
        reg_addr    <= write_address[write_index];
        reg_wdata   <= write_data[write_index];
        reg_we      <= 1'b1;
        write_index <= write_index + 1;
        $display("host: %0.3f ns write address %0d = %0d", $realtime / 1000.0,
                 write_address[write_index], write_data[write_index]);
      end
    end

  // MONITOR
  assign fine_code = u_ctrl.fine_code;

  cestrel_loop_monitor u_monitor (
    .ckdiv       (ckdiv),
    .rst_n       (rst_n),
    .load        (u_ctrl.load),
    .move_up     (u_ctrl.move_up),
    .move_down   (u_ctrl.move_down),
    .lock        (lock),
    .fine_code   (fine_code),
    .move_toggle (move_toggle),
    .done        (done)
  );

  always @(lock) $display("host: %0.3f ns LOCK = %b", $realtime / 1000.0, lock);

endmodule
