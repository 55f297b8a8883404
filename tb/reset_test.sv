// Reset test of the read sequencer: every output must be known once a reset has been applied.
`timescale 1ns / 1ps

module reset_test;

  logic       clk = 1'b0;
  logic       rst_n;                  // unknown until the supply is valid
  logic       pd = 1'b0;
  logic [7:0] qr = 8'h5a;

  logic       ready, clr, hdr_n, en, rd, go;
  logic [7:0] d;
  logic [3:0] ld, wl;

  edesense_seq dut (.clk, .rst_n, .pd, .qr, .ready, .d, .ld, .clr, .hdr_n, .en, .wl, .rd, .go);

  always #10 clk = ~clk;

  // OUTPUT SCAN
  // One flag for each output bit, set when the bit is ever seen as X or Z.
  localparam int WIDTH = 1 + 8 + 4 + 1 + 1 + 1 + 4 + 1 + 1;
  logic [WIDTH-1:0] outputs, unknown = '0;
  assign outputs = {ready, d, ld, clr, hdr_n, en, wl, rd, go};

  task automatic scan;
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  task automatic watch(input int cycles);
    repeat (2 * cycles) begin
      #3 scan();
      @(clk);
    end
  endtask

  // RESETS
  // RST_N from power-up, then PD from power-up, then each again in the middle of a read.
  initial begin
    #1 rst_n = 1'b0;
    watch(3);
    rst_n = 1'b1;
    watch(30);

    rst_n = 1'b0;
    watch(2);
    rst_n = 1'b1;
    watch(10);

    pd = 1'b1;
    watch(2);
    pd = 1'b0;
    watch(30);

    $display("unknown_outputs = %0d", $countones(unknown));
    if (unknown != 0) $display("unknown output bits (ready d ld clr hdr_n en wl rd go): %b", unknown);
    $finish;
  end

endmodule
