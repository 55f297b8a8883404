// Read sequencer of the eFuse macro, with its clock gate and isolation clamps.
`timescale 1ns / 1ps

module edesense_seq #(
  // Cycles from EN rising to the first RD, above 16 costing a flip-flop. VBP settles to 0.5% in
  // 65 ns at worst (ss_cold with IREF 20% low), so 7 cycles give twice that.
  parameter int SETTLE = 7
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic [7:0] qr,
  output logic       ready,
  output logic [7:0] d,
  output logic [3:0] ld,
  output logic       clr,
  output logic       hdr_n,
  output logic       en,
  output logic [3:0] wl,
  output logic       rd,
  output logic       go
);

  // SETTLE COUNTER LAYOUT
  // The count is the sync flop (upper bit, on the free-running clock) over COUNT_BITS flops on the
  // gated clock. The upper bit falls at count TOGGLE and the settle ends at count LAST, which is
  // never TOGGLE, so the gated flops never read the upper bit on the edge where it moves.
  localparam int COUNT_BITS = $clog2(SETTLE) - 1;
  localparam int SPAN       = 1 << COUNT_BITS;
  localparam int TOGGLE     = SETTLE - 1 - SPAN;
  localparam logic [COUNT_BITS-1:0] FLIP  = COUNT_BITS'(TOGGLE);
  localparam logic [COUNT_BITS-1:0] LAST  = COUNT_BITS'(TOGGLE + SPAN - 1);
  localparam logic [COUNT_BITS-1:0] FIRST = COUNT_BITS'(TOGGLE);      // one cycle before row 0
  localparam logic [COUNT_BITS-1:0] TAIL  = COUNT_BITS'(TOGGLE + 2);  // every ld low

  logic                  arst_n;      // power-down or reset
  logic                  gclk;
  logic                  sync;        // first sync stage, then upper count bit
  logic                  iso_n;
  logic [COUNT_BITS-1:0] count;
  logic                  en_next;
  logic                  first_row, last_cycle, counting;

  assign arst_n = rst_n & ~pd;
  assign clr    = ~rst_n;

  // RELEASE SYNCHRONISER AND POWER ENABLE
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n)     sync <= 1'b0;
    else if (!en)    sync <= 1'b1;
    else             sync <= sync & (count != FLIP);

  assign en_next = en ? ~last_cycle : (sync & ~ready);

  // READ STATE
  assign first_row  = iso_n & (count == FIRST);
  assign last_cycle = iso_n & (count == TAIL);
  assign counting   = ~iso_n | first_row | ld[3];

  always_ff @(posedge gclk or negedge arst_n)
    if (!arst_n) begin
      count <= '0;
      wl    <= '0;
      ld    <= '0;
      rd    <= 1'b0;
      ready <= 1'b0;
    end else begin
      count <= count + COUNT_BITS'(counting);
      wl    <= {ld[2:0], first_row};
      ld    <= wl;
      rd    <= first_row | (|ld[2:0]);
      ready <= ready | last_cycle;
    end

  // ISOLATION ENABLE
  // Reset by the same reset as the count (design review V1): a reset later than the count's, through
  // a delay cell, swallowed a runt reset, which left iso_n high at the TAIL count and so raised READY
  // with rows unread. The abort order needs no delay here: PD forces every LD low in the always-on
  // shell before the core's reset falls, and RST_N clears the shadow register through CLR.
  always_ff @(posedge gclk or negedge arst_n)
    if (!arst_n)    iso_n <= 1'b0;
    else if (iso_n) iso_n <= ~last_cycle;
    else            iso_n <= ~sync & (count == LAST);

`ifdef SYNTHESIS
  // KIT CELLS
  // EN and HDR_N are the two outputs of one flip-flop.
  (* keep *) sg13g2_dfrbp_1 power_flop (.CLK(clk), .D(en_next), .RESET_B(arst_n), .Q(en), .Q_N(hdr_n));
  (* keep *) sg13g2_lgcp_1 clock_gate (.CLK(clk), .GATE(en), .GCLK(gclk));
  // GO is open while the gated clock is low and is cleared as soon as RD falls.
  (* keep *) sg13g2_dllrq_1 go_latch (.D(rd), .GATE_N(gclk), .RESET_B(rd), .Q(go));
  for (genvar c = 0; c < 8; c++) begin : clamp
    (* keep *) sg13g2_and2_1 isolation (.A(qr[c]), .B(iso_n), .X(d[c]));
  end
`else
  // SIMULATION EQUIVALENTS
  logic gate_latched;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) en <= 1'b0;
    else         en <= en_next;
  assign hdr_n = ~en;
  always_latch if (!clk) gate_latched = en;
  assign gclk = clk & gate_latched;
  always_latch
    if (!rd)        go = 1'b0;
    else if (!gclk) go = rd;
  assign d = qr & {8{iso_n}};
`endif

`ifndef SYNTHESIS
  // ASSERTIONS
  initial assert (SETTLE >= 5 && SETTLE <= 32) else $fatal(1, "SETTLE out of range");

  logic       iso_n_before;
  logic [3:0] ld_before;
  always @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      iso_n_before <= 1'b0;
      ld_before    <= '0;
    end else begin
      if (iso_n_before && !iso_n)
        assert (ld_before == 4'b0 && ld == 4'b0)
          else $error("iso_n fell before every ld had been low for a full cycle");
      iso_n_before <= iso_n;
      ld_before    <= ld;
    end

  always @(posedge go)    assert (!pd) else $error("go rose in power-down");
  always @(posedge ld[0]) assert (!pd) else $error("ld rose in power-down");
  always @(posedge ld[1]) assert (!pd) else $error("ld rose in power-down");
  always @(posedge ld[2]) assert (!pd) else $error("ld rose in power-down");
  always @(posedge ld[3]) assert (!pd) else $error("ld rose in power-down");
  always @(posedge wl[0]) assert (!pd) else $error("wl rose in power-down");
  always @(posedge wl[1]) assert (!pd) else $error("wl rose in power-down");
  always @(posedge wl[2]) assert (!pd) else $error("wl rose in power-down");
  always @(posedge wl[3]) assert (!pd) else $error("wl rose in power-down");
`endif

endmodule
