`timescale 1ps/1fs
// Smallest use of the model: reset, a trusted warm start two codes below the lock point, lock.
module tb_model_smoke;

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

  task automatic write(input int address, input int data);
    @(negedge ckdiv);
    reg_addr  = 4'(address);
    reg_wdata = 8'(data);
    reg_we    = 1'b1;
    @(negedge ckdiv);
    reg_we    = 1'b0;
  endtask

  // Lowest f of a coarse setting whose master delay reaches the period.
  function automatic int lock_code(input int coarse_setting, input real period);
    for (int f = 0; f < 144; f++)
      if (model.lock_period_ps(coarse_setting, f) >= period) return f;
    return -1;
  endfunction

  int setting;
  int target;
  int cycles;

  initial begin
    model.clock_start(250.0);
    repeat (40) @(posedge ckp);
    rst_n = 1'b1;
    repeat (4) @(negedge ckdiv);

    setting = 0;
    while (setting < 7 && lock_code(setting, 250.0) < 2) setting++;
    target = lock_code(setting, 250.0);
    write(4'h4, 2);
    write(4'h5, setting);
    write(4'h6, target - 2);
    write(4'h1, 8'h09);

    cycles = 0;
    while (!lock && cycles < 400) begin
      @(negedge ckdiv);
      cycles++;
    end
    repeat (50) @(negedge ckdiv);

    $display("tb_model_smoke: lock %0d after %0d cycles, code %0d/%0d (lock point %0d), OUT90 - OUT0 %0.2f ps, %0d assertions",
             lock, cycles, coarse, fine, target, quarter_ps, violations);
    if (!lock || violations != 0 || coarse != setting || fine < target - 1 || fine > target + 1 || quarter_ps < 60.0 || quarter_ps > 65.0)
      $fatal(1, "tb_model_smoke failed");
    $finish;
  end

endmodule
