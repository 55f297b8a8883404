// Read sequencer of the eFuse macro, with its clock gate and isolation clamps.
`timescale 1ns / 1ps

module edesense_seq #(
  // Cycles from EN rising to the bias's fast-start kick falling, above 16 costing a flip-flop. VBP
  // settles to 0.5% in 65 ns at worst (ss_cold with IREF 20% low), so 7 cycles give twice that.
  parameter int SETTLE = 7,
  // Failing IOK samples in all before a read gives up without writing a row.
  parameter int WAIT   = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic [1:0] mr,          // read mode, through the shell's hv gates
  input  logic       iok,         // bias: IREF flows (asynchronous to clk)
  input  logic [7:0] qr,
  output logic       ready,
  output logic [7:0] d,
  output logic [3:0] ld,
  output logic       clr,
  output logic       hdr_n,
  output logic       en,
  output logic       kick,        // bias: fast-start kick enabled
  output logic       sel_lo,      // reference leg: short the top two segments (intact screen)
  output logic       sel_hi,      // reference leg: short the top segment (normal read)
  output logic [3:0] wl,
  output logic       rd,
  output logic       go,
  output logic       iref_ok,     // AND of every IOK sample of the read
  output logic       ld_ok        // loads iref_ok into the shell's always-on latch
);

  // SETTLE COUNTER LAYOUT
  // The count is the sync flop (upper bit, on the free-running clock) over COUNT_BITS flops on the
  // gated clock. The upper bit falls at count TOGGLE and the clamps open at count LAST, which is
  // never TOGGLE, so the gated flops never read the upper bit on the edge where it moves. After the
  // settle the same count runs the gap before the first IOK decision and the read's tail.
  localparam int COUNT_BITS = $clog2(SETTLE) - 1;
  localparam int SPAN       = 1 << COUNT_BITS;
  localparam int TOGGLE     = SETTLE - 1 - SPAN;
  localparam logic [COUNT_BITS-1:0] FLIP   = COUNT_BITS'(TOGGLE);
  localparam logic [COUNT_BITS-1:0] LAST   = COUNT_BITS'(TOGGLE + SPAN - 1);  // clamps open
  localparam logic [COUNT_BITS-1:0] DECIDE = COUNT_BITS'(TOGGLE + 2);         // first IOK decision, rows
  localparam logic [COUNT_BITS-1:0] WAITS  = COUNT_BITS'(TOGGLE + 3);         // wait; then ld_ok next
  localparam logic [COUNT_BITS-1:0] TAIL   = COUNT_BITS'(TOGGLE + 5);         // every ld and ld_ok low
  localparam int WAIT_BITS = $clog2(WAIT);

  logic                  arst_n;      // power-down or reset
  logic                  gclk;
  logic                  sync;        // first sync stage, then upper count bit
  logic                  iso_n;
  logic [COUNT_BITS-1:0] count;
  logic                  en_next;
  logic                  busy;        // rows started or the wait given up: the read runs to its end
  logic                  iok_iso, iok_seen;
  logic [WAIT_BITS-1:0]  failed;      // failing IOK decisions so far
  logic                  deciding, waiting, sampling, first_row, restart, give_up, last_cycle, counting;

  assign arst_n = rst_n & ~pd;
  assign clr    = ~rst_n;

  // RELEASE SYNCHRONISER AND POWER ENABLE
  // A settle after a wait sets the upper count bit again.
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n)     sync <= 1'b0;
    else if (!en)    sync <= 1'b1;
    else             sync <= (sync & (count != FLIP)) | restart;

  assign en_next = en ? ~last_cycle : (sync & ~ready);

  // KICK AND MODE
  // On the free-running clock, so that they rise with EN. The kick falls on the edge after the
  // clamps open, SETTLE cycles after EN, and rises again for the settle after a wait. The mode is
  // taken from MR on the edge where EN rises and held for the read; both fall with EN.
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      kick   <= 1'b0;
      sel_lo <= 1'b0;
      sel_hi <= 1'b0;
    end else begin
      kick   <= en ? ((kick & ~iso_n) | restart) : en_next;
      sel_lo <= en_next & (en ? sel_lo : (mr == 2'b01));
      sel_hi <= en_next & (en ? sel_hi : (mr[1] == mr[0]));
    end

  // IREF CHECK
  // iok_seen is the first synchroniser stage, on every gated edge; the flops that act on it are the
  // second. The first decision takes the sample of the edge one full cycle after the kick falls;
  // each row takes the sample of the edge that ends its read, when its LD rises. A failing first
  // decision waits with the kick off, deciding every cycle; a good one there runs the settle again.
  assign deciding   = iso_n & ~busy & (count == DECIDE);
  assign waiting    = iso_n & ~busy & (count == WAITS);
  assign sampling   = deciding | waiting;
  assign first_row  = deciding & iok_seen;
  assign restart    = waiting & iok_seen;
  assign give_up    = sampling & ~iok_seen & (failed == WAIT_BITS'(WAIT - 1));

  // READ STATE
  // The count steps through the settle, the gap and the tail, and stands at DECIDE through the rows
  // (until LD[3]) and at WAITS through the wait.
  assign last_cycle = iso_n & busy & (count == TAIL);
  assign counting   = ~iso_n | (busy ? (count != DECIDE) | ld[3] : (count != WAITS) & ~first_row);

  always_ff @(posedge gclk or negedge arst_n)
    if (!arst_n) begin
      count    <= '0;
      busy     <= 1'b0;
      failed   <= '0;
      iok_seen <= 1'b0;
      iref_ok  <= 1'b0;
      wl       <= '0;
      ld       <= '0;
      rd       <= 1'b0;
      ld_ok    <= 1'b0;
      ready    <= 1'b0;
    end else begin
      count    <= restart ? '0 : count + COUNT_BITS'(counting);
      busy     <= busy | first_row | give_up;
      failed   <= failed + WAIT_BITS'(sampling & ~iok_seen);
      iok_seen <= iok_iso;
      iref_ok  <= first_row | (iref_ok & (iok_seen | ~(|ld)));
      wl       <= {ld[2:0], first_row};
      ld       <= wl;
      rd       <= first_row | (|ld[2:0]);
      ld_ok    <= busy & (count == WAITS);
      ready    <= ready | last_cycle;
    end

  // ISOLATION ENABLE
  // Reset by the same reset as the count (design review V1): a reset later than the count's, through
  // a delay cell, swallowed a runt reset, which left iso_n high at the TAIL count and so raised READY
  // with rows unread. The abort order needs no delay here: PD forces every LD low in the always-on
  // shell before the core's reset falls, and RST_N clears the shadow register through CLR. The
  // clamps close again for a settle after a wait.
  always_ff @(posedge gclk or negedge arst_n)
    if (!arst_n)    iso_n <= 1'b0;
    else if (iso_n) iso_n <= ~last_cycle & ~restart;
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
  // IOK comes from the gated domain like QR and is clamped the same way.
  (* keep *) sg13g2_and2_1 iok_isolation (.A(iok), .B(iso_n), .X(iok_iso));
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
  assign d       = qr & {8{iso_n}};
  assign iok_iso = iok & iso_n;
`endif

`ifndef SYNTHESIS
  // ASSERTIONS
  initial assert (SETTLE >= 5 && SETTLE <= 32) else $fatal(1, "SETTLE out of range");
  initial assert (WAIT >= 2 && WAIT == (1 << WAIT_BITS)) else $fatal(1, "WAIT not a power of two");

  logic       iso_n_before;
  logic [4:0] ld_before;
  always @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      iso_n_before <= 1'b0;
      ld_before    <= '0;
    end else begin
      if (iso_n_before && !iso_n)
        assert (ld_before == 5'b0 && {ld_ok, ld} == 5'b0)
          else $error("iso_n fell before every ld had been low for a full cycle");
      iso_n_before <= iso_n;
      ld_before    <= {ld_ok, ld};
    end

  // iref_ok moves only with ld_ok low, and never on the edge where ld_ok moves
  logic ld_ok_before;
  always @(posedge gclk or negedge arst_n)
    if (!arst_n) ld_ok_before <= 1'b0;
    else         ld_ok_before <= ld_ok;
  always @(iref_ok) if (arst_n)
    assert (!ld_ok && !ld_ok_before) else $error("iref_ok moved in the ld_ok window");

  always @(posedge go)    assert (!pd) else $error("go rose in power-down");
  always @(posedge ld[0]) assert (!pd) else $error("ld rose in power-down");
  always @(posedge ld[1]) assert (!pd) else $error("ld rose in power-down");
  always @(posedge ld[2]) assert (!pd) else $error("ld rose in power-down");
  always @(posedge ld[3]) assert (!pd) else $error("ld rose in power-down");
  always @(posedge ld_ok) assert (!pd) else $error("ld_ok rose in power-down");
  always @(posedge wl[0]) assert (!pd) else $error("wl rose in power-down");
  always @(posedge wl[1]) assert (!pd) else $error("wl rose in power-down");
  always @(posedge wl[2]) assert (!pd) else $error("wl rose in power-down");
  always @(posedge wl[3]) assert (!pd) else $error("wl rose in power-down");
  always @(posedge kick)  assert (!pd) else $error("kick rose in power-down");
  always @(posedge wl[0]) assert (!kick) else $error("a row read with the kick on");
  always @(sel_lo, sel_hi) assert (!(sel_lo && sel_hi)) else $error("both reference selects high");
`endif

endmodule
