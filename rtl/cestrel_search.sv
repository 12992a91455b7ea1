// Lock-point search over coarse and fine codes from majority-voted detector decisions.
module cestrel_search (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       start,         // one-cycle pulse, begins a new search
  input  logic       warm,          // taken with start: check the written codes first
  input  logic       cancel,
  input  logic [2:0] warm_coarse,
  input  logic [7:0] warm_fine,
  input  logic       late,          // 1 = code must rise
  output logic       load,          // one-cycle pulse, code taken at the next edge
  output logic [2:0] coarse,
  output logic [7:0] fine,
  output logic [1:0] phase,
  output logic       done,          // one-cycle pulse, coarse and fine hold the result
  output logic       fail           // one-cycle pulse, coarse and fine hold the lowest code
);

  // PHASES
  localparam logic [1:0] PHASE_SCAN = 2'd0;
  localparam logic [1:0] PHASE_FINE = 2'd1;
  localparam logic [1:0] PHASE_ROOM = 2'd2;
  localparam logic [1:0] PHASE_WARM = 2'd3;

  typedef enum logic [2:0] {
    IDLE,
    SCAN,        // lowest code, then the top of each coarse setting
    ABOVE,       // warm start one setting above the scan's choice, read at f = 0
    FINE,        // binary search in the chosen setting
    ROOM_READ,   // next setting at f = 0
    ROOM_FINE    // binary search in the next setting
  } step_t;

  localparam logic [7:0] FINE_TOP    = 8'd143;
  localparam logic [7:0] FINE_MIDDLE = 8'd71;
  localparam logic [7:0] ROOM_LIMIT  = 8'd107;   // results above this are in the top quarter
  // A step is one cycle to apply the code, three of loop latency and four
  // samples. The samples are taken on the fifth to eighth edges after the
  // issue, and the eighth edge also issues the next code.
  localparam logic [2:0] FIRST_SAMPLE = 3'd4;
  localparam logic [2:0] LAST_SAMPLE  = 3'd7;

  step_t      step;
  logic [2:0] cycle;
  logic [1:0] votes;         // "more" samples among the first three
  logic       armed;
  logic       warm_check;
  logic [2:0] saved_coarse;
  logic [7:0] saved_fine;
  logic [2:0] choice;
  logic [7:0] low;
  logic [7:0] high;
  logic [7:0] first_fine;

  logic       more;
  logic [7:0] low_next;
  logic [7:0] high_next;
  logic [7:0] middle_next;

  function automatic logic [7:0] room(input logic [7:0] value);
    return (value < FINE_TOP - value) ? value : FINE_TOP - value;
  endfunction

  // Tracking from a result within one code of an end of f meets the range end
  // on its first move and restarts the search. In the extreme settings no other
  // setting holds the lock point, so the search would repeat without end.
  function automatic logic at_range_end(input logic [2:0] setting, input logic [7:0] value);
    return (setting == 3'd0 || setting == 3'd7) && room(value) <= 8'd1;
  endfunction

  // DECISION
  // The fourth sample is the one on the deciding edge. An unknown detector
  // level reads as "less" because it only ever enters through an if.
  always_comb begin
    more = (votes == 2'd3);
    if (late) more = (votes >= 2'd2);
  end

  // BINARY STEP
  // high always reads "less" and everything below low reads "more".
  always_comb begin
    if (more) begin
      low_next  = fine + 8'd1;
      high_next = high;
    end else begin
      low_next  = low;
      high_next = fine;
    end
    middle_next = 8'((9'(low_next) + 9'(high_next)) >> 1);
  end

  // PHASE FOR STATUS
  always_comb
    case (step)
      SCAN:                 phase = warm_check ? PHASE_WARM : PHASE_SCAN;
      ABOVE:                phase = PHASE_WARM;
      FINE:                 phase = PHASE_FINE;
      ROOM_READ, ROOM_FINE: phase = PHASE_ROOM;
      default:              phase = PHASE_SCAN;
    endcase

  // SEQUENCE
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      step         <= IDLE;
      cycle        <= '0;
      votes        <= '0;
      armed        <= 1'b0;
      warm_check   <= 1'b0;
      saved_coarse <= '0;
      saved_fine   <= '0;
      choice       <= '0;
      low          <= '0;
      high         <= '0;
      first_fine   <= '0;
      load         <= 1'b0;
      coarse       <= '0;
      fine         <= '0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      load <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;

      if (start) begin
        step         <= SCAN;
        warm_check   <= warm;
        saved_coarse <= warm_coarse;
        saved_fine   <= warm_fine;
        armed        <= 1'b0;
        coarse       <= '0;
        fine         <= '0;
        load         <= 1'b1;
        cycle        <= '0;
        votes        <= '0;
      end else if (cancel) begin
        step <= IDLE;
      end else if (step != IDLE && cycle != LAST_SAMPLE) begin
        cycle <= cycle + 3'd1;
        if (cycle >= FIRST_SAMPLE && late) votes <= votes + 2'd1;
      end else if (step != IDLE) begin
        // Every outcome but the end of the search issues a new code.
        load  <= 1'b1;
        cycle <= '0;
        votes <= '0;

        case (step)
          SCAN:
            if (fine == 8'd0) begin
              armed <= more;
              fine  <= FINE_TOP;
            end else if (more || !armed) begin
              armed <= armed || more;
              if (coarse == 3'd7) begin
                step   <= IDLE;
                load   <= 1'b0;
                fail   <= 1'b1;
                coarse <= '0;
                fine   <= '0;
              end else begin
                coarse <= coarse + 3'd1;
              end
            end else begin
              choice <= coarse;
              if (warm_check && saved_coarse == coarse) begin
                step   <= IDLE;
                load   <= 1'b0;
                done   <= 1'b1;
                coarse <= saved_coarse;
                fine   <= saved_fine;
              end else if (warm_check && {1'b0, saved_coarse} == {1'b0, coarse} + 4'd1) begin
                step   <= ABOVE;
                coarse <= saved_coarse;
                fine   <= '0;
              end else begin
                step <= FINE;
                low  <= '0;
                high <= FINE_TOP;
                fine <= FINE_MIDDLE;
              end
            end

          ABOVE:
            if (more) begin
              step   <= IDLE;
              load   <= 1'b0;
              done   <= 1'b1;
              coarse <= saved_coarse;
              fine   <= saved_fine;
            end else begin
              step   <= FINE;
              coarse <= choice;
              low    <= '0;
              high   <= FINE_TOP;
              fine   <= FINE_MIDDLE;
            end

          FINE:
            if (low_next != high_next) begin
              low  <= low_next;
              high <= high_next;
              fine <= middle_next;
            end else if (low_next > ROOM_LIMIT && coarse != 3'd7) begin
              step       <= ROOM_READ;
              first_fine <= low_next;
              coarse     <= coarse + 3'd1;
              fine       <= '0;
            end else if (low_next == 8'd0 || at_range_end(coarse, low_next)) begin
              step   <= IDLE;
              load   <= 1'b0;
              fail   <= 1'b1;
              coarse <= '0;
              fine   <= '0;
            end else begin
              step <= IDLE;
              load <= 1'b0;
              done <= 1'b1;
              fine <= low_next;
            end

          ROOM_READ:
            if (more) begin
              step <= ROOM_FINE;
              low  <= '0;
              high <= FINE_TOP;
              fine <= FINE_MIDDLE;
            end else if (at_range_end(coarse - 3'd1, first_fine)) begin
              step   <= IDLE;
              load   <= 1'b0;
              fail   <= 1'b1;
              coarse <= '0;
              fine   <= '0;
            end else begin
              step   <= IDLE;
              load   <= 1'b0;
              done   <= 1'b1;
              coarse <= coarse - 3'd1;
              fine   <= first_fine;
            end

          ROOM_FINE:
            if (low_next != high_next) begin
              low  <= low_next;
              high <= high_next;
              fine <= middle_next;
            end else if (room(low_next) > room(first_fine) ? at_range_end(coarse, low_next)
                                                           : at_range_end(coarse - 3'd1, first_fine)) begin
              step   <= IDLE;
              load   <= 1'b0;
              fail   <= 1'b1;
              coarse <= '0;
              fine   <= '0;
            end else begin
              step <= IDLE;
              load <= 1'b0;
              done <= 1'b1;
              if (room(low_next) > room(first_fine)) begin
                fine <= low_next;
              end else begin
                coarse <= coarse - 3'd1;
                fine   <= first_fine;
              end
            end

          default:
            step <= IDLE;
        endcase
      end
    end

endmodule
