// Gate-level scan of the power bench, dumped as VCD for the controller's power.
`timescale 1ns/1ps

module tb_controller_power;

  localparam int WATCHDOG_CYCLES = 100_000;

  localparam realtime NEVER = 1.0e15;

  // SCAN SETTINGS
  // A host-timed scan sets t_mode, when MODE and INVERT move to mode_next and invert_next, the
  // clock stop and restart, and t_wake, the START that ends the hold.
  int      hold_value = 10;
  int      mode_value = 0;
  int      invert_value = 0;
  int      mode_next = 0;
  int      invert_next = 0;
  realtime t_reset = 20.0;
  realtime t_start = 50.0;
  realtime t_mode = NEVER;
  realtime t_clk_stop = NEVER;
  realtime t_clk_run = NEVER;
  realtime t_wake = NEVER;
  realtime start_width = 30.0;
  realtime period = 10.0;
  realtime first_rise = 5.0;
  realtime tail = 50.0;          // the analog window closes this long after DONE rises
  string   vcd = "controller.vcd";

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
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

  bit      clock_on = 1'b1;
  realtime done_at = -1.0;

  scan_ctrl dut (
    .clk, .rst_n, .start, .mode, .hold, .invert, .q,
    .busy, .done, .upsets, .upset_addr, .hold_found, .fail_first, .ceiling, .holding, .ref_upsets,
    .wsel, .wsel_ref, .wdata, .wen, .rsel, .rsel_ref, .pre_b, .ren, .strobe, .en
  );

  macro_model model (
    .wsel, .wsel_ref, .wdata, .wen, .rsel, .rsel_ref, .pre_b, .ren, .strobe, .en, .q
  );

  // CLOCK
  // The host stops the clock while it is low and restarts it on its own grid of edges.
  task automatic run_clock();
    realtime edge_time;
    edge_time = first_rise;
    #(first_rise);
    while (clock_on) begin
      if (edge_time < t_clk_stop || edge_time > t_clk_run)
        clk = 1'b1;
      #(period / 2);
      clk = 1'b0;
      #(period / 2);
      edge_time += period;
    end
  endtask

  // HOST
  initial begin
    void'($value$plusargs("hold=%d", hold_value));
    void'($value$plusargs("mode=%d", mode_value));
    void'($value$plusargs("invert=%d", invert_value));
    void'($value$plusargs("t_reset=%f", t_reset));
    void'($value$plusargs("t_start=%f", t_start));
    void'($value$plusargs("mode_next=%d", mode_next));
    void'($value$plusargs("invert_next=%d", invert_next));
    void'($value$plusargs("t_mode=%f", t_mode));
    void'($value$plusargs("t_clk_stop=%f", t_clk_stop));
    void'($value$plusargs("t_clk_run=%f", t_clk_run));
    void'($value$plusargs("t_wake=%f", t_wake));
    void'($value$plusargs("period=%f", period));
    void'($value$plusargs("first_rise=%f", first_rise));
    void'($value$plusargs("vcd=%s", vcd));
    mode   = mode_value[1:0];
    hold   = hold_value[15:0];
    invert = invert_value[0];

    fork
      run_clock();
    join_none

    #(t_reset);
    rst_n = 1'b1;
    #(t_start - t_reset);
    $dumpfile(vcd);
    $dumpvars(0, dut);
    start = 1'b1;
    #(start_width);
    start = 1'b0;
  end

  initial begin
    #(t_mode);
    mode   = mode_next[1:0];
    invert = invert_next[0];
  end

  initial begin
    #(t_wake);
    start = 1'b1;
    #(start_width);
    start = 1'b0;
  end

  always @(posedge done) begin
    if (done_at < 0) begin
      done_at = $realtime;
      #(tail);
      clock_on = 1'b0;
      $dumpflush;
      $display("t_done_ns = %.3f", done_at);
      $display("t_window_ns = %.3f", $realtime - t_start);
      $display("upsets = %0d", upsets);
      $display("ref_upsets = %0d", ref_upsets);
      $display("strobes = %0d", model.strobe_count);
      if (mode_value != 1 && model.strobe_count != 17)
        $display("ERROR the gate-level scan strobed %0d rows, not 17 with the reference row", model.strobe_count);
      if (model.order_errors != 0 || model.read_errors != 0)
        $display("ERROR the gate-level scan broke the macro's protocol (%0d write, %0d read errors)",
                 model.order_errors, model.read_errors);
      // Icarus reports a wider concatenation as unknown when it is not, so the reference row's
      // outputs are checked on their own.
      if ($isunknown({upsets, busy, holding, wsel, wdata, rsel, wen, pre_b, ren, strobe, en}) || $isunknown(ref_upsets)
          || $isunknown(wsel_ref) || $isunknown(rsel_ref))
        $display("ERROR the gate-level controller drives unknown outputs");
      $finish;
    end
  end

  // WATCHDOG
  initial begin
    #(t_start + WATCHDOG_CYCLES * period);
    $display("ERROR DONE never rose in the gate-level scan");
    $finish;
  end

endmodule
