// Lock from reset on the model: the search of the logic, then tracking, with a trace by CKDIV cycle.
`timescale 1ps/1fs
module tb_lock_from_reset;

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

  real   period;
  int    hold_cycles;
  int    max_cycles;
  int    trace;
  string trace_path;
  real   reset_ps;
  real   lock_ps;
  int    cycles;
  int    held;

  // TRACE
  // One line a rising CKDIV edge: time from reset, code, LOCK and the latest OUT90 - OUT0 - T/4.
  always @(posedge ckdiv)
    if (rst_n)
      $fdisplay(trace, "%0.3f %0d %0d %0d %0d %0.4f", ($realtime - reset_ps) / 1000.0, coarse, fine, lock,
                cal_fail, quarter_ps - period / 4.0);

  initial begin
    if (!$value$plusargs("period_ps=%f", period))      $fatal(1, "tb_lock_from_reset: +period_ps=P missing");
    if (!$value$plusargs("hold=%d", hold_cycles))      $fatal(1, "tb_lock_from_reset: +hold=N missing");
    if (!$value$plusargs("max_cycles=%d", max_cycles)) $fatal(1, "tb_lock_from_reset: +max_cycles=N missing");
    if (!$value$plusargs("trace=%s", trace_path))      $fatal(1, "tb_lock_from_reset: +trace=FILE missing");
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "tb_lock_from_reset: cannot open %0s", trace_path);

    model.clock_start(period);
    repeat (40) @(posedge ckp);
    reset_ps = $realtime;
    rst_n = 1'b1;

    // LOCK, THEN HOLD
    cycles = 0;
    held = 0;
    lock_ps = -1.0;
    while (held < hold_cycles && cycles < max_cycles && !cal_fail) begin
      @(posedge ckdiv);
      cycles++;
      if (lock && lock_ps < 0.0) lock_ps = $realtime;
      held = lock ? held + 1 : 0;
      if (!lock) lock_ps = -1.0;
    end

    $display("locked = %0d", held >= hold_cycles);
    $display("cal_fail = %0d", cal_fail);
    if (held >= hold_cycles) begin
      $display("lock_ns = %0.3f", (lock_ps - reset_ps) / 1000.0);
      $display("lock_coarse = %0d", coarse);
      $display("lock_fine = %0d", fine);
    end
    $display("violations = %0d", violations);
    $fclose(trace);
    $finish;
  end

endmodule
