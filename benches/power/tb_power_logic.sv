`timescale 1ps/1fs
// Lock from reset at 4.0 GHz with the register port idle, one line a CKDIV cycle, and the nets of the logic over a window.
module tb_power_logic;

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

  localparam real PERIOD_PS = 250.0;
  localparam real SAMPLE_PS = 500.0;   // after the rising CKDIV edge, half way through the high phase

  int    cycles;
  int    window_start = -1;
  int    window_cycles = 0;
  string vcd_path;

  // Cycle 0 is sampled after the first rising CKDIV edge that follows the
  // release of reset, and the window runs from sample window_start to sample
  // window_start + window_cycles.
  task automatic sample(input int cycle);
    $display("cycle %0d time_ps %0.3f late %b lock %b cal_fail %b clk_ok %b coarse_sel %b bank %b fine_on %b fine_off %b fine_vfine %b dac_gray %b",
             cycle, $realtime, late, lock, cal_fail, clk_ok, model.coarse_sel, model.bank, model.fine_on,
             model.fine_off, model.fine_vfine, model.dac_gray);
  endtask

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "tb_power_logic: +cycles=N not given");
    if ($value$plusargs("window=%d", window_start)) begin
      if (!$value$plusargs("window_cycles=%d", window_cycles)) $fatal(1, "tb_power_logic: +window_cycles=N not given");
      if (!$value$plusargs("vcd=%s", vcd_path)) $fatal(1, "tb_power_logic: +vcd=FILE not given");
      if (window_start + window_cycles != cycles) $fatal(1, "tb_power_logic: the run must end with the window");
    end

    model.clock_start(PERIOD_PS);
    repeat (64) @(posedge ckp);
    @(negedge ckdiv);
    rst_n = 1'b1;

    for (int cycle = 0; cycle <= cycles; cycle++) begin
      @(posedge ckdiv);
      #(SAMPLE_PS);
      // Two levels, so that the dump holds the cells' pins as well as the nets,
      // because read_vcd in OpenSTA annotates pins only.
      if (cycle == window_start) begin
        $dumpfile(vcd_path);
        $dumpvars(2, model.u_ctrl);
      end
      sample(cycle);
      // The last values are written again at the end of the window, so that
      // the dump spans the whole window whether or not a net moves there.
      if (window_start >= 0 && cycle == window_start + window_cycles) begin
        $dumpall;
        $dumpflush;
      end
    end

    if (violations != 0) $fatal(1, "tb_power_logic: %0d model assertions failed", violations);
    $finish;
  end

endmodule
