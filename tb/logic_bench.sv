// Self-checking bench of the sequencer through its always-on shell, around a model of the analog part.
`timescale 1ns / 1ps

module logic_bench;

  localparam real PERIOD    = 20.0;
  localparam real HOLD      = 3.0;     // PD to every output safe, beyond the shell's 2 ns
  localparam real HOLD_D    = 15.0;    // PD to D low, beyond the shell's 11 ns
  localparam real READ_MAX  = 2000.0;  // release to READY
  localparam int  REPORTED  = 30;

  // PINS
  logic        CLK = 1'b0, RST_N, PD;
  logic        READY, CLR, HDR_N, EN, RDI, GOI;
  logic [7:0]  QR, D;
  logic [3:0]  LD, WLI;
  logic [31:0] Q, fuses;
  logic        vddg_ok, vbp_ok;

  edesense_logic dut (.CLK, .RST_N, .PD, .QR, .READY, .D, .LD, .CLR, .HDR_N, .EN, .WLI, .RDI, .GOI);
  analog_model analog (.fuses, .HDR_N, .EN, .WLI, .RDI, .GOI, .D, .LD, .CLR, .QR, .Q, .vddg_ok, .vbp_ok);

  // CLOCK
  // Stops low; restarts within half a period after clock_run is set.
  logic clock_run = 1'b0;
  always #(PERIOD / 2) if (clock_run || CLK) CLK = ~CLK;

  task automatic stop_clock;
    clock_run = 1'b0;
    wait (CLK == 1'b0);
  endtask

  // FAILURES
  int    failures = 0;
  string scenario = "power-up";

  function automatic void fail(input string what);
    failures++;
    if (failures <= REPORTED) $display("FAIL %0t ps [%s] %s", $time, scenario, what);
  endfunction

  // PATTERNS
  // A new fuse word at each wake-up from a long power-down, so a row left unread shows.
  int seed = 11;
  task automatic new_pattern;
    fuses = $urandom(seed);
  endtask

  // UNKNOWN OUTPUTS
  logic checking = 1'b0;
  always @(READY, D, LD, CLR, HDR_N, EN, WLI, RDI, GOI)
    if (checking && (^{READY, D, LD, CLR, HDR_N, EN, WLI, RDI, GOI}) === 1'bx)
      fail($sformatf("unknown output: READY %b D %b LD %b CLR %b HDR_N %b EN %b WL %b RD %b GO %b",
                     READY, D, LD, CLR, HDR_N, EN, WLI, RDI, GOI));

  // ISOLATION
  // The clamps must hold D low until the gated supply has settled.
  always @(D, vddg_ok)
    if (checking && vddg_ok !== 1'b1 && D !== 8'h00) fail($sformatf("D = %h on an unsettled VDDG", D));

  // STROBES
  always @(WLI, LD, GOI, RDI) if (checking) begin
    if (!$onehot0(WLI)) fail($sformatf("WL = %b", WLI));
    if (!$onehot0(LD))  fail($sformatf("LD = %b", LD));
    if (GOI === 1'b1 && RDI !== 1'b1) fail("GO without RD");
    if (EN !== 1'b1 && (WLI !== 4'b0 || LD !== 4'b0 || RDI !== 1'b0 || GOI !== 1'b0))
      fail("row strobe with EN low");
  end

  always @(posedge RDI) if (checking && vbp_ok !== 1'b1) fail("read current on before the bias settled");

  // D AND LD ORDER
  // The shadow latches see D move only with every LD low, and never within LATCH_HOLD of an LD
  // falling, unless CLR clears the word. In a PD abort the core's reset clears D one gate after
  // the shell forces LD low, which is the margin the model has.
  localparam real LATCH_HOLD = 0.2;
  realtime ld_fall_at = -100, d_at = -100;
  always @(D) if (checking && CLR === 1'b0 && RST_N === 1'b1) begin
    d_at = $realtime;
    if (LD !== 4'b0) fail($sformatf("D moved while LD = %b", LD));
    else if ($realtime - ld_fall_at < LATCH_HOLD) fail("D moved as LD fell");
  end
  always @(negedge LD[0], negedge LD[1], negedge LD[2], negedge LD[3]) begin
    ld_fall_at = $realtime;
    if (checking && CLR === 1'b0 && RST_N === 1'b1 && $realtime - d_at < LATCH_HOLD)
      fail("LD fell as D moved");
  end

  // isolation falls a full cycle after the last LD fell, or in a reset
  realtime ld_low_at = 0;
  always @(LD) if (LD === 4'b0) ld_low_at = $realtime;
  always @(negedge dut.core.iso_n)
    if (checking && dut.reset_n === 1'b1 && (LD !== 4'b0 || $realtime - ld_low_at < PERIOD - 0.5))
      fail("ISO_N fell less than a cycle after the last LD");

  // POWER-DOWN HOLD
  realtime pd_at = 0;
  always @(posedge PD) pd_at = $realtime;
  always @(posedge PD) fork
    #(HOLD) if (PD === 1'b1 && {READY, LD, WLI, RDI, GOI, EN, HDR_N} !== 12'b1)
      fail("outputs not safe after PD rose");
    #(HOLD_D) if (PD === 1'b1 && D !== 8'h00) fail("D not low after PD rose");
  join_none
  always @(READY, LD, WLI, RDI, GOI, EN)
    if (checking && PD === 1'b1 && $realtime - pd_at > HOLD && {READY, LD, WLI, RDI, GOI, EN} !== 11'b0)
      fail("an output rose in power-down");

  // ROWS READ
  // READY may rise only after each of the four rows was written with its fuses since the header
  // was last switched on, and while READY is high the word must not move.
  logic [3:0] rows_read = '0;
  always @(negedge HDR_N) rows_read = '0;
  always @(posedge CLR)   rows_read = '0;
  realtime clear_at = 0;
  always @(posedge CLR) clear_at = $realtime;
  for (genvar r = 0; r < 4; r++) begin : row
    realtime load_at = 0;
    always @(posedge LD[r]) load_at = $realtime;
    // a row whose load a reset cut short counts as unread
    always @(negedge LD[r])
      if (clear_at >= load_at || RST_N !== 1'b1) ;
      else if (Q[8*r +: 8] === fuses[8*r +: 8]) rows_read[r] = 1'b1;
      else if (checking) fail($sformatf("row %0d written %h, fuses %h", r, Q[8*r +: 8], fuses[8*r +: 8]));
  end

  always @(posedge READY) if (checking) begin
    if (rows_read !== 4'hf) fail($sformatf("READY with rows %b read", rows_read));
    if (Q !== fuses)        fail($sformatf("READY with Q = %h, fuses %h", Q, fuses));
  end
  // RST_N clears the word a gate before it clears READY, so the word is judged 2 ns later
  always @(Q, READY) if (checking && READY === 1'b1 && Q !== fuses) fork
    #2 if (READY === 1'b1 && Q !== fuses) fail($sformatf("READY high with Q = %h, fuses %h", Q, fuses));
  join_none

  // READ
  // Wait for READY from a release; a read that never completes fails.
  task automatic expect_read(input string what);
    realtime start;
    start = $realtime;
    fork : wait_ready
      wait (READY === 1'b1 && $realtime > start + HOLD);
      #(READ_MAX) ;
    join_any
    disable wait_ready;
    if (READY !== 1'b1) fail({"no READY after ", what});
    else begin
      #(3 * PERIOD);
      if (Q !== fuses) fail($sformatf("word %h after %s, fuses %h", Q, what, fuses));
      if ({HDR_N, EN, WLI, RDI, GOI, LD} !== 12'b1_0_0000_0_0_0000) fail({"gated domain left on after ", what});
    end
  endtask

  // PD may rise in either phase of the clock, which then ends its high phase, if any, and stops.
  task automatic power_down(input real length);
    PD = 1'b1;
    stop_clock();
    #(length);
  endtask

  task automatic wake(input string what);
    new_pattern();
    PD = 1'b0;
    #(PERIOD);
    clock_run = 1'b1;
    expect_read(what);
  endtask

  // SCENARIOS
  // PD pulses around the shell's 11 ns delay, and runts around its gate delay
  real pulses [0:9];
  real runts [0:3];

  initial begin
    pulses = '{0.1, 0.5, 1.0, 3.0, 8.0, 10.5, 11.5, 15.0, 50.0, 400.0};
    runts  = '{0.2, 0.4, 0.7, 1.5};
    $timeformat(-12, 0, "", 0);
    new_pattern();

    // power-up with PD = 1 and no clock, RST_N held low until the supply is valid
    scenario = "power-up with PD = 1 and no CLK";
    PD = 1'b1;
    #1 RST_N = 1'b0;
    #50 checking = 1'b1;
    #100 RST_N = 1'b1;
    #500;
    if (READY !== 1'b0 || Q !== 32'b0) fail("READY or word after power-up in power-down");
    wake("power-up in power-down");

    // PD rising in every phase of a read, with CLK stopped with it
    scenario = "PD rising in each phase, CLK stopped";
    for (real offset = 0; offset < 420; offset += 7) begin
      power_down(400);
      new_pattern();
      PD = 1'b0;
      #(PERIOD);
      clock_run = 1'b1;
      #(offset);
      power_down(1000);
      if (READY !== 1'b0) fail($sformatf("READY high in power-down, offset %0.1f ns", offset));
      wake($sformatf("PD at %0.1f ns", offset));
    end

    // PD pulses around the shell's delay, after a completed read, clock running and stopped
    scenario = "PD pulse, CLK running";
    foreach (pulses[i]) begin
      #(PERIOD * 1.3);
      PD = 1'b1;
      #(pulses[i]);
      PD = 1'b0;
      expect_read($sformatf("a PD pulse of %0.2f ns", pulses[i]));
    end
    scenario = "PD pulse, CLK stopped";
    foreach (pulses[i]) begin
      stop_clock();
      #(PERIOD * 0.3);
      PD = 1'b1;
      #(pulses[i]);
      PD = 1'b0;
      #(PERIOD);
      clock_run = 1'b1;
      expect_read($sformatf("a PD pulse of %0.2f ns", pulses[i]));
    end

    // RST_N held low in every phase of a read
    scenario = "RST_N mid-read";
    for (real offset = 0; offset < 420; offset += 11) begin
      power_down(400);
      new_pattern();
      PD = 1'b0;
      #(PERIOD);
      clock_run = 1'b1;
      #(offset);
      RST_N = 1'b0;
      #(2 * PERIOD);
      if (READY !== 1'b0 || Q !== 32'b0) fail("READY or word with RST_N low");
      RST_N = 1'b1;
      expect_read($sformatf("RST_N at %0.1f ns", offset));
    end

    // runt resets in every phase of a read (design review V1)
    scenario = "runt RST_N";
    foreach (runts[k])
      for (real offset = 0; offset < 420; offset += 3.1) begin
        power_down(400);
        new_pattern();
        PD = 1'b0;
        #(PERIOD);
        clock_run = 1'b1;
        #(offset);
        RST_N = 1'b0;
        #(runts[k]);
        RST_N = 1'b1;
        expect_read($sformatf("a %0.2f ns runt at %0.1f ns", runts[k], offset));
      end
    scenario = "runt PD";
    foreach (runts[k])
      for (real offset = 0; offset < 420; offset += 3.1) begin
        power_down(400);
        new_pattern();
        PD = 1'b0;
        #(PERIOD);
        clock_run = 1'b1;
        #(offset);
        PD = 1'b1;
        #(runts[k]);
        PD = 1'b0;
        expect_read($sformatf("a %0.2f ns PD runt at %0.1f ns", runts[k], offset));
      end

    // a second wake-up with READY high from the previous read
    scenario = "second wake-up";
    repeat (3) begin
      if (READY !== 1'b1) fail("READY low before the second wake-up");
      power_down(2000);
      if (READY !== 1'b0) fail("READY still high in power-down");
      wake("a second wake-up");
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
