* shadow_bit
.subckt shadow_bit VDD VSS D LD CLR Q
* STORAGE LATCH
* Long weak pull-ups so a two-high write stack wins at ss_cold and 1.08 V.
XMpq   q  qb VDD VDD sg13_hv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMnq   q  qb VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpqb  qb q  VDD VDD sg13_hv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMnqb  qb q  VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* DATA COMPLEMENT
XMpdb  db D  VDD VDD sg13_hv_pmos w=0.6u l=0.4u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMndb  db D  VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* WRITE STACKS
XMws1  qb LD ws1 VSS sg13_hv_nmos w=1.2u l=0.45u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwd1  ws1 D VSS VSS sg13_hv_nmos w=1.2u l=0.45u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMws0  q  LD ws0 VSS sg13_hv_nmos w=1.2u l=0.45u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMwd0  ws0 db VSS VSS sg13_hv_nmos w=1.2u l=0.45u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* CLEAR
XMclr  q  CLR VSS VSS sg13_hv_nmos w=1.2u l=0.45u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* OUTPUT DRIVER
XMpo   Q  qb VDD VDD sg13_hv_pmos w=1.2u l=0.4u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMno   Q  qb VSS VSS sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends shadow_bit
