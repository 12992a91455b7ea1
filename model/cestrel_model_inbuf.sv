`timescale 1ps/1fs
// Input buffer: ck0 follows the CKP crossing after the buffer delay, with the buffer's own duty cycle.
module cestrel_model_inbuf (
  input  logic ckp,
  input  real  drift,
  output logic ck0
);

  import cestrel_model_params::*;

  localparam real PERIOD_MIN_PS = 240.0;
  localparam real PERIOD_MAX_PS = 400.0;

  real rise_in_ps = -1.0;
  real last_out_ps = -1.0;

  initial ck0 = 1'b0;

  task automatic launch(input logic level, input real at_ps);
    if (at_ps <= last_out_ps) violation($sformatf("inbuf: ck0 edge at %0.3f ps out of order", at_ps));
    last_out_ps = at_ps;
    ck0 <= #(at_ps - $realtime) level;
  endtask

  // Periods are checked only between edges closer together than the clock
  // detector time-out, so a stopped and restarted clock is not a period error.
  always @(posedge ckp) begin
    if (rise_in_ps >= 0.0 && $realtime - rise_in_ps < 1000.0 * clkdet_timeout_ns
        && ($realtime - rise_in_ps < PERIOD_MIN_PS || $realtime - rise_in_ps > PERIOD_MAX_PS))
      violation($sformatf("inbuf: input period %0.3f ps outside %0.0f to %0.0f ps",
                          $realtime - rise_in_ps, PERIOD_MIN_PS, PERIOD_MAX_PS));
    rise_in_ps = $realtime;
    launch(1'b1, $realtime + inbuf_ps * (1.0 + drift));
  end

  // ck0 high time = 2 duty times the input high time
  always @(negedge ckp)
    if (rise_in_ps >= 0.0)
      launch(1'b0, $realtime + inbuf_ps * (1.0 + drift) + (2.0 * duty - 1.0) * ($realtime - rise_in_ps));

endmodule
