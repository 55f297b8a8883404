* The kit's pin order of the cells in core.v, as the kit's stdcell SPICE library declares them;
* logic/flow_spice.py reads only the .subckt lines.
.subckt sg13g2_buf_1 X A VDD VSS
.ends sg13g2_buf_1
.subckt sg13g2_buf_2 X A VDD VSS
.ends sg13g2_buf_2
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
.subckt sg13g2_and2_1 X A B VDD VSS
.ends sg13g2_and2_1
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends sg13g2_dfrbpq_1
.subckt sg13g2_dllrq_1 Q D GATE_N RESET_B VDD VSS
.ends sg13g2_dllrq_1
.subckt sg13g2_dlygate4sd3_1 X A VDD VSS
.ends sg13g2_dlygate4sd3_1
