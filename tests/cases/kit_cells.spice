* Stand-ins for the kit's cells and devices used by the benches: ideal buffers, input loads,
* the rppd resistor at its typical 260 ohm/sq and cap_cmim at 1.5 fF/um2.

.subckt sg13g2_buf_2 X A VDD VSS
Ebuffer X VSS A VSS 1
.ends sg13g2_buf_2

.subckt sg13g2_buf_4 X A VDD VSS
Ebuffer X VSS A VSS 1
.ends sg13g2_buf_4

.subckt sg13g2_and2_1 X A B VDD VSS
Cinput_a A VSS 2f
Cinput_b B VSS 2f
Routput X VSS 1Meg
.ends sg13g2_and2_1

.subckt sg13g2_inv_1 Y A VDD VSS
Cinput A VSS 2f
Routput Y VSS 1Meg
.ends sg13g2_inv_1

.subckt rppd a b bulk w=0.5u l=1u
Rbody a b {260*l/w}
.ends rppd

.subckt cap_cmim a b w=1u l=1u
Cplates a b {1.5e-3*w*l}
.ends cap_cmim
