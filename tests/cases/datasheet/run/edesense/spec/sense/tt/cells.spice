* sense slice cells
* sense_core, extracted by Magic
.subckt sense_core GO OUT VDD VSS
.ends
