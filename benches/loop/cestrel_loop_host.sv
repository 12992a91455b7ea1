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
  int coarse_start;
  int fine_start;

  initial begin
    if (!$value$plusargs("coarse=%d", coarse_start)) $fatal(1, "cestrel_loop_host: +coarse=N missing");
    if (!$value$plusargs("fine=%d", fine_start))     $fatal(1, "cestrel_loop_host: +fine=F missing");
    if (coarse_start < 0 || coarse_start > 7)        $fatal(1, "cestrel_loop_host: +coarse=%0d outside 0 to 7", coarse_start);
    if (fine_start < 0 || fine_start > 143)          $fatal(1, "cestrel_loop_host: +fine=%0d outside 0 to 143", fine_start);
    $display("host: trusted warm start at coarse %0d, f %0d", coarse_start, fine_start);
  end

  // PRESET
  // The closed loop starts from preset codes. Once RST_N is released and CLKOK
  // is settled, the reset and clock synchronisers are set through, the start codes
  // and lock count are put in their registers and a trusted start is left
  // pending, so the start loads on the next CKDIV edge instead of the seventh.
  assign reg_addr  = '0;
  assign reg_wdata = '0;
  assign reg_we    = 1'b0;

  // CLKOK counts as settled at a falling CKDIV edge where it is high and has not
  // fallen since the edge before. The first CKDIV pulse into a discharged clock
  // detector can raise CLKOK for about a nanosecond only (ff_cold), and a preset
  // taken then is undone by the loss that follows.
  bit clk_ok_fell;

  always @(negedge clk_ok) clk_ok_fell = 1'b1;

  initial begin
    bit settled;
    settled = 1'b0;
    while (!settled) begin
      @(negedge ckdiv);
      settled = rst_n === 1'b1 && clk_ok === 1'b1 && !clk_ok_fell;
      clk_ok_fell = 1'b0;
    end
    {u_ctrl.u_reset_sync.sync_n, u_ctrl.u_reset_sync.stage} = 2'b11;
    {u_ctrl.u_lock_clear.sync_n, u_ctrl.u_lock_clear.stage} = 2'b11;
    {u_ctrl.u_clock_hold.sync_n, u_ctrl.u_clock_hold.stage} = 2'b11;
    {u_ctrl.u_clock_sync.out, u_ctrl.u_clock_sync.stage}    = 2'b11;
    u_ctrl.u_regs.coarse_set        = 3'(coarse_start);
    u_ctrl.u_regs.fine_set          = 8'(fine_start);
    u_ctrl.u_regs.lock_count        = 5'd2;
    u_ctrl.u_sequencer.trusted_held = 1'b1;
    $display("host: %0.3f ns preset coarse %0d, f %0d, lock count 2", $realtime / 1000.0, coarse_start, fine_start);
  end

  // MONITOR
  assign fine_code = u_ctrl.fine_code;

  cestrel_loop_monitor u_monitor (
    .ckdiv       (ckdiv),
    .rst_n       (rst_n),
    .load        (u_ctrl.load),
    .late        (late),
    .move_up     (u_ctrl.move_up),
    .move_down   (u_ctrl.move_down),
    .lock        (lock),
    .fine_code   (fine_code),
    .move_toggle (move_toggle),
    .done        (done)
  );

  always @(lock) $display("host: %0.3f ns LOCK = %b", $realtime / 1000.0, lock);

endmodule
