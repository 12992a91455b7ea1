// Cestrel control logic: register port, search, loop filter, code tracking and lock detection.
module cestrel_ctrl (
  input  logic       ckdiv,
  input  logic       rst_n,
  input  logic       late,
  input  logic       clk_ok,

  // REGISTER PORT
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  // LINE CODE
  output logic [7:0] coarse_sel,
  output logic [7:0] bank,
  output logic       fine_on,
  output logic       fine_off,
  output logic       fine_vfine,
  output logic [3:0] dac_gray,

  // STATUS
  output logic       lock,
  output logic       cal_fail
);

  logic       reset_n;
  logic       lock_clear_n;   // asynchronous clear of the lock detector
  logic       clock_held_n;   // low from a clock loss until the clock is back
  logic       clock_ok;       // synchronised clock flag

  logic       enable;
  logic       manual;
  logic       trusted_start;
  logic       warm_start;
  logic       restart;
  logic       code_write;
  logic [2:0] coarse_set;
  logic [7:0] fine_set;
  logic [3:0] k;
  logic [4:0] lock_count;

  logic [2:0] state;
  logic       load;
  logic       from_search;
  logic       run;
  logic       start;

  logic       search_start;
  logic       search_warm;
  logic       search_cancel;
  logic       search_load;
  logic [2:0] search_coarse;
  logic [7:0] search_fine;
  logic [1:0] search_phase;
  logic       search_done;
  logic       search_fail;

  logic       line_load;
  logic [2:0] line_coarse;
  logic [7:0] line_fine;

  logic       move_up;
  logic       move_down;
  logic       busy;
  logic       lost;
  logic [2:0] coarse_code;
  logic [7:0] fine_code;

  // RESETS
  cestrel_reset_sync u_reset_sync (
    .clk     (ckdiv),
    .clear_n (rst_n),
    .sync_n  (reset_n)
  );

  // A stopped clock clears LOCK through this clear with no clock edge needed.
  cestrel_reset_sync u_lock_clear (
    .clk     (ckdiv),
    .clear_n (rst_n & clk_ok),
    .sync_n  (lock_clear_n)
  );

  // CLOCK FLAG
  // CLKOK can fall a few ps before a CKDIV edge while CKDIV still runs, so the
  // sequencer and the sticky bit see it only through the synchroniser. The hold
  // falls at once and stays low until the second edge with CLKOK high, so a
  // stop with no further CKDIV edge still reaches them when the clock returns.
  // It repeats the lock detector's clear in flops of its own, so that the
  // clear net drives nothing but asynchronous clears.
  cestrel_reset_sync u_clock_hold (
    .clk     (ckdiv),
    .clear_n (rst_n & clk_ok),
    .sync_n  (clock_held_n)
  );

  cestrel_sync u_clock_sync (
    .clk     (ckdiv),
    .reset_n (reset_n),
    .in      (clock_held_n),
    .out     (clock_ok)
  );

  // REGISTERS
  cestrel_regs u_regs (
    .clk           (ckdiv),
    .reset_n       (reset_n),
    .clock_ok      (clock_ok),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (reg_rdata),
    .lock          (lock),
    .lost          (lost),
    .cal_fail      (cal_fail),
    .state         (state),
    .coarse_code   (coarse_code),
    .fine_code     (fine_code),
    .enable        (enable),
    .manual        (manual),
    .trusted_start (trusted_start),
    .warm_start    (warm_start),
    .restart       (restart),
    .code_write    (code_write),
    .coarse_set    (coarse_set),
    .fine_set      (fine_set),
    .k             (k),
    .lock_count    (lock_count)
  );

  // SEQUENCER
  cestrel_sequencer u_sequencer (
    .clk           (ckdiv),
    .reset_n       (reset_n),
    .clock_ok      (clock_ok),
    .enable        (enable),
    .manual        (manual),
    .trusted_start (trusted_start),
    .warm_start    (warm_start),
    .restart       (restart),
    .code_write    (code_write),
    .lost          (lost),
    .search_done   (search_done),
    .search_fail   (search_fail),
    .search_phase  (search_phase),
    .state         (state),
    .search_start  (search_start),
    .search_warm   (search_warm),
    .search_cancel (search_cancel),
    .load          (load),
    .from_search   (from_search),
    .run           (run),
    .start         (start),
    .cal_fail      (cal_fail)
  );

  // SEARCH
  cestrel_search u_search (
    .clk         (ckdiv),
    .reset_n     (reset_n),
    .start       (search_start),
    .warm        (search_warm),
    .cancel      (search_cancel),
    .warm_coarse (coarse_set),
    .warm_fine   (fine_set),
    .late        (late),
    .load        (search_load),
    .coarse      (search_coarse),
    .fine        (search_fine),
    .phase       (search_phase),
    .done        (search_done),
    .fail        (search_fail)
  );

  // CODE SOURCE
  // Register codes win when both load in one cycle, so a trusted warm start
  // takes over from a running search at once.
  assign line_load   = load || search_load;
  assign line_coarse = (load && !from_search) ? coarse_set : search_coarse;
  assign line_fine   = (load && !from_search) ? fine_set   : search_fine;

  // LOOP FILTER
  cestrel_filter u_filter (
    .clk       (ckdiv),
    .reset_n   (reset_n),
    .run       (run),
    .hold      (busy || line_load),
    .late      (late),
    .k         (k),
    .move_up   (move_up),
    .move_down (move_down)
  );

  // CODE TRACKING
  cestrel_track u_track (
    .clk         (ckdiv),
    .reset_n     (reset_n),
    .load        (line_load),
    .load_coarse (line_coarse),
    .load_fine   (line_fine),
    .move_up     (move_up),
    .move_down   (move_down),
    .coarse_code (coarse_code),
    .fine_code   (fine_code),
    .busy        (busy),
    .coarse_sel  (coarse_sel),
    .bank        (bank),
    .fine_on     (fine_on),
    .fine_off    (fine_off),
    .fine_vfine  (fine_vfine),
    .dac_gray    (dac_gray)
  );

  // LOCK DETECTION
  cestrel_lockdet u_lockdet (
    .clk        (ckdiv),
    .clear_n    (lock_clear_n),
    .run        (run),
    .start      (start),
    .move_up    (move_up),
    .move_down  (move_down),
    .fine_code  (fine_code),
    .lock_count (lock_count),
    .lock       (lock),
    .lost       (lost)
  );

endmodule
