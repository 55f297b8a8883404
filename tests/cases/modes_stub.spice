* Stand-ins for the mode-change deck (benches/modes.sp): the kit cells it places, as ideal logic,
* and the blocks of the macro it includes, with edges at known instants.
*
* Two timers, in volts per microsecond: timer counts while PD is low and the core is out of reset
* and clears (10 ps) otherwise; pdt counts while PD is high and clears once it falls. A read starts
* when timer leaves 0; u, the place in the read, is timer less s = t_wake - 170 ns, with t_wake1
* for the first read and t_wake2 once the fuses have swapped (from t_swap on). Row r's WLI is high
* from u = 40r ns for 30 ns, its GO from 10 ns on for 15 ns and its LD from 18 ns on for 8 ns; RD is
* high for all four rows, EN (the header on) from u = -10 ns to READY, which rises at u = 170 ns.
* D carries the comparator latches' QR, with bit flip1_bit (first read) or flip2_bit (second read)
* inverted around its row's LD (-1: none).
*
* When PD rises u is frozen, and each output keeps the level of its read for its own hold time
* counted from PD's half swing: LD ld_off, D column c d_off<c>, WLI, RD, GO and EN strobe_off,
* HDR_N hdr_off, READY ready_off; a hold longer than the pulse ends as PD falls and the read
* restarts. Then, until PD falls, READY sits at ready_floor with a 4 ns step of ready_bump centred
* t_bump after PD rose, HDR_N at hdr_level times VDD less a 4 ns dip of hdr_dip centred t_dip
* after PD rose, every strobe at strobe_base and the one numbered strobe_hot (EN 0, RD 1, GO 2,
* then LD and WLI of row 0 to row 3, 3 to 10) strobe_peak higher, every D at d_base and column
* d_hot d_peak higher. pd_late_n falls t_late and active t_active after PD's half swing. With
* clr_in_pd = 1 CLR is high from 20 to 25 ns after PD rose. Awake and not ready, READY sits at
* ready_low.
*
* RST_N: while it is below half the supply the core's asynchronous reset n_arst_n falls by s_arst
* and reset_n by s_reset volts a nanosecond, and each rises back at 2 V/ns; CLR is VDD less
* n_arst_n. READY and ready_core let go as n_arst_n passes 0.55 VDD, and the core is in reset (the
* read restarts) while n_arst_n is below half the supply. The header switches VDDG (10 ohm) onto a
* 50 kohm, 1 pF load: it decays with 50 ns.

* PARAMETERS
.param t_wake1=270n t_wake2=230n flip1_bit=-1 flip2_bit=-1
.param ld_off=2n d_off=5n strobe_off=1n hdr_off=1n ready_off=1n t_late=2.5n t_active=4n
.param d_off0={d_off} d_off1={d_off} d_off2={d_off} d_off3={d_off} d_off4={d_off} d_off5={d_off}
.param d_off6={d_off} d_off7={d_off}
.param ready_low=7m ready_floor=4m ready_bump=30m t_bump=50n hdr_level=0.97 hdr_dip=0 t_dip=40n
.param strobe_base=5m strobe_peak=0 strobe_hot=-1 d_base=2m d_peak=0 d_hot=-1 clr_in_pd=0
.param s_arst=0.2 s_reset=0.15
.param flip1_row={floor(flip1_bit/8)} flip1_col={flip1_bit - 8*floor(flip1_bit/8)}
.param flip2_row={floor(flip2_bit/8)} flip2_col={flip2_bit - 8*floor(flip2_bit/8)}

* a logic level: x in volts, 10 mV wide; an instant on a timer: x in microseconds, 50 ps wide
.func vstep(x) {0.5*(1 + tanh(x/0.01))}
.func tstep(x) {0.5*(1 + tanh(x/50u))}
.func win(x, a, b) {tstep(x - a)*(1 - tstep(x - b))}

* KIT CELLS
.subckt sg13g2_buf_2 X A VDD VSS
Ebuffer X VSS A VSS 1
.ends sg13g2_buf_2

.subckt sg13g2_buf_4 X A VDD VSS
Ebuffer X VSS A VSS 1
.ends sg13g2_buf_4

.subckt sg13g2_inv_1 Y A VDD VSS
Cinput A VSS 2f
BY Y VSS V = V(VDD)*(1 - vstep(V(A) - 0.5*V(VDD)))
.ends sg13g2_inv_1

.subckt sg13g2_and2_1 X A B VDD VSS
Cinput_a A VSS 2f
Cinput_b B VSS 2f
BX X VSS V = V(VDD)*vstep(V(A) - 0.5*V(VDD))*vstep(V(B) - 0.5*V(VDD))
.ends sg13g2_and2_1

* about 0.7 ns
.subckt sg13g2_dlygate4sd3_1 X A VDD VSS
Rdelay A slow 1k
Cdelay slow VSS 1p
BX X VSS V = V(VDD)*vstep(V(slow) - 0.5*V(VDD))
.ends sg13g2_dlygate4sd3_1

* transparent while GATE is high
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
Bstore state VSS I = V(GATE) > 0.5*V(VDD) ? 1m*(V(state) - vstep(V(D) - 0.5*V(VDD))) : 0
Cstore state VSS 10f
Rkeep state VSS 1T
BQ Q VSS V = V(VDD)*V(state)
.ends sg13g2_dlhq_1

* MACRO BLOCKS
.subckt efuse_array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 WL0 WL1 WL2 WL3 VSS
Cwl0 WL0 VSS 100f
Cwl1 WL1 VSS 100f
Cwl2 WL2 VSS 100f
Cwl3 WL3 VSS 100f
.ends efuse_array

.subckt gdrv VDDG VSS WLI0 WLI1 WLI2 WLI3 RDI GOI SELI_LO SELI_HI WL0 WL1 WL2 WL3 RDN GO SEL_LO SEL_HI
BSEL_LO SEL_LO VSS V = V(VDDG)*vstep(V(SELI_LO) - {vdd/2})
BSEL_HI SEL_HI VSS V = V(VDDG)*vstep(V(SELI_HI) - {vdd/2})
BWL0 WL0 VSS V = V(VDDG)*vstep(V(WLI0) - {vdd/2})
BWL1 WL1 VSS V = V(VDDG)*vstep(V(WLI1) - {vdd/2})
BWL2 WL2 VSS V = V(VDDG)*vstep(V(WLI2) - {vdd/2})
BWL3 WL3 VSS V = V(VDDG)*vstep(V(WLI3) - {vdd/2})
BRDN RDN VSS V = V(VDDG)*(1 - vstep(V(RDI) - {vdd/2}))
BGO GO VSS V = V(VDDG)*vstep(V(GOI) - {vdd/2})
.ends gdrv

.subckt header VDD VDDG HDR_N VSS
Bswitch VDD VDDG I = 0.1*(1 - vstep(V(HDR_N) - 0.5*V(VDD)))*(V(VDD) - V(VDDG))
Rload VDDG VSS 50k
Cload VDDG VSS 1p
.ends header

.subckt shadow_bit VDD VSS D LD CLR Q
Bwrite hold VSS I = V(CLR) > 0.5*V(VDD) ? 1m*V(hold)
+ : (V(LD) > 0.5*V(VDD) ? 1m*(V(hold) - vstep(V(D) - 0.5*V(VDD))) : 0)
Chold hold VSS 10f
Rkeep hold VSS 1T
BQ Q VSS V = V(VDD)*V(hold)
.ends shadow_bit

.subckt shadow_reg VDD VSS D0 D1 D2 D3 D4 D5 D6 D7 LD0 LD1 LD2 LD3 CLR Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31
Xbit0 VDD VSS D0 LD0 CLR Q0 shadow_bit
Xbit1 VDD VSS D1 LD0 CLR Q1 shadow_bit
Xbit2 VDD VSS D2 LD0 CLR Q2 shadow_bit
Xbit3 VDD VSS D3 LD0 CLR Q3 shadow_bit
Xbit4 VDD VSS D4 LD0 CLR Q4 shadow_bit
Xbit5 VDD VSS D5 LD0 CLR Q5 shadow_bit
Xbit6 VDD VSS D6 LD0 CLR Q6 shadow_bit
Xbit7 VDD VSS D7 LD0 CLR Q7 shadow_bit
Xbit8 VDD VSS D0 LD1 CLR Q8 shadow_bit
Xbit9 VDD VSS D1 LD1 CLR Q9 shadow_bit
Xbit10 VDD VSS D2 LD1 CLR Q10 shadow_bit
Xbit11 VDD VSS D3 LD1 CLR Q11 shadow_bit
Xbit12 VDD VSS D4 LD1 CLR Q12 shadow_bit
Xbit13 VDD VSS D5 LD1 CLR Q13 shadow_bit
Xbit14 VDD VSS D6 LD1 CLR Q14 shadow_bit
Xbit15 VDD VSS D7 LD1 CLR Q15 shadow_bit
Xbit16 VDD VSS D0 LD2 CLR Q16 shadow_bit
Xbit17 VDD VSS D1 LD2 CLR Q17 shadow_bit
Xbit18 VDD VSS D2 LD2 CLR Q18 shadow_bit
Xbit19 VDD VSS D3 LD2 CLR Q19 shadow_bit
Xbit20 VDD VSS D4 LD2 CLR Q20 shadow_bit
Xbit21 VDD VSS D5 LD2 CLR Q21 shadow_bit
Xbit22 VDD VSS D6 LD2 CLR Q22 shadow_bit
Xbit23 VDD VSS D7 LD2 CLR Q23 shadow_bit
Xbit24 VDD VSS D0 LD3 CLR Q24 shadow_bit
Xbit25 VDD VSS D1 LD3 CLR Q25 shadow_bit
Xbit26 VDD VSS D2 LD3 CLR Q26 shadow_bit
Xbit27 VDD VSS D3 LD3 CLR Q27 shadow_bit
Xbit28 VDD VSS D4 LD3 CLR Q28 shadow_bit
Xbit29 VDD VSS D5 LD3 CLR Q29 shadow_bit
Xbit30 VDD VSS D6 LD3 CLR Q30 shadow_bit
Xbit31 VDD VSS D7 LD3 CLR Q31 shadow_bit
.ends shadow_reg

* falls at rate volts a nanosecond while IN is below half the supply, rises back at 2 V/ns
.subckt slew VDD VSS IN OUT rate=0.2
Bslew OUT VSS I = 1p*1e9*({rate}*vstep(0.5*V(VDD) - V(IN))*min(1, V(OUT)/0.01)
+ - 2*vstep(V(IN) - 0.5*V(VDD))*min(1, (V(VDD) - V(OUT))/0.01))
Cslew OUT VSS 1p
Rkeep OUT VSS 1G
.ends slew

* the core's asynchronous reset
.subckt modes_core VDD VSS RST_N ARST
Xarst VDD VSS RST_N n_arst_n slew rate={s_arst}
Earst ARST VSS n_arst_n VSS 1
.ends modes_core

.subckt edesense_logic VDD VSS CLK RST_N PD MR0 MR1 IOK QR0 QR1 QR2 QR3 QR4 QR5 QR6 QR7 READY
+ IREF_OK D0 D1 D2 D3 D4 D5 D6 D7 LD0 LD1 LD2 LD3 CLR HDR_N EN KICK WLI0 WLI1 WLI2 WLI3 RDI GOI
+ SELI_LO SELI_HI

* IREF CHECK AND MODE OUTPUTS
* IREF_OK stored high; KICK, the selects and the IREF_OK latch's LD and D low.
BIREF_OK IREF_OK VSS V = V(VDD)
Rkick KICK VSS 1Meg
Rseli_lo SELI_LO VSS 1Meg
Rseli_hi SELI_HI VSS 1Meg
Rld_ok ld_ok VSS 1Meg
Rd_ok d_ok VSS 1Meg

* STATE
Basleep asleep VSS V = vstep(V(PD) - 0.5*V(VDD))
Bpdt pdt VSS I = V(asleep) > 0.5 ? -1u : 100m*V(pdt)
Cpdt pdt VSS 1p
Rpdt pdt VSS 1T
Xcore VDD VSS RST_N ARST modes_core
Xreset VDD VSS RST_N reset_n slew rate={s_reset}
Btimer timer VSS I = V(asleep) > 0.5 || V(ARST) < 0.5*V(VDD) ? 100m*V(timer) : -1u
Ctimer timer VSS 1p
Rtimer timer VSS 1T
* u: the place in the read, 0 at the first row (s), frozen as PD rises for the outputs' hold
Bu_awake u_awake VSS V = (V(ARST) < 0.5*V(VDD) ? 0 : V(timer))
+ - (time < {t_swap} ? {t_wake1} : {t_wake2})/1u + 0.17
Bfrozen frozen VSS I = V(asleep) > 0.5 ? 0 : V(frozen) - V(u_awake)
Cfrozen frozen VSS 1p
Rfrozen frozen VSS 1T
Bu u VSS V = V(asleep) > 0.5 ? V(frozen) : V(u_awake)
* READY lets go as n_arst_n passes 0.55 VDD, before the timer clears at 0.5 VDD
Bcore_on core_on VSS V = vstep(V(ARST) - 0.55*V(VDD))
Bvddl vddl VSS V = V(VDD)*(1 - V(asleep)) + 0.02*V(asleep)
Bready_core ready_core VSS V = V(VDD)*V(core_on)*tstep(V(timer) - (time < {t_swap} ? {t_wake1} : {t_wake2})/1u)

* HOLD AFTER PD RISES
Bg_strobe g_strobe VSS V = 1 - tstep(V(pdt) - {strobe_off}/1u)
Bg_ld g_ld VSS V = 1 - tstep(V(pdt) - {ld_off}/1u)
Bg_hdr g_hdr VSS V = 1 - tstep(V(pdt) - {hdr_off}/1u)
Bg_ready g_ready VSS V = 1 - tstep(V(pdt) - {ready_off}/1u)
Bpd_late_n pd_late_n VSS V = V(VDD)*(1 - tstep(V(pdt) - {t_late}/1u))
Bactive active VSS V = V(VDD)*(1 - tstep(V(pdt) - {t_active}/1u))

* SEQUENCE (normalised)
Bn_en n_en VSS V = win(V(u), -0.01, 0.17)*V(g_strobe)
Bn_rd n_rd VSS V = win(V(u), 0, 0.16)*V(g_strobe)
Bn_go n_go VSS V = (win(V(u), 0.01, 0.025) + win(V(u), 0.05, 0.065) + win(V(u), 0.09, 0.105)
+ + win(V(u), 0.13, 0.145))*V(g_strobe)
Bn_wl0 n_wl0 VSS V = win(V(u), 0, 0.03)*V(g_strobe)
Bn_wl1 n_wl1 VSS V = win(V(u), 0.04, 0.07)*V(g_strobe)
Bn_wl2 n_wl2 VSS V = win(V(u), 0.08, 0.11)*V(g_strobe)
Bn_wl3 n_wl3 VSS V = win(V(u), 0.12, 0.15)*V(g_strobe)
Bn_ld0 n_ld0 VSS V = win(V(u), 0.018, 0.026)*V(g_ld)
Bn_ld1 n_ld1 VSS V = win(V(u), 0.058, 0.066)*V(g_ld)
Bn_ld2 n_ld2 VSS V = win(V(u), 0.098, 0.106)*V(g_ld)
Bn_ld3 n_ld3 VSS V = win(V(u), 0.138, 0.146)*V(g_ld)
Bn_ready n_ready VSS V = tstep(V(u) - 0.17)*V(g_ready)*V(core_on)
* flips span each LD by 6 ns either side
Bn_fw0 n_fw0 VSS V = win(V(u), 0.012, 0.032)
Bn_fw1 n_fw1 VSS V = win(V(u), 0.052, 0.072)
Bn_fw2 n_fw2 VSS V = win(V(u), 0.092, 0.112)
Bn_fw3 n_fw3 VSS V = win(V(u), 0.132, 0.152)
Bflip1_row flip1_row VSS V = (abs({flip1_row} - 0) < 0.5)*V(n_fw0) + (abs({flip1_row} - 1) < 0.5)*V(n_fw1)
+ + (abs({flip1_row} - 2) < 0.5)*V(n_fw2) + (abs({flip1_row} - 3) < 0.5)*V(n_fw3)
Bflip2_row flip2_row VSS V = (abs({flip2_row} - 0) < 0.5)*V(n_fw0) + (abs({flip2_row} - 1) < 0.5)*V(n_fw1)
+ + (abs({flip2_row} - 2) < 0.5)*V(n_fw2) + (abs({flip2_row} - 3) < 0.5)*V(n_fw3)
Bflip0 flip0 VSS V = time < {t_swap} ? (abs({flip1_col} - 0) < 0.5)*V(flip1_row) : (abs({flip2_col} - 0) < 0.5)*V(flip2_row)
Bflip1 flip1 VSS V = time < {t_swap} ? (abs({flip1_col} - 1) < 0.5)*V(flip1_row) : (abs({flip2_col} - 1) < 0.5)*V(flip2_row)
Bflip2 flip2 VSS V = time < {t_swap} ? (abs({flip1_col} - 2) < 0.5)*V(flip1_row) : (abs({flip2_col} - 2) < 0.5)*V(flip2_row)
Bflip3 flip3 VSS V = time < {t_swap} ? (abs({flip1_col} - 3) < 0.5)*V(flip1_row) : (abs({flip2_col} - 3) < 0.5)*V(flip2_row)
Bflip4 flip4 VSS V = time < {t_swap} ? (abs({flip1_col} - 4) < 0.5)*V(flip1_row) : (abs({flip2_col} - 4) < 0.5)*V(flip2_row)
Bflip5 flip5 VSS V = time < {t_swap} ? (abs({flip1_col} - 5) < 0.5)*V(flip1_row) : (abs({flip2_col} - 5) < 0.5)*V(flip2_row)
Bflip6 flip6 VSS V = time < {t_swap} ? (abs({flip1_col} - 6) < 0.5)*V(flip1_row) : (abs({flip2_col} - 6) < 0.5)*V(flip2_row)
Bflip7 flip7 VSS V = time < {t_swap} ? (abs({flip1_col} - 7) < 0.5)*V(flip1_row) : (abs({flip2_col} - 7) < 0.5)*V(flip2_row)
Bdn0 dn0 VSS V = abs(vstep(V(QR0) - 0.5*V(VDD)) - V(flip0))*(1 - tstep(V(pdt) - {d_off0}/1u))
Bdn1 dn1 VSS V = abs(vstep(V(QR1) - 0.5*V(VDD)) - V(flip1))*(1 - tstep(V(pdt) - {d_off1}/1u))
Bdn2 dn2 VSS V = abs(vstep(V(QR2) - 0.5*V(VDD)) - V(flip2))*(1 - tstep(V(pdt) - {d_off2}/1u))
Bdn3 dn3 VSS V = abs(vstep(V(QR3) - 0.5*V(VDD)) - V(flip3))*(1 - tstep(V(pdt) - {d_off3}/1u))
Bdn4 dn4 VSS V = abs(vstep(V(QR4) - 0.5*V(VDD)) - V(flip4))*(1 - tstep(V(pdt) - {d_off4}/1u))
Bdn5 dn5 VSS V = abs(vstep(V(QR5) - 0.5*V(VDD)) - V(flip5))*(1 - tstep(V(pdt) - {d_off5}/1u))
Bdn6 dn6 VSS V = abs(vstep(V(QR6) - 0.5*V(VDD)) - V(flip6))*(1 - tstep(V(pdt) - {d_off6}/1u))
Bdn7 dn7 VSS V = abs(vstep(V(QR7) - 0.5*V(VDD)) - V(flip7))*(1 - tstep(V(pdt) - {d_off7}/1u))

* OUTPUTS
* each at its read level, and at its power-down level once that has let go
BREADY READY VSS V = V(VDD)*V(n_ready) + (1 - V(n_ready))*(V(g_ready)*{ready_low}
+ + (1 - V(g_ready))*({ready_floor}
+ + {ready_bump}*win(V(pdt), {(t_bump - 2n)/1u}, {(t_bump + 2n)/1u})))
BHDR_N HDR_N VSS V = V(VDD)*(1 - win(V(u), -0.01, 0.17)*V(g_hdr))
+ * (1 - V(asleep) + V(asleep)*{hdr_level})
+ - V(asleep)*{hdr_dip}*win(V(pdt), {(t_dip - 2n)/1u}, {(t_dip + 2n)/1u})
BEN EN VSS V = V(VDD)*V(n_en) + (1 - V(n_en))*V(asleep)*({strobe_base} + {strobe_peak}*(abs({strobe_hot} - 0) < 0.5))
BRDI RDI VSS V = V(VDD)*V(n_rd) + (1 - V(n_rd))*V(asleep)*({strobe_base} + {strobe_peak}*(abs({strobe_hot} - 1) < 0.5))
BGOI GOI VSS V = V(VDD)*V(n_go) + (1 - V(n_go))*V(asleep)*({strobe_base} + {strobe_peak}*(abs({strobe_hot} - 2) < 0.5))
BLD0 LD0 VSS V = V(VDD)*V(n_ld0) + (1 - V(n_ld0))*V(asleep)*({strobe_base} + {strobe_peak}*(abs({strobe_hot} - 3) < 0.5))
BWLI0 WLI0 VSS V = V(VDD)*V(n_wl0) + (1 - V(n_wl0))*V(asleep)*({strobe_base} + {strobe_peak}*(abs({strobe_hot} - 4) < 0.5))
BLD1 LD1 VSS V = V(VDD)*V(n_ld1) + (1 - V(n_ld1))*V(asleep)*({strobe_base} + {strobe_peak}*(abs({strobe_hot} - 5) < 0.5))
BWLI1 WLI1 VSS V = V(VDD)*V(n_wl1) + (1 - V(n_wl1))*V(asleep)*({strobe_base} + {strobe_peak}*(abs({strobe_hot} - 6) < 0.5))
BLD2 LD2 VSS V = V(VDD)*V(n_ld2) + (1 - V(n_ld2))*V(asleep)*({strobe_base} + {strobe_peak}*(abs({strobe_hot} - 7) < 0.5))
BWLI2 WLI2 VSS V = V(VDD)*V(n_wl2) + (1 - V(n_wl2))*V(asleep)*({strobe_base} + {strobe_peak}*(abs({strobe_hot} - 8) < 0.5))
BLD3 LD3 VSS V = V(VDD)*V(n_ld3) + (1 - V(n_ld3))*V(asleep)*({strobe_base} + {strobe_peak}*(abs({strobe_hot} - 9) < 0.5))
BWLI3 WLI3 VSS V = V(VDD)*V(n_wl3) + (1 - V(n_wl3))*V(asleep)*({strobe_base} + {strobe_peak}*(abs({strobe_hot} - 10) < 0.5))
BD0 D0 VSS V = V(VDD)*V(dn0) + (1 - V(dn0))*V(asleep)*({d_base} + {d_peak}*(abs({d_hot} - 0) < 0.5))
BD1 D1 VSS V = V(VDD)*V(dn1) + (1 - V(dn1))*V(asleep)*({d_base} + {d_peak}*(abs({d_hot} - 1) < 0.5))
BD2 D2 VSS V = V(VDD)*V(dn2) + (1 - V(dn2))*V(asleep)*({d_base} + {d_peak}*(abs({d_hot} - 2) < 0.5))
BD3 D3 VSS V = V(VDD)*V(dn3) + (1 - V(dn3))*V(asleep)*({d_base} + {d_peak}*(abs({d_hot} - 3) < 0.5))
BD4 D4 VSS V = V(VDD)*V(dn4) + (1 - V(dn4))*V(asleep)*({d_base} + {d_peak}*(abs({d_hot} - 4) < 0.5))
BD5 D5 VSS V = V(VDD)*V(dn5) + (1 - V(dn5))*V(asleep)*({d_base} + {d_peak}*(abs({d_hot} - 5) < 0.5))
BD6 D6 VSS V = V(VDD)*V(dn6) + (1 - V(dn6))*V(asleep)*({d_base} + {d_peak}*(abs({d_hot} - 6) < 0.5))
BD7 D7 VSS V = V(VDD)*V(dn7) + (1 - V(dn7))*V(asleep)*({d_base} + {d_peak}*(abs({d_hot} - 7) < 0.5))
BCLR CLR VSS V = V(VDD) - V(ARST) + V(asleep)*{clr_in_pd}*V(VDD)*win(V(pdt), 0.02, 0.025)
* 1 pF on each output (a charge well above ngspice's chgtol), so that the time step follows its
* edges; the outputs are ideal sources, so it delays none
Cout_ready READY VSS 1p
Cout_hdr_n HDR_N VSS 1p
Cout_en EN VSS 1p
Cout_rdi RDI VSS 1p
Cout_goi GOI VSS 1p
Cout_ld0 LD0 VSS 1p
Cout_ld1 LD1 VSS 1p
Cout_ld2 LD2 VSS 1p
Cout_ld3 LD3 VSS 1p
Cout_wli0 WLI0 VSS 1p
Cout_wli1 WLI1 VSS 1p
Cout_wli2 WLI2 VSS 1p
Cout_wli3 WLI3 VSS 1p
Cout_d0 D0 VSS 1p
Cout_d1 D1 VSS 1p
Cout_d2 D2 VSS 1p
Cout_d3 D3 VSS 1p
Cout_d4 D4 VSS 1p
Cout_d5 D5 VSS 1p
Cout_d6 D6 VSS 1p
Cout_d7 D7 VSS 1p
Cout_clr CLR VSS 1p
Cout_pd_late_n pd_late_n VSS 1p
Cout_active active VSS 1p
Cout_ready_core ready_core VSS 1p
.ends edesense_logic
