// Model run of the loop bench: trusted warm start from the code at which the transistor loop started.
`timescale 1ps/1fs
module tb_loop_model;

  localparam int FINE_MAX    = 143;

  logic       rst_n = 1'b1;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;
  logic [7:0] reg_rdata;
  logic       lock, cal_fail, ckdiv, ckp, out0, out90, late, clk_ok;
  logic [2:0] coarse;
  logic [7:0] fine;
  real        period_ps, drift, out0_rise_ps, out90_rise_ps, quarter_ps;
  int         quarter_count, violations;

  logic       move_toggle;
  logic       done;

  cestrel_model model (.*);

  cestrel_loop_monitor u_monitor (
    .ckdiv       (ckdiv),
    .rst_n       (rst_n),
    .load        (model.u_ctrl.load),
    .late        (late),
    .move_up     (model.u_ctrl.move_up),
    .move_down   (model.u_ctrl.move_down),
    .lock        (lock),
    .fine_code   (model.u_ctrl.fine_code),
    .move_toggle (move_toggle),
    .done        (done)
  );

  // The model run reaches its start through reset and the register writes,
  // which the transistor run presets. The line holds the lowest code before the
  // load in both, and both count their cycles from the load.
  logic [2:0] coarse_start = '0;
  logic [7:0] fine_start = '0;

  cestrel_loop_writer u_writer (
    .ckdiv        (ckdiv),
    .rst_n        (rst_n),
    .coarse_start (coarse_start),
    .fine_start   (fine_start),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_we       (reg_we)
  );

  // LOCK POINT
  // Lowest f of a setting whose master settles at or above the period, -1 if none.
  function automatic int lowest_less(input int setting, input real period);
    if (model.lock_period_ps(setting, 0) >= period) return -1;
    for (int f = 1; f <= FINE_MAX; f++)
      if (model.lock_period_ps(setting, f) >= period) return f;
    return -1;
  endfunction

  real period;
  int  max_cycles;
  int  setting;
  int  start;
  int  target;
  int  cycles;

  initial begin
    if (!$value$plusargs("period_ps=%f", period))      $fatal(1, "tb_loop_model: +period_ps=P missing");
    if (!$value$plusargs("max_cycles=%d", max_cycles)) $fatal(1, "tb_loop_model: +max_cycles=N missing");
    if (!$value$plusargs("coarse=%d", setting))        $fatal(1, "tb_loop_model: +coarse=N missing");
    if (!$value$plusargs("fine=%d", start))            $fatal(1, "tb_loop_model: +fine=F missing");
    if (setting < 0 || setting > 7)   $fatal(1, "tb_loop_model: +coarse=%0d outside 0 to 7", setting);
    if (start < 0 || start > FINE_MAX) $fatal(1, "tb_loop_model: +fine=%0d outside 0 to %0d", start, FINE_MAX);

    // The model's own lock point in the start setting is printed for the record
    // only. The run starts from the transistor loop's code, so the phase step is
    // the same in time and the model finds its own way to its lock point.
    target = lowest_less(setting, period);
    $display("model_lock_coarse = %0d", setting);
    $display("model_lock_fine = %0d", target);
    if (target > 0)
      $display("model: master at the lock code %0.3f ps over the period, at the start %0.3f ps",
               model.lock_period_ps(setting, target) - period, model.lock_period_ps(setting, start) - period);

    // START
    // Reset falls at once and rises before the first CKDIV edge, as in the transistor run.
    coarse_start = 3'(setting);
    fine_start   = 8'(start);
    rst_n = 1'b0;
    model.clock_start(period);
    @(posedge ckp);
    rst_n = 1'b1;

    cycles = 0;
    while (!done && cycles < max_cycles) begin
      @(posedge ckdiv);
      cycles++;
    end

    $display("model_locked = %0d", done);
    $display("model_violations = %0d", violations);
    $finish;
  end

endmodule
