// Self-checking testbench of scan_ctrl around the behavioural macro model.
`timescale 1ns/1ps

module tb_scan_ctrl;

  localparam int NEVER = 32'h3fff_ffff;
  localparam int WATCHDOG_CYCLES = 1_000_000;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic [1:0]  mode = 2'd0;
  logic [15:0] hold = '0;
  logic        invert = 1'b0;
  logic [15:0] q;

  logic        busy, done, fail_first, ceiling, holding;
  logic [8:0]  upsets;
  logic [4:0]  ref_upsets;
  logic [7:0]  upset_addr;
  logic [15:0] hold_found;
  logic [15:0] wsel, wdata, rsel;
  logic        wsel_ref, rsel_ref;
  logic        wen, pre_b, ren, strobe, en;

  // The clock keeps its phase while stopped. Restarts are made off its 5 ns grid, because a restart on
  // the grid races the clock process and can shift the phase by half a cycle.
  bit clock_on = 1'b0;
  int cycle = 0;
  int failures = 0;
  realtime search_began;
  realtime busy_rise = 0.0;
  realtime done_rise = 0.0;

  always #5 if (clock_on) clk = !clk;

  always @(posedge clk) begin
    cycle++;
    if (cycle > WATCHDOG_CYCLES) begin
      $display("ERROR logic bench stopped by its watchdog after %0d cycles", cycle);
      $finish;
    end
  end

  scan_ctrl dut (
    .clk, .rst_n, .start, .mode, .hold, .invert, .q,
    .busy, .done, .upsets, .upset_addr, .hold_found, .fail_first, .ceiling, .holding, .ref_upsets,
    .wsel, .wsel_ref, .wdata, .wen, .rsel, .rsel_ref, .pre_b, .ren, .strobe, .en
  );

  macro_model model (
    .wsel, .wsel_ref, .wdata, .wen, .rsel, .rsel_ref, .pre_b, .ren, .strobe, .en, .q
  );

  always @(posedge busy) busy_rise = $realtime;
  always @(posedge done) done_rise = $realtime;

  // WRITE TO STROBE
  // Row r of every scan, the reference row as row 16, is strobed exactly HOLD + 3r cycles after
  // the write end, the last fall of wsel. A plain scan takes HOLD from the host at its start (3 at
  // least). A search or a host-timed scan takes row 0's hold as measured, and run_search compares
  // that with its reference trial. The START that ends a host-timed hold raises BUSY again and
  // changes nothing.
  localparam real PERIOD_NS = 10.0;

  realtime write_end_time = 0.0;
  int      scan_hold = -1;
  int      row0_hold = -1;
  int      next_row = 0;
  int      strobes_checked = 0;

  always @(posedge busy)
    if (holding !== 1'b1)
      scan_hold = (mode !== 2'd0) ? -1 : ((hold < 3) ? 3 : int'(hold));

  always @(negedge wsel[0] or negedge wsel[1])
    write_end_time = $realtime;

  always @(negedge rst_n)
    next_row = 0;

  always @(posedge strobe) begin : strobe_timing
    int      row, want;
    realtime held;
    row = -1;
    for (int r = 0; r < 16; r++)
      if (rsel[r] === 1'b1)
        row = r;
    if (rsel_ref === 1'b1)
      row = 16;
    held = $realtime - write_end_time;
    strobes_checked++;

    if (row != next_row) begin
      failures++;
      $display("FAIL strobe at %0t: row %0d, expected row %0d", $realtime, row, next_row);
    end
    if (row == 0)
      row0_hold = (scan_hold >= 0) ? scan_hold : $rtoi(held / PERIOD_NS + 0.5);
    want = row0_hold + 3 * row;
    if (row < 0 || held < PERIOD_NS * want - 0.001 || held > PERIOD_NS * want + 0.001) begin
      failures++;
      $display("FAIL strobe at %0t: row %0d held %.3f ns after the write end, expected %0d cycles",
               $realtime, row, held, want);
    end
    next_row = (row < 0 || row == 16) ? 0 : row + 1;
  end

  // CHECKS
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic expect_value(input string what, input longint got, input longint want);
    if (got != want) begin
      failures++;
      $display("FAIL %s: got %0d, expected %0d", what, got, want);
    end
  endtask

  task automatic expect_parked(input string what);
    check(wsel === '0 && wdata === '0 && wen === 1'b0 && rsel === '0, {what, ": write or row lines not parked"});
    check(wsel_ref === 1'b0 && rsel_ref === 1'b0, {what, ": reference row lines not parked"});
    check(pre_b === 1'b1 && ren === 1'b0 && strobe === 1'b0 && en === 1'b0, {what, ": read controls not parked"});
    check(busy === 1'b0, {what, ": busy still high"});
    check(holding === 1'b0, {what, ": holding still high"});
  endtask

  // Every row keeps RSL low and its loads on for exactly half a cycle after its strobe.
  task automatic expect_model_clean(input string what);
    expect_value({what, ": write order errors"}, model.order_errors, 0);
    expect_value({what, ": read protocol errors"}, model.read_errors, 0);
    expect_value({what, ": reference row writes"}, model.reference_writes, model.scan_count);
    check(model.release_first > 4.999 && model.release_last < 5.001,
          $sformatf("%s: strobe to release from %.2f to %.2f ns, expected 5 ns", what, model.release_first,
                    model.release_last));
  endtask

  // Row r of hold h is strobed h + 3r after the write end. Even rows are released four cycles
  // before the write end and the reference row twelve.
  task automatic expect_row_holds(input string what, input int hold_value);
    int held;
    held = (hold_value < 3) ? 3 : hold_value;
    for (int r = 0; r < 17; r++) begin
      expect_value($sformatf("%s: row %0d hold", what, r), model.hold_cycles[r], held + 3 * r);
      expect_value($sformatf("%s: row %0d floating time", what, r), model.float_cycles[r],
                   held + 3 * r + ((r == 16) ? 12 : (r % 2 == 0) ? 4 : 0));
    end
  endtask

  // Each scan reads the reference row with row 0's pattern of its own checkerboard.
  task automatic expect_reference_rows(input string what);
    logic [15:0] pattern;
    check(model.scan_count > 0, {what, ": no scan to check the reference row in"});
    for (int k = 0; k < model.scan_count && k < model.MAX_SCANS; k++) begin
      pattern = model.scan_inverts[k] ? 16'h5555 : 16'haaaa;
      if (model.scan_references[k] !== pattern) begin
        failures++;
        $display("FAIL %s: scan %0d read the reference row as %h, expected %h", what, k,
                 model.scan_references[k], pattern);
      end
    end
  endtask

  // HOST SIDE
  task automatic do_reset();
    @(negedge clk);
    rst_n = 1'b0;
    start = 1'b0;
    #3;
    rst_n = 1'b1;
    model.clear_logs();
    model.clear_retention();
  endtask

  // START stays high until BUSY rises, four cycles at most.
  task automatic start_until_busy();
    int waited;
    start  = 1'b1;
    waited = 0;
    while (busy !== 1'b1 && waited < 4) begin
      @(negedge clk);
      waited++;
    end
  endtask

  task automatic launch(input int mode_value, input int hold_value, input bit invert_value, input string what);
    @(negedge clk);
    mode   = mode_value[1:0];
    hold   = hold_value[15:0];
    invert = invert_value;
    start_until_busy();
    check(busy === 1'b1, {what, ": busy did not rise"});
    start = 1'b0;
  endtask

  task automatic await_done(input int limit, input string what);
    int waited;
    waited = 0;
    while (busy === 1'b1 && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    check(busy === 1'b0, {what, ": still busy at its cycle limit"});
    check(done === 1'b1, {what, ": done not set"});
  endtask

  task automatic run_scan(input int hold_value, input bit invert_value, input string what);
    launch(0, hold_value, invert_value, what);
    await_done(hold_value + 400, what);
  endtask

  task automatic strike_after_write(input int row, input int column);
    wait (wen === 1'b1);
    @(negedge wen);
    #25 model.strike(row, column);
  endtask

  task automatic upset_reference_after_write(input int column);
    wait (wen === 1'b1);
    @(negedge wen);
    #25 model.upset_reference(column);
  endtask

  // HOST-TIMED SCAN
  // The first START writes and parks. The host stops CLK for wait_ns, restarts it and gives the
  // START that wakes the read, with MODE, INVERT and HOLD changed, which must latch nothing.
  // held_start keeps the first START high until after HOLDING rises, which must not wake it.
  task automatic host_timed_scan(input int hold_value, input bit invert_value, input realtime wait_ns,
                                 input bit held_start, input string what, input int reference_column = -1);
    int      waited;
    realtime woken;
    model.clear_logs();
    launch(2, hold_value, invert_value, what);
    start = held_start;
    waited = 0;
    while (holding !== 1'b1 && waited < 40) begin
      @(negedge clk);
      waited++;
    end
    check(holding === 1'b1 && busy === 1'b0 && done === 1'b0, {what, ": no hold with BUSY low"});
    check(wsel === '0 && wdata === '0 && wen === 1'b0 && rsel === '0, {what, ": write or row lines not parked"});
    check(wsel_ref === 1'b0 && rsel_ref === 1'b0, {what, ": reference row lines not parked"});
    check(pre_b === 1'b0 && ren === 1'b0 && strobe === 1'b0 && en === 1'b0, {what, ": read controls not parked"});
    check(model.strobe_count == 0, {what, ": read before the host's START"});
    if (reference_column >= 0)
      model.upset_reference(reference_column);

    repeat (20) @(negedge clk);
    check(holding === 1'b1 && busy === 1'b0, {what, ": woke without a new START"});
    clock_on = 1'b0;
    #(wait_ns + 1.0);
    mode   = 2'd1;
    hold   = 16'd7;
    invert = !invert_value;
    clock_on = 1'b1;
    if (held_start) begin
      repeat (3) @(negedge clk);
      check(busy === 1'b0, {what, ": a START held since the write woke the read"});
      start = 1'b0;
    end
    repeat (2) @(negedge clk);

    start_until_busy();
    woken = $realtime;
    check(busy === 1'b1 && holding === 1'b1, {what, ": START did not wake the read"});
    start = 1'b0;
    await_done(300, what);
    check(holding === 1'b0, {what, ": holding still high at DONE"});

    expect_value({what, ": scans"}, model.scan_count, 1);
    expect_value({what, ": rows read"}, model.strobe_count, 17);
    expect_value({what, ": settle"}, model.settle_cycles, 128);
    expect_value({what, ": checkerboard"}, model.scan_inverts[0], invert_value);
    expect_value({what, ": reference upsets"}, ref_upsets, (reference_column >= 0) ? 1 : 0);
    if (reference_column < 0)
      expect_reference_rows(what);
    check(model.hold_cycles[0] > 128 + $rtoi(wait_ns / PERIOD_NS), {what, ": row 0 held less than the wait and wake"});
    check(model.hold_cycles[0] <= 128 + $rtoi((woken - write_end_time) / PERIOD_NS) + 1,
          {what, ": row 0 held longer than the host's wait and the wake"});
    expect_parked(what);
    expect_model_clean(what);
  endtask

  // REFERENCE SEARCH
  // Even rows are released four cycles before the write end.
  function automatic bit trial_clean(input int trial);
    int held, floating;
    bit value, clean;
    held  = (trial < 3) ? 3 : trial;
    clean = 1'b1;
    for (int r = 0; r < 16; r++)
      for (int c = 0; c < 16; c++) begin
        floating = held + 3 * r + ((r % 2 == 0) ? 4 : 0);
        for (int polarity = 0; polarity < 2; polarity++) begin
          value = ((r ^ c) & 1) ^ polarity;
          if (value && floating >= model.retain_one[r * 16 + c])
            clean = 1'b0;
          if (!value && floating >= model.retain_zero[r * 16 + c])
            clean = 1'b0;
        end
      end
    return clean;
  endfunction

  int reference_trials [$];
  int long_holds [] = '{118, 128, 129, 130, 131, 144, 145, 300, 1000, 2047};

  task automatic reference_search(input int limit, output int found_hold, output bit first_failed,
                                  output bit at_ceiling, output int margin_hold);
    int trial, clean_hold, failing_hold, middle;
    reference_trials.delete();
    first_failed = 1'b0;
    at_ceiling   = 1'b0;
    found_hold   = 0;
    clean_hold   = -1;
    failing_hold = -1;
    trial = (limit < 8) ? limit : 8;

    forever begin
      reference_trials.push_back(trial);
      if (trial_clean(trial)) begin
        if (trial >= limit) begin
          at_ceiling = 1'b1;
          found_hold = limit;
          break;
        end
        clean_hold = trial;
        trial = (2 * trial > limit) ? limit : 2 * trial;
      end else begin
        failing_hold = trial;
        break;
      end
    end

    if (!at_ceiling && clean_hold < 0) begin
      first_failed = 1'b1;
    end else if (!at_ceiling) begin
      while (failing_hold - clean_hold > 1) begin
        middle = (clean_hold + failing_hold) / 2;
        reference_trials.push_back(middle);
        if (trial_clean(middle))
          clean_hold = middle;
        else
          failing_hold = middle;
      end
      found_hold = clean_hold;
    end

    margin_hold = first_failed ? 0 : (3 * (found_hold + 45)) / 4 - 45;
    if (margin_hold <= 0) begin
      margin_hold  = 0;
      first_failed = 1'b1;
    end
  endtask

  task automatic run_search(input int limit, input string what,
                            input int want_hold_found = -1, input int want_found = -1, input int want_ref_upsets = 0);
    int found_hold, margin_hold, scans;
    bit first_failed, at_ceiling;

    reference_search(limit, found_hold, first_failed, at_ceiling, margin_hold);
    if (want_found >= 0)
      expect_value({what, ": reference longest clean hold"}, found_hold, want_found);
    if (want_hold_found >= 0)
      expect_value({what, ": reference hold_found"}, margin_hold, want_hold_found);

    model.clear_logs();
    launch(1, limit, 1'b0, what);
    await_done(2 * (reference_trials.size() + 2) * (limit + 200), what);

    expect_value({what, ": hold_found"}, hold_found, margin_hold);
    expect_value({what, ": fail_first"}, fail_first, first_failed);
    expect_value({what, ": ceiling"}, ceiling, at_ceiling);
    expect_value({what, ": reference upsets"}, ref_upsets, want_ref_upsets);
    expect_parked(what);
    expect_model_clean(what);

    scans = 2 * reference_trials.size();
    expect_value({what, ": scans"}, model.scan_count, scans);
    if (want_ref_upsets == 0)
      expect_reference_rows(what);
    if (model.scan_count == scans)
      for (int k = 0; k < scans; k++) begin
        expect_value($sformatf("%s: scan %0d hold", what, k), model.scan_holds[k],
                     (reference_trials[k / 2] < 3) ? 3 : reference_trials[k / 2]);
        expect_value($sformatf("%s: scan %0d checkerboard", what, k), model.scan_inverts[k], k % 2);
      end
  endtask

  // RESET TEST
  task automatic reset_test();
    int unknown;
    logic [97:0] outputs;
    #1 rst_n = 1'b0;
    #1;
    outputs = {busy, done, upsets, upset_addr, hold_found, fail_first, ceiling, holding, ref_upsets,
               wsel, wdata, wen, rsel, pre_b, ren, strobe, en, wsel_ref, rsel_ref};
    unknown = 0;
    foreach (outputs[i])
      if ($isunknown(outputs[i]))
        unknown++;
    $display("unknown_outputs = %0d", unknown);
  endtask

  // CASES
  initial begin
    if ($test$plusargs("reset_test")) begin
      reset_test();
      $finish;
    end

    // idle values before any clock edge
    #1 rst_n = 1'b0;
    #1;
    check({busy, done, upsets, upset_addr, hold_found, fail_first, ceiling, holding} === '0, "reset: status not cleared");
    check(ref_upsets === '0, "reset: reference upsets not cleared");
    check({wsel, wdata, wen, rsel, ren, strobe, en} === '0 && pre_b === 1'b1, "reset: controls not idle");
    check(wsel_ref === 1'b0 && rsel_ref === 1'b0, "reset: reference row lines not idle");
    #20;
    clock_on = 1'b1;
    do_reset();
    repeat (3) @(negedge clk);

    // plain scan
    run_scan(100, 1'b0, "plain scan");
    expect_value("plain scan: upsets", upsets, 0);
    expect_value("plain scan: upset_addr", upset_addr, 0);
    expect_value("plain scan: rows read", model.strobe_count, 17);
    expect_value("plain scan: reference upsets", ref_upsets, 0);
    expect_reference_rows("plain scan");
    expect_value("plain scan: settle", model.settle_cycles, 128);
    expect_row_holds("plain scan", 100);
    expect_parked("plain scan");
    expect_model_clean("plain scan");
    repeat (20) @(negedge clk);
    check(done === 1'b1 && busy === 1'b0, "plain scan: done not held");

    // one strike, both checkerboards
    model.clear_logs();
    launch(0, 100, 1'b0, "strike invert 0");
    strike_after_write(5, 3);
    await_done(600, "strike invert 0");
    expect_value("strike invert 0: hits", model.strike_hits, 1);
    expect_value("strike invert 0: upsets", upsets, 1);
    expect_value("strike invert 0: upset_addr", upset_addr, 8'h53);
    expect_value("strike invert 0: reference upsets", ref_upsets, 0);
    expect_parked("strike invert 0");
    expect_model_clean("strike invert 0");

    model.clear_logs();
    launch(0, 100, 1'b1, "strike invert 1");
    strike_after_write(9, 6);
    await_done(600, "strike invert 1");
    expect_value("strike invert 1: hits", model.strike_hits, 1);
    expect_value("strike invert 1: upsets", upsets, 1);
    expect_value("strike invert 1: upset_addr", upset_addr, 8'h96);
    expect_value("strike invert 1: reference upsets", ref_upsets, 0);
    expect_reference_rows("strike invert 1");
    expect_value("strike invert 1: checkerboard", model.scan_inverts[0], 1);
    expect_model_clean("strike invert 1");

    // first upset in row-major order
    model.clear_logs();
    launch(0, 100, 1'b0, "three strikes");
    strike_after_write(3, 9);
    model.strike(2, 12);
    model.strike(2, 4);
    await_done(600, "three strikes");
    expect_value("three strikes: hits", model.strike_hits, 3);
    expect_value("three strikes: upsets", upsets, 3);
    expect_value("three strikes: upset_addr", upset_addr, 8'h24);
    expect_value("three strikes: reference upsets", ref_upsets, 0);
    expect_model_clean("three strikes");

    // a clean scan clears the last count
    model.clear_logs();
    run_scan(100, 1'b1, "clean after strikes");
    expect_value("clean after strikes: upsets", upsets, 0);
    expect_value("clean after strikes: upset_addr", upset_addr, 0);

    // reference row upsets, counted apart from the array's
    model.clear_logs();
    launch(0, 100, 1'b0, "reference upset invert 0");
    upset_reference_after_write(6);
    await_done(600, "reference upset invert 0");
    expect_value("reference upset invert 0: reference upsets", ref_upsets, 1);
    expect_value("reference upset invert 0: upsets", upsets, 0);
    expect_value("reference upset invert 0: upset_addr", upset_addr, 0);
    expect_value("reference upset invert 0: reference row read", model.scan_references[0], 16'haaaa ^ 16'h0040);
    expect_parked("reference upset invert 0");
    expect_model_clean("reference upset invert 0");

    model.clear_logs();
    launch(0, 100, 1'b1, "reference and 2T upsets invert 1");
    strike_after_write(9, 6);
    model.upset_reference(0);
    model.upset_reference(15);
    await_done(600, "reference and 2T upsets invert 1");
    expect_value("reference and 2T upsets invert 1: reference upsets", ref_upsets, 2);
    expect_value("reference and 2T upsets invert 1: upsets", upsets, 1);
    expect_value("reference and 2T upsets invert 1: upset_addr", upset_addr, 8'h96);
    expect_value("reference and 2T upsets invert 1: reference row read", model.scan_references[0],
                 16'h5555 ^ 16'h8001);
    expect_model_clean("reference and 2T upsets invert 1");

    model.clear_logs();
    launch(0, 30, 1'b1, "whole reference row upset");
    wait (wen === 1'b1);
    @(negedge wen);
    for (int c = 0; c < 16; c++)
      model.upset_reference(c);
    await_done(600, "whole reference row upset");
    expect_value("whole reference row upset: reference upsets", ref_upsets, 16);
    expect_value("whole reference row upset: upsets", upsets, 0);
    expect_value("whole reference row upset: upset_addr", upset_addr, 0);

    // a new run clears the reference count, and the next write restores the row
    model.clear_logs();
    run_scan(100, 1'b0, "clean after reference upsets");
    expect_value("clean after reference upsets: reference upsets", ref_upsets, 0);
    expect_reference_rows("clean after reference upsets");
    expect_model_clean("clean after reference upsets");

    // START while BUSY
    model.clear_logs();
    launch(0, 100, 1'b0, "start while busy");
    mode   = 2'd1;
    hold   = 16'd20;
    invert = 1'b1;
    start  = 1'b1;
    repeat (20) @(negedge clk);
    start  = 1'b0;
    repeat (110) @(negedge clk);
    start  = 1'b1;
    repeat (10) @(negedge clk);
    start  = 1'b0;
    await_done(600, "start while busy");
    expect_value("start while busy: scans", model.scan_count, 1);
    expect_value("start while busy: hold", model.scan_holds[0], 100);
    expect_value("start while busy: checkerboard", model.scan_inverts[0], 0);
    expect_value("start while busy: upsets", upsets, 0);
    expect_value("start while busy: hold_found", hold_found, 0);
    repeat (20) @(negedge clk);
    check(busy === 1'b0 && done === 1'b1, "start while busy: a second run started");
    expect_model_clean("start while busy");

    // short and long holds
    model.clear_logs();
    run_scan(10, 1'b0, "hold 10");
    expect_value("hold 10: clock edges from START to DONE", $rtoi((done_rise - busy_rise) / PERIOD_NS + 0.5), 177);
    expect_value("hold 10: row 0 hold", model.hold_cycles[0], 10);
    expect_value("hold 10: row 15 hold", model.hold_cycles[15], 55);
    expect_value("hold 10: reference row hold", model.hold_cycles[16], 58);
    expect_value("hold 10: settle", model.settle_cycles, 128);
    expect_value("hold 10: upsets", upsets, 0);
    expect_row_holds("hold 10", 10);
    expect_model_clean("hold 10");

    model.clear_logs();
    run_scan(0, 1'b1, "hold 0");
    expect_row_holds("hold 0", 0);
    expect_value("hold 0: settle", model.settle_cycles, 128);
    expect_value("hold 0: upsets", upsets, 0);
    expect_model_clean("hold 0");

    // EN rises at START up to a hold of 112 and with the write's start at 113.
    model.clear_logs();
    run_scan(112, 1'b1, "hold 112");
    expect_value("hold 112: settle", model.settle_cycles, 128);
    expect_row_holds("hold 112", 112);

    model.clear_logs();
    run_scan(113, 1'b0, "hold 113");
    expect_value("hold 113: settle", model.settle_cycles, 128);
    expect_row_holds("hold 113", 113);

    model.clear_logs();
    run_scan(116, 1'b0, "hold 116");
    expect_value("hold 116: settle", model.settle_cycles, 128);
    expect_row_holds("hold 116", 116);

    model.clear_logs();
    run_scan(117, 1'b0, "hold 117");
    expect_value("hold 117: settle", model.settle_cycles, 128);
    expect_row_holds("hold 117", 117);

    // VREF stays off through a hold longer than its settle, and the prescaled hold keeps
    // one-cycle resolution on both sides of each block of 16.
    foreach (long_holds[k]) begin
      model.clear_logs();
      run_scan(long_holds[k], k[0], $sformatf("hold %0d", long_holds[k]));
      expect_value($sformatf("hold %0d: settle", long_holds[k]), model.settle_cycles, 128);
      expect_row_holds($sformatf("hold %0d", long_holds[k]), long_holds[k]);
      expect_value($sformatf("hold %0d: upsets", long_holds[k]), upsets, 0);
      expect_model_clean($sformatf("hold %0d", long_holds[k]));
    end

    // retention failure in a scan
    model.clear_logs();
    model.set_retention(12, 7, 50, NEVER);
    run_scan(20, 1'b0, "retention scan");
    expect_value("retention scan: upsets", upsets, 1);
    expect_value("retention scan: upset_addr", upset_addr, 8'hc7);
    expect_value("retention scan: reference upsets", ref_upsets, 0);
    model.clear_retention();

    // never-fails search
    run_search(100, "never fails", 63, 100);
    run_search(40, "never fails 40", 18, 40);
    run_search(5, "ceiling 5", 0, 5);
    check(ceiling === 1'b1 && fail_first === 1'b1, "ceiling 5: both flags expected");
    run_search(65535, "never fails 65535", 49140, 65535);
    run_search(0, "search ceiling 0", 0, 0);
    check(ceiling === 1'b1 && fail_first === 1'b1, "search ceiling 0: both flags expected");

    // A stuck reference cell misreads in one checkerboard of every trial and never fails one. A
    // stuck row saturates the count.
    model.stick_reference(3, 1'b1);
    run_search(100, "reference cell stuck", 63, 100, 5);
    model.clear_retention();
    for (int c = 0; c < 16; c++)
      model.stick_reference(c, 1'b1);
    run_search(100, "reference row stuck", 63, 100, 31);
    model.clear_retention();

    // first-fails search
    model.set_retention(0, 0, 5, NEVER);
    run_search(64, "first fails", 0);
    check(fail_first === 1'b1 && hold_found === '0, "first fails: flag or result wrong");
    model.clear_retention();

    // HOLD_FOUND = 0 written back as HOLD is the shortest internal hold
    model.clear_logs();
    run_scan(int'(hold_found), 1'b0, "hold_found written back");
    expect_value("hold_found written back: rows read", model.strobe_count, 17);
    expect_row_holds("hold_found written back", 0);
    expect_value("hold_found written back: upsets", upsets, 0);
    expect_parked("hold_found written back");

    // margin formula on row 15, a '1' that fails in the first scan of a trial
    model.set_retention(15, 4, 100, NEVER);
    run_search(1000, "row 15 one", 29, 54);
    model.clear_retention();

    // a cell that fails only as a '0', seen only by the inverse checkerboard
    model.set_retention(15, 4, NEVER, 80);
    run_search(1000, "row 15 zero", 14, 34);
    model.clear_retention();

    // even row, clamped last doubling, and a result with no margin left
    model.set_retention(6, 9, 70, NEVER);
    run_search(1000, "row 6 one", 24, 47);
    model.clear_retention();

    model.set_retention(3, 3, NEVER, 150);
    run_search(150, "clamped ceiling");
    model.clear_retention();

    model.set_retention(15, 4, 62, NEVER);
    run_search(1000, "no margin", 0, 16);
    check(fail_first === 1'b1, "no margin: fail_first expected");
    model.clear_retention();

    // A search bisected to H = 55 under a ceiling of 64 must end within the holdsearch deck,
    // which starts it 50 ns in and stops at 24 us.
    model.set_retention(0, 0, 60, NEVER);
    search_began = $realtime;
    run_search(64, "bisect to 55", 30, 55);
    $display("bisect to 55: done %0.0f ns after start", $realtime - search_began);
    check($realtime - search_began < 23900.0, "bisect to 55: done too late for the holdsearch deck");
    model.clear_retention();

    // a plain scan after a search keeps no search result
    model.clear_logs();
    run_scan(50, 1'b0, "scan after search");
    expect_value("scan after search: hold_found", hold_found, 0);
    expect_value("scan after search: fail_first", fail_first, 0);

    // host-timed scans, the host's hold with CLK stopped
    host_timed_scan(40, 1'b1, 20000.0, 1'b0, "host-timed");
    host_timed_scan(0, 1'b0, 300.0, 1'b1, "host-timed, START held");
    model.set_retention(7, 2, NEVER, 2000);
    host_timed_scan(10, 1'b1, 30000.0, 1'b0, "host-timed retention");
    expect_value("host-timed retention: upsets", upsets, 1);
    expect_value("host-timed retention: upset_addr", upset_addr, 8'h72);
    model.clear_retention();
    host_timed_scan(10, 1'b0, 20000.0, 1'b0, "host-timed reference upset", 9);
    expect_value("host-timed reference upset: upsets", upsets, 0);
    expect_value("host-timed reference upset: upset_addr", upset_addr, 0);

    // second scan after an idle window with CLK stopped
    model.clear_logs();
    run_scan(20, 1'b0, "before idle");
    @(negedge clk);
    clock_on = 1'b0;
    #5001;
    clock_on = 1'b1;
    repeat (2) @(negedge clk);
    model.clear_logs();
    run_scan(20, 1'b1, "after idle");
    expect_value("after idle: settle", model.settle_cycles, 128);
    expect_row_holds("after idle", 20);
    expect_value("after idle: upsets", upsets, 0);
    expect_parked("after idle");
    expect_model_clean("after idle");

    // stopped clock
    model.clear_logs();
    @(negedge clk);
    clock_on = 1'b0;
    mode   = 2'd0;
    hold   = 16'd50;
    invert = 1'b1;
    start  = 1'b1;
    #500;
    check(busy === 1'b0 && en === 1'b0 && wen === 1'b0, "stopped clock: the controller moved");
    expect_value("stopped clock: scans", model.scan_count, 0);
    clock_on = 1'b1;
    begin : stopped_clock_start
      int waited;
      waited = 0;
      while (busy !== 1'b1 && waited < 4) begin
        @(negedge clk);
        waited++;
      end
    end
    check(busy === 1'b1, "stopped clock: busy did not rise once the clock ran");
    start = 1'b0;
    await_done(600, "stopped clock");
    expect_value("stopped clock: scans", model.scan_count, 1);
    expect_value("stopped clock: checkerboard", model.scan_inverts[0], 1);
    expect_value("stopped clock: upsets", upsets, 0);
    expect_row_holds("stopped clock", 50);

    // reset in the middle of a read
    launch(0, 30, 1'b0, "reset in read");
    wait (rsel !== '0);
    #2 rst_n = 1'b0;
    #1;
    check({busy, done, upsets, upset_addr, hold_found, fail_first, ceiling, holding} === '0,
          "reset in read: status not cleared");
    check(ref_upsets === '0 && wsel_ref === 1'b0 && rsel_ref === 1'b0, "reset in read: reference row not idle");
    check({wsel, wdata, wen, rsel, ren, strobe, en} === '0 && pre_b === 1'b1, "reset in read: controls not idle");
    @(negedge clk);
    rst_n = 1'b1;
    model.clear_logs();
    run_scan(30, 1'b0, "scan after reset");
    expect_value("scan after reset: upsets", upsets, 0);
    expect_model_clean("scan after reset");

    check(strobes_checked > 0, "write to strobe: no strobe was checked");
    $display("write to strobe: %0d strobes checked", strobes_checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
