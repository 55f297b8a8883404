yosys -import

set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# READ
read_liberty -lib $liberty
yosys read_slang -DSYNTHESIS $::env(PROJECT_ROOT)/rtl/edesense_seq.sv --top edesense_seq
hierarchy -check -top edesense_seq

# MAP
# The mapping of logic/synth.tcl, with the ports kept whole for the reset test.
synth -top edesense_seq -flatten
dfflibmap -liberty $liberty -dont_use sg13g2_sdf* -dont_use sg13g2_dfrbp_* -dont_use sg13g2_dfrbpq_2
abc -liberty $liberty -dont_use sg13g2_dlygate* -dont_use sg13g2_sighold -dont_use sg13g2_*_16 -dont_use sg13g2_*_8
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert

# WRITE
write_verilog -noattr -noexpr edesense_seq_gates.v
