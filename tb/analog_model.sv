// Behavioural model of the gated analog part and the shadow register, as the sequencer sees them.
`timescale 1ns / 1ps

module analog_model #(
  // VDDG settles within VDDG_UP of HDR_N falling and stays valid VDDG_OFF after it rises. VBP
  // settles to 0.5% in 65 ns at worst (ss_cold, IREF 20% low). A core fires FIRE after GO.
  parameter real VDDG_UP  = 40.0,
  parameter real VDDG_OFF = 20.0,
  parameter real VBP_UP   = 65.0,
  parameter real FIRE     = 2.0
) (
  input  logic [31:0] fuses,   // 1 for a blown fuse, Q[r*8+c]
  input  logic        HDR_N,
  input  logic        EN,
  input  logic [3:0]  WLI,
  input  logic        RDI,
  input  logic        GOI,
  input  logic [7:0]  D,
  input  logic [3:0]  LD,
  input  logic        CLR,
  output logic [7:0]  QR,
  output logic [31:0] Q,
  output logic        vddg_ok,
  output logic        vbp_ok
);

  // SUPPLY AND BIAS
  assign #(VDDG_UP, VDDG_OFF) vddg_ok = ~HDR_N;
  assign #(VBP_UP, 0)         vbp_ok  = EN & vddg_ok;

  // COMPARATORS
  // Unknown on an unsettled supply; at power-up the latches wake in an arbitrary state; a decision
  // is right only with one row selected, the read current on and the bias settled.
  int seed = 7;
  initial QR = 'x;

  always @(vddg_ok)
    if (vddg_ok !== 1'b1) QR = 'x;
    else                  QR = 8'($urandom(seed));

  always @(posedge GOI) begin
    logic [7:0] row;
    logic       valid;
    valid = vddg_ok === 1'b1 && vbp_ok === 1'b1 && RDI === 1'b1 && $onehot(WLI);
    row = 'x;
    for (int r = 0; r < 4; r++) if (WLI[r] === 1'b1) row = fuses[8*r +: 8];
    #(FIRE);
    if (vddg_ok === 1'b1) QR = valid ? row : 'x;
  end

  // SHADOW REGISTER
  // Four transparent latches on the always-on supply, written while LD[r] = 1, cleared by CLR.
  initial Q = 'x;
  always @* begin
    if (CLR === 1'b1) Q = '0;
    else if (CLR !== 1'b0) Q = 'x;
    for (int r = 0; r < 4; r++)
      if (LD[r] === 1'b1) Q[8*r +: 8] = D;
      else if (LD[r] !== 1'b0) Q[8*r +: 8] = 'x;
  end

endmodule
