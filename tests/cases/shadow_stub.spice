* Stand-ins for the shadow deck (benches/shadow.sp): the shell's gates and the shadow register.
*
* The gates pass their inputs' ramps, so that LD and D at the pins keep the stimuli's times. A bit
* loads D while LD is high and clears while CLR is high, into 10 fF with 10 ps; Q shows the bit at
* VDD or 0. The bit with index fail_bit (0 to 31 in the register, 32 for the IREF_OK latch, 99 for
* every bit) is broken as fail_kind says: 1, it cannot write 0 over a 1; 2, it cannot write 1 over
* a 0; 3, CLR does not reach it. start_one = 1 sets every bit to 1 over the first 5 ns.

* PARAMETERS
.param fail_bit=-1 fail_kind=0 start_one=0

.subckt logic_inv VDD VSS A Y
BY Y VSS V = V(VDD) - V(A)
.ends logic_inv

.subckt logic_and2 VDD VSS A B X
BX X VSS V = min(V(A), V(B))
.ends logic_and2

.subckt shadow_bit VDD VSS D LD CLR Q index=32
.param broken={(abs(fail_bit - index) < 0.5 || fail_bit > 98) ? 1 : 0}
.param no_zero={broken*(abs(fail_kind - 1) < 0.5 ? 1 : 0)}
.param no_one={broken*(abs(fail_kind - 2) < 0.5 ? 1 : 0)}
.param no_clear={broken*(abs(fail_kind - 3) < 0.5 ? 1 : 0)}
Bwrite hold VSS I = time < 5n ? {start_one}*1m*(V(hold) - V(VDD))
+ : ((V(CLR) > 0.5*V(VDD)) && ({no_clear} < 0.5) ? 1m*V(hold)
+ : (V(LD) > 0.5*V(VDD) ? 1m*(V(hold) - (V(D) > 0.5*V(VDD) ? (1 - {no_one})*V(VDD) + {no_one}*min(V(hold), V(VDD))
+ : {no_zero}*V(hold)) ) : 0))
Chold hold VSS 10f
Rkeep hold VSS 1T
BQ Q VSS V = V(hold) > 0.5*V(VDD) ? V(VDD) : 0
.ends shadow_bit

.subckt shadow_reg VDD VSS D0 D1 D2 D3 D4 D5 D6 D7 LD0 LD1 LD2 LD3 CLR Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31
Xbit0 VDD VSS D0 LD0 CLR Q0 shadow_bit index=0
Xbit1 VDD VSS D1 LD0 CLR Q1 shadow_bit index=1
Xbit2 VDD VSS D2 LD0 CLR Q2 shadow_bit index=2
Xbit3 VDD VSS D3 LD0 CLR Q3 shadow_bit index=3
Xbit4 VDD VSS D4 LD0 CLR Q4 shadow_bit index=4
Xbit5 VDD VSS D5 LD0 CLR Q5 shadow_bit index=5
Xbit6 VDD VSS D6 LD0 CLR Q6 shadow_bit index=6
Xbit7 VDD VSS D7 LD0 CLR Q7 shadow_bit index=7
Xbit8 VDD VSS D0 LD1 CLR Q8 shadow_bit index=8
Xbit9 VDD VSS D1 LD1 CLR Q9 shadow_bit index=9
Xbit10 VDD VSS D2 LD1 CLR Q10 shadow_bit index=10
Xbit11 VDD VSS D3 LD1 CLR Q11 shadow_bit index=11
Xbit12 VDD VSS D4 LD1 CLR Q12 shadow_bit index=12
Xbit13 VDD VSS D5 LD1 CLR Q13 shadow_bit index=13
Xbit14 VDD VSS D6 LD1 CLR Q14 shadow_bit index=14
Xbit15 VDD VSS D7 LD1 CLR Q15 shadow_bit index=15
Xbit16 VDD VSS D0 LD2 CLR Q16 shadow_bit index=16
Xbit17 VDD VSS D1 LD2 CLR Q17 shadow_bit index=17
Xbit18 VDD VSS D2 LD2 CLR Q18 shadow_bit index=18
Xbit19 VDD VSS D3 LD2 CLR Q19 shadow_bit index=19
Xbit20 VDD VSS D4 LD2 CLR Q20 shadow_bit index=20
Xbit21 VDD VSS D5 LD2 CLR Q21 shadow_bit index=21
Xbit22 VDD VSS D6 LD2 CLR Q22 shadow_bit index=22
Xbit23 VDD VSS D7 LD2 CLR Q23 shadow_bit index=23
Xbit24 VDD VSS D0 LD3 CLR Q24 shadow_bit index=24
Xbit25 VDD VSS D1 LD3 CLR Q25 shadow_bit index=25
Xbit26 VDD VSS D2 LD3 CLR Q26 shadow_bit index=26
Xbit27 VDD VSS D3 LD3 CLR Q27 shadow_bit index=27
Xbit28 VDD VSS D4 LD3 CLR Q28 shadow_bit index=28
Xbit29 VDD VSS D5 LD3 CLR Q29 shadow_bit index=29
Xbit30 VDD VSS D6 LD3 CLR Q30 shadow_bit index=30
Xbit31 VDD VSS D7 LD3 CLR Q31 shadow_bit index=31
.ends shadow_reg
