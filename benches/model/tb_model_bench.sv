`timescale 1ps/1fs
// Model bench runs: lock from reset, dither in lock under drift, drift covered and relock after a range end.
module tb_model_bench;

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

  localparam int  LOCK_LIMIT_CYCLES = 2000;  // ckdiv cycles from reset, well past the 2 us row
  localparam int  ROOM_FINE = 107;           // highest f kept without trying the setting above
  localparam real DRIFT_SPAN = 0.4;          // ramped at 2% a microsecond, an eighth of the fastest tracking
  localparam real DRIFT_PAST = 0.02;         // beyond the range end, then held for the relock

  // REGISTER PORT
  task automatic write(input int address, input int data);
    @(negedge ckdiv);
    reg_addr  = 4'(address);
    reg_wdata = 8'(data);
    reg_we    = 1'b1;
    @(negedge ckdiv);
    reg_we    = 1'b0;
  endtask

  // LOCK POINT OF THE MODEL
  int point_coarse, point_fine;

  task automatic find_point(input real period);
    int above;
    point_coarse = -1;
    for (int c = 0; c < 8 && point_coarse < 0; c++)
      if (model.lock_period_ps(c, 143) >= period && model.lock_period_ps(c, 0) < period)
        for (int f = 1; f < 144 && point_coarse < 0; f++)
          if (model.lock_period_ps(c, f) >= period) begin
            point_coarse = c;
            point_fine   = f;
          end
    if (point_coarse < 0) $fatal(1, "tb_model_bench: no lock point at %0.2f ps", period);

    // room step, as the search takes it
    above = -1;
    if (point_fine > ROOM_FINE && point_coarse < 7 && model.lock_period_ps(point_coarse + 1, 0) < period)
      for (int f = 1; f < 144 && above < 0; f++)
        if (model.lock_period_ps(point_coarse + 1, f) >= period) above = f;
    if (above > 0 && room(above) > room(point_fine)) begin
      point_coarse = point_coarse + 1;
      point_fine   = above;
    end
  endtask

  function automatic int room(input int code);
    return code < 143 - code ? code : 143 - code;
  endfunction

  task automatic start_locked(input real period);
    find_point(period);
    start_locked_at(point_coarse, point_fine);
  endtask

  task automatic start_locked_at(input int setting, input int code);
    point_coarse = setting;
    point_fine   = code;
    write(4'h4, 2);
    write(4'h5, point_coarse);
    write(4'h6, point_fine - 2);
    write(4'h1, 8'h09);
    for (int cycles = 0; !lock; cycles++) begin
      @(negedge ckdiv);
      if (cycles > LOCK_LIMIT_CYCLES) $fatal(1, "tb_model_bench: no lock from the trusted warm start");
    end
  endtask

  // RUNS
  string mode;
  real   nominal, period, placed, high, low, target, covered_up, covered_down, start_ps;
  int    cycles, failures, relocked, setting, lost, boundary, far;
  real   step;
  bit    ramping;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_model_bench: +mode= not given");
    if (!$value$plusargs("period=%f", nominal)) $fatal(1, "tb_model_bench: +period= not given");

    // lock point on a code or halfway between two, from the model's own curve
    period = nominal;
    if (mode == "lock_on" || mode == "lock_between") begin
      model.clock_start(nominal);
      wait (cestrel_model_params::loaded);
      find_point(nominal);
      placed = model.lock_period_ps(point_coarse, point_fine);
      if (mode == "lock_between")
        placed = (placed + model.lock_period_ps(point_coarse, point_fine - 1)) / 2.0;
      model.set_period(placed);
      period = placed;
    end else begin
      model.clock_start(nominal);
    end

    repeat (40) @(posedge ckp);
    rst_n = 1'b1;
    start_ps = $realtime;

    if (mode == "lock_on" || mode == "lock_between") begin
      // ENABLE resets to 1, so the search starts by itself
      cycles = 0;
      while (!lock && cycles < LOCK_LIMIT_CYCLES) begin
        @(negedge ckdiv);
        cycles++;
      end
      repeat (16) @(negedge ckdiv);
      // the room step may keep the setting above, so the code is judged in the setting it locked in
      point_coarse = coarse;
      point_fine = -1;
      for (int f = 0; f < 144 && point_fine < 0; f++)
        if (model.lock_period_ps(coarse, f) >= period) point_fine = f;
      if (!lock || point_fine < 0 || fine + 2 < point_fine || fine > point_fine + 1)
        $display("model_bench: lock_ns = none, locked %0d at %0d/%0d, lock point %0d/%0d", lock, coarse, fine,
                 point_coarse, point_fine);
      else
        $display("model_bench: lock_ns = %0.3f", ($realtime - start_ps) / 1000.0);
    end

    else if (mode == "dither") begin
      // drift far enough to carry the lock point three codes past the nearest bank boundary
      repeat (4) @(negedge ckdiv);
      start_locked(period);
      boundary = (point_fine % 16 < 8) ? point_fine - point_fine % 16 : point_fine - point_fine % 16 + 16;
      if (boundary < 16) boundary = 16;
      if (boundary > 128) boundary = 128;
      step = (model.segment_delay_ps(point_coarse, 143) - model.segment_delay_ps(point_coarse, 0)) / 143.0;
      // the far code's delay must clear the near side of the boundary by three mean steps, so that
      // a boundary which steps the delay back is crossed as well
      far = boundary > point_fine ? boundary : boundary - 1;
      if (boundary > point_fine)
        while (far < 143 && model.segment_delay_ps(point_coarse, far) <
               model.segment_delay_ps(point_coarse, boundary - 1) + 3.0 * step) far++;
      else
        while (far > 0 && model.segment_delay_ps(point_coarse, far) >
               model.segment_delay_ps(point_coarse, boundary) - 3.0 * step) far--;
      target = model.segment_delay_ps(point_coarse, point_fine) / model.segment_delay_ps(point_coarse, far) - 1.0;
      high = -1.0e9;
      low  = 1.0e9;
      ramping = 1'b1;
      fork
        begin
          model.ramp_drift(target, 10.0e6);
          ramping = 1'b0;
        end
        begin
          repeat (2) @(quarter_count);
          while (ramping) begin
            @(quarter_count);
            if (quarter_ps > high) high = quarter_ps;
            if (quarter_ps < low) low = quarter_ps;
          end
        end
      join
      $display("model_bench: dither_pp_ps = %0.4f, drift %0.5f, code %0d/%0d from %0d across %0d, lock %0d", high - low,
               target, coarse, fine, point_fine, boundary, lock);
    end

    else if (mode == "drift") begin
      // lock point placed at the highest f that the room rule keeps, then drift to either end
      // the setting with a neighbour on both sides whose f = 107 lies nearest the nominal period
      period = 0.0;
      for (int c = 1; c < 7; c++) begin
        placed = model.lock_period_ps(c, ROOM_FINE);
        if (placed >= 245.0 && placed <= 395.0 && (period == 0.0 || $abs(placed - nominal) < $abs(period - nominal))) begin
          period = placed;
          setting = c;
        end
      end
      if (period == 0.0) $fatal(1, "tb_model_bench: no setting puts f = %0d inside the input range", ROOM_FINE);
      model.set_period(period);
      repeat (4) @(negedge ckdiv);
      start_locked_at(setting, ROOM_FINE);
      covered_up = 0.0;
      covered_down = 0.0;
      failures = 0;
      for (int direction = 0; direction < 2; direction++) begin
        target = direction == 0 ? -DRIFT_SPAN : DRIFT_SPAN;
        fork
          model.ramp_drift(target, DRIFT_SPAN * 0.5e8);
        join_none
        while (fine > 0 && fine < 143 && lock && model.drift != target) @(negedge ckdiv);
        disable fork;
        if (direction == 0) covered_up = model.drift;
        else covered_down = model.drift;

        // a little further past the end, held there, must give a new lock inside the range
        if (model.drift != target) begin
          model.set_drift(model.drift + (direction == 0 ? -DRIFT_PAST : DRIFT_PAST));
          lost = 0;
          relocked = 0;
          for (int wait_cycles = 0; wait_cycles < LOCK_LIMIT_CYCLES && !relocked; wait_cycles++) begin
            @(negedge ckdiv);
            if (!lock) lost = 1;
            if (lost && lock && fine > 0 && fine < 143) relocked = 1;
          end
          // a relock counts only on the lock point of the setting it chose, never at two periods
          point_fine = -1;
          for (int f = 0; f < 144 && point_fine < 0; f++)
            if (model.lock_period_ps(coarse, f) >= period) point_fine = f;
          if (point_fine < 0 || fine + 2 < point_fine || fine > point_fine + 1) relocked = 0;
          $display("model_bench_relock: direction %0d, drift %0.5f, relocked %0d at %0d/%0d", direction, model.drift,
                   relocked, coarse, fine);
          if (!relocked) failures++;
        end

        model.set_drift(0.0);
        rst_n = 1'b0;
        repeat (4) @(negedge ckdiv);
        rst_n = 1'b1;
        repeat (4) @(negedge ckdiv);
        start_locked_at(setting, ROOM_FINE);
      end
      $display("model_bench: drift_to_top = %0.5f, drift_to_bottom = %0.5f, relock_failures = %0d, point %0d/%0d at %0.2f ps",
               covered_up, covered_down, failures, setting, ROOM_FINE, period);
    end

    else $fatal(1, "tb_model_bench: unknown mode %s", mode);

    $display("model_bench: assertions = %0d", violations);
    $finish;
  end

endmodule
