// scan_ctrl flattened to one input and one output vector for ngspice d_cosim.
`timescale 1ns/1ns

// The Icarus shim of d_cosim carries at most 32 bits a port and lists each port from its
// left index, so the vectors are cut into ascending pieces. A-device node k is then din[k]
// or dout[k].
module scan_ctrl_cosim (
  input  logic [0:31]  din_0,
  input  logic [32:38] din_1,
  output logic [0:31]  dout_0,
  output logic [32:63] dout_1,
  output logic [64:95] dout_2,
  output logic [96:97] dout_3
);

  logic [38:0] din;
  logic [97:0] dout;

  always_comb begin
    for (int k = 0; k < 32; k++)
      din[k] = din_0[k];
    for (int k = 32; k < 39; k++)
      din[k] = din_1[k];
    for (int k = 0; k < 32; k++)
      dout_0[k] = dout[k];
    for (int k = 32; k < 64; k++)
      dout_1[k] = dout[k];
    for (int k = 64; k < 96; k++)
      dout_2[k] = dout[k];
    for (int k = 96; k < 98; k++)
      dout_3[k] = dout[k];
  end

  // INPUT VECTOR
  // The host's clock stop, clk_run, gates the oscillator here rather than in an XSPICE gate, which
  // delayed every controller output by about 0.7 ns behind its clock edge.
  logic        clk, rst_n, start, invert;
  logic [1:0]  mode;
  logic [15:0] hold, q;

  assign clk    = din[0] & din[38];
  assign rst_n  = din[1];
  assign start  = din[2];
  assign mode   = {din[37], din[3]};
  assign invert = din[4];
  assign hold   = din[20:5];
  assign q      = din[36:21];

  // OUTPUT VECTOR
  logic        busy, done, fail_first, ceiling, holding;
  logic [8:0]  upsets;
  logic [4:0]  ref_upsets;
  logic [7:0]  upset_addr;
  logic [15:0] hold_found;
  logic [15:0] wsel, wdata, rsel;
  logic        wen, pre_b, ren, strobe, en;
  logic        wsel_ref, rsel_ref;

  assign dout[0]     = busy;
  assign dout[1]     = done;
  assign dout[10:2]  = upsets;
  assign dout[18:11] = upset_addr;
  assign dout[34:19] = hold_found;
  assign dout[35]    = fail_first;
  assign dout[36]    = ceiling;
  assign dout[52:37] = wsel;
  assign dout[68:53] = wdata;
  assign dout[69]    = wen;
  assign dout[85:70] = rsel;
  assign dout[86]    = pre_b;
  assign dout[87]    = ren;
  assign dout[88]    = strobe;
  assign dout[89]    = en;
  assign dout[90]    = holding;
  assign dout[95:91] = ref_upsets;
  assign dout[96]    = wsel_ref;
  assign dout[97]    = rsel_ref;

  scan_ctrl controller (
    .clk, .rst_n, .start, .mode, .hold, .invert, .q,
    .busy, .done, .upsets, .upset_addr, .hold_found, .fail_first, .ceiling, .holding, .ref_upsets,
    .wsel, .wsel_ref, .wdata, .wen, .rsel, .rsel_ref, .pre_b, .ren, .strobe, .en
  );

endmodule
