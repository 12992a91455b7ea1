// Loop state: start requests, search hand-over, tracking, manual codes and calibration failure.
module cestrel_sequencer (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       clock_ok,      // synchronised to clk
  input  logic       enable,
  input  logic       manual,
  input  logic       trusted_start,
  input  logic       warm_start,
  input  logic       restart,
  input  logic       code_write,
  input  logic       lost,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [1:0] search_phase,
  output logic [2:0] state,
  output logic       search_start,  // one-cycle pulse
  output logic       search_warm,
  output logic       search_cancel,
  output logic       load,          // one-cycle pulse, codes taken at the next edge
  output logic       from_search,   // load takes the search's codes, else the registers'
  output logic       run,           // filter and lock detector active
  output logic       start,         // lock detector restarts its history
  output logic       cal_fail
);

  // STATE CODES
  localparam logic [2:0] STATE_IDLE   = 3'd0;
  localparam logic [2:0] STATE_TRACK  = 3'd1;
  localparam logic [2:0] STATE_MANUAL = 3'd2;
  localparam logic [2:0] STATE_SCAN   = 3'd3;   // search phases follow as 4 to 6
  localparam logic [2:0] STATE_FAIL   = 3'd7;

  typedef enum logic [2:0] {
    MODE_IDLE,
    MODE_WAIT,     // search requested, waiting for a running clock
    MODE_SEARCH,
    MODE_TRACK,
    MODE_MANUAL,
    MODE_FAIL
  } mode_t;

  // Kept binary, so that the mapping of the unused codes survives synthesis.
  (* fsm_encoding = "none" *) mode_t mode;
  mode_t mode_now;
  mode_t mode_next;
  logic  enable_last;
  logic  load_next;
  logic  from_search_next;
  logic  search_start_next;
  logic  search_warm_next;

  logic       trusted_held;
  logic       warm_held;
  logic       restart_held;
  logic       trusted_request;
  logic       warm_request;
  logic       restart_request;
  logic       accept;
  logic       hold;
  logic [2:0] trusted_age;     // taken one, two or three edges ago
  logic [2:0] warm_age;
  logic [2:0] restart_age;

  // UNUSED MODE CODES
  // A mode register upset into a code that no transition leads to continues
  // as MODE_WAIT, so the search starts again once the clock is reported.
  always_comb
    case (mode)
      MODE_IDLE, MODE_WAIT, MODE_SEARCH, MODE_TRACK, MODE_MANUAL, MODE_FAIL: mode_now = mode;
      default:                                                             mode_now = MODE_WAIT;
    endcase

  // HELD REQUESTS
  // A start request that arrives while the clock is reported lost is held
  // until the clock is back. After a stop the synchroniser still shows the
  // clock present for two edges, three if its first flop resolves late, so a
  // start taken within three edges before the loss shows is held again and
  // taken once more when the clock is back. Manual codes or ENABLE low drop it.
  assign trusted_request = trusted_start || trusted_held;
  assign warm_request    = warm_start || warm_held;
  assign restart_request = restart || restart_held;
  assign accept          = enable && !manual && clock_ok;
  assign hold            = enable && !manual && !clock_ok;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trusted_held <= 1'b0;
      warm_held    <= 1'b0;
      restart_held <= 1'b0;
      trusted_age  <= '0;
      warm_age     <= '0;
      restart_age  <= '0;
    end else begin
      trusted_held <= hold && (trusted_request || trusted_age != 3'd0);
      warm_held    <= hold && (warm_request || warm_age != 3'd0);
      restart_held <= hold && (restart_request || restart_age != 3'd0);
      trusted_age  <= {trusted_age[1:0], accept && trusted_request};
      warm_age     <= {warm_age[1:0], accept && !trusted_request && warm_request};
      restart_age  <= {restart_age[1:0], accept && !trusted_request && !warm_request && restart_request};
    end

  // NEXT MODE
  // A stopped clock holds every running mode in MODE_WAIT, so the search
  // starts again when the clock detector reports the clock back.
  always_comb begin
    mode_next         = mode_now;
    load_next         = 1'b0;
    from_search_next  = from_search;
    search_start_next = 1'b0;
    search_warm_next  = search_warm;

    if (!enable) begin
      mode_next = MODE_IDLE;
    end else if (manual) begin
      if (mode_now != MODE_MANUAL || code_write) begin
        load_next        = 1'b1;
        from_search_next = 1'b0;
      end
      mode_next = MODE_MANUAL;
    end else if (!clock_ok) begin
      if (mode_now != MODE_IDLE || !enable_last) mode_next = MODE_WAIT;
    end else if (trusted_request) begin
      mode_next        = MODE_TRACK;
      load_next        = 1'b1;
      from_search_next = 1'b0;
    end else if (warm_request) begin
      mode_next         = MODE_SEARCH;
      search_start_next = 1'b1;
      search_warm_next  = 1'b1;
    end else if (restart_request || !enable_last || mode_now == MODE_WAIT || (mode_now == MODE_TRACK && lost)) begin
      mode_next         = MODE_SEARCH;
      search_start_next = 1'b1;
      search_warm_next  = 1'b0;
    end else if (mode_now == MODE_MANUAL) begin
      mode_next = MODE_IDLE;
    end else if (mode_now == MODE_SEARCH && search_done) begin
      mode_next        = MODE_TRACK;
      load_next        = 1'b1;
      from_search_next = 1'b1;
    end else if (mode_now == MODE_SEARCH && search_fail) begin
      mode_next        = MODE_FAIL;
      load_next        = 1'b1;
      from_search_next = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      mode         <= MODE_WAIT;
      enable_last  <= 1'b1;
      load         <= 1'b0;
      from_search  <= 1'b0;
      search_start <= 1'b0;
      search_warm  <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      mode         <= mode_next;
      enable_last  <= enable;
      load         <= load_next;
      from_search  <= from_search_next;
      search_start <= search_start_next;
      search_warm  <= search_warm_next;
      cal_fail     <= (mode_next == MODE_FAIL);
    end

  always_comb
    case (mode_now)
      MODE_TRACK:  state = STATE_TRACK;
      MODE_MANUAL: state = STATE_MANUAL;
      MODE_WAIT:   state = STATE_SCAN;
      MODE_SEARCH: state = STATE_SCAN + {1'b0, search_phase};
      MODE_FAIL:   state = STATE_FAIL;
      default:     state = STATE_IDLE;
    endcase

  assign search_cancel = (mode_now != MODE_SEARCH);
  assign run           = (mode_now == MODE_TRACK);
  assign start         = run && load;

endmodule
