`timescale 1ps/1fs
// Cestrel real-number model closed around the control logic, with the input clock, drift and detector controls of a testbench.
module cestrel_model (
  // REGISTER PORT AND STATUS
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       cal_fail,
  output logic       ckdiv,

  // CLOCKS
  output logic       ckp,
  output logic       out0,
  output logic       out90,

  // MEASUREMENTS
  output logic [2:0] coarse,          // line code as the logic drives it
  output logic [7:0] fine,
  output logic       late,
  output logic       clk_ok,
  output real        period_ps,       // input period, 0 while stopped
  output real        drift,
  output real        out0_rise_ps,
  output real        out90_rise_ps,
  output real        quarter_ps,      // OUT90 - OUT0 of one ck0 edge
  output int         quarter_count,   // rises after quarter_ps is updated
  output int         violations       // failed model assertions
);

  import cestrel_model_params::*;

  // PARAMETERS AND SEED
  string params_path;
  int    detector_stuck = -1;

  initial begin
    if (!$value$plusargs("cestrel_params=%s", params_path)) $fatal(1, "model: +cestrel_params=FILE not given");
    if (!$value$plusargs("cestrel_seed=%d", noise_seed)) $fatal(1, "model: +cestrel_seed=N not given");
    load(params_path);
    $display("model: parameters %s, seed %0d", params_path, noise_seed);
  end

  assign violations = cestrel_model_params::violations;

  // INPUT CLOCK
  bit running = 1'b0;

  initial begin
    ckp       = 1'b0;
    period_ps = 0.0;
    drift     = 0.0;
  end

  always begin
    wait (running && loaded);
    ckp = 1'b1;
    #(period_ps / 2.0);
    ckp = 1'b0;
    #(period_ps / 2.0);
  end

  task automatic clock_start(input real period);
    period_ps = period;
    running   = 1'b1;
  endtask

  task automatic clock_stop;
    running = 1'b0;
    wait (ckp == 1'b0);
    period_ps = 0.0;
  endtask

  task automatic set_period(input real period);
    period_ps = period;
  endtask

  // DRIFT
  task automatic set_drift(input real value);
    drift = value;
  endtask

  // Linear ramp in steps of one nanosecond.
  task automatic ramp_drift(input real target, input real over_ps);
    real start;
    int  steps;
    start = drift;
    steps = (over_ps < 1000.0) ? 1 : int'($ceil(over_ps / 1000.0));
    // The last step lands on the target itself, because callers compare drift with it.
    for (int i = 1; i <= steps; i++) begin
      #(over_ps / steps);
      drift = (i == steps) ? target : start + (target - start) * i / steps;
    end
  endtask

  task automatic set_detector_stuck(input int level);
    detector_stuck = level;
  endtask

  // Segment delay and master period that put the lock point at a given code.
  function automatic real segment_delay_ps(input int coarse_setting, input real fine_code);
    return segment_ps(coarse_setting, fine_code, drift);
  endfunction

  function automatic real lock_period_ps(input int coarse_setting, input real fine_code);
    return 4.0 * segment_ps(coarse_setting, fine_code, drift) - pd_offset_ps * (1.0 + drift);
  endfunction

  // ANALOG BLOCKS
  logic       ck0;
  logic       ck_master;
  logic       ck_slave;
  logic       ck_ref;
  logic       ck_div;
  logic       ck_out0;
  logic       ck_replica;
  logic [4:0] master;            // master line taps, master[4] is ckd
  logic       ck90;

  logic [7:0] coarse_sel;
  logic [7:0] bank;
  logic       fine_on;
  logic       fine_off;
  logic       fine_vfine;
  logic [3:0] dac_gray;

  logic [7:0] sel;
  logic [7:0] bank_line;
  logic       on_line;
  logic       off_line;
  int         exchanges;
  real        fine_from;
  real        fine_to;
  real        fine_since_ps;

  cestrel_model_inbuf u_inbuf (.ckp(ckp), .drift(drift), .ck0(ck0));

  cestrel_model_fanout u_fan_master (.in(ck0), .drift(drift), .out(ck_master));
  cestrel_model_fanout u_fan_slave  (.in(ck0), .drift(drift), .out(ck_slave));
  cestrel_model_fanout u_fan_ref    (.in(ck0), .drift(drift), .out(ck_ref));
  cestrel_model_fanout u_fan_div    (.in(ck0), .drift(drift), .out(ck_div));
  cestrel_model_fanout u_fan_out0   (.in(ck0), .drift(drift), .out(ck_out0));

  cestrel_model_pdreplica u_replica (.in(ck_master), .drift(drift), .out(ck_replica));

  assign master[0] = ck_replica;

  for (genvar i = 0; i < 4; i++) begin : g_master
    cestrel_model_segment u_segment (
      .in(master[i]), .drift(drift), .sel(sel), .bank(bank_line),
      .fine_from(fine_from), .fine_to(fine_to), .fine_since_ps(fine_since_ps),
      .exchanges(exchanges), .out(master[i+1])
    );
  end

  cestrel_model_segment u_slave (
    .in(ck_slave), .drift(drift), .sel(sel), .bank(bank_line),
    .fine_from(fine_from), .fine_to(fine_to), .fine_since_ps(fine_since_ps),
    .exchanges(exchanges), .out(ck90)
  );

  cestrel_model_pd u_pd (
    .ck_ref(ck_ref), .ckd(master[4]), .ckdiv(ckdiv), .drift(drift), .stuck(detector_stuck),
    .fine_from(fine_from), .fine_to(fine_to), .fine_since_ps(fine_since_ps), .late(late)
  );

  cestrel_model_div8 u_div8 (.ck_div(ck_div), .ckdiv(ckdiv));

  cestrel_model_clkdet u_clkdet (.ckdiv(ckdiv), .clk_ok(clk_ok));

  cestrel_model_codebuf u_codebuf (
    .ckdiv(ckdiv), .coarse_sel(coarse_sel), .bank(bank), .fine_on(fine_on), .fine_off(fine_off),
    .sel(sel), .bank_line(bank_line), .on_line(on_line), .off_line(off_line), .exchanges(exchanges)
  );

  cestrel_model_dac u_dac (
    .dac_gray(dac_gray), .fine_vfine(fine_vfine), .on_line(on_line), .off_line(off_line),
    .fine_from(fine_from), .fine_to(fine_to), .fine_since_ps(fine_since_ps)
  );

  cestrel_model_outbuf u_out90 (.in(ck90), .drift(drift), .out(out90));
  cestrel_model_outbuf u_out0  (.in(ck_out0), .drift(drift), .out(out0));

  // CONTROL LOGIC
  cestrel_ctrl u_ctrl (
    .ckdiv      (ckdiv),
    .rst_n      (rst_n),
    .late       (late),
    .clk_ok     (clk_ok),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_we     (reg_we),
    .reg_rdata  (reg_rdata),
    .coarse_sel (coarse_sel),
    .bank       (bank),
    .fine_on    (fine_on),
    .fine_off   (fine_off),
    .fine_vfine (fine_vfine),
    .dac_gray   (dac_gray),
    .lock       (lock),
    .cal_fail   (cal_fail)
  );

  // LINE CODE
  function automatic int ones(input logic [7:0] lines);
    int count = 0;
    for (int i = 0; i < 8; i++) count += (lines[i] === 1'b1);
    return count;
  endfunction

  function automatic int dac_code(input logic [3:0] value);
    logic [3:0] result;
    result[3] = value[3];
    for (int i = 2; i >= 0; i--) result[i] = result[i+1] ^ value[i];
    return int'(result);
  endfunction

  always @(*) begin
    coarse = '0;
    for (int c = COARSE_SETTINGS - 1; c >= 0; c--) if (coarse_sel[c] === 1'b1) coarse = 3'(c);
    if (fine_on === 1'b1)       fine = 8'(16 * ones(bank) + 16);
    else if (fine_off === 1'b1) fine = 8'(16 * ones(bank));
    else                        fine = 8'(16 * ones(bank) + dac_code(dac_gray));
  end

  // OUTPUT PHASE
  initial begin
    out0_rise_ps  = 0.0;
    out90_rise_ps = 0.0;
    quarter_ps    = 0.0;
    quarter_count = 0;
  end

  always @(posedge out0) out0_rise_ps = $realtime;

  // Valid while the slave delay is under one period, which holds in lock.
  always @(posedge out90) begin
    out90_rise_ps = $realtime;
    quarter_ps    = out90_rise_ps - out0_rise_ps;
    quarter_count++;
  end

  // LOGIC OUTPUTS AFTER RESET
  bit reset_seen = 1'b0;

  // A reset held from time zero by a declaration's initial value makes no negedge in Icarus, and the flops
  // take it only on the first rising CKDIV edge, so the level is also read on that edge.
  always @(negedge rst_n) reset_seen = 1'b1;
  always @(posedge ckdiv) if (rst_n === 1'b0) reset_seen = 1'b1;

  function automatic bit known(input logic [32:0] value);
    for (int i = 0; i < 33; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  always @(ckdiv or rst_n)
    #0.001 if (reset_seen && !known({reg_rdata, coarse_sel, bank, fine_on, fine_off, fine_vfine, dac_gray, lock, cal_fail}))
      violation($sformatf("logic output unknown after reset: %b %b %b%b%b %b %b%b %b", coarse_sel, bank, fine_on,
                          fine_off, fine_vfine, dac_gray, lock, cal_fail, reg_rdata));

  // FINE CODE IN RANGE
  always @(bank or fine_on or dac_gray)
    #0.001 if (reset_seen && (fine > 8'd143 || (fine_on === 1'b1 && bank === 8'hFF)))
      violation($sformatf("fine code out of range: bank %b, on %b, DAC %b", bank, fine_on, dac_gray));

endmodule
