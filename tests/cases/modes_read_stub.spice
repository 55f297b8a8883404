* Whole-macro stand-in for the mode-change deck of the whole macro (benches/modes_read.sp): the
* blocks of tests/cases/modes_stub.spice (include it first) wired as in the macro, with an array of
* fuses that the deck can alter. Each fuse carries 1 uA (1 mV per kohm); column c's comparator
* latch takes the fuse of the row whose word line is up, blown above 4.5 kohm, in the window after
* GO rises, as the stand-ins of benches/modes.sp do with their rows.

.subckt fuse_probe S VSS rfuse=1k
Rfuse S VSS {rfuse}
Isense VSS S 1u
.ends fuse_probe

.subckt fuse_grid S_0_0 S_0_1 S_0_2 S_0_3 S_0_4 S_0_5 S_0_6 S_0_7 S_1_0 S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_1_7 S_2_0 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6 S_2_7 S_3_0 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_3_7 VSS
+ rf_0_0=1k rf_0_1=1k rf_0_2=1k rf_0_3=1k rf_0_4=1k rf_0_5=1k rf_0_6=1k rf_0_7=1k
+ rf_1_0=1k rf_1_1=1k rf_1_2=1k rf_1_3=1k rf_1_4=1k rf_1_5=1k rf_1_6=1k rf_1_7=1k
+ rf_2_0=1k rf_2_1=1k rf_2_2=1k rf_2_3=1k rf_2_4=1k rf_2_5=1k rf_2_6=1k rf_2_7=1k
+ rf_3_0=1k rf_3_1=1k rf_3_2=1k rf_3_3=1k rf_3_4=1k rf_3_5=1k rf_3_6=1k rf_3_7=1k
Xcell_0_0 S_0_0 VSS fuse_probe rfuse={rf_0_0}
Xcell_0_1 S_0_1 VSS fuse_probe rfuse={rf_0_1}
Xcell_0_2 S_0_2 VSS fuse_probe rfuse={rf_0_2}
Xcell_0_3 S_0_3 VSS fuse_probe rfuse={rf_0_3}
Xcell_0_4 S_0_4 VSS fuse_probe rfuse={rf_0_4}
Xcell_0_5 S_0_5 VSS fuse_probe rfuse={rf_0_5}
Xcell_0_6 S_0_6 VSS fuse_probe rfuse={rf_0_6}
Xcell_0_7 S_0_7 VSS fuse_probe rfuse={rf_0_7}
Xcell_1_0 S_1_0 VSS fuse_probe rfuse={rf_1_0}
Xcell_1_1 S_1_1 VSS fuse_probe rfuse={rf_1_1}
Xcell_1_2 S_1_2 VSS fuse_probe rfuse={rf_1_2}
Xcell_1_3 S_1_3 VSS fuse_probe rfuse={rf_1_3}
Xcell_1_4 S_1_4 VSS fuse_probe rfuse={rf_1_4}
Xcell_1_5 S_1_5 VSS fuse_probe rfuse={rf_1_5}
Xcell_1_6 S_1_6 VSS fuse_probe rfuse={rf_1_6}
Xcell_1_7 S_1_7 VSS fuse_probe rfuse={rf_1_7}
Xcell_2_0 S_2_0 VSS fuse_probe rfuse={rf_2_0}
Xcell_2_1 S_2_1 VSS fuse_probe rfuse={rf_2_1}
Xcell_2_2 S_2_2 VSS fuse_probe rfuse={rf_2_2}
Xcell_2_3 S_2_3 VSS fuse_probe rfuse={rf_2_3}
Xcell_2_4 S_2_4 VSS fuse_probe rfuse={rf_2_4}
Xcell_2_5 S_2_5 VSS fuse_probe rfuse={rf_2_5}
Xcell_2_6 S_2_6 VSS fuse_probe rfuse={rf_2_6}
Xcell_2_7 S_2_7 VSS fuse_probe rfuse={rf_2_7}
Xcell_3_0 S_3_0 VSS fuse_probe rfuse={rf_3_0}
Xcell_3_1 S_3_1 VSS fuse_probe rfuse={rf_3_1}
Xcell_3_2 S_3_2 VSS fuse_probe rfuse={rf_3_2}
Xcell_3_3 S_3_3 VSS fuse_probe rfuse={rf_3_3}
Xcell_3_4 S_3_4 VSS fuse_probe rfuse={rf_3_4}
Xcell_3_5 S_3_5 VSS fuse_probe rfuse={rf_3_5}
Xcell_3_6 S_3_6 VSS fuse_probe rfuse={rf_3_6}
Xcell_3_7 S_3_7 VSS fuse_probe rfuse={rf_3_7}
.ends fuse_grid

.subckt edesense VDD VSS IREF CLK RST_N PD MR0 MR1 READY IREF_OK Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31
+ rf_0_0=1k rf_0_1=1k rf_0_2=1k rf_0_3=1k rf_0_4=1k rf_0_5=1k rf_0_6=1k rf_0_7=1k
+ rf_1_0=1k rf_1_1=1k rf_1_2=1k rf_1_3=1k rf_1_4=1k rf_1_5=1k rf_1_6=1k rf_1_7=1k
+ rf_2_0=1k rf_2_1=1k rf_2_2=1k rf_2_3=1k rf_2_4=1k rf_2_5=1k rf_2_6=1k rf_2_7=1k
+ rf_3_0=1k rf_3_1=1k rf_3_2=1k rf_3_3=1k rf_3_4=1k rf_3_5=1k rf_3_6=1k rf_3_7=1k

* BLOCKS
Xlogic VDD VSS CLK RST_N PD MR0 MR1 IOK QR0 QR1 QR2 QR3 QR4 QR5 QR6 QR7 READY IREF_OK
+ D0 D1 D2 D3 D4 D5 D6 D7 LD0 LD1 LD2 LD3 CLR HDR_N EN KICK WLI0 WLI1 WLI2 WLI3 RDI GOI
+ SELI_LO SELI_HI edesense_logic
Xshadow VDD VSS D0 D1 D2 D3 D4 D5 D6 D7 LD0 LD1 LD2 LD3 CLR
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 shadow_reg
Xheader VDD VDDG HDR_N VSS header
Xdriver VDDG VSS WLI0 WLI1 WLI2 WLI3 RDI GOI SELI_LO SELI_HI WL0 WL1 WL2 WL3 RDN GO SEL_LO SEL_HI gdrv
Riok IOK VSS 1Meg
Riref IREF VSS 10k

* ARRAY
Xarray S_0_0 S_0_1 S_0_2 S_0_3 S_0_4 S_0_5 S_0_6 S_0_7 S_1_0 S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_1_7 S_2_0 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6 S_2_7 S_3_0 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_3_7 VSS fuse_grid
+ rf_0_0={rf_0_0} rf_0_1={rf_0_1} rf_0_2={rf_0_2} rf_0_3={rf_0_3} rf_0_4={rf_0_4} rf_0_5={rf_0_5} rf_0_6={rf_0_6} rf_0_7={rf_0_7}
+ rf_1_0={rf_1_0} rf_1_1={rf_1_1} rf_1_2={rf_1_2} rf_1_3={rf_1_3} rf_1_4={rf_1_4} rf_1_5={rf_1_5} rf_1_6={rf_1_6} rf_1_7={rf_1_7}
+ rf_2_0={rf_2_0} rf_2_1={rf_2_1} rf_2_2={rf_2_2} rf_2_3={rf_2_3} rf_2_4={rf_2_4} rf_2_5={rf_2_5} rf_2_6={rf_2_6} rf_2_7={rf_2_7}
+ rf_3_0={rf_3_0} rf_3_1={rf_3_1} rf_3_2={rf_3_2} rf_3_3={rf_3_3} rf_3_4={rf_3_4} rf_3_5={rf_3_5} rf_3_6={rf_3_6} rf_3_7={rf_3_7}

* COMPARATORS
* column c's fuse in the selected row, at the word line's level
Bfuse0 fuse0 VSS V = V(WL0)*(V(S_0_0) > 4.5m) + V(WL1)*(V(S_1_0) > 4.5m) + V(WL2)*(V(S_2_0) > 4.5m) + V(WL3)*(V(S_3_0) > 4.5m)
Bfuse1 fuse1 VSS V = V(WL0)*(V(S_0_1) > 4.5m) + V(WL1)*(V(S_1_1) > 4.5m) + V(WL2)*(V(S_2_1) > 4.5m) + V(WL3)*(V(S_3_1) > 4.5m)
Bfuse2 fuse2 VSS V = V(WL0)*(V(S_0_2) > 4.5m) + V(WL1)*(V(S_1_2) > 4.5m) + V(WL2)*(V(S_2_2) > 4.5m) + V(WL3)*(V(S_3_2) > 4.5m)
Bfuse3 fuse3 VSS V = V(WL0)*(V(S_0_3) > 4.5m) + V(WL1)*(V(S_1_3) > 4.5m) + V(WL2)*(V(S_2_3) > 4.5m) + V(WL3)*(V(S_3_3) > 4.5m)
Bfuse4 fuse4 VSS V = V(WL0)*(V(S_0_4) > 4.5m) + V(WL1)*(V(S_1_4) > 4.5m) + V(WL2)*(V(S_2_4) > 4.5m) + V(WL3)*(V(S_3_4) > 4.5m)
Bfuse5 fuse5 VSS V = V(WL0)*(V(S_0_5) > 4.5m) + V(WL1)*(V(S_1_5) > 4.5m) + V(WL2)*(V(S_2_5) > 4.5m) + V(WL3)*(V(S_3_5) > 4.5m)
Bfuse6 fuse6 VSS V = V(WL0)*(V(S_0_6) > 4.5m) + V(WL1)*(V(S_1_6) > 4.5m) + V(WL2)*(V(S_2_6) > 4.5m) + V(WL3)*(V(S_3_6) > 4.5m)
Bfuse7 fuse7 VSS V = V(WL0)*(V(S_0_7) > 4.5m) + V(WL1)*(V(S_1_7) > 4.5m) + V(WL2)*(V(S_2_7) > 4.5m) + V(WL3)*(V(S_3_7) > 4.5m)
Xwindow_delay go_late GO VDDG VSS sg13g2_dlygate4sd3_1
Xwindow_inv go_late_bar go_late VDDG VSS sg13g2_inv_1
Xwindow window GO go_late_bar VDDG VSS sg13g2_and2_1
Xsense0 QR0 fuse0 window VDDG VSS sg13g2_dlhq_1
Xsense1 QR1 fuse1 window VDDG VSS sg13g2_dlhq_1
Xsense2 QR2 fuse2 window VDDG VSS sg13g2_dlhq_1
Xsense3 QR3 fuse3 window VDDG VSS sg13g2_dlhq_1
Xsense4 QR4 fuse4 window VDDG VSS sg13g2_dlhq_1
Xsense5 QR5 fuse5 window VDDG VSS sg13g2_dlhq_1
Xsense6 QR6 fuse6 window VDDG VSS sg13g2_dlhq_1
Xsense7 QR7 fuse7 window VDDG VSS sg13g2_dlhq_1
.ends edesense
