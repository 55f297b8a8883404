yosys -import

set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic

# READ
read_liberty -lib $liberty
yosys read_slang -DSYNTHESIS rtl/edesense_seq.sv --top edesense_seq
hierarchy -check -top edesense_seq

# MAP
synth -top edesense_seq -flatten
# Flops with Q only leak less and no synthesised flop uses its QN.
dfflibmap -liberty $liberty -dont_use sg13g2_sdf* -dont_use sg13g2_dfrbp_* -dont_use sg13g2_dfrbpq_2
abc -liberty $liberty -dont_use sg13g2_dlygate* -dont_use sg13g2_sighold -dont_use sg13g2_*_16 -dont_use sg13g2_*_8
opt_clean -purge

# CONSTANTS AND FEEDTHROUGHS
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

# WRITE
tee -o $out/edesense_seq.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/edesense_seq.v
write_json $out/edesense_seq.json
