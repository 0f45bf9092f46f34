// Behavioural model of the ketrad array, drivers, read path and comparators.
`timescale 1ns/1ps

module macro_model #(
  parameter real PERIOD_NS  = 10.0,
  parameter real LATCH_NS   = 3.0,   // strobe to q
  parameter real RELEASE_NS = 5.0,   // least strobe to RSL and load release
  parameter int  VREF_SETTLE = 128
) (
  input  logic [15:0] wsel,
  input  logic        wsel_ref,
  input  logic [15:0] wdata,
  input  logic        wen,
  input  logic [15:0] rsel,
  input  logic        rsel_ref,
  input  logic        pre_b,
  input  logic        ren,
  input  logic        strobe,
  input  logic        en,
  output logic [15:0] q
);

  localparam int NEVER = 32'h3fff_ffff;
  localparam int MAX_SCANS = 256;
  localparam int REFERENCE_ROW = 16;

  // CELL STATE
  logic    stored [256];
  logic    written_zero [256];   // written '0' since the cell's last '1'
  int      retain_one [256];     // cycles of hold before a '1' reads '0'
  int      retain_zero [256];    // cycles of hold before a '0' reads '1'
  realtime float_start [17];     // per row, when its WWLB last rose or WL_REF fell

  // The reference row's latch cells keep their data through any hold. A stuck cell reads its
  // stuck value whatever was written.
  logic    reference [16];
  logic    reference_stuck [16];
  logic    reference_stuck_value [16];

  // LOGS
  realtime write_end;            // last WWLB rise of any row
  int      hold_cycles [17];     // write end to each row's strobe
  int      float_cycles [17];    // each row's own floating time at its strobe
  int      scan_count;
  int      scan_holds [MAX_SCANS];
  logic    scan_inverts [MAX_SCANS];
  logic [15:0] scan_references [MAX_SCANS];   // reference row as read in each scan
  int      reference_writes;
  int      settle_cycles;        // en rise to the latest row-0 strobe
  int      strobe_count;
  int      strike_hits;
  int      strike_misses;
  int      order_errors;
  int      read_errors;
  realtime release_first;        // shortest and longest strobe to RSL or load release
  realtime release_last;

  realtime last_wsel_rise, last_wsel_fall, last_data_change;
  realtime last_rsel_rise, last_pre_fall, last_strobe, en_rise;
  int      selected_row;

  // SETUP
  task automatic clear_retention();
    for (int i = 0; i < 256; i++) begin
      retain_one[i]  = NEVER;
      retain_zero[i] = NEVER;
    end
    for (int c = 0; c < 16; c++)
      reference_stuck[c] = 1'b0;
  endtask

  task automatic stick_reference(input int column, input logic value);
    reference_stuck[column]       = 1'b1;
    reference_stuck_value[column] = value;
  endtask

  // An upset of a reference cell flips it whatever it holds.
  task automatic upset_reference(input int column);
    reference[column] = !reference[column];
  endtask

  task automatic set_retention(input int row, input int column, input int one_cycles, input int zero_cycles);
    retain_one[row * 16 + column]  = one_cycles;
    retain_zero[row * 16 + column] = zero_cycles;
  endtask

  task automatic clear_logs();
    scan_count       = 0;
    reference_writes = 0;
    strobe_count     = 0;
    strike_hits      = 0;
    strike_misses    = 0;
    order_errors     = 0;
    read_errors      = 0;
    settle_cycles    = -1;
    release_first    = 1.0e18;
    release_last     = -1.0e18;
    for (int r = 0; r < 17; r++) begin
      hold_cycles[r]  = -1;
      float_cycles[r] = -1;
    end
    for (int k = 0; k < MAX_SCANS; k++)
      scan_references[k] = 'x;
  endtask

  initial begin
    for (int i = 0; i < 256; i++) begin
      stored[i]       = 1'b0;
      written_zero[i] = 1'b0;
    end
    for (int r = 0; r < 17; r++)
      float_start[r] = 0.0;
    for (int c = 0; c < 16; c++)
      reference[c] = 1'b0;
    clear_retention();
    clear_logs();
    write_end        = 0.0;
    last_wsel_rise   = -1.0e9;
    last_wsel_fall   = -1.0e9;
    last_data_change = -1.0e9;
    last_rsel_rise   = -1.0e9;
    last_pre_fall    = -1.0e9;
    last_strobe      = -1.0e9;
    en_rise          = 1.0e18;
    selected_row     = -1;
    q                = '0;
  end

  function automatic int cycles_between(input realtime t0, input realtime t1);
    return $rtoi((t1 - t0) / PERIOD_NS + 0.5);
  endfunction

  function automatic logic reads_as(input int row, input int column, input realtime now);
    int elapsed;
    if (row == REFERENCE_ROW)
      return reference_stuck[column] ? reference_stuck_value[column] : reference[column];
    elapsed = cycles_between(float_start[row], now);
    if (stored[row * 16 + column] && elapsed >= retain_one[row * 16 + column])
      return 1'b0;
    if (!stored[row * 16 + column] && elapsed >= retain_zero[row * 16 + column])
      return 1'b1;
    return stored[row * 16 + column];
  endfunction

  // A strike only moves a node that holds '0'.
  task automatic strike(input int row, input int column);
    if (reads_as(row, column, $realtime) == 1'b0) begin
      stored[row * 16 + column] = 1'b1;
      strike_hits++;
    end else begin
      strike_misses++;
    end
  endtask

  // WRITE
  // A cell that rises beside a written '0' in an unselected row lifts that '0' through
  // the plates, so the order of the write steps must never do it.
  function automatic logic lifts_written_zero(input int row, input int column, input logic [15:0] selected);
    logic found;
    found = 1'b0;
    for (int r = row - 1; r <= row + 1; r++)
      for (int c = column - 1; c <= column + 1; c++)
        if (r >= 0 && r < 16 && c >= 0 && c < 16)
          if (!selected[r] && written_zero[r * 16 + c] && !stored[r * 16 + c])
            found = 1'b1;
    return found;
  endfunction

  logic written;

  always @(wsel or wdata or wen) begin
    if (!$isunknown(wsel) && !$isunknown(wdata) && !$isunknown(wen))
      for (int r = 0; r < 16; r++)
        if (wsel[r])
          for (int c = 0; c < 16; c++) begin
            written = wen ? wdata[c] : 1'b0;
            if (written && !stored[r * 16 + c] && lifts_written_zero(r, c, wsel)) begin
              order_errors++;
              $display("MODEL write order: cell (%0d, %0d) rose at %0t beside a written '0'", r, c, $realtime);
            end
            stored[r * 16 + c] = written;
            written_zero[r * 16 + c] = wen && !written;
          end
  end

  logic [15:0] wsel_seen = '0;

  always @(wsel) begin
    if (!$isunknown(wsel)) begin
      for (int r = 0; r < 16; r++)
        if (wsel_seen[r] && !wsel[r]) begin
          float_start[r] = $realtime;
          write_end      = $realtime;
          last_wsel_fall = $realtime;
        end

      // wdata must have settled a cycle before any WWLB falls, and the bitlines must be
      // precharged through every write step
      if ((wsel & ~wsel_seen) != '0) begin
        last_wsel_rise = $realtime;
        if (pre_b !== 1'b0) begin
          order_errors++;
          $display("MODEL write order: wsel rose at %0t with the bitlines not precharged", $realtime);
        end
        if ($realtime - last_data_change < PERIOD_NS - 0.001) begin
          order_errors++;
          $display("MODEL write order: wsel rose %0t after a data change", $realtime - last_data_change);
        end
      end
      wsel_seen = wsel;
    end
  end

  // REFERENCE ROW WRITE
  // WL_REF opens the access pair, so it must never be high while WBL and WBLB are parked at VSS
  // (wen low) or together with a 2T row.
  logic reference_seen = 1'b0;

  always @(wsel_ref or wsel or wen or wdata) begin
    if (wsel_ref === 1'b1 && !$isunknown(wdata) && wen === 1'b1)
      for (int c = 0; c < 16; c++)
        reference[c] = wdata[c];
    if (wsel_ref === 1'b1 && wen !== 1'b1) begin
      order_errors++;
      $display("MODEL reference write: WL_REF high at %0t with wen low", $realtime);
    end
    if (wsel_ref === 1'b1 && wsel !== '0) begin
      order_errors++;
      $display("MODEL reference write: WL_REF high at %0t together with a 2T row", $realtime);
    end
  end

  always @(wsel_ref) begin
    if (wsel_ref === 1'b1 && !reference_seen) begin
      last_wsel_rise = $realtime;
      reference_writes++;
      if (pre_b !== 1'b0) begin
        order_errors++;
        $display("MODEL write order: WL_REF rose at %0t with the bitlines not precharged", $realtime);
      end
      if ($realtime - last_data_change < PERIOD_NS - 0.001) begin
        order_errors++;
        $display("MODEL write order: WL_REF rose %0t after a data change", $realtime - last_data_change);
      end
    end else if (wsel_ref === 1'b0 && reference_seen) begin
      float_start[REFERENCE_ROW] = $realtime;
      last_wsel_fall = $realtime;
    end
    if (!$isunknown(wsel_ref))
      reference_seen = wsel_ref;
  end

  // Data must stay put while any row is selected and for the cycle after it is released.
  always @(wdata or wen) begin
    if (!$isunknown(wdata) && !$isunknown(wen)) begin
      if (wsel_seen != '0 || reference_seen || $realtime - last_wsel_fall < PERIOD_NS - 0.001) begin
        order_errors++;
        $display("MODEL write order: data moved at %0t with a row selected or just released", $realtime);
      end
      last_data_change = $realtime;
    end
  end

  // READ
  // A row that was strobed must keep RSL low and its loads on for RELEASE_NS after the strobe,
  // because the bitline of a '1' column climbs back above VREF once RSL rises.
  task automatic check_release(input string line);
    realtime lead;
    if (last_strobe > last_rsel_rise) begin
      lead = $realtime - last_strobe;
      if (lead < release_first)
        release_first = lead;
      if (lead > release_last)
        release_last = lead;
      if (lead < RELEASE_NS - 0.001) begin
        read_errors++;
        $display("MODEL read: %s released %.2f ns after the strobe", line, lead);
      end
    end
  endtask

  // RSL_REF is a seventeenth row select.
  logic [16:0] read_lines;

  always @(rsel or rsel_ref) begin
    read_lines = {rsel_ref, rsel};
    if (!$isunknown(rsel) && !$isunknown(rsel_ref)) begin
      if (read_lines == '0) begin
        check_release("RSL");
      end else if ($onehot(read_lines)) begin
        last_rsel_rise = $realtime;
        for (int r = 0; r < 17; r++)
          if (read_lines[r])
            selected_row = r;
      end else begin
        read_errors++;
        selected_row = -1;
        $display("MODEL read: more than one RSL low at %0t", $realtime);
      end
    end
  end

  always @(negedge ren) check_release("mirror load");

  // The comparator must be clocked until its latch has settled.
  always @(negedge strobe)
    if ($realtime - last_strobe < LATCH_NS - 0.001) begin
      read_errors++;
      $display("MODEL read: strobe at %0t ended %.2f ns after it rose", last_strobe, $realtime - last_strobe);
    end
  always @(negedge pre_b) last_pre_fall = $realtime;

  always @(en) begin
    if (en === 1'b1)
      en_rise = $realtime;
    else
      en_rise = 1.0e18;
  end

  always @(posedge strobe) begin : compare
    logic [15:0] row_value;
    realtime     edge_time;
    int          row;
    bit          row_ok;

    edge_time = $realtime;

    row_ok = $onehot(read_lines) && selected_row >= 0;
    if (!row_ok) begin
      read_errors++;
      $display("MODEL read: strobe at %0t with no row selected", edge_time);
    end
    if (ren !== 1'b1) begin
      read_errors++;
      $display("MODEL read: strobe at %0t with the mirror load off", edge_time);
    end
    if (!(pre_b === 1'b1 && last_pre_fall > last_strobe)) begin
      read_errors++;
      $display("MODEL read: strobe at %0t without a precharge since the last one", edge_time);
    end

    // A bitline that moves after a '0' is written lifts or lowers it by a share of the step,
    // so the precharge must run unbroken from the write into row 0's read.
    if (row_ok && selected_row == 0 && last_pre_fall > write_end) begin
      read_errors++;
      $display("MODEL read: row 0 strobed at %0t after a precharge that began %.1f ns after the write end",
               edge_time, last_pre_fall - write_end);
    end
    if (en !== 1'b1 || edge_time - en_rise < VREF_SETTLE * PERIOD_NS - 0.001) begin
      read_errors++;
      $display("MODEL read: strobe at %0t before VREF settled", edge_time);
    end
    last_strobe = edge_time;
    strobe_count++;

    row = row_ok ? selected_row : 0;
    for (int c = 0; c < 16; c++)
      row_value[c] = reads_as(row, c, edge_time);
    hold_cycles[row]  = cycles_between(write_end, edge_time);
    float_cycles[row] = cycles_between(float_start[row], edge_time);

    if (row == 0) begin
      settle_cycles = cycles_between(en_rise, edge_time);
      if (scan_count < MAX_SCANS) begin
        scan_holds[scan_count]   = hold_cycles[0];
        scan_inverts[scan_count] = stored[0];
      end
      scan_count++;
    end
    if (row == REFERENCE_ROW && scan_count > 0 && scan_count <= MAX_SCANS)
      scan_references[scan_count - 1] = row_value;

    q <= #(LATCH_NS) row_value;
    selected_row = -1;
  end

endmodule
