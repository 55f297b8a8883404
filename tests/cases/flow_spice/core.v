// A routed sequencer in the form of the flow's final netlist: one port or wire a declaration,
// named connections, escaped names ending in a space. The RD flop drives the GO latch's D and,
// through the hold buffer hold41, its RESET_B; a clock-load buffer has its output open. The mode,
// IOK and IREF check ports are declared and reach no cell here.
module edesense_seq (clk,
    clr,
    en,
    go,
    hdr_n,
    pd,
    rd,
    ready,
    rst_n,
    d,
    ld,
    qr,
    wl,
    mr,
    iok,
    kick,
    sel_lo,
    sel_hi,
    iref_ok,
    ld_ok);
 input clk;
 output clr;
 output en;
 output go;
 output hdr_n;
 input pd;
 output rd;
 output ready;
 input rst_n;
 output [7:0] d;
 output [3:0] ld;
 input [7:0] qr;
 output [3:0] wl;
 input [1:0] mr;
 input iok;
 output kick;
 output sel_lo;
 output sel_hi;
 output iref_ok;
 output ld_ok;

 wire \count[0] ;
 wire net21;
 wire net27;
 wire net41;
 wire clknet_0_clk;

 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_1 clkload0 (.A(clknet_0_clk));
 sg13g2_inv_1 _15_ (.Y(\count[0] ),
    .A(pd));
 sg13g2_and2_1 \clamp[0].isolation  (.A(qr[1]),
    .B(\count[0] ),
    .X(d[0]));
 sg13g2_dfrbpq_1 \rd$_DFF_PN0_  (.RESET_B(rst_n),
    .D(qr[0]),
    .Q(net27),
    .CLK(clknet_0_clk));
 sg13g2_dllrq_1 go_latch (.D(net27),
    .GATE_N(clknet_0_clk),
    .RESET_B(net41),
    .Q(net21));
 sg13g2_dlygate4sd3_1 hold41 (.A(net27),
    .X(net41));
 sg13g2_buf_1 output21 (.A(net21),
    .X(go));
 sg13g2_buf_1 output27 (.A(net27),
    .X(rd));
endmodule
