// Scan and hold-search controller of the ketrad array.
`timescale 1ns/1ns

module scan_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [1:0]  mode,          // 0 scan, 1 hold search, 2 host-timed scan
  input  logic [15:0] hold,          // hold in cycles, or the search ceiling
  input  logic        invert,
  input  logic [15:0] q,             // comparators of the row being read

  output logic        busy,
  output logic        done,
  output logic [8:0]  upsets,
  output logic [7:0]  upset_addr,    // {row, column}
  output logic [15:0] hold_found,
  output logic        fail_first,
  output logic        ceiling,
  output logic        holding,       // host-timed hold under way
  output logic [4:0]  ref_upsets,    // reference row misreads

  output logic [15:0] wsel,
  output logic        wsel_ref,
  output logic [15:0] wdata,
  output logic        wen,
  output logic [15:0] rsel,
  output logic        rsel_ref,
  output logic        pre_b,
  output logic        ren,
  output logic        strobe,
  output logic        en
);

  // VREF settle from the edge that raises en to the first strobe
  localparam int SETTLE_CYCLES = 128;
  localparam int MIN_HOLD      = 3;
  localparam int LAST_ROW_SPAN = 45;   // row 15 is strobed 3 * 15 cycles after row 0
  localparam int WRITE_CYCLES  = 16;   // write start to write end
  localparam int WRITE_END     = WRITE_CYCLES - 1;   // step that ends the write

  localparam logic [4:0] REFERENCE_ROW = 5'd16;   // hardened row, read after row 15

  typedef enum logic [2:0] {
    IDLE, SETTLE, WRITE, HOLD, PARK, READ, DECIDE, FINISH
  } state_t;

  state_t      state;
  logic [6:0]  count;          // write step, or {row, phase} while reading
  logic [11:0] blocks;         // settle or hold wait in blocks of 16 cycles
  logic [3:0]  tick;           // wait prescaler
  logic        armed;          // START seen low since the host-timed hold began
  logic [15:0] lower;          // last clean hold, or the result before FINISH
  logic [15:0] upper;          // latched HOLD (scan, ceiling), then first failing hold
  logic        search;
  logic        hosted;         // host-timed scan
  logic        pass;           // checkerboard polarity of the running scan
  logic        trial_failed;
  logic        bisect;
  logic        found;          // a clean trial has been seen

  // READ RELEASE
  // RSL and the mirror loads are released on the falling edge after the strobe rises. Once RSL
  // rises, the unselected '1' cells of a '1' column pull its bitline back above VREF, so the
  // comparators must have latched first. The strobe ends on the same falling edge, because
  // VREF dips while the comparators evaluate and the buffer holds VREF's average, so a
  // shorter strobe leaves VREF closer to VREF_IN at the next one.
  logic [15:0] row_select;
  logic        reference_select;
  logic        load_on;
  logic        strobe_on;
  logic        released;

  assign rsel     = row_select & {16{!released}};
  assign rsel_ref = reference_select & !released;
  assign ren      = load_on & !released;
  assign strobe   = strobe_on & !released;

  // Row and column lines repeat in pairs, so one flop drives each half.
  logic wsel_even, wsel_odd;
  logic wdata_even, wdata_odd;

  assign wsel  = {8{wsel_odd, wsel_even}};
  assign wdata = {8{wdata_odd, wdata_even}};

  // TRIAL HOLD
  logic [16:0] doubled;
  logic [16:0] middle;
  logic [15:0] trial;
  logic [15:0] first_hold;
  logic [15:0] trial_clamped;
  logic [15:0] first_clamped;

  assign doubled = {lower, 1'b0};
  assign middle  = ({1'b0, lower} + {1'b0, upper}) >> 1;

  assign trial = !search ? upper
               : bisect  ? middle[15:0]
               : !found  ? ((upper < 16'd8) ? upper : 16'd8)
               : (doubled > {1'b0, upper}) ? upper : doubled[15:0];

  assign first_hold    = (mode == 2'd1 && hold > 16'd8) ? 16'd8 : hold;
  assign trial_clamped = (trial < MIN_HOLD) ? 16'(MIN_HOLD) : trial;
  assign first_clamped = (first_hold < MIN_HOLD) ? 16'(MIN_HOLD) : first_hold;

  // WAITS
  // A wait of N cycles runs N mod 16 on the prescaler, then N / 16 blocks of 16, and leaves on
  // the edge after, so only the prescaler sees every edge of a settle, a hold or a wake.
  // The write starts later for a short hold, so that the hold itself is never stretched to
  // cover the VREF settle. Row 0 is strobed trial cycles after the write end, two cycles after
  // the hold wait ends, and SETTLE_CYCLES after a START that wakes a host-timed hold.
  logic [15:0] settle_wait;
  logic [15:0] hold_wait;
  logic [15:0] wake_wait;
  logic        wait_over;

  assign settle_wait = (first_clamped >= 16'(SETTLE_CYCLES - WRITE_CYCLES)) ? 16'd0
                     : 16'(SETTLE_CYCLES - WRITE_CYCLES) - first_clamped;
  assign hold_wait   = trial_clamped - 16'(MIN_HOLD);
  assign wake_wait   = 16'(SETTLE_CYCLES - 3);
  assign wait_over   = (tick == '0) && (blocks == '0);

  // VREF ENABLE
  // en rises exactly SETTLE_CYCLES before row 0's strobe and stays low through a longer hold.
  // From a write step the strobe is 15 - step + trial cycles away, and from a hold edge that sees
  // the prescaler at 14 in block 7 it is 14 + 16 * 7 + 2 cycles away.
  logic write_wake, hold_wake, trial_short, trial_near;
  assign write_wake  = !hosted && (16'(count[3:0]) + 16'(SETTLE_CYCLES - WRITE_END) >= trial_clamped);
  assign hold_wake   = (tick == 4'd14) && (blocks == 12'd7);
  assign trial_short = trial_clamped <= 16'(SETTLE_CYCLES - WRITE_END);
  assign trial_near  = trial_clamped <= 16'(SETTLE_CYCLES);

  // ROW COMPARE
  // The reference row holds row 0's pattern, which its even row number selects.
  logic [4:0]  row;
  logic [1:0]  phase;
  logic        reference_read;
  logic [15:0] expected;
  logic [15:0] mismatch;
  logic [4:0]  mismatch_count;
  logic [3:0]  first_column;
  logic [9:0]  upsets_sum;
  logic [5:0]  ref_upsets_sum;

  assign row            = count[6:2];
  assign phase          = count[1:0];
  assign reference_read = (row == REFERENCE_ROW);

  assign expected = (row[0] ? 16'h5555 : 16'haaaa) ^ {16{pass}};
  assign mismatch = q ^ expected;

  always_comb begin
    mismatch_count = '0;
    for (int c = 0; c < 16; c++)
      mismatch_count = mismatch_count + 5'(mismatch[c]);
  end

  always_comb begin
    first_column = '0;
    for (int c = 15; c >= 0; c--)
      if (mismatch[c])
        first_column = 4'(c);
  end

  assign upsets_sum     = {1'b0, upsets} + {5'd0, mismatch_count};
  assign ref_upsets_sum = {1'b0, ref_upsets} + {1'b0, mismatch_count};

  // SEARCH STEP
  logic        scan_failed;
  logic        trial_clean;
  logic [15:0] next_lower;
  logic [15:0] next_upper;
  logic        narrow;

  assign scan_failed = (upsets != '0);
  assign trial_clean = !trial_failed && !scan_failed;

  always_comb begin
    next_lower = lower;
    next_upper = upper;
    if (trial_clean)
      next_lower = trial;
    else
      next_upper = trial;
  end

  assign narrow = (next_upper - next_lower) <= 16'd1;

  // MARGIN
  // Row 15 floats H + 45 cycles, and a quarter of that is kept as margin.
  logic [17:0] span;
  logic [17:0] kept;

  assign span = 18'(lower) + 18'(LAST_ROW_SPAN);
  assign kept = (span + (span << 1)) >> 2;

  // CLOCK GATES
  // Only the sequencer's own registers see every edge. Each other group is clocked through the
  // kit's clock gate on the cycles where its block below can load it, so an assignment added in
  // another state needs its enable widened too.
  logic row_done;
  logic result_enable, upset_enable, read_enable, write_enable;
  logic result_clk, upset_clk, read_clk, write_clk;

  logic sequence_enable, sequence_clk;
  logic wake_start;

  assign row_done   = (state == READ) && (phase != 2'd1) && (phase != 2'd2);
  assign wake_start = (state == PARK) && start && armed;

  // The sequencer sleeps in IDLE until START, through a wait except once a block, and in PARK
  // once START has been seen low.
  always_comb begin
    case (state)
      IDLE:    sequence_enable = start;
      SETTLE:  sequence_enable = (tick == '0);
      HOLD:    sequence_enable = (tick == '0) || hold_wake;
      PARK:    sequence_enable = start || !armed;
      default: sequence_enable = 1'b1;
    endcase
  end

  assign result_enable = (state == IDLE && start) || state == DECIDE || state == FINISH
                       || (row_done && reference_read) || (state == PARK && busy) || wake_start;
  assign upset_enable  = (state == IDLE && start) || (state == SETTLE && wait_over) || row_done;
  assign read_enable   = (state == READ);
  assign write_enable  = (state == SETTLE && wait_over) || state == WRITE
                       || ((state == HOLD || state == PARK) && wen);

  sg13g2_lgcp_1 sequence_gate (.CLK(clk), .GATE(sequence_enable), .GCLK(sequence_clk));
  sg13g2_lgcp_1 result_gate (.CLK(clk), .GATE(result_enable), .GCLK(result_clk));
  sg13g2_lgcp_1 upset_gate  (.CLK(clk), .GATE(upset_enable),  .GCLK(upset_clk));
  sg13g2_lgcp_1 read_gate   (.CLK(clk), .GATE(read_enable),   .GCLK(read_clk));
  sg13g2_lgcp_1 write_gate  (.CLK(clk), .GATE(write_enable),  .GCLK(write_clk));

  // WAIT PRESCALER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      tick <= '0;
    else if (state == IDLE && start)
      tick <= (mode == 2'd2) ? 4'd0 : settle_wait[3:0];
    else if (state == WRITE && count[3:0] == 4'(WRITE_END))
      tick <= hold_wait[3:0];
    else if (wake_start)
      tick <= wake_wait[3:0];
    else if (state == DECIDE)
      tick <= '0;
    else if (state == SETTLE || state == HOLD)
      tick <= tick - 4'd1;
  end

  // SEQUENCER
  always_ff @(posedge sequence_clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= IDLE;
      count  <= '0;
      blocks <= '0;
      armed  <= 1'b0;
      pre_b  <= 1'b1;
      en     <= 1'b0;
    end else begin
      case (state)

        IDLE: begin
          if (start) begin
            blocks <= (mode == 2'd2) ? 12'd0 : settle_wait[15:4];
            en     <= (mode != 2'd2) && (first_clamped <= 16'(SETTLE_CYCLES - WRITE_CYCLES));
            state  <= SETTLE;
          end
        end

        // The bitlines stay precharged from the write's start until row 0's RSL falls, so no
        // '0' sees a bitline step after its own write, whatever the bitlines held before.
        SETTLE: begin
          if (wait_over) begin
            en    <= !hosted && (trial_short || (en && trial_near));
            pre_b <= 1'b0;
            count <= 7'd1;
            state <= WRITE;
          end else begin
            blocks <= blocks - 12'd1;
          end
        end

        WRITE: begin
          en <= en || write_wake;
          if (count[3:0] == 4'(WRITE_END)) begin
            // Write end. Row 0's strobe follows after exactly the trial hold.
            blocks <= hold_wait[15:4];
            armed  <= 1'b0;
            if (hosted)
              state <= PARK;
            else
              state <= HOLD;
          end else begin
            count <= count + 7'd1;
          end
        end

        HOLD: begin
          en <= en || hold_wake;
          if (wait_over) begin
            pre_b <= 1'b0;
            count <= 7'd1;
            state <= READ;
          end else if (tick == '0) begin
            blocks <= blocks - 12'd1;
          end
        end

        // The START that ends a host-timed hold counts only once START has been low, and its
        // wake runs as a hold.
        PARK: begin
          if (!start) begin
            armed <= 1'b1;
          end else if (armed) begin
            en     <= 1'b1;
            blocks <= wake_wait[15:4];
            state  <= HOLD;
          end
        end

        // Three cycles a row: precharge, select, strobe. The reference row follows row 15.
        READ: begin
          case (phase)
            2'd1: begin
              pre_b      <= 1'b1;
              count[1:0] <= 2'd2;
            end
            2'd2: count[1:0] <= 2'd0;
            default: begin
              if (reference_read && search) begin
                state <= DECIDE;
              end else if (reference_read) begin
                en    <= 1'b0;
                state <= IDLE;
              end else begin
                pre_b <= 1'b0;
                count <= {row + 5'd1, 2'd1};
              end
            end
          endcase
        end

        DECIDE: begin
          blocks <= '0;
          state  <= SETTLE;
          if (pass && !bisect) begin
            if ((trial_clean && trial >= upper) || (!trial_clean && !found))
              state <= FINISH;
            else if (!trial_clean && trial - lower <= 16'd1)
              state <= FINISH;
          end else if (pass && narrow) begin
            state <= FINISH;
          end
        end

        FINISH: begin
          en    <= 1'b0;
          state <= IDLE;
        end

        default: state <= IDLE;

      endcase
    end
  end

  // SEARCH AND STATUS
  always_ff @(posedge result_clk or negedge rst_n) begin
    if (!rst_n) begin
      lower        <= '0;
      upper        <= '0;
      search       <= 1'b0;
      pass         <= 1'b0;
      trial_failed <= 1'b0;
      bisect       <= 1'b0;
      found        <= 1'b0;
      hosted       <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      holding      <= 1'b0;
      hold_found   <= '0;
      fail_first   <= 1'b0;
      ceiling      <= 1'b0;
    end else begin
      case (state)

        IDLE: begin
          if (start) begin
            busy         <= 1'b1;
            done         <= 1'b0;
            hold_found   <= '0;
            fail_first   <= 1'b0;
            ceiling      <= 1'b0;
            search       <= (mode == 2'd1);
            hosted       <= (mode == 2'd2);
            pass         <= (mode == 2'd1) ? 1'b0 : invert;
            upper        <= hold;
            lower        <= '0;
            found        <= 1'b0;
            bisect       <= 1'b0;
            trial_failed <= 1'b0;
          end
        end

        // Every analog control is parked on the edge that clears BUSY.
        PARK: begin
          if (busy && !wake_start) begin
            busy    <= 1'b0;
            holding <= 1'b1;
          end else if (wake_start) begin
            busy <= 1'b1;
          end
        end

        READ: begin
          if (row_done && reference_read && !search) begin
            busy    <= 1'b0;
            done    <= 1'b1;
            holding <= 1'b0;
          end
        end

        DECIDE: begin
          if (!pass) begin
            trial_failed <= scan_failed;
            pass         <= 1'b1;
          end else begin
            pass         <= 1'b0;
            trial_failed <= 1'b0;
            if (!bisect) begin
              if (trial_clean && trial >= upper) begin
                ceiling <= 1'b1;
                lower   <= trial;
              end else if (trial_clean) begin
                lower <= trial;
                found <= 1'b1;
              end else if (!found) begin
                fail_first <= 1'b1;
                lower      <= '0;
              end else begin
                upper  <= trial;
                bisect <= 1'b1;
              end
            end else begin
              lower <= next_lower;
              upper <= next_upper;
            end
          end
        end

        FINISH: begin
          if (kept > 18'(LAST_ROW_SPAN) && !fail_first) begin
            hold_found <= 16'(kept - 18'(LAST_ROW_SPAN));
          end else begin
            hold_found <= '0;
            fail_first <= 1'b1;
          end
          busy <= 1'b0;
          done <= 1'b1;
        end

        default: ;

      endcase
    end
  end

  // UPSET COUNT
  // UPSETS and UPSET_ADDR restart with every scan. REF_UPSETS restarts only with a run, so it
  // sums every pass of a search.
  always_ff @(posedge upset_clk or negedge rst_n) begin
    if (!rst_n) begin
      upsets     <= '0;
      upset_addr <= '0;
      ref_upsets <= '0;
    end else begin
      if (state == IDLE || state == SETTLE) begin
        upsets     <= '0;
        upset_addr <= '0;
      end else if (row_done && !reference_read) begin
        upsets <= (upsets_sum > 10'd511) ? 9'd511 : upsets_sum[8:0];
        if (upsets == '0 && mismatch != '0)
          upset_addr <= {row[3:0], first_column};
      end

      if (state == IDLE)
        ref_upsets <= '0;
      else if (row_done && reference_read)
        ref_upsets <= (ref_upsets_sum > 6'd31) ? 5'd31 : ref_upsets_sum[4:0];
    end
  end

  // ROW SELECT
  // RSL is released half a cycle after the strobe to bound the current of unselected '1'
  // cells on a low bitline.
  always_ff @(posedge read_clk or negedge rst_n) begin
    if (!rst_n) begin
      row_select       <= '0;
      reference_select <= 1'b0;
      load_on          <= 1'b0;
      strobe_on        <= 1'b0;
    end else begin
      case (phase)
        2'd1: begin
          row_select       <= reference_read ? 16'd0 : 16'd1 << row[3:0];
          reference_select <= reference_read;
          load_on          <= 1'b1;
        end
        2'd2: strobe_on <= 1'b1;
        default: begin
          strobe_on        <= 1'b0;
          row_select       <= '0;
          reference_select <= 1'b0;
          load_on          <= 1'b0;
        end
      endcase
    end
  end

  // The release flop samples on the falling edge of the gated read clock, which still pulses on
  // the edge that ends the read, so it clears before the clock gate closes.
  always_ff @(negedge read_clk or negedge rst_n) begin
    if (!rst_n)
      released <= 1'b0;
    else
      released <= strobe_on;
  end

  // WRITE DRIVERS
  // The reference row is written first, with pattern A, so its bitline swing is over before any
  // 2T cell is written and the array's steps keep their timing to the write end.
  // Every '0' must be reached from VDD, so the array's first step writes '1' everywhere.
  // Pattern A then goes to the even rows only and its inverse to the odd rows,
  // so no cell rises beside a '0' that is already written: a rising plate would
  // lift that '0' and leave one row parity easier to upset.
  // wdata settles a cycle before a select rises, and the select drops a cycle before
  // wdata or wen moves, so driver skew cannot miswrite a cell.
  always_ff @(posedge write_clk or negedge rst_n) begin
    if (!rst_n) begin
      wsel_ref   <= 1'b0;
      wsel_even  <= 1'b0;
      wsel_odd   <= 1'b0;
      wdata_even <= 1'b0;
      wdata_odd  <= 1'b0;
      wen        <= 1'b0;
    end else begin
      case (state)

        SETTLE: begin
          if (wait_over) begin
            wen        <= 1'b1;
            wdata_even <= pass;
            wdata_odd  <= !pass;
          end
        end

        WRITE: begin
          case (count[3:0])
            4'd1: wsel_ref <= 1'b1;
            4'd3: wsel_ref <= 1'b0;
            4'd4: begin
              wdata_even <= 1'b1;
              wdata_odd  <= 1'b1;
            end
            4'd5: begin
              wsel_even <= 1'b1;
              wsel_odd  <= 1'b1;
            end
            4'd7, 4'd11: begin
              wsel_even <= 1'b0;
              wsel_odd  <= 1'b0;
            end
            4'd8: begin
              wdata_even <= pass;
              wdata_odd  <= !pass;
            end
            4'd9: wsel_even <= 1'b1;
            4'd12: begin
              wdata_even <= !pass;
              wdata_odd  <= pass;
            end
            4'd13: wsel_odd <= 1'b1;
            4'd15: wsel_odd <= 1'b0;
            default: ;
          endcase
        end

        HOLD, PARK: begin
          wen        <= 1'b0;
          wdata_even <= 1'b0;
          wdata_odd  <= 1'b0;
        end

        default: ;

      endcase
    end
  end

endmodule
