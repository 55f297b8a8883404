* Whole-macro stand-in for the read bench. The header is on for t_gate from PD falling, READY
* rises t_wake1 (first read) or t_wake2 (second read) after PD falls and falls t_stale after PD
* rises. Each fuse carries 1 uA (1 mV per kohm) and reads as blown above 4.5 kohm; Q takes the
* fuses' word while READY is high and IREF flows and holds it otherwise, with bit flip1_bit inverted
* before the fuse swap and flip2_bit after it (-1 for none). The threshold follows MR: 4.5 kohm,
* 3.6 kohm for MR = 01, 5.4 kohm for MR = 10. IREF_OK is high while IREF flows. KICK falls 200 ns
* after PD falls; VDDG falls with 10 ns (2 fF on 0.2 uS) once the header is off. Every block draws a fixed current,
* awake or in power-down, through the probe it has in the macro. header_stuck = 1 keeps the header
* on; ok_stuck = 1 holds IREF_OK high, ok_dead = 1 low, and hold_without_iref = 1 lets Q take the
* word with no IREF.

* PARAMETERS
.param t_gate=400n t_wake1=300n t_wake2=350n t_stale=1p flip1_bit=-1 flip2_bit=-1 ready2_dead=0
.param header_stuck=0 ok_stuck=0 ok_dead=0 hold_without_iref=0
.param i_bias=50u i_column=240u i_core=30u i_driver=20u i_gated=10u i_header_pd=10n
.param i_logic_on=30u i_logic_pd=60n i_shadow_on=2u i_shadow_pd=25n i_drift=0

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

* CURRENT PROBES
Vprobe_header VDD vdd_header 0
Vprobe_logic VDD vdd_logic 0
Vprobe_shadow VDD vdd_shadow 0
Vprobe_bias VDDG vddg_bias 0
Vprobe_column VDDG vddg_column 0
Vprobe_core VDDG vddg_core 0
Vprobe_driver VDDG vddg_driver 0

* SEQUENCE
* The timer counts 1 V a microsecond while PD is low and clears within nanoseconds once READY has
* fallen.
Bawake awake VSS V = 1 - 0.5*(1 + tanh((V(PD) - 0.5*V(VDD))/0.02))
Btimer timer VSS I = V(awake) > 0.5 ? -1u : (V(awake_stale) > 0.5 ? 0 : 1m*V(timer))
Ctimer timer VSS 1p
Tstale awake_copy VSS awake_stale VSS Z0=50 TD={t_stale}
Eawake awake_copy VSS awake VSS 1
Rstale awake_stale VSS 50
Bready READY VSS V = V(VDD)*V(awake_stale)
+ * 0.5*(1 + tanh((V(timer) - (time < {t_swap} ? {t_wake1} : {t_wake2})/1u)/0.002))
+ * (time < {t_swap} ? 1 : 1 - {ready2_dead})
Bon on VSS V = max({header_stuck}, V(awake)*0.5*(1 - tanh((V(timer) - {t_gate}/1u)/0.002)))
BHDR_N HDR_N VSS V = V(VDD)*(1 - V(on))
* the sink's pin pulled up through 10 kohm from a supply of the stub's own, outside the energy
Vstub_iref stub_supply VSS 1.2
Riref IREF stub_supply 10k
Rclk CLK VSS 1Meg
Rrst RST_N VSS 1Meg
Rmr0 MR0 VSS 1Meg
Rmr1 MR1 VSS 1Meg
Bkick KICK VSS V = V(VDD)*V(awake)*0.5*(1 - tanh((V(timer) - 0.2)/0.002))
* smooth, as the stub's other edges: a hard step stopped the transient at 0.3 ns steps
Bflows flows VSS V = 0.5*(1 - tanh((V(IREF) - 1.15)/0.005))
* through 1 kohm, as a driver's output: driven straight, the pin's load stopped the transient
Biref_ok iref_ok_drive VSS V = V(VDD)*max(V(flows), {ok_stuck})*(1 - {ok_dead})
Riref_ok iref_ok_drive IREF_OK 1k
Bthreshold threshold VSS V = 4.5m - 0.9m*(V(MR0) > 0.5*V(VDD))*(V(MR1) < 0.5*V(VDD))
+ + 0.9m*(V(MR1) > 0.5*V(VDD))*(V(MR0) < 0.5*V(VDD))

* HEADER AND GATED DOMAIN
* Each load is a current times the header's state, so that a block's energy is VDD times its
* current times t_gate whatever the shape of the header's edges.
Bswitch vdd_header VDDG I = 10*V(on)*(V(vdd_header) - V(VDDG))
Bheader_leak vdd_header VSS I = {i_header_pd}*(1 - V(on))
Rfloor VDDG VSS 1G
Cgated VDDG VSS 2f
Bdischarge VDDG VSS I = 0.2u*(1 - V(on))*V(VDDG)
Bbias vddg_bias VSS I = {i_bias}*V(on)
Bcolumn vddg_column VSS I = {i_column}*V(on)
Bcore vddg_core VSS I = {i_core}*V(on)
Bdriver vddg_driver VSS I = {i_driver}*V(on)
Bgated VDDG VSS I = {i_gated}*V(on)

* ALWAYS-ON DOMAIN
* i_drift adds a current that grows by i_drift a microsecond from the start of the deck's first
* power-down window, a power-down current that has not settled
Blogic vdd_logic VSS I = {i_logic_on}*V(awake) + {i_logic_pd}*(1 - V(awake))
+ + {i_drift}*max(time - ({t_end} - 2*{t_window}), 0)/1u
Bshadow vdd_shadow VSS I = {i_shadow_on}*V(awake) + {i_shadow_pd}*(1 - V(awake))

* ARRAY AND WORD
Xarray S_0_0 S_0_1 S_0_2 S_0_3 S_0_4 S_0_5 S_0_6 S_0_7 S_1_0 S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_1_7 S_2_0 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6 S_2_7 S_3_0 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_3_7 VSS fuse_grid
+ rf_0_0={rf_0_0} rf_0_1={rf_0_1} rf_0_2={rf_0_2} rf_0_3={rf_0_3} rf_0_4={rf_0_4} rf_0_5={rf_0_5} rf_0_6={rf_0_6} rf_0_7={rf_0_7}
+ rf_1_0={rf_1_0} rf_1_1={rf_1_1} rf_1_2={rf_1_2} rf_1_3={rf_1_3} rf_1_4={rf_1_4} rf_1_5={rf_1_5} rf_1_6={rf_1_6} rf_1_7={rf_1_7}
+ rf_2_0={rf_2_0} rf_2_1={rf_2_1} rf_2_2={rf_2_2} rf_2_3={rf_2_3} rf_2_4={rf_2_4} rf_2_5={rf_2_5} rf_2_6={rf_2_6} rf_2_7={rf_2_7}
+ rf_3_0={rf_3_0} rf_3_1={rf_3_1} rf_3_2={rf_3_2} rf_3_3={rf_3_3} rf_3_4={rf_3_4} rf_3_5={rf_3_5} rf_3_6={rf_3_6} rf_3_7={rf_3_7}
Bbit0 bit0 VSS V = V(VDD)*abs((V(S_0_0) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 0) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 0) < 0.5)))
Bhold0 Q0 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q0) - V(bit0)) : 0
Chold0 Q0 VSS 10f
Rkeep0 Q0 VSS 1T
Bbit1 bit1 VSS V = V(VDD)*abs((V(S_0_1) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 1) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 1) < 0.5)))
Bhold1 Q1 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q1) - V(bit1)) : 0
Chold1 Q1 VSS 10f
Rkeep1 Q1 VSS 1T
Bbit2 bit2 VSS V = V(VDD)*abs((V(S_0_2) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 2) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 2) < 0.5)))
Bhold2 Q2 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q2) - V(bit2)) : 0
Chold2 Q2 VSS 10f
Rkeep2 Q2 VSS 1T
Bbit3 bit3 VSS V = V(VDD)*abs((V(S_0_3) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 3) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 3) < 0.5)))
Bhold3 Q3 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q3) - V(bit3)) : 0
Chold3 Q3 VSS 10f
Rkeep3 Q3 VSS 1T
Bbit4 bit4 VSS V = V(VDD)*abs((V(S_0_4) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 4) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 4) < 0.5)))
Bhold4 Q4 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q4) - V(bit4)) : 0
Chold4 Q4 VSS 10f
Rkeep4 Q4 VSS 1T
Bbit5 bit5 VSS V = V(VDD)*abs((V(S_0_5) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 5) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 5) < 0.5)))
Bhold5 Q5 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q5) - V(bit5)) : 0
Chold5 Q5 VSS 10f
Rkeep5 Q5 VSS 1T
Bbit6 bit6 VSS V = V(VDD)*abs((V(S_0_6) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 6) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 6) < 0.5)))
Bhold6 Q6 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q6) - V(bit6)) : 0
Chold6 Q6 VSS 10f
Rkeep6 Q6 VSS 1T
Bbit7 bit7 VSS V = V(VDD)*abs((V(S_0_7) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 7) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 7) < 0.5)))
Bhold7 Q7 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q7) - V(bit7)) : 0
Chold7 Q7 VSS 10f
Rkeep7 Q7 VSS 1T
Bbit8 bit8 VSS V = V(VDD)*abs((V(S_1_0) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 8) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 8) < 0.5)))
Bhold8 Q8 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q8) - V(bit8)) : 0
Chold8 Q8 VSS 10f
Rkeep8 Q8 VSS 1T
Bbit9 bit9 VSS V = V(VDD)*abs((V(S_1_1) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 9) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 9) < 0.5)))
Bhold9 Q9 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q9) - V(bit9)) : 0
Chold9 Q9 VSS 10f
Rkeep9 Q9 VSS 1T
Bbit10 bit10 VSS V = V(VDD)*abs((V(S_1_2) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 10) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 10) < 0.5)))
Bhold10 Q10 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q10) - V(bit10)) : 0
Chold10 Q10 VSS 10f
Rkeep10 Q10 VSS 1T
Bbit11 bit11 VSS V = V(VDD)*abs((V(S_1_3) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 11) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 11) < 0.5)))
Bhold11 Q11 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q11) - V(bit11)) : 0
Chold11 Q11 VSS 10f
Rkeep11 Q11 VSS 1T
Bbit12 bit12 VSS V = V(VDD)*abs((V(S_1_4) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 12) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 12) < 0.5)))
Bhold12 Q12 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q12) - V(bit12)) : 0
Chold12 Q12 VSS 10f
Rkeep12 Q12 VSS 1T
Bbit13 bit13 VSS V = V(VDD)*abs((V(S_1_5) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 13) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 13) < 0.5)))
Bhold13 Q13 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q13) - V(bit13)) : 0
Chold13 Q13 VSS 10f
Rkeep13 Q13 VSS 1T
Bbit14 bit14 VSS V = V(VDD)*abs((V(S_1_6) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 14) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 14) < 0.5)))
Bhold14 Q14 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q14) - V(bit14)) : 0
Chold14 Q14 VSS 10f
Rkeep14 Q14 VSS 1T
Bbit15 bit15 VSS V = V(VDD)*abs((V(S_1_7) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 15) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 15) < 0.5)))
Bhold15 Q15 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q15) - V(bit15)) : 0
Chold15 Q15 VSS 10f
Rkeep15 Q15 VSS 1T
Bbit16 bit16 VSS V = V(VDD)*abs((V(S_2_0) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 16) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 16) < 0.5)))
Bhold16 Q16 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q16) - V(bit16)) : 0
Chold16 Q16 VSS 10f
Rkeep16 Q16 VSS 1T
Bbit17 bit17 VSS V = V(VDD)*abs((V(S_2_1) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 17) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 17) < 0.5)))
Bhold17 Q17 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q17) - V(bit17)) : 0
Chold17 Q17 VSS 10f
Rkeep17 Q17 VSS 1T
Bbit18 bit18 VSS V = V(VDD)*abs((V(S_2_2) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 18) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 18) < 0.5)))
Bhold18 Q18 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q18) - V(bit18)) : 0
Chold18 Q18 VSS 10f
Rkeep18 Q18 VSS 1T
Bbit19 bit19 VSS V = V(VDD)*abs((V(S_2_3) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 19) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 19) < 0.5)))
Bhold19 Q19 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q19) - V(bit19)) : 0
Chold19 Q19 VSS 10f
Rkeep19 Q19 VSS 1T
Bbit20 bit20 VSS V = V(VDD)*abs((V(S_2_4) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 20) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 20) < 0.5)))
Bhold20 Q20 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q20) - V(bit20)) : 0
Chold20 Q20 VSS 10f
Rkeep20 Q20 VSS 1T
Bbit21 bit21 VSS V = V(VDD)*abs((V(S_2_5) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 21) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 21) < 0.5)))
Bhold21 Q21 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q21) - V(bit21)) : 0
Chold21 Q21 VSS 10f
Rkeep21 Q21 VSS 1T
Bbit22 bit22 VSS V = V(VDD)*abs((V(S_2_6) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 22) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 22) < 0.5)))
Bhold22 Q22 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q22) - V(bit22)) : 0
Chold22 Q22 VSS 10f
Rkeep22 Q22 VSS 1T
Bbit23 bit23 VSS V = V(VDD)*abs((V(S_2_7) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 23) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 23) < 0.5)))
Bhold23 Q23 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q23) - V(bit23)) : 0
Chold23 Q23 VSS 10f
Rkeep23 Q23 VSS 1T
Bbit24 bit24 VSS V = V(VDD)*abs((V(S_3_0) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 24) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 24) < 0.5)))
Bhold24 Q24 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q24) - V(bit24)) : 0
Chold24 Q24 VSS 10f
Rkeep24 Q24 VSS 1T
Bbit25 bit25 VSS V = V(VDD)*abs((V(S_3_1) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 25) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 25) < 0.5)))
Bhold25 Q25 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q25) - V(bit25)) : 0
Chold25 Q25 VSS 10f
Rkeep25 Q25 VSS 1T
Bbit26 bit26 VSS V = V(VDD)*abs((V(S_3_2) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 26) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 26) < 0.5)))
Bhold26 Q26 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q26) - V(bit26)) : 0
Chold26 Q26 VSS 10f
Rkeep26 Q26 VSS 1T
Bbit27 bit27 VSS V = V(VDD)*abs((V(S_3_3) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 27) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 27) < 0.5)))
Bhold27 Q27 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q27) - V(bit27)) : 0
Chold27 Q27 VSS 10f
Rkeep27 Q27 VSS 1T
Bbit28 bit28 VSS V = V(VDD)*abs((V(S_3_4) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 28) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 28) < 0.5)))
Bhold28 Q28 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q28) - V(bit28)) : 0
Chold28 Q28 VSS 10f
Rkeep28 Q28 VSS 1T
Bbit29 bit29 VSS V = V(VDD)*abs((V(S_3_5) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 29) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 29) < 0.5)))
Bhold29 Q29 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q29) - V(bit29)) : 0
Chold29 Q29 VSS 10f
Rkeep29 Q29 VSS 1T
Bbit30 bit30 VSS V = V(VDD)*abs((V(S_3_6) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 30) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 30) < 0.5)))
Bhold30 Q30 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q30) - V(bit30)) : 0
Chold30 Q30 VSS 10f
Rkeep30 Q30 VSS 1T
Bbit31 bit31 VSS V = V(VDD)*abs((V(S_3_7) > V(threshold)) - ((time < {t_swap})*(abs({flip1_bit} - 31) < 0.5) + (time > {t_swap})*(abs({flip2_bit} - 31) < 0.5)))
Bhold31 Q31 VSS I = V(READY) > 0.5*V(VDD) && (V(flows) > 0.5 || {hold_without_iref} > 0.5) ? 0.01*(V(Q31) - V(bit31)) : 0
Chold31 Q31 VSS 10f
Rkeep31 Q31 VSS 1T
.ends edesense
