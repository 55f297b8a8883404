* Stand-ins for the hold deck (benches/hold.sp): the shell's output gates and the shadow register.
*
* logic_and2 drives its output with 0.1 mA, so that the pins' edges are ramps that follow their
* loads: with the deck's wire and the register's inputs LD carries 100 fF (0.6 ns to half the
* supply) and D 50 fF (0.3 ns). A row 0 bit that CLR has cleared takes a one while LD is high and
* D high; while LD is high and D low (both at half the supply) it runs down at a fixed rate and
* loses the one after t_flip<k> (column k), so the row holds when D falls less than the least
* t_flip before LD at the pins. Q shows the bit at VDD or 0; rows 1 to 3, which the deck never
* loads, stay at 0. With write_dead = 1 no bit takes a one. A run whose skew lies between
* stop_from and stop_to stops at t_run_stop with 'timestep too small'.

* PARAMETERS
.param t_flip=3n t_flip0={t_flip} t_flip1={t_flip} t_flip2={t_flip} t_flip3={t_flip}
.param t_flip4={t_flip} t_flip5={t_flip} t_flip6={t_flip} t_flip7={t_flip}
.param write_dead=0 stop_from=1 stop_to=1 t_run_stop=50n

* a logic level: x in volts, 10 mV wide
.func vstep(x) {0.5*(1 + tanh(x/0.01))}

.subckt logic_inv VDD VSS A Y
BY Y VSS V = V(VDD)*(1 - vstep(V(A) - 0.5*V(VDD)))
.ends logic_inv

.subckt logic_and2 VDD VSS A B X
Bgate x_ideal VSS V = V(VDD)*vstep(V(A) - 0.5*V(VDD))*vstep(V(B) - 0.5*V(VDD))
* 1 pF (a charge well above ngspice's chgtol), so that the time step follows the switching
Cideal x_ideal VSS 1p
Bdrive X VSS I = -0.1m*tanh((V(x_ideal) - V(X))/0.01)
.ends logic_and2

* hold: the bit, 0 to 1 on 1 pF
.subckt hold_bit VDD VSS D LD CLR Q t_flip=3n
* run-down while LD is high and D low; 1 pF, so that the time step follows its edges
Brun run VSS V = (1 - vstep(V(CLR) - 0.5*V(VDD)))*vstep(V(LD) - 0.5*V(VDD))*vstep(0.5*V(VDD) - V(D))
Crun run VSS 1p
Bwrite hold VSS I = 1p*(vstep(V(CLR) - 0.5*V(VDD))*1e11*V(hold)
+ + (1 - vstep(V(CLR) - 0.5*V(VDD)))*vstep(V(LD) - 0.5*V(VDD))*vstep(V(D) - 0.5*V(VDD))
+ * (1 - {write_dead})*1e11*(V(hold) - 1) + V(run)*0.5/{t_flip}*min(1, V(hold)/0.01))
Chold hold VSS 1p
Rkeep hold VSS 1T
BQ Q VSS V = V(VDD)*0.5*(1 + tanh((V(hold) - 0.5)/0.05))
.ends hold_bit

.subckt shadow_reg VDD VSS D0 D1 D2 D3 D4 D5 D6 D7 LD0 LD1 LD2 LD3 CLR Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31
* input loads of the register's rows and columns
Cinput_ld0 LD0 VSS 84f
Cinput_ld1 LD1 VSS 84f
Cinput_ld2 LD2 VSS 84f
Cinput_ld3 LD3 VSS 84f
Cinput_d0 D0 VSS 30f
Cinput_d1 D1 VSS 30f
Cinput_d2 D2 VSS 30f
Cinput_d3 D3 VSS 30f
Cinput_d4 D4 VSS 30f
Cinput_d5 D5 VSS 30f
Cinput_d6 D6 VSS 30f
Cinput_d7 D7 VSS 30f
Xbit0 VDD VSS D0 LD0 CLR Q0 hold_bit t_flip={t_flip0}
Xbit1 VDD VSS D1 LD0 CLR Q1 hold_bit t_flip={t_flip1}
Xbit2 VDD VSS D2 LD0 CLR Q2 hold_bit t_flip={t_flip2}
Xbit3 VDD VSS D3 LD0 CLR Q3 hold_bit t_flip={t_flip3}
Xbit4 VDD VSS D4 LD0 CLR Q4 hold_bit t_flip={t_flip4}
Xbit5 VDD VSS D5 LD0 CLR Q5 hold_bit t_flip={t_flip5}
Xbit6 VDD VSS D6 LD0 CLR Q6 hold_bit t_flip={t_flip6}
Xbit7 VDD VSS D7 LD0 CLR Q7 hold_bit t_flip={t_flip7}
Rrow8 Q8 VSS 1k
Rrow9 Q9 VSS 1k
Rrow10 Q10 VSS 1k
Rrow11 Q11 VSS 1k
Rrow12 Q12 VSS 1k
Rrow13 Q13 VSS 1k
Rrow14 Q14 VSS 1k
Rrow15 Q15 VSS 1k
Rrow16 Q16 VSS 1k
Rrow17 Q17 VSS 1k
Rrow18 Q18 VSS 1k
Rrow19 Q19 VSS 1k
Rrow20 Q20 VSS 1k
Rrow21 Q21 VSS 1k
Rrow22 Q22 VSS 1k
Rrow23 Q23 VSS 1k
Rrow24 Q24 VSS 1k
Rrow25 Q25 VSS 1k
Rrow26 Q26 VSS 1k
Rrow27 Q27 VSS 1k
Rrow28 Q28 VSS 1k
Rrow29 Q29 VSS 1k
Rrow30 Q30 VSS 1k
Rrow31 Q31 VSS 1k
* a run whose skew lies in the stop band
Rstop_run stop_run VSS 1k
Bstop_run stop_run VSS I = time > {t_run_stop} && {skew} > {stop_from} && {skew} < {stop_to}
+ ? sqrt(-1 - V(stop_run)*0) : 0
.ends shadow_reg
