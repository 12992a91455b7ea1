// Register block on the ckdiv-synchronous port.
module cestrel_regs (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       clock_ok,       // 0 while the clock is reported lost, synchronised to clk
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  // STATUS IN
  input  logic       lock,
  input  logic       lost,
  input  logic       cal_fail,
  input  logic [2:0] state,
  input  logic [2:0] coarse_code,
  input  logic [7:0] fine_code,

  // CONTROL OUT
  output logic       enable,
  output logic       manual,
  output logic       trusted_start,  // one-cycle pulse
  output logic       warm_start,     // one-cycle pulse
  output logic       restart,        // one-cycle pulse
  output logic       code_write,     // one-cycle pulse
  output logic [2:0] coarse_set,
  output logic [7:0] fine_set,
  output logic [3:0] k,
  output logic [4:0] lock_count
);

  // ADDRESS MAP
  localparam logic [3:0] ADDR_IDENT      = 4'h0;
  localparam logic [3:0] ADDR_CTRL       = 4'h1;
  localparam logic [3:0] ADDR_STATUS     = 4'h2;
  localparam logic [3:0] ADDR_K          = 4'h3;
  localparam logic [3:0] ADDR_LOCK_COUNT = 4'h4;
  localparam logic [3:0] ADDR_COARSE_SET = 4'h5;
  localparam logic [3:0] ADDR_FINE_SET   = 4'h6;
  localparam logic [3:0] ADDR_COARSE     = 4'h7;
  localparam logic [3:0] ADDR_FINE       = 4'h8;

  localparam logic [7:0] IDENT = 8'hCE;

  // LIMITS
  localparam logic [7:0] K_MIN          = 8'd1;
  localparam logic [7:0] K_MAX          = 8'd8;
  localparam logic [7:0] LOCK_COUNT_MIN = 8'd2;
  localparam logic [7:0] LOCK_COUNT_MAX = 8'd16;
  localparam logic [7:0] FINE_TOP       = 8'd143;

  logic loss_sticky;
  logic clock_seen;
  logic write_ctrl;
  logic write_status;

  assign write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
  assign write_status = reg_we && reg_addr == ADDR_STATUS;

  // WRITES
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable        <= 1'b1;
      manual        <= 1'b0;
      trusted_start <= 1'b0;
      warm_start    <= 1'b0;
      restart       <= 1'b0;
      code_write    <= 1'b0;
      coarse_set    <= '0;
      fine_set      <= '0;
      k             <= 4'd4;
      lock_count    <= 5'd8;
    end else begin
      trusted_start <= write_ctrl && reg_wdata[3];
      warm_start    <= write_ctrl && reg_wdata[2];
      restart       <= write_ctrl && reg_wdata[1];
      code_write    <= reg_we && (reg_addr == ADDR_COARSE_SET || reg_addr == ADDR_FINE_SET);

      if (write_ctrl) begin
        enable <= reg_wdata[0];
        manual <= reg_wdata[4];
      end

      if (reg_we && reg_addr == ADDR_K) begin
        if (reg_wdata < K_MIN)      k <= K_MIN[3:0];
        else if (reg_wdata > K_MAX) k <= K_MAX[3:0];
        else                        k <= reg_wdata[3:0];
      end

      if (reg_we && reg_addr == ADDR_LOCK_COUNT) begin
        if (reg_wdata < LOCK_COUNT_MIN)      lock_count <= LOCK_COUNT_MIN[4:0];
        else if (reg_wdata > LOCK_COUNT_MAX) lock_count <= LOCK_COUNT_MAX[4:0];
        else                                 lock_count <= reg_wdata[4:0];
      end

      if (reg_we && reg_addr == ADDR_COARSE_SET) coarse_set <= reg_wdata[2:0];

      if (reg_we && reg_addr == ADDR_FINE_SET)
        fine_set <= (reg_wdata > FINE_TOP) ? FINE_TOP : reg_wdata;
    end

  // STICKY LOSS OF LOCK
  // The clock flag counts only once it has been high since reset, because the
  // synchroniser holds it low for the first edges after every reset. A clock
  // stop with no CKDIV edge sets the bit on the third edge after the clock returns.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)      clock_seen <= 1'b0;
    else if (clock_ok) clock_seen <= 1'b1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                               loss_sticky <= 1'b0;
    else if ((clock_seen && !clock_ok) || lost) loss_sticky <= 1'b1;
    else if (write_status && reg_wdata[1])      loss_sticky <= 1'b0;

  // READS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) reg_rdata <= '0;
    else
      case (reg_addr)
        ADDR_IDENT:      reg_rdata <= IDENT;
        ADDR_CTRL:       reg_rdata <= {3'b000, manual, 3'b000, enable};
        ADDR_STATUS:     reg_rdata <= {1'b0, state, 1'b0, cal_fail, loss_sticky, lock};
        ADDR_K:          reg_rdata <= {4'h0, k};
        ADDR_LOCK_COUNT: reg_rdata <= {3'b000, lock_count};
        ADDR_COARSE_SET: reg_rdata <= {5'b00000, coarse_set};
        ADDR_FINE_SET:   reg_rdata <= fine_set;
        ADDR_COARSE:     reg_rdata <= {5'b00000, coarse_code};
        ADDR_FINE:       reg_rdata <= fine_code;
        default:         reg_rdata <= '0;
      endcase

endmodule
