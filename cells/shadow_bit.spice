* shadow_bit
.subckt shadow_bit VDD VSS D LD CLR Q
* STORAGE LATCH
* SPICE names are case-blind, so the storage nodes are bit and bit_b, never q: on the pin's net the
* output driver would fight every write of 0. Long weak pull-ups so a two-high write stack wins at
* ss_cold and 1.08 V.
XMpq   bit   bit_b VDD VDD sg13_hv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMnq   bit   bit_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpqb  bit_b bit   VDD VDD sg13_hv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMnqb  bit_b bit   VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* DATA COMPLEMENT
* pMOS twice the nMOS, as in the shell's hv gates
XMpdb  db D  VDD VDD sg13_hv_pmos w=0.6u l=0.4u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMndb  db D  VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* WRITE STACKS
* Four times the keeper's width: every bit took its value with a 3.9 ns strobe at ss, 1.08 V, 85 C
* against the read's 9 ns (shadow bench, design notes).
XMws1  bit_b LD ws1 VSS sg13_hv_nmos w=1.2u l=0.45u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwd1  ws1   D  VSS VSS sg13_hv_nmos w=1.2u l=0.45u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMws0  bit   LD ws0 VSS sg13_hv_nmos w=1.2u l=0.45u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwd0  ws0   db VSS VSS sg13_hv_nmos w=1.2u l=0.45u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* CLEAR
* as wide as a write stack's devices, one high against the 0.3/1 pull-up
XMclr  bit CLR VSS VSS sg13_hv_nmos w=1.2u l=0.45u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* OUTPUT DRIVER
* from bit_b, so that Q follows bit and its load stays off the storage nodes; pMOS
* twice the nMOS as in the shell's hv gates, for one pin load and its wire
XMpo   Q  bit_b VDD VDD sg13_hv_pmos w=1.2u l=0.4u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMno   Q  bit_b VSS VSS sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends shadow_bit
