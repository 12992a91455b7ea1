// Move and decision logs and end-of-run flag shared by the transistor and model runs of the loop bench.
`timescale 1ps/1ps
module cestrel_loop_monitor (
  input  logic       ckdiv,
  input  logic       rst_n,
  input  logic       load,          // start code taken at this edge
  input  logic       late,          // retimed detector decision, 1 asks for more delay
  input  logic       move_up,
  input  logic       move_down,
  input  logic       lock,
  input  logic [7:0] fine_code,
  output logic       move_toggle,
  output logic       done           // LOCK has been high for +hold cycles, after +reversals reversals in lock
);

  int    hold_cycles;
  int    reversals_wanted;
  int    moves_file;
  int    decisions_file;
  string moves_path;
  string decisions_path;

  initial begin
    move_toggle = 1'b0;
    done        = 1'b0;
    if (!$value$plusargs("hold=%d", hold_cycles)) $fatal(1, "cestrel_loop_monitor: +hold=N missing");
    if (!$value$plusargs("reversals=%d", reversals_wanted)) reversals_wanted = 0;
    // ngspice reads a name after "=" in d_cosim arguments as a parameter, so the
    // cosimulated run leaves +moves and +decisions out and logs to moves.txt and
    // decisions.txt in its folder.
    if (!$value$plusargs("moves=%s", moves_path))         moves_path = "moves.txt";
    if (!$value$plusargs("decisions=%s", decisions_path)) decisions_path = "decisions.txt";
    if (hold_cycles < 1) $fatal(1, "cestrel_loop_monitor: +hold=%0d below 1", hold_cycles);
    if (reversals_wanted < 0) $fatal(1, "cestrel_loop_monitor: +reversals=%0d below 0", reversals_wanted);
    moves_file = $fopen(moves_path, "w");
    if (moves_file == 0) $fatal(1, "cestrel_loop_monitor: cannot open %0s", moves_path);
    decisions_file = $fopen(decisions_path, "w");
    if (decisions_file == 0) $fatal(1, "cestrel_loop_monitor: cannot open %0s", decisions_path);
  end

  // Cycles count rising CKDIV edges from the one that loads the start code. A
  // move is logged at the edge that applies it, and a decision at the edge
  // where the filter takes it.
  int cycle;
  int lock_cycles;
  bit loaded;
  bit last_up;
  bit moved;
  int lock_reversals;

  always @(posedge ckdiv or negedge rst_n)
    if (!rst_n) begin
      move_toggle <= 1'b0;
      done        <= 1'b0;
      loaded      <= 1'b0;
      cycle       <= 0;
      lock_cycles <= 0;
      moved       <= 1'b0;
      lock_reversals <= 0;
    end else begin
      if (load) begin
        loaded <= 1'b1;
        cycle  <= 0;
        $display("monitor: %0.3f ns load", $realtime / 1000.0);
      end else if (loaded) begin
        cycle <= cycle + 1;
      end

      if (loaded && !load) begin
        $fdisplay(decisions_file, "%0d %0s", cycle + 1,
                  late === 1'b1 ? "more" : late === 1'b0 ? "less" : "unknown");
        $fflush(decisions_file);
      end

      if (loaded && (move_up || move_down)) begin
        move_toggle <= ~move_toggle;
        $display("monitor: %0.3f ns cycle %0d move %0s from f %0d", $realtime / 1000.0, cycle + 1,
                 move_up ? "up" : "down", fine_code);
        $fdisplay(moves_file, "%0d %0s %0d", cycle + 1, move_up ? "up" : "down", fine_code);
        $fflush(moves_file);
        moved   <= 1'b1;
        last_up <= move_up;
      end

      // REVERSALS IN LOCK
      // A reversal counts once LOCK was high before it, so the one that raises
      // LOCK does not. The hold is counted again from the last reversal wanted.
      if (!lock) begin
        lock_cycles    <= 0;
        lock_reversals <= 0;
      end else if (loaded && moved && (move_up || move_down) && move_up != last_up
                   && lock_reversals < reversals_wanted) begin
        lock_cycles    <= 0;
        lock_reversals <= lock_reversals + 1;
        $display("monitor: %0.3f ns cycle %0d reversal %0d in lock", $realtime / 1000.0, cycle + 1,
                 lock_reversals + 1);
      end else begin
        lock_cycles <= lock_cycles + 1;
      end
      if (lock && lock_reversals >= reversals_wanted && lock_cycles + 1 >= hold_cycles && !done) begin
        done <= 1'b1;
        $display("monitor: %0.3f ns LOCK held %0d cycles, %0d reversals in lock", $realtime / 1000.0,
                 hold_cycles, reversals_wanted);
      end
    end

endmodule
